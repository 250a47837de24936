Design review
=============

The plan was reviewed before design work began, by reviewers who had only the requirements and the plan, and again after the first cut (DR8 to DR17), when the 5T first stage was replaced by a folded one. DR18 to DR22 come from the review of the drawn macro, the chopped input and the model's distortion, and DR23 to DR26 from the review of the integration plan and the low-noise first stage. DR27 was found while the chopped core was designed, and it changed the plan's swaps. DR28 to DR32 come from an independent review of that change, run by a separate agent that had the requirements, the plan and the change's netlists and no part in its design, and each was checked here with the project's own benches before the design was changed. Each finding below is a case that fails under the plan as first written, the change that was made, and the bench or run that shows the fix. Where a figure is still missed, the last column says so, and the item stands in ``signoff/pending``.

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
     - ``function`` and ``startup`` rows at every corner and ``supply_powerdown`` at fast_hot (benches exist, corners run by ``signoff run``). The operating-point tables of the core at slow_cold and fast_hot in the design notes (``make opoints``), where MPSK keeps 41 mV above its Vdsat at slow_cold.
   * - DR2
     - At a 6 MHz GBW floor, gain 8 at slow_cold from 0.15 V needs 8.2 closed-loop time constants of 212 ns after 250 ns of bias start-up, so it settles at 2.0 us, after ready.
     - high
     - The loop GBW is held at 10 MHz or more at every corner and crossing, and the wake budget is written for each gain.
     - ``function`` row at gain 8 at every corner. The ss, 1.62 V, 85 C crossing of ``make crossings`` gives 13.1 MHz at gain 1 with every block extracted.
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
     - ``logic_bench``: the sequencer's self-checking bench (``tb/kulamp_seq_tb.sv``) runs a 25 ns en-low glitch between two edges, en low and rst_n low mid-count, ready falling with en and with rst_n within 0.2 ns, and 400 random en and rst_n events, and checks the model's output within 0.1% at every rise of ready. ``logic_reset`` checks that ready is never unknown under reset. The ``function`` row runs the sequencer in the whole circuit.
   * - DR6
     - With the pair's gm/Id fixed near 15 per V, a 10 MHz GBW floor and a 12 V/us slew budget cannot both hold at 5 pF: the Miller capacitance that keeps 10 MHz gives 8.2 V/us at typical and 7.3 V/us at slow_cold.
     - medium
     - GBW is budgeted at 12 to 20 MHz, with the second pole at 2.2 times the GBW or more at every corner, using the real gate loads of gp and gn.
     - ``phase_margin`` (with ``ugf_mhz`` printed), ``slew_rise`` and ``slew_fall`` at every corner.
   * - DR7
     - A 10 nA difference between the floating pair's source and sink is 141 uV at the input at slow_cold, which with the finite-gain error breaks the 0.1% band at gain 4.
     - medium
     - The gn sink is a replica of the gp source current, and the two stay within 4 nA at every corner.
     - The replica sink and its row ``floating_source_sink`` were retired with the folded core (DR10). ``offset_systematic`` at every corner and ``wake_time`` cover the balance of the summing circuit now.
   * - R2-1
     - ready rises 1.500 to 1.5625 us after en, depending on the clock phase. At gain 8 and a 10 MHz GBW the extra 62.5 ns changes the settling residue by a factor of 1.6, so a bench that leaves the phase open can pass a circuit that misses 0.1% when en rises just before a clock edge.
     - medium
     - The ``function`` bench raises en 3 ns before a rising clock edge, so ready comes at its earliest, and the project row ``ready_at_earliest`` holds the printed delay from en to ready between 1500 and 1505 ns. The same bench with en 1 ns after the edge (ready at 1562 ns) gave the same error at gain 8 at typical and slow_cold (0.065% and 0.212%), because this core settles within 0.3 us at typical and what remains at ready is static error.
     - ``function_typical`` and ``function`` at every gain, and ``ready_at_earliest`` at every gain and corner.
   * - DR8
     - The 5T first stage gave 72.7 dB of open-loop gain at typical and 69.5 dB at fast_hot, so the wake bench settled to 0.599179 V at slow_cold and 0.601119 V at fast_hot, outside 0.6 V ± 0.6 mV, and ``function`` reached 0.21% at slow_cold and gain 8.
     - high
     - The pair folds into a cascoded NMOS mirror load, and the output branch of this summing circuit holds the floating class-AB pair. The open-loop budget is 90 dB at 0.6 and 1.2 V out.
     - ``dc_gain``, ``wake_time``, ``function`` and ``startup`` at every corner, the project rows ``open_loop_gain_budget`` and ``open_loop_gain_budget_high``, and ``make crossings``.
   * - DR9
     - At ff, 1.62 V, 85 C and 0.15 V in, the pair's drain sat at gn and 0.22 V lay across it against 0.12 V of Vdsat, so the open-loop gain fell to 64 dB at 1.2 V out.
     - high
     - The pair's drains land on the fold nodes near 0.3 V.
     - The ``ff_hot_low_supply`` crossing of ``make crossings`` (open-loop gain and ``sat_margin_mv`` from the ``opoint`` bench) and ``dc_gain`` at fast_hot.
   * - DR10
     - The gp source drained into 1.2 V and its replica sink into 0.5 V, so they parted by 8.3 nA at typical and 15.8 nA at fast_hot, which gave 79 and 254 uV of systematic offset.
     - high
     - The replica sink is gone. A floating current source of the same device types in the summing circuit's other branch balances the branches, and ``offset_systematic`` is tightened to 50 uV. ``floating_source_sink`` was retired with the devices it measured.
     - ``offset_systematic`` at every corner and ``wake_time``. A level shift in the mirror branch (MX) holds the two cascodes' drains equal, which closed the row at fast_hot.
   * - DR11
     - At ss, 1.62 V, -40 C with resistors and capacitors low, the loop had 55.8 deg on the schematic, with no room for the capacitance that extraction adds on gp and gn.
     - medium
     - The schematic is held to 60 deg at the three corners and 57 deg at the crossings, with the non-dominant poles budgeted.
     - ``phase_margin`` on the extracted core in ``signoff/kulamp.toml``, ``core_phase_margin`` in ``signoff/kulamp_core.toml``, and the crossings' ``loop`` runs.
   * - DR12
     - A 0.69 by 52 um unit of the string has 0.53% sigma, and thirty samples of the first cut gave 0.40% sigma for the gain-8 ratio.
     - medium
     - Units of res_high_po 2.85 by 130 um, and the project row ``gain_sigma`` of 0.2% with 30 samples.
     - The ``gain`` bench and ``gain_sigma``.
   * - DR13
     - At fast_hot the output jumped to 1.29 V about 5 ns after en rose, while its target was 0.6 V.
     - medium
     - The wake bench prints ``peak_v``, held at 0.9 V by the project row ``wake_peak``. The folded core starts with gp and gn driven by the summing circuit, and the peak is 0.606 V at fast_hot on the extracted core (``signoff run signoff/kulamp.toml``) and 0.665 V on the schematic (``signoff sim``).
     - ``wake_peak`` at every corner.
   * - DR14
     - With top sources smaller than the tail, the output-side cascode cuts off on the falling edge, which then slews on the top source alone.
     - high
     - Each top source carries 26 uA against the 20 uA tail, and both are built from the same 8/2 pbias unit so that the ratio holds at every corner.
     - ``slew_fall`` at every corner.
   * - DR15
     - A fold sink sized for offset alone has a gm near three times the pair's, and its mirror and fold-node poles take 13 to 15 deg at 16 MHz.
     - high
     - The fold sinks are degenerated by res_high_po (about 60 mV), and the pair is 50/2, so the loop crosses over near 15 MHz.
     - ``phase_margin`` and ``phase_margin_every_gain``, and ``core_phase_margin`` on the extracted core.
   * - DR16
     - A string wide enough for 0.1% gain sigma carries 0.16 to 0.20 pF a unit, and its gain-2 tap pole sits near 11 to 14 ns, beside the gain-2 crossover.
     - medium
     - The units are sized for 0.2%, and an equal MIM capacitor across each unit holds the divider's ratio at high frequency.
     - ``phase_margin_every_gain`` at every corner.
   * - DR17
     - At gain 8 a DC point from one sample measures its offset eight times over, which alone gives 1.7% apparent gain sigma.
     - medium
     - The ``gain`` bench takes the ratio of out to fb of the same sample, and its measurement is tested with a known offset of each sign.
     - The ``gain`` bench and the measurement tests in ``tests/test_measure.py``.
   * - DR18
     - The kit's MIM generator stops at 30 um a side, so the string's 31.6 um capacitors would be drawn at 30 um, 1.82 pF against 2.02 pF, and LVS would fail on all eight units. The sixteen plates also cover about twice the resistor array.
     - high
     - Each unit's capacitor is two equal MIM devices in parallel, in the schematic as in the layout, and the string is drawn at the size of its capacitor field.
     - ``lvs`` in ``signoff/kulamp_fbnet.toml`` and ``signoff/kulamp_macro.toml``, both matched, and ``string_function`` at every gain and corner (at most 0.0086%, extracted string and core). Each pair of 30 by 16.56 um devices gives 2.018 pF at typical, as the 31.6 um square did.
   * - DR19
     - The bias block's and the string's netlists held ideal wire-load capacitors, which LVS refuses, and a bench of the bias or string configuration that included the core's schematic would run a core with neither wire loads nor extraction.
     - high
     - A block loses its wire loads when it is drawn. The bias and string configurations list the drawn core with its layout beside their own block.
     - ``lvs`` in each configuration, and ``bias_wake_time`` (652 to 783 ns) and ``string_function`` on the extracted block and core. The bias block's extraction adds 248 fF of wiring where its wire loads had 122 fF.
   * - DR20
     - The chop pin was not wired through the macro, so a drawn macro would have no chop pin in its layout or LEF, and the core's chop inverter would float.
     - medium
     - chop runs from its pin through ``spice/kulamp.spice``, the macro's layout and LEF, and every bench's instance line.
     - ``lvs`` and ``lef`` in ``signoff/kulamp_macro.toml``, whose ports list chop, and every chop-1 row of ``signoff/kulamp.toml``, which would fail with chop floating.
   * - DR21
     - A cubic error added at the model's input passes at the closed-loop gain, so the model's HD3 stays at its DC value at every frequency. At 317 kHz it gave -128 dBc where the extracted core gives about -68 dBc, because the loop gain at gain 4 is only about 21 dB there.
     - medium
     - The model's nonlinearity sits inside its loop, a cubic on the error signal ahead of the integrator and a term on the output stage after it, fitted from transistor runs other than the comparison record.
     - The ``hd3`` transistor bench at every corner (stretch row ``hd3_transistors``), and the project row ``model_hd3_agreement`` in ``signoff/kulamp.toml``: the model gives -68.05 dBc against -68.32 dBc on the extracted transistors at typical, and lies within 0.3 dB at every corner.
   * - DR22
     - At gain 8 the output starts at 1.2 V from 0.15 V in, the top of its range, so a sensor channel with a 50 mV span would clip near 0.186 V in at slow_cold.
     - medium
     - The sensor mode is budgeted at gain 4 with 0.15 to 0.3 V in, and the datasheet tells you to shift a sensor into that range.
     - ``function_chopped`` at gain 4 with 0.15 and 0.3 V in and ``function_chopped_gain8`` at every corner, ``chopped_offset_sigma``, and the datasheet's section on sensor channels.
   * - DR23
     - The first noise budgets could not be met without losing the phase margin, because every lever on the fold sinks' flicker moves the mirror pole at mg.
     - high
     - Budgets of 350 uV rms at typical and 450 uV at every corner, and the mirror pole printed and held at 3 times the crossover.
     - The rows output_noise_typical, output_noise, input_noise_100k and input_noise_1k and the row mirror_pole_ratio (at least 3 at every corner) in ``signoff/kulamp.toml``, with phase_margin and phase_margin_chopped at every corner. The loop bench prints the mirror pole, and the planted fault with the fold sinks' degeneration shorted fails output_noise_typical.
   * - DR24
     - Raising Cc and the tail moves the nulling zero and slows the bias wake, which is 428 ns at slow_cold against its 250 ns budget.
     - medium
     - The nulling resistor scales with 1/k (0.35 by 4.6 um with 24.5 by 24.5 um capacitors, Rz Cc 2.9% above its value before). The pbias pull-down is not scaled, because the delay comes mostly from the iref pin's charge that overshoots nbias at wake. A self-ending kick pulls pbias down, a timed hold keeps the pbias units off while nbias settles, and no current flows through either afterwards.
     - phase_margin at every corner, wake_time, wake_time_typical, bias_wake_time and the model's fitted bias wake delay (146 ns at typical and 195 ns at slow_cold in the sign-off run, extracted blocks, against 250 ns).
   * - DR25
     - The stock PDN cannot power the sequencer's abstract, whose supplies are on met5 under a full obstruction.
     - medium
     - The integration script places the sequencer's standard cells in the floorplan's rows.
     - The ``integrate`` bench of ``signoff run signoff/kulamp.toml`` (``flow/integrate.tcl``), which places the sequencer's synthesised cells beside the macro and runs the stock ``pdn.tcl``: its rows integration_unconnected_supplies and integration_route_violations are both 0, and the planted metal5 plate over the macro leaves supply pins unconnected and fails the first of them.
   * - DR26
     - Lower-resistance string units at the present width break the gain-8 matching under the kit's own coefficient.
     - medium
     - 6.5 kOhm units drawn in res_high_po_5p73, 113.47 um long.
     - gain_sigma (30 samples) in ``signoff/kulamp.toml``, and a scratch run of 300 strings with the kit's per-width models recorded in the design notes, which gives 0.143% sigma for the gain-8 ratio.
   * - DR27
     - The plan's four swaps left the two NMOS and the two PMOS cascodes outside the chopper. A cascode's threshold moves its own source, and the output conductance of the sink or top source below it turns that into current, so the average of the two phases kept 25.8 uV per mV of NMOS cascode shift and 21.9 uV per mV of PMOS cascode shift. Thirty samples gave 48.9 uV sigma for the average at typical on the schematic, against the 20 uV budget.
     - high
     - The sink and top swaps moved from the cascodes' sources to their drains (the NMOS and PMOS stack swaps between gn and mx and between gp and fa), so each cascode changes sides with its sink or top source. The pair's drains stay on their own stacks and the fold swap went.
     - ``chopped_offset_sigma`` (30 samples at typical, at most 50 uV) in ``signoff/kulamp.toml``, and recorded 30-sample runs at slow_cold and fast_hot in the datasheet.
   * - DR28
     - At ss, 1.62 V, -40 C with resistors and capacitors low, gain 1 at 0.7 V in, the string's gain-1 switch (an NMOS of 3 um, its PMOS off) is about 4.6 kOhm, and with the input switches' capacitance at fb the loop's phase margin is 48.9 deg (54.8 deg with the input switches replaced by wires). The loop bench had run only at 0.45 V.
     - medium
     - The string's gain-1 NMOS is 20 um wide, and the loop bench takes the row's input.
     - ``phase_margin_top_input`` (gain 1, 0.7 V in, both chop phases) at every corner, and the crossings' loop runs at 0.45 and 0.7 V in, where the case gave 56.6 deg with every block extracted (47.4 deg before the change). The low-noise first stage's larger pair took it to 54.8 deg, and the gain-1 switch is now 30 um, which gives 55.4 deg.
   * - DR29
     - With chop moved from 0 to 1 10 ns before en rises, the PMOS stack swap's four switches conduct together for a few nanoseconds, gp shares its charge with fa, and the wake-up peaks at 1.07 V at fast_hot (0.85 V at 25 ns).
     - medium
     - chop and the gain pins must be set at least 100 ns before en rises. The model warns of a later change, and the sequencer's testbench checks the warning.
     - ``wake_peak_chop_setup`` and ``wake_time_chop_setup`` (chop moved 100 ns before en, at every corner), and the case ``late_setting`` of the sequencer's testbench.
   * - DR30
     - The residue of the chopped average grows at hot, fast corners, to about 11 and 12 uV sigma at fast_hot and at ff, 1.62 V, 85 C by the review's own runs, which the typical-only row cannot see.
     - low
     - None needed within the 20 uV budget.
     - Recorded 30-sample runs of the offset bench on the extracted blocks (``signoff sim signoff/kulamp.toml offset gain --corner slow_cold,fast_hot --samples 30``): 1.46 uV at slow_cold and 9.21 uV at fast_hot, against 2.77 uV at typical in the sign-off run.
   * - DR31
     - The NMOS stack switches take 6 to 11 mV from the cascodes' drains, which costs 1 to 1.6 dB of open-loop gain at hot corners, to about 90.9 dB at 1.2 V out at ff, 1.62 V, 85 C against the 90 dB budget.
     - low
     - None. The figure is held by rows at the three corners.
     - ``dc_gain_chopped`` and ``dc_gain_chopped_high`` at every corner, and the crossings' openloop runs in both phases. They gave 91.1 dB at 1.2 V out at ff, 1.62 V, 85 C, and with the 6.5 kOhm string they give 87.9 dB there, under the budget, which stands in ``signoff/pending``.
   * - DR32
     - When en rises, pgate falls from 1.8 to 0.13 V in 40 ns and drags fa and mg to -0.73 and -0.65 V through MFP2's gate capacitance. fa is MFP2's own n-well, whose diode to the substrate is not in the transistor models.
     - medium
     - None. The excursion was there before the chopper, in both phases, and lasts a few nanoseconds.
     - A scratch run of the wake bench with the kit's deep n-well diode model on fa (500 um²) and on gp (250 um²) gave the same wake-up time and peak at typical and fast_hot as without them.
   * - DR33
     - After a power-down of 1 to 100 us, charge on unclamped core nodes makes the wake-up overshoot far above 0.9 V. The wake bench starts settled.
     - medium
     - None yet.
     - No bench runs it. The case stands in ``signoff/pending``.
