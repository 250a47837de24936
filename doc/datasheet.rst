kulamp datasheet
================

kulamp is a programmable-gain amplifier hard macro in SKY130 that drives the sampling capacitor of a microcontroller's ADC. You keep it powered down between conversions and enable it shortly before each one. It wakes to an output within 0.1% of its final value in at most 1.5 us at every corner, and a small sequencer raises a ready flag once that time has passed.

The core is a two-stage amplifier. Its first stage is an lvt PMOS pair folded into a cascoded NMOS mirror, and its push-pull output stage is biased by a floating class-AB loop in the Monticelli form. The loop sets a quiescent output current near 100 uA, while the output can source and sink far more than that during a transient, and this is what makes the wake-up fast. A string of eight equal res_high_po units sets gains of 1, 2, 4 and 8 from two static pins. A bias block mirrors a 10 uA reference current into the core. In power-down it holds every gate line off, and the whole macro then draws a few nanoamps.

Block diagram
-------------

.. code-block:: text

                    en ───────────┬──────────────┬──────────────┐
                                  │              │              │
    iref (10 uA) ──▶ kulamp_bias ─┴─ bias lines ─▶ kulamp_ota ───┴──▶ out ──▶ ADC sampling C (2 to 5 pF)
                                      inp ───────▶ (+)      ▲
                                                  (−) ◀── fb │
                                                   kulamp_fbnet ◀── out     gain1, gain0 (static)
    clk (16 MHz), rst_n, en ──▶ kulamp_seq ──▶ ready

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - Block
     - Contents
   * - kulamp_bias
     - Cascoded NMOS and PMOS mirrors that turn iref into the four gate lines of the core (pbias, pcasc, nbias and ncasc), a series switch that opens the iref branch, and clamps that pull every line off in power-down.
   * - kulamp_ota
     - The amplifier core with its Miller capacitors and nulling resistors, drawn in Magic with a common-centroid input pair.
   * - kulamp_fbnet
     - Eight 14.9 kOhm res_high_po units from out to vssa with a 2 pF MIM capacitor across each, four transmission gates onto fb, and the 2-to-4 decoder of gain1 and gain0.
   * - kulamp_seq
     - The wake-up sequencer in SystemVerilog.

The analog top level is the SPICE subcircuit ``kulamp`` (``spice/kulamp.spice``). The sequencer is placed beside it and takes the same en.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Pin
     - Direction
     - Function
   * - vdda
     - supply
     - 1.62 to 1.98 V
   * - vssa
     - supply
     - ground
   * - inp
     - input
     - signal, 0.15 to 0.7 V
   * - out
     - output
     - to the ADC's sampling capacitor, up to 1.2 V, pulled to vssa in power-down
   * - en
     - input
     - high enables the amplifier and starts the sequencer, low powers down and clears ready (1.8 V CMOS level)
   * - gain1, gain0
     - input
     - static gain select, where 00, 01, 10 and 11 select gains 1, 2, 4 and 8
   * - iref
     - input
     - 10 uA reference current, sunk while en is high and not at all in power-down
   * - clk
     - input
     - sequencer clock, 16 MHz
   * - rst_n
     - input
     - asynchronous active-low reset of the sequencer
   * - ready
     - output
     - high once the output has had its wake-up time

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Condition
     - Min
     - Typical
     - Max
     - Unit
   * - Supply voltage (vdda)
     - 1.62
     - 1.80
     - 1.98
     - V
   * - Temperature
     - -40
     - 27
     - 85
     - C
   * - Input voltage (inp)
     - 0.15
     -
     - 0.7
     - V
   * - Output voltage (gain times inp)
     -
     -
     - 1.2
     - V
   * - Load capacitance on out
     - 2
     -
     - 5
     - pF
   * - Reference current (iref)
     -
     - 10
     -
     - uA
   * - Clock frequency (clk)
     -
     - 16
     -
     - MHz

The reference must be a current source that can rest at its compliance limit, because the macro opens the iref branch in power-down and takes no current from it. Choose the gain so that gain times inp stays at or below 1.2 V (at gain 8, inp up to 0.15 V).

Enable and ready timing
-----------------------

Set gain1 and gain0 before you raise en, and hold them while en is high. The gain pins are static, and no run covers a change of gain while the amplifier is enabled.

When en rises, its release passes a two-flop synchroniser in kulamp_seq. ready rises on the 24th rising clk edge after the first edge that samples en high. At 16 MHz that is 1.500 to 1.5625 us after en rises, depending on where en falls within the clock period, so ready never comes before the specified wake-up time. You can sample out as soon as ready is high.

ready is low whenever en or rst_n is low. Either one clears the synchroniser, the counter and ready at once, without waiting for a clock edge, and any en-low pulse restarts the count. When en falls, the amplifier powers down and out is pulled to vssa.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Event
     - ready
   * - en rises (rst_n high, clk running)
     - rises on the 24th rising clk edge after the first edge that samples en high, 1.500 to 1.5625 us after en at 16 MHz
   * - en or rst_n falls
     - falls at once
   * - en low for any time while counting
     - the count restarts from the next rise of en

The sequencer's testbench (``tb/kulamp_seq_tb.sv``) checks this timing in Icarus around the model: en 3 ns before and 1 ns after a clock edge, a 25 ns en-low glitch between two edges, en and rst_n low in mid-count, ready falling within 0.2 ns of en and of rst_n, and 400 random en and rst_n events from a fixed seed. At every rise of ready it also checks that the model's output lies within 0.1% of its target. The bench reports no failure, and the reset test no unknown output with the clock running or stopped. The sequencer routed on sky130hd has 4.217 ns of setup slack and 0.209 ns of hold slack, the worst of the slow and fast corners with a 5% derate, and no routing violation (bench ``flow`` of ``signoff run signoff/kulamp.toml``).

Electrical characteristics
--------------------------

Every figure below comes from a transistor simulation at the corner named, of the whole macro unless the row says otherwise, with the sequencer running in ``d_cosim`` where the bench needs it. The Source column names the configuration of the ``signoff run`` that made the figure. In both configurations the core (kulamp_ota) is simulated from its Magic extraction, and the other blocks from their schematics with estimated wire loads. The limits are the specification's, except the rows marked "project", which hold the design's own budgets. A stretch row is a goal and gates nothing.

.. list-table:: Corners
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - Process
     - vdda
     - Temperature
     - Resistors and capacitors
   * - typical
     - tt
     - 1.80 V
     - 27 C
     - typical
   * - slow_cold
     - ss
     - 1.62 V
     - -40 C
     - high
   * - fast_hot
     - ff
     - 1.98 V
     - 85 C
     - low

.. list-table:: Electrical characteristics
   :header-rows: 1
   :widths: 18 20 12 10 10 10 20

   * - Parameter
     - Conditions
     - Limit
     - typical
     - slow_cold
     - fast_hot
     - Source
   * - Wake-up time
     - gain 4, 0.15 V in, 2 pF, from en to the last exit from 0.6 V ± 0.1%
     - at most 1500 ns
     - 650.5 ns
     - 778.9 ns
     - 532.9 ns
     - ``signoff/kulamp.toml``, extracted core
   * - Wake-up time (stretch)
     - as above, typical only
     - at most 700 ns
     - 650.5 ns
     -
     -
     - ``signoff/kulamp.toml``, extracted core
   * - Output peak after en rises (project)
     - as above
     - at most 0.9 V
     - 0.612 V
     - 0.626 V
     - 0.606 V
     - ``signoff/kulamp.toml``, extracted core
   * - Slew rate, rising
     - gain 1, 5 pF, 0.2 to 0.7 V, 20 to 80%
     - at least 8 V/us
     - 11.3 V/us
     - 10.0 V/us
     - 12.7 V/us
     - ``signoff/kulamp.toml``, extracted core
   * - Slew rate, falling
     - gain 1, 5 pF, 0.7 to 0.2 V, 80 to 20%
     - at least 8 V/us
     - 13.3 V/us
     - 11.8 V/us
     - 14.7 V/us
     - ``signoff/kulamp.toml``, extracted core
   * - Phase margin
     - gain 1, 5 pF
     - at least 55 deg
     - 67.6 deg
     - 68.9 deg
     - 59.9 deg
     - ``signoff/kulamp.toml``, extracted core
   * - Unity-gain frequency (project)
     - gain 1, 5 pF
     - at least 10 MHz
     - 14.8 MHz
     - 18.4 MHz
     - 13.7 MHz
     - ``signoff/kulamp.toml``, extracted core
   * - Phase margin at gains 2, 4 and 8 (project)
     - 5 pF
     - at least 55 deg
     - 73.4, 77.4, 83.0 deg
     - 78.6, 79.4, 83.4 deg
     - 67.9, 75.2, 82.4 deg
     - ``signoff/kulamp.toml``, extracted core
   * - Phase margin of the core alone
     - core as a unity-gain buffer into 5 pF, gate lines from the bias block's schematic
     - at least 55 deg
     - 69.1 deg
     - 70.7 deg
     - 61.0 deg
     - ``signoff/kulamp_core.toml``, extracted core
   * - Open-loop DC gain
     - output loaded by the string, 0.6 V out
     - at least 70 dB (project 90 dB)
     - 103.0 dB
     - 105.4 dB
     - 94.5 dB
     - ``signoff/kulamp.toml``, extracted core
   * - Open-loop DC gain at 1.2 V out (project)
     - output loaded by the string
     - at least 90 dB
     - 102.9 dB
     - 104.5 dB
     - 94.8 dB
     - ``signoff/kulamp.toml``, extracted core
   * - Systematic input offset (project)
     - no mismatch, gain 1 at 0.45 V, magnitude
     - at most 50 uV
     - 3.2 uV
     - 9.1 uV
     - 8.9 uV
     - ``signoff/kulamp.toml``, extracted core
   * - Offset sigma
     - 30 mismatch samples
     - at most 4 mV
     - 2.56 mV
     - 2.42 mV
     - 2.66 mV
     - ``signoff/kulamp.toml``, extracted core (slow_cold and fast_hot from ``signoff sim signoff/kulamp.toml offset gain --samples 30``)
   * - Gain error sigma (project)
     - gain 8, 0.15 V in, ratio of out to fb, 30 mismatch samples
     - at most 0.2%
     - 0.084%
     - 0.084%
     - 0.084%
     - ``signoff/kulamp.toml``, extracted core (slow_cold and fast_hot from ``signoff sim signoff/kulamp.toml offset gain --samples 30``)
   * - Supply current, enabled
     - vdda and iref pins, gain 4, 0.15 V in
     - at most 300 uA
     - 207.7 uA
     -
     -
     - ``signoff/kulamp.toml``, extracted core
   * - Supply current, power-down
     - vdda and iref pins, en low
     - at most 200 nA
     -
     -
     - 6.5 nA
     - ``signoff/kulamp.toml``, extracted core
   * - Output error when ready rises, gain 1
     - whole circuit with the sequencer, 0.6 V in, 5 pF
     - at most 0.1%
     - 0.0007%
     - 0.0017%
     - 0.0010%
     - ``signoff/kulamp.toml``, extracted core
   * - Output error when ready rises, gain 2
     - as above, 0.3 V in
     - at most 0.1%
     - 0.0015%
     - 0.0033%
     - 0.0020%
     - ``signoff/kulamp.toml``, extracted core
   * - Output error when ready rises, gain 4
     - as above, 0.15 V in
     - at most 0.1%
     - 0.0029%
     - 0.0065%
     - 0.0043%
     - ``signoff/kulamp.toml``, extracted core
   * - Output error when ready rises, gain 8
     - as above, 0.15 V in
     - at most 0.1%
     - 0.0057%
     - 0.0086%
     - 0.0030%
     - ``signoff/kulamp.toml``, extracted core
   * - Delay from en to ready (project)
     - en 3 ns before a clk edge, gains 1, 2, 4 and 8
     - 1500 to 1505 ns
     - 1503.44 to 1503.73 ns
     - 1503.45 to 1503.64 ns
     - 1503.52 to 1503.73 ns
     - ``signoff/kulamp.toml``, extracted core
   * - Output error after a supply ramp
     - vdda ramps in 10 us with en high, gain 4, 0.15 V in, 5 us after the ramp
     - at most 0.1%
     - 0.0029%
     - 0.0065%
     - 0.0043%
     - ``signoff/kulamp.toml``, extracted core

The plots below are drawn from the waveforms of the same run by ``doc/plot_figures.py`` (``make plots``), which also prints the figures that it marks.

.. figure:: kulamp_wake.png

   Wake-up at gain 4 from 0.15 V into 2 pF. The lower panel shows the last 3 mV of the approach to 0.6 V, with the 0.1% band shaded and each corner's settling time dotted.

.. figure:: kulamp_loop.png

   Loop gain at gain 1 into 5 pF, formed from the double-injection ratios of the loop bench. Each corner's unity-gain frequency is dotted.

.. figure:: kulamp_slew.png

   Both output edges at gain 1 into 5 pF, against time from the input step. The dotted lines mark 20 and 80% of the step, between which the slew rate is measured.

Offset and gain error under mismatch
------------------------------------

The sign-off run draws 30 fixed-seed mismatch samples at typical for the offset bench (gain 1 at 0.45 V) and for the gain bench (gain 8, ratio of out to fb, so that the offset cancels). At slow_cold and fast_hot, 30 samples of the same benches (``signoff sim signoff/kulamp.toml offset gain --samples 30``) give an offset sigma of 2.42 and 2.66 mV and a gain error sigma of 0.084% at both.

.. list-table::
   :header-rows: 1
   :widths: 28 14 14 14 14 16

   * - Figure
     - Mean
     - Sigma
     - Least
     - Greatest
     - Limit on sigma
   * - Input offset
     - 0.032 mV
     - 2.560 mV
     - -6.795 mV
     - 4.060 mV
     - at most 4 mV
   * - Gain error at gain 8
     - 0.001%
     - 0.084%
     - -0.199%
     - 0.131%
     - at most 0.2% (project)

Sigma is the sample standard deviation of the 30 values. The part has no trim. Allow for the whole spread of the offset at the output, which is the offset times the gain.

.. figure:: kulamp_mismatch.png

   Distributions of the 30 samples of offset and gain error at typical (``signoff/kulamp.toml``, extracted core).

Figures not met
---------------

Every row of the specification and every row of the project is met at every corner where it is judged. The model's wake-up time is judged against the transistors at typical alone, and the section on the model gives how far it lies from them at the other two corners.

Area
----

The core is drawn and measured. The bias block and the string are not drawn yet, and their areas are estimated from the devices in their schematics. Each MOSFET counts as its diffusion outline (its fingers' gate lengths plus the 0.29 um contacted source and drain strips, times the finger width), each resistor as its body and each capacitor as its MIM plate. The drawn core is 5.3 times the same sum of its own devices (3233 um²) because of dummies, guard rings, tap strips and wiring, so the bias block, which holds small devices of the same kind, is given that factor. The string is mostly large passives that tile closely, and its sum is given 50% for spacing, resistor heads and wiring.

.. list-table::
   :header-rows: 1
   :widths: 22 18 60

   * - Block
     - Area
     - Source
   * - kulamp_ota
     - 17262 um²
     - drawn, 112.5 by 153.4 um (``kulamp_ota.area_um2`` of ``signoff run signoff/kulamp_core.toml``)
   * - kulamp_bias
     - about 800 um²
     - estimate, 43 MOSFETs of 151 um² in all, times 5.3
   * - kulamp_fbnet
     - about 16500 um²
     - estimate, eight MIM capacitors of 31.6 by 31.6 um (7989 um²), eight res_high_po units of 2.85 by 130 um (2964 um²) and 36 MOSFETs (20 um²), plus 50%
   * - kulamp_seq
     - 2500 um²
     - routed, 50 by 50 um die with 31 cells in a 39.1 by 39.4 um core (the ``flow`` bench, OpenROAD on sky130hd)
   * - Wiring between the blocks
     - about 3700 um²
     - allowance of 10% of the four blocks
   * - Macro
     - about 40800 um²
     - sum of the rows above

.. figure:: kulamp_ota_layout.png
   :width: 50%

   The core's layout, drawn by ``make layout-png`` from the layout that ``layout/kulamp_ota.tcl`` writes.

Behavioural model
-----------------

``model/kulamp_model.sv`` is a real-number SystemVerilog model of the macro, with the pins inp, out, en, gain and vdda. You can use it in a system simulation in place of the transistors, and the sequencer's testbench runs around it. It holds out at vssa while en is low and for the bias wake delay after en rises. It then drives out toward gain times (inp plus the offset), with a cubic term about 0.7 V, within the output swing. The loop integrates the error at the GBW divided by the gain, each step is limited by the rising or falling slew rate, and the feedback string enters as a zero and a pole, so that a fast step passes the string's capacitive ratio before its resistive one.

The ``model`` bench fits the parameters at each corner from short runs of the same transistor netlists that ``signoff run`` simulates (the extracted core, the bias block and the string from their schematics). It then runs the model in Icarus on the wake-up case and on a 1 Vpp sine at gain 4, and times the transistors' own wake-up.

.. list-table:: Fitted parameters (``signoff run signoff/kulamp.toml``, bench ``model``)
   :header-rows: 1
   :widths: 30 14 14 14 28

   * - Parameter
     - typical
     - slow_cold
     - fast_hot
     - Transistor run
   * - GBW at gain 1
     - 14.85 MHz
     - 18.38 MHz
     - 13.71 MHz
     - loop gain at gain 1, 5 pF
   * - Slew rate, rising
     - 11.27 V/us
     - 9.97 V/us
     - 12.75 V/us
     - 0.2 to 0.7 V step at gain 1, 5 pF
   * - Slew rate, falling
     - 13.29 V/us
     - 11.83 V/us
     - 14.74 V/us
     - as above
   * - Bias wake delay
     - 297.4 ns
     - 425.1 ns
     - 230.5 ns
     - en to the output's last rise through 2% of 0.6 V, in a wake-up run of its own
   * - Input offset
     - -5.1 uV
     - -10.3 uV
     - 4.3 uV
     - DC sweep at gain 4
   * - Cubic term, per V²
     - -6.2e-6
     - -3.7e-6
     - -34.5e-6
     - DC sweep at gain 4, 0.2 to 1.2 V out
   * - String time constant
     - 33.2 ns
     - 38.3 ns
     - 27.4 ns
     - 25 mV step at gain 4 with the amplifier on
   * - Load time constant at fb
     - 6.73 ns
     - 8.48 ns
     - 5.15 ns
     - as above

.. list-table:: Model figures (``signoff run signoff/kulamp.toml``, bench ``model``)
   :header-rows: 1
   :widths: 30 22 16 16 16

   * - Figure
     - Limit
     - typical
     - slow_cold
     - fast_hot
   * - Wake-up time, model
     -
     - 624.3 ns
     - 738.7 ns
     - 536.5 ns
   * - Wake-up time, extracted transistors
     -
     - 650.5 ns
     - 778.9 ns
     - 532.9 ns
   * - Model's wake-up time against the transistors'
     - within 10% at typical
     - -4.0%
     - -5.2%
     - +0.7%
   * - HD3 at gain 4, 1 Vpp output about 0.7 V (stretch)
     - below -60 dBc
     - -128.3 dBc
     - -132.6 dBc
     - -113.5 dBc

The agreement is judged at typical alone, and the other two corners are printed for you. HD3 comes from the model alone, from a coherent record of 13 periods of a 317 kHz sine in 4096 points. The model does not slew at that frequency, so its HD3 is that of the cubic term fitted to the closed loop's DC transfer.
