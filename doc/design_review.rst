Design review
=============

The plan was reviewed before design work began, by reviewers who had only the requirements and the plan. Each finding below is a case that fails under the plan as first written, the change that was made, and the bench or run that shows the fix. Where that bench or run does not exist yet, the last column says so, and the item stands in ``signoff/pending``.

The limits named here are the specification's. No limit was eased for any finding.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - At slow_cold the PMOS translinear stack needs Vsg(output PMOS) + Vsg(floating PMOS) of 1.54 V once both lvt devices are sized for fast_hot leakage, which leaves the stack's sink in triode at 1.62 V, so the quiescent current is undefined.
     - high
     - A pfet_01v8 header in the output PMOS source and a regular-Vt switch in series with the floating PMOS block the leakage, so both lvt devices take L = 0.5 at low density. The floating PMOS and its stack twin have source-tied n-wells. The rule is Vsg(output) + Vsg(floating) + Vds(sink) at most 1.52 V at slow_cold.
     - ``function`` and ``startup`` rows at every corner and ``supply_powerdown`` at fast_hot (benches exist, corners run by ``signoff run``). The slow_cold operating-point table in the design notes is not written yet.
   * - DR2
     - At a 6 MHz GBW floor, gain 8 at slow_cold from 0.15 V needs 8.2 closed-loop time constants of 212 ns after 250 ns of bias start-up, so it settles at 2.0 us, after ready.
     - high
     - The loop GBW is held at 10 MHz or more at every corner and crossing, and the wake budget is written for each gain.
     - ``function`` row at gain 8 at every corner. The ss 85 C crossing run has not been made yet.
   * - DR3
     - Taps at eight, two and one unit gave gains 1, 4 and 8, so code 01 left fb open and out ran to a rail.
     - high
     - The string has taps at eight, four, two and one unit.
     - ``function_typical`` and ``function`` at gain 2.
   * - DR4
     - Diverting iref to vssa in power-down keeps 10 uA flowing, against the 200 nA power-down limit.
     - high
     - A series switch opens the iref branch and the diode node is clamped, so the reference source rests at its compliance limit. The benches draw the reference from a PMOS mirror on its own supply, and ``idd_off_na`` counts the vdda and iref pins together.
     - ``supply_powerdown`` and ``wake_time``.
   * - DR5
     - A 30 ns en-low pulse between two clock edges at 1400 ns restarts the analog side, but no edge samples it, so ready rises 80 ns after the restart. When en falls, ready stays high for up to 125 ns on a discharging output.
     - high
     - en low, like rst_n, clears the synchroniser, the counter and ready asynchronously, and only the release is synchronised.
     - The ``function`` row runs the sequencer in the whole circuit. The sequencer's own self-checking bench (glitch shorter than a clock period, en low and reset mid-count, ready falling with en) is not built yet.
   * - DR6
     - With the pair's gm/Id fixed near 15 per V, a 10 MHz GBW floor and a 12 V/us slew budget cannot both hold at 5 pF: the Miller capacitance that keeps 10 MHz gives 8.2 V/us at typical and 7.3 V/us at slow_cold.
     - medium
     - GBW is budgeted at 12 to 20 MHz, with the second pole at 2.2 times the GBW or more at every corner, using the real gate loads of gp and gn.
     - ``phase_margin`` (with ``ugf_mhz`` printed), ``slew_rise`` and ``slew_fall`` at every corner.
   * - DR7
     - A 10 nA difference between the floating pair's source and sink is 141 uV at the input at slow_cold, which with the finite-gain error breaks the 0.1% band at gain 4.
     - medium
     - The gn sink is a replica of the gp source current, and the two stay within 4 nA at every corner.
     - The ``offset`` bench prints the systematic offset (``vos_abs_uv``) at every corner without mismatch, and ``wake_time``.
   * - R2-1
     - ready rises 1.500 to 1.5625 us after en, depending on the clock phase. At gain 8 and a 10 MHz GBW the extra 62.5 ns changes the settling residue by a factor of 1.6, so a bench that leaves the phase open can pass a circuit that misses 0.1% when en rises just before a clock edge.
     - medium
     - The ``function`` bench raises en 3 ns before a rising clock edge, so ready comes at its earliest, and the project row ``ready_at_earliest`` holds the printed delay from en to ready between 1500 and 1505 ns. The same bench with en 1 ns after the edge (ready at 1562 ns) gave the same error at gain 8 at typical and slow_cold (0.065% and 0.212%), because this core settles within 0.3 us at typical and what remains at ready is static error.
     - ``function_typical`` and ``function`` at every gain, and ``ready_at_earliest`` at every gain and corner.
