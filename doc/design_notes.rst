Design notes
============

These notes keep the operating point of the amplifier core and every design failure met so far, with its cause and its fix. Figures marked "sign-off run" come from ``signoff run signoff/kulamp.toml`` or ``signoff sim signoff/kulamp.toml BENCH --corner CORNER`` on the schematic netlists. Figures marked "block testbench" come from scratch testbenches of one block, run while it was sized and not kept in the repository. Nothing here comes from an extracted layout yet, because the core is not drawn.

Core operating point
--------------------

The table is printed by the ``opoint`` bench (``signoff sim signoff/kulamp.toml opoint --corner typical``), schematic, typical corner. The whole macro runs at gain 4 with 0.15 V in and the output settled at 0.6 V, fed by the bench reference through the real bias block. Currents and voltages are magnitudes.

.. list-table::
   :header-rows: 1

   * - Device
     - Role
     - Id (uA)
     - Vgs (V)
     - Vds (V)
     - Vdsat (V)
   * - MINP, MFB
     - input pair, pfet_01v8_lvt 100/2
     - 10.47
     - 0.725
     - 0.350
     - 0.099
   * - MMD, MMO
     - mirror load, nfet_01v8_lvt 20/2
     - 10.46
     - 0.525
     - 0.525
     - 0.088
   * - MT1 to MT8
     - tail, pbias units
     - 2.62 each
     - 1.116
     - 0.925
     - 0.139
   * - MHD
     - header, pfet_01v8 100/0.35
     - 107.4
     - 1.800
     - 0.007
     - switch
   * - MOP
     - output PMOS, pfet_01v8_lvt 128/1
     - 107.4
     - 0.609
     - 1.191
     - 0.164
   * - MON
     - output NMOS, nfet_01v8_lvt 200/2
     - 104.4
     - 0.524
     - 0.600
     - 0.088
   * - MFP
     - floating PMOS, pfet_01v8_lvt 80/1
     - 2.54
     - 0.396
     - 0.657
     - 0.054
   * - MFN
     - floating NMOS, nfet_01v8_lvt 10/0.5
     - 2.45
     - 0.550
     - 0.658
     - 0.054
   * - MPS1, MPS2
     - PMOS stack, twins of MOP and MFP
     - 2.76
     - 0.599, 0.406
     - diode
     - 0.157, 0.057
   * - MNS1, MNS2
     - NMOS stack, twins of MON and MFN
     - 2.49
     - 0.522, 0.552
     - diode
     - 0.087, 0.054
   * - MPSK
     - PMOS stack sink, bare nbias unit
     - 2.76
     - 0.678
     - 0.786
     - 0.108
   * - MGS1, MGC1
     - gp source unit and cascode
     - 2.49
     - 1.116, 1.080
     - 0.208, 0.409
     - 0.139, 0.108
   * - MRS1, MRC1
     - replica source unit and cascode
     - 2.50
     - 1.116, 1.076
     - 0.212, 1.065
     - 0.139, 0.107
   * - MRD, MRK
     - replica diode and gn sink, nfet_01v8_lvt 10/2
     - 4.99
     - 0.522
     - 0.522, 0.524
     - 0.087

The output stage idles at 107 uA against the 100 uA of the plan. The tail unit carries 2.62 uA rather than 2.5 uA because, without a cascode, its drain sits 0.9 V below vdda while the bias block's replica sits near 0.2 V. The slow_cold operating-point table that the design review asks for has not been written yet.

Design failures
---------------

Amplifier core
~~~~~~~~~~~~~~

**Open-loop gain near 62 dB.** With the first sizes (pair at L = 1, NMOS at L = 0.5, output PMOS at L = 0.5) the block testbench gave about 62 dB. The lvt devices have little output resistance at these lengths. The pair, the mirror, the output NMOS and the replica NMOS were moved to L = 2 and the output PMOS to L = 1. The sign-off run now gives 72.7 dB at typical, 74.1 dB at slow_cold and 69.5 dB at fast_hot, so ``dc_gain`` is still open at fast_hot and the static error still breaks the 0.1% band at both extreme corners. A cascoded first stage is the likely fix.

**Quiescent current of 156 to 168 uA.** With a plain 40 to 1 ratio on the PMOS side, the header's drop and the higher drain voltage of the output PMOS against its diode twin raised the output current (block testbench). A twin of the header (MPSH, 1/40 of MHD) now sits at the top of the PMOS stack, the floating PMOS and its twin use L = 1, and the output PMOS ratio is 32 to 1. The NMOS side stays at 40 to 1.

**gp too close to vdda at fast_hot.** gp sat at 1.563 V, which left the gp source's cascode at the edge of triode (block testbench). The output PMOS and its twin were halved in width per unit, which raises their Vsg, and gp is now 1.518 V at fast_hot.

**Source and replica sink apart by more than 4 nA.** The gp source and its replica are equal cascoded pbias units, but the gp source drains into about 1.2 V while the replica drains into its NMOS diode near 0.5 V, so their finite output resistance parts the currents. The sign-off run gives 8.3 nA at typical, 3.5 nA at slow_cold and 15.8 nA at fast_hot, and 79 uV, -157 uV and 254 uV of systematic offset. A diode-connected pfet_01v8_lvt in the replica branch, which lifts the replica's drain to about gp, was tried with W = 8 and W = 16. It gave 0.58 and 1.24 nA at typical but 84.5 and 39.6 nA at slow_cold, because the replica source then runs out of headroom at 1.62 V, so it was not kept. The item stays open.

**Floating NMOS across the supply.** In power-down gp is pulled to vdda and gn to vssa, so the floating lvt NMOS sees the whole supply. A trial series switch saved only 0.37 nA at fast_hot (block testbench), so the device has none. The power-down current of the whole macro is 2.4 nA at fast_hot (sign-off run).

**No room for a cascode under the PMOS stack.** At slow_cold the PMOS stack's bottom node sits at 0.23 V (block testbench), below the 0.35 V that a cascoded sink needs. The sink is a bare nbias unit.

Bias distribution
~~~~~~~~~~~~~~~~~

**Reference starved at slow_cold.** A small NMOS series switch in the iref branch (W = 1, L = 0.5, then W = 4, L = 0.15) passes about 0.73 V with only 1.62 V on its gate, because body effect lifts its threshold near 0.9 V. It dropped 0.3 V, the units fell to 0.94 uA, and the lines took 940 ns to wake (block testbench). The switch is now W = 20, L = 0.15, which drops 10 mV and leaks 0.064 nA at fast_hot.

**Slow wake at typical.** The same narrow switch slowed the discharge of the 1 pF on the iref pin, and the lines took 214 ns to settle. The wide switch brings this to 71 ns (block testbench).

**57 nA in power-down at fast_hot.** The off pfet of the second en inverter leaked at L = 0.15. Every inverter, clamp and pull-up in the block is now L = 0.5, and the block draws 0.12 nA (block testbench).

**Start-up lock of ncasc.** Fed from the pbias line, the ncasc generator could hold pbias at vdda and ncasc at vssa, each keeping the other off. ncasc is fed from the pcasc stack instead, which iref starts directly.

Feedback string
~~~~~~~~~~~~~~~

**Unit resistance low.** res_high_po_0p69 at L = 50 gave 24.1 kOhm units, because of the contact heads and the effective width. L = 52 gives 25.0 kOhm (block testbench).

**Decoder leakage at fast_hot.** With L = 0.15 the decoder drew 18.5 to 25.9 nA at fast_hot. Because the gain pins are static, the logic uses L = 0.25, which draws 0.44 nA (block testbench).

**Gain-1 switch at slow_cold.** A W = 1 nfet reached 24 kOhm at fb = 0.7 V, because the regular-Vt pfet beside it does not conduct there. The gain-1 nfet is W = 3, which gives 4.6 kOhm and a 0.8 ns feedback pole (block testbench).

**Gain-2 feedback pole at slow_cold.** The plan allows 10 ns. With 150 fF on fb the gain-2 tap gives 10.3 to 10.9 ns at slow_cold in an AC analysis and 11.3 ns by a step (block testbench), mostly the 2R of the tap in the high-resistance corner. Five switch sizings moved it by less than 0.2 ns. The loop still has 68.8 deg of phase margin at slow_cold at gain 1 (sign-off run), and no row is missed by it, but it is not mended.

**Gain accuracy under mismatch.** From the kit's matching coefficient a 0.69 um wide unit has about 0.34% sigma, which gives about 0.3% gain sigma at gain 8. That would break the 0.1% band in many parts. No mismatch run of the gain has been made yet, and the item stands in ``signoff/pending``.

Benches
~~~~~~~

**Supply current ringing in power-down.** With trapezoidal integration the vdda and iref currents alternated by several microamps from one time step to the next once the macro was powered down, and the mean over the window came out as a few nanoamps by cancellation. The ``supply`` deck now uses Gear integration, which gives a smooth 2.4 nA at fast_hot, and its measurement fails the run if the current strays more than 10 nA from its mean in the power-down window or 1 uA in the enabled one.
