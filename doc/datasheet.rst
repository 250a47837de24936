kulamp datasheet
================

kulamp is a programmable-gain amplifier hard macro in SKY130 that drives the sampling capacitor of a microcontroller's ADC. You keep it powered down between conversions and enable it shortly before each one. It wakes to an output within 0.1% of its final value in at most 1.5 us at every corner, and a small sequencer raises a ready flag once that time has passed.

The core is a two-stage amplifier. Its first stage is an lvt PMOS pair folded into a cascoded NMOS mirror, and its push-pull output stage is biased by a floating class-AB loop in the Monticelli form. The loop sets a quiescent output current near 100 uA, while the output can source and sink far more than that during a transient, and this is what makes the wake-up fast. A string of eight equal res_high_po units sets gains of 1, 2, 4 and 8 from two static pins, and a third static pin, chop, exchanges the two halves of the first stage, so that a sensor channel can average away the offset of two conversions. A bias block mirrors a 10 uA reference current into the core. In power-down it holds every gate line off, and the whole macro then draws a few nanoamps.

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
     - Cascoded NMOS and PMOS mirrors that turn iref into the four gate lines of the core (pbias, pcasc, nbias and ncasc), a series switch that opens the iref branch, a self-ending kick and a timed hold that bring pbias up at wake, and clamps that pull every line off in power-down.
   * - kulamp_ota
     - The amplifier core with its Miller capacitors and nulling resistors, its degenerated tail, top sources and fold sinks, its three chopper swaps and their drivers, drawn in Magic with a common-centroid input pair.
   * - kulamp_fbnet
     - Eight 6.5 kOhm res_high_po_5p73 units from out to vssa, each with two MIM capacitors in parallel across it (2.02 pF), four transmission gates onto fb, and the 2-to-4 decoder of gain1 and gain0.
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
   * - chop
     - input
     - static chop phase, 0 or 1, for the two conversions of a sensor channel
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

The reference must be a current source that can rest at its compliance limit, because the macro opens the iref branch in power-down and takes no current from it. Every figure of the amplifier in this datasheet is measured with the bench reference, a PMOS mirror with 1 pF on the iref net. Keep the capacitance of that net near this value, because a reference with much more capacitance there, such as an off-chip source through a pad, makes the wake-up at slow_cold fail its 1.5 us row. Choose the gain so that gain times inp stays at or below 1.2 V (at gain 8, inp up to 0.15 V).

Enable and ready timing
-----------------------

Set gain1, gain0 and chop at least 100 ns before you raise en, and hold them while en is high. These pins are static, and no run covers a change while the amplifier is enabled. A change of chop closer to en leaves charge on the core's gate nodes, and the wake-up can then overshoot: at fast_hot the output peaks at 1.02 V with chop moved from 0 to 1 10 ns before en, 0.76 V with 25 ns and 0.63 V with 100 ns (``signoff sim signoff/kulamp.toml wake --corner fast_hot --at chop=1 --at chop_setup_ns=10,25,100``, extracted blocks). The model warns when en rises within 100 ns of a change.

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

The sequencer's testbench (``tb/kulamp_seq_tb.sv``) checks this timing in Icarus around the model: en 3 ns before and 1 ns after a clock edge, a 25 ns en-low glitch between two edges, en and rst_n low in mid-count, ready falling within 0.2 ns of en and of rst_n, and 400 random en and rst_n events from a fixed seed, all at chop 0 and again at chop 1. At every rise of ready it also checks that the model's output lies within 0.1% of its target, and it counts the model's warnings of a setting changed while en is high or less than 100 ns before en rises. The bench reports no failure, and the reset test no unknown output with the clock running or stopped. The sequencer routed on sky130hd has 4.217 ns of setup slack and 0.209 ns of hold slack, the worst of the slow and fast corners with a 5% derate, and no routing violation (bench ``flow`` of ``signoff run signoff/kulamp.toml``).

Electrical characteristics
--------------------------

Every figure below comes from a transistor simulation at the corner named, of the whole macro unless the row says otherwise, with the sequencer running in ``d_cosim`` where the bench needs it. The Source column names the configuration of the ``signoff run`` that made the figure. In ``signoff/kulamp.toml`` all three analog blocks, kulamp_bias, kulamp_ota and kulamp_fbnet, are simulated from their Magic extractions and joined by the top level of ``spice/kulamp.spice``. Each block's own configuration extracts that block with the core beside it and reads the remaining block from its schematic netlist. ``signoff/kulamp_core.toml`` holds the core alone with the bias block's netlist, ``signoff/kulamp_bias.toml`` the bias block and the core with the string's netlist, and ``signoff/kulamp_fbnet.toml`` the string and the core with the bias block's netlist. ``signoff/kulamp_macro.toml`` simulates the whole macro from one extraction of its top-level layout, so its figure includes the wiring between the blocks. The schematics carry no estimated wire loads, so every wire load in these figures comes from an extraction. The limits are the specification's, except the rows marked "project", which hold the design's own budgets. A stretch row is a goal and gates nothing.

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
     - 425.8 ns
     - 510.3 ns
     - 366.1 ns
     - ``signoff/kulamp.toml``, extracted blocks
   * - Wake-up time (stretch)
     - as above, typical only
     - at most 700 ns
     - 425.8 ns
     -
     -
     - ``signoff/kulamp.toml``, extracted blocks
   * - Wake-up time at chop 1 (project)
     - as the wake-up time, chop at 1
     - at most 1500 ns
     - 429.5 ns
     - 512.6 ns
     - 367.9 ns
     - ``signoff/kulamp.toml``, extracted blocks
   * - Wake-up time after a late chop change (project)
     - as the wake-up time, chop moved from 0 to 1 100 ns before en
     - at most 1500 ns
     - 409.4 ns
     - 438.5 ns
     - 369.9 ns
     - ``signoff/kulamp.toml``, extracted blocks
   * - Wake-up time of the drawn macro
     - as the wake-up time, the whole macro from one extraction of its top-level layout, its inter-block wiring included
     - at most 1500 ns
     - 432.3 ns
     - 514.6 ns
     - 371.5 ns
     - ``signoff/kulamp_macro.toml``, extracted macro
   * - Wake-up time in the bias block's configuration
     - as the wake-up time, the string from its schematic netlist
     - at most 1500 ns
     - 361.3 ns
     - 490.4 ns
     - 343.1 ns
     - ``signoff/kulamp_bias.toml``, extracted bias block and core
   * - Output peak after en rises (project)
     - gain 4, 0.15 V in, 2 pF, from the settled power-down state; fails after a power-down of 1 to 100 us
     - at most 0.9 V
     - 0.601 V
     - 0.602 V
     - 0.601 V
     - ``signoff/kulamp.toml``, extracted blocks
   * - Output peak after a late chop change (project)
     - gain 4, 0.15 V in, 2 pF, chop moved from 0 to 1 100 ns before en, from the settled power-down state; fails after a power-down of 1 to 100 us
     - at most 0.9 V
     - 0.601 V
     - 0.600 V
     - 0.601 V
     - ``signoff/kulamp.toml``, extracted blocks
   * - Slew rate, rising
     - gain 1, 5 pF, 0.2 to 0.7 V, 20 to 80%
     - at least 8 V/us
     - 10.6 V/us
     - 9.4 V/us
     - 11.8 V/us
     - ``signoff/kulamp.toml``, extracted blocks
   * - Slew rate, falling
     - gain 1, 5 pF, 0.7 to 0.2 V, 80 to 20%
     - at least 8 V/us
     - 12.4 V/us
     - 11.8 V/us
     - 13.5 V/us
     - ``signoff/kulamp.toml``, extracted blocks
   * - Phase margin
     - gain 1, 5 pF, 0.45 V in
     - at least 55 deg
     - 71.2 deg
     - 67.0 deg
     - 63.8 deg
     - ``signoff/kulamp.toml``, extracted blocks
   * - Phase margin at 0.7 V in (project)
     - gain 1, 5 pF, chop at 0 and at 1, the worse
     - at least 55 deg
     - 72.1 deg
     - 65.7 deg
     - 64.5 deg
     - ``signoff/kulamp.toml``, extracted blocks
   * - Unity-gain frequency (project)
     - gain 1, 5 pF
     - at least 10 MHz
     - 14.0 MHz
     - 15.9 MHz
     - 13.0 MHz
     - ``signoff/kulamp.toml``, extracted blocks
   * - Phase margin at gains 2, 4 and 8 (project)
     - 5 pF
     - at least 55 deg
     - 66.9, 75.7, 83.5 deg
     - 66.9, 74.2, 82.3 deg
     - 63.6, 74.9, 83.2 deg
     - ``signoff/kulamp.toml``, extracted blocks
   * - Phase margin at chop 1 (project)
     - gains 1, 2, 4 and 8, 5 pF
     - at least 55 deg
     - 71.2, 66.8, 75.7, 83.5 deg
     - 66.8, 66.7, 74.1, 82.2 deg
     - 63.8, 63.6, 74.8, 83.2 deg
     - ``signoff/kulamp.toml``, extracted blocks
   * - Phase margin of the core alone
     - core as a unity-gain buffer into 5 pF, gate lines from the bias block's netlist (no wire loads)
     - at least 55 deg
     - 72.2 deg
     - 68.2 deg
     - 64.5 deg
     - ``signoff/kulamp_core.toml``, extracted core
   * - Mirror pole over the crossover (project)
     - mirror pole at mg, where its admittance reaches 45 deg with the loop opened, over the unity-gain frequency at gain 1, 5 pF
     - at least 3
     - 5.18
     - 3.61
     - 5.96
     - ``signoff/kulamp.toml``, extracted blocks
   * - Output noise (project)
     - gain 4, 0.15 V in, 2 pF, chop 0, 10 Hz to 100 MHz, ``.noise`` estimate
     - at most 350 uV rms at typical, 450 uV rms
     - 333.4 uV rms
     - 283.1 uV rms
     - 381.6 uV rms
     - ``signoff/kulamp.toml``, extracted blocks
   * - Input-referred noise at 1 kHz and 100 kHz (project)
     - as above, typical only
     - at most 210 and 40 nV/rtHz
     - 182.6, 36.9 nV/rtHz
     -
     -
     - ``signoff/kulamp.toml``, extracted blocks
   * - Open-loop DC gain
     - output loaded by the string, 0.6 V out, the same at chop 0 and 1
     - at least 70 dB (project 90 dB)
     - 100.9 dB
     - 112.6 dB
     - 90.9 dB
     - ``signoff/kulamp.toml``, extracted blocks
   * - Open-loop DC gain at 1.2 V out (project)
     - output loaded by the string, the same at chop 0 and 1
     - at least 90 dB
     - 102.0 dB
     - 113.9 dB
     - 91.8 dB
     - ``signoff/kulamp.toml``, extracted blocks
   * - Systematic input offset (project)
     - no mismatch, gain 1 at 0.45 V, magnitude
     - at most 50 uV
     - 8.5 uV
     - 6.1 uV
     - 5.0 uV
     - ``signoff/kulamp.toml``, extracted blocks
   * - Offset sigma
     - 30 mismatch samples, chop at 0
     - at most 4 mV
     - 1.64 mV
     - 1.51 mV
     - 1.73 mV
     - ``signoff/kulamp.toml``, extracted blocks (slow_cold and fast_hot from ``signoff sim signoff/kulamp.toml offset gain --corner slow_cold,fast_hot --samples 30``)
   * - Offset sigma, average of chop 0 and 1 (project)
     - 30 mismatch samples, both phases of each sample
     - at most 50 uV
     - 3.66 uV
     - 2.55 uV
     - 10.06 uV
     - as the offset sigma
   * - Gain error sigma (project)
     - gain 8, 0.15 V in, ratio of out to fb, 30 mismatch samples
     - at most 0.2%
     - 0.074%
     - 0.074%
     - 0.074%
     - as the offset sigma
   * - Supply current, enabled
     - vdda and iref pins, gain 4, 0.15 V in
     - at most 300 uA
     - 255.6 uA
     -
     -
     - ``signoff/kulamp.toml``, extracted blocks
   * - Supply current, power-down
     - vdda and iref pins, en low
     - at most 200 nA
     -
     -
     - 9.3 nA
     - ``signoff/kulamp.toml``, extracted blocks
   * - Output error when ready rises, gain 1
     - whole circuit with the sequencer, 0.6 V in, 5 pF
     - at most 0.1%
     - 0.0017%
     - 0.0011%
     - 0.0016%
     - ``signoff/kulamp.toml``, extracted blocks
   * - Output error when ready rises, gain 2
     - as above, 0.3 V in
     - at most 0.1%
     - 0.0033%
     - 0.0021%
     - 0.0029%
     - ``signoff/kulamp.toml``, extracted blocks
   * - Output error when ready rises, gain 4
     - as above, 0.15 V in
     - at most 0.1%
     - 0.0065%
     - 0.0042%
     - 0.0056%
     - ``signoff/kulamp.toml``, extracted blocks
   * - Output error when ready rises, gain 8
     - as above, 0.15 V in
     - at most 0.1%
     - 0.0098%
     - 0.0051%
     - 0.0165%
     - ``signoff/kulamp.toml``, extracted blocks
   * - Output error when ready rises at chop 1 (project)
     - gain 4 at 0.15 and 0.3 V in, gain 8 at 0.15 V in
     - at most 0.1%
     - 0.0065, 0.0050, 0.0098%
     - 0.0042, 0.0026, 0.0051%
     - 0.0056, 0.0082, 0.0165%
     - ``signoff/kulamp.toml``, extracted blocks
   * - Output error when ready rises in the string's configuration
     - gains 1, 2, 4 and 8 as in the rows above, the bias block from its schematic netlist
     - at most 0.1%
     - 0.0017, 0.0033, 0.0065, 0.0098%
     - 0.0011, 0.0021, 0.0042, 0.0051%
     - 0.0016, 0.0029, 0.0056, 0.0165%
     - ``signoff/kulamp_fbnet.toml``, extracted string and core
   * - Delay from en to ready (project)
     - en 3 ns before a clk edge, gains 1, 2, 4 and 8
     - 1500 to 1505 ns
     - 1503.55 to 1503.70 ns
     - 1503.53 to 1503.89 ns
     - 1503.49 to 1503.71 ns
     - ``signoff/kulamp.toml``, extracted blocks
   * - Output error after a supply ramp
     - vdda ramps in 10 us with en high, gain 4, 0.15 V in, 5 us after the ramp
     - at most 0.1%
     - 0.0065%
     - 0.0042%
     - 0.0056%
     - ``signoff/kulamp.toml``, extracted blocks


The plots below are drawn from the waveforms of the ``signoff/kulamp.toml`` run behind the table, all three blocks extracted, by ``doc/plot_figures.py`` (``make plots``), which also prints the figures that it marks.

.. figure:: kulamp_wake.png

   Wake-up at gain 4 from 0.15 V into 2 pF. The lower panel shows the last 3 mV of the approach to 0.6 V, with the 0.1% band shaded and each corner's settling time dotted.

.. figure:: kulamp_loop.png

   Loop gain at gain 1 into 5 pF, formed from the double-injection ratios of the loop bench. Each corner's unity-gain frequency is dotted.

.. figure:: kulamp_slew.png

   Both output edges at gain 1 into 5 pF, against time from the input step. The dotted lines mark 20 and 80% of the step, between which the slew rate is measured.

Offset and gain error under mismatch
------------------------------------

The sign-off run of ``signoff/kulamp.toml`` draws 30 fixed-seed mismatch samples at typical for the offset bench (gain 1 at 0.45 V) and for the gain bench (gain 8, ratio of out to fb, so that the offset cancels), with all three blocks simulated from their extractions. The offset bench solves each sample at chop 0 and then at chop 1. At slow_cold and fast_hot, 30 samples of the same benches on the same extractions (``signoff sim signoff/kulamp.toml offset gain --corner slow_cold,fast_hot --samples 30``) give an offset sigma of 1.51 and 1.73 mV, a sigma of 2.55 and 10.06 uV for the average of the two phases, and a gain error sigma of 0.074% at both.

.. list-table::
   :header-rows: 1
   :widths: 28 14 14 14 14 16

   * - Figure
     - Mean
     - Sigma
     - Least
     - Greatest
     - Limit on sigma
   * - Input offset at chop 0
     - 0.224 mV
     - 1.636 mV
     - -2.968 mV
     - 3.327 mV
     - at most 4 mV
   * - Input offset at chop 1
     - -0.241 mV
     - 1.636 mV
     - -3.332 mV
     - 2.954 mV
     -
   * - Average of the two phases
     - -8.74 uV
     - 3.66 uV
     - -15.20 uV
     - -2.61 uV
     - at most 50 uV (project)
   * - Gain error at gain 8
     - -0.007%
     - 0.074%
     - -0.169%
     - 0.106%
     - at most 0.2% (project)

Sigma is the sample standard deviation of the 30 values. The part has no trim. Allow for the whole spread of the offset at the output, which is the offset times the gain. The gain error's limit bounds its sigma rather than each part, and every one of the 30 samples lies within 0.17%.

.. figure:: kulamp_mismatch.png

   Distributions of the 30 samples of the offset at chop 0, of the average of the two chop phases and of the gain error at typical (``signoff/kulamp.toml``, extracted blocks).

Sensor channels
---------------

A sensor channel (a bridge, a thermistor or a thermocouple) needs less offset than the untrimmed 1.6 mV sigma of the pair. Convert each of its samples twice, once with chop at 0 and once with chop at 1, and take the average of the two conversions. At chop 1 the core exchanges inp and fb at the pair's gates and exchanges its two cascoded NMOS stacks and its two cascoded PMOS stacks between the output and mirror branches. The loop keeps its sign, gain and dynamics, and every row holds in both phases. The first stage's offset changes sign, so the average holds only the residue of the devices outside the swaps (the floating class-AB devices, the level shift and the output stage): 3.7 uV sigma at typical and 10.1 uV at fast_hot, against 1.6 mV in either phase. Set chop like the gain pins, at least 100 ns before en rises. After a power-down of 1 to 100 us the output can still overshoot far above 0.9 V at wake, whatever the chop setup, before it settles.

Use gain 4 for a sensor channel. From 0.15 V in, gain 8 already puts the output at 1.2 V, the top of its range, so gain 8 has room for no span at all. Shift the sensor's signal into 0.15 to 0.3 V before inp, for example by returning the lower end of a bridge or a thermistor divider to a 0.15 V reference instead of vssa and choosing the divider so that the whole span lies in that range. The output then covers 0.6 to 1.2 V, and 0.1% of the 150 mV span is 150 uV at the input, about 40 times the chopped offset sigma at typical. The ``function`` bench holds the output within 0.1% when ready rises at chop 1, at gain 4 with 0.15 and 0.3 V in and at gain 8 (row function_chopped).

The average also removes the pair's flicker noise below about a quarter of the conversion rate. ngspice has no periodic noise analysis, so this is not simulated, and the noise figures below are those of one phase.

Noise and rejection
-------------------

The first stage is sized for noise: its pair, tail and Miller capacitors are scaled up together, and its top sources and fold sinks are degenerated, so that the output carries well under one LSB of a 12-bit ADC on 1.8 V (440 uV) over the whole band that the sampling capacitor sees. The figures below are estimates from ngspice's ``.noise``, AC and DC analyses of the whole macro with chop at 0, all three blocks simulated from their extractions (``make noise``, which runs ``signoff sim signoff/kulamp.toml noise --at all_gains=1`` and ``psrr cmrr`` at the three corners). ngspice's devices make no noise in a transient, so no transient figure includes noise. The input's 1 kOhm series resistor is made noiseless, so the figures hold the macro's own noise. Output noise is integrated from 10 Hz. The rows output_noise_typical (at most 350 uV rms at typical), output_noise (at most 450 uV rms at every corner), input_noise_1k (at most 210 nV/rtHz) and input_noise_100k (at most 40 nV/rtHz) judge the gain-4 figures in ``signoff run signoff/kulamp.toml``.

.. list-table:: Noise at 0.15 V in, 2 pF, chop 0
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - typical
     - slow_cold
     - fast_hot
   * - Input-referred density at 10 Hz, 1 kHz and 100 kHz, gain 1
     - 1290, 182, 34.5 nV/rtHz
     - 972, 137, 25.9 nV/rtHz
     - 1604, 227, 42.7 nV/rtHz
   * - Output noise, 10 Hz to 10 MHz, gain 1
     - 78 uV rms
     - 62 uV rms
     - 97 uV rms
   * - Output noise, 10 Hz to 100 MHz, gain 1
     - 197 uV rms, 0.45 LSB
     - 175 uV rms, 0.40 LSB
     - 196 uV rms, 0.45 LSB
   * - Input-referred density at 10 Hz, 1 kHz and 100 kHz, gain 2
     - 1290, 183, 37.7 nV/rtHz
     - 972, 138, 29.4 nV/rtHz
     - 1604, 227, 45.5 nV/rtHz
   * - Output noise, 10 Hz to 10 MHz, gain 2
     - 181 uV rms
     - 153 uV rms
     - 219 uV rms
   * - Output noise, 10 Hz to 100 MHz, gain 2
     - 274 uV rms, 0.62 LSB
     - 234 uV rms, 0.53 LSB
     - 305 uV rms, 0.69 LSB
   * - Input-referred density at 10 Hz, 1 kHz and 100 kHz, gain 4
     - 1290, 183, 36.9 nV/rtHz
     - 972, 138, 28.6 nV/rtHz
     - 1604, 227, 44.8 nV/rtHz
   * - Output noise, 10 Hz to 10 MHz, gain 4
     - 265 uV rms
     - 224 uV rms
     - 320 uV rms
   * - Output noise, 10 Hz to 100 MHz, gain 4
     - 333 uV rms, 0.76 LSB
     - 283 uV rms, 0.64 LSB
     - 382 uV rms, 0.87 LSB
   * - Input-referred density at 10 Hz, 1 kHz and 100 kHz, gain 8
     - 1290, 182, 36.0 nV/rtHz
     - 972, 138, 27.6 nV/rtHz
     - 1604, 227, 44.0 nV/rtHz
   * - Output noise, 10 Hz to 10 MHz, gain 8
     - 379 uV rms
     - 312 uV rms
     - 460 uV rms
   * - Output noise, 10 Hz to 100 MHz, gain 8
     - 428 uV rms, 0.97 LSB
     - 355 uV rms, 0.81 LSB
     - 503 uV rms, 1.15 LSB

.. figure:: kulamp_noise.png
   :width: 70%

   Input-referred noise at gain 4 at the three corners, and at typical before the low-noise first stage (the extracted blocks of commit 909508e), ``.noise`` estimates (``make plots``).

.. list-table:: Rejection at gain 1
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - typical
     - slow_cold
     - fast_hot
   * - Supply rejection of vdda, input-referred, 1 kHz
     - 87.5 dB
     - 83.1 dB
     - 85.2 dB
   * - Supply rejection of vdda, input-referred, 100 kHz
     - 47.6 dB
     - 44.2 dB
     - 47.6 dB
   * - Common-mode rejection, from the offset's change over 0.15 to 0.7 V in
     - 98.5 dB
     - 109.5 dB
     - 88.5 dB

The common-mode figure is the buffer's whole change of offset over the input range, so it includes the finite loop gain as well as the pair's common-mode rejection. No device dominates the noise now: at gain 4 and typical the fold sinks, their resistors, the top sources, their resistors, the pair and the string each give 11 to 16% of the output noise power (``make noise-devices``, schematic). The design notes give the breakdown before and after the change.

Figures not met
---------------

Every row of the specification and every row of the project is met at every corner where it is judged in ``signoff/kulamp.toml`` and in the block configurations ``signoff/kulamp_core.toml``, ``signoff/kulamp_bias.toml``, ``signoff/kulamp_fbnet.toml`` and ``signoff/kulamp_macro.toml``, in the cases that their benches run, and every stretch row of that run is met too. The model's wake-up time and its HD3 are judged against the transistors at typical alone, and the section on the model gives how far they lie from them at the other two corners. At the crossings of the ranges outside the sign-off corners (``make crossings``), the open-loop gain at ff, 85 C with 1.62 V is 88.9 dB at 0.6 V out and 87.9 dB at 1.2 V out, under the project's 90 dB budget, and 89.2 dB at 0.6 V out with 1.98 V and the passives high. The specification's dc_gain row asks for 70 dB, and the output error at gain 8 is at most 0.017% at the sign-off corners. The project row wake_peak is met only from the settled power-down state where its bench starts: after a power-down of 1 to 100 us, charge left on unclamped nodes of the core makes the output overshoot far above 0.9 V at wake before it settles. Both cases stand in ``signoff/pending``.

Area
----

Every analog block is drawn in Magic by its own script in ``layout/``, and ``layout/kulamp.tcl`` places the three blocks and wires them into the macro. The areas below are the ``area_um2`` figures of the sign-off runs named, each from the block's own layout.

.. list-table::
   :header-rows: 1
   :widths: 22 22 56

   * - Block
     - Area
     - Source
   * - kulamp_ota
     - 20581 um²
     - 124.2 by 165.7 um (``signoff run signoff/kulamp_core.toml``)
   * - kulamp_bias
     - 2157 um²
     - 40.0 by 54.0 um (``signoff run signoff/kulamp_bias.toml``)
   * - kulamp_fbnet
     - 13700 um²
     - 79.2 by 173.0 um (``signoff run signoff/kulamp_fbnet.toml``)
   * - kulamp
     - 39406 um²
     - 223.0 by 176.7 um, the macro with its supply straps (``signoff run signoff/kulamp_macro.toml``)
   * - kulamp_seq
     - 2500 um²
     - routed, 50 by 50 um die with 31 cells in a 39.1 by 39.4 um core (the ``flow`` bench, OpenROAD on sky130hd), placed apart from the macro

The string and the core stand side by side, as tall as the string's capacitor field, with a channel between them that carries two supply straps and one metal3 lane for each net that joins the blocks. The bias block is turned over and sits in the core's top-right corner, which the core leaves empty for it, with its four gate lines facing the core, and they cross the core on metal4 to their lanes. The Miller capacitors sit at the core's lower right, over its sink and cascode rows.

.. figure:: kulamp_layout.png
   :width: 60%

   The macro: the feedback string on the left with its tap switches at the top, the channel, the core, and the bias block at the upper right, with the three vssa and three vdda straps on metal4 (``make layout-png``).

.. figure:: kulamp_ota_layout.png
   :width: 50%

   The core, drawn by ``layout/kulamp_ota.tcl``.

.. figure:: kulamp_bias_layout.png
   :width: 40%

   The bias block, drawn by ``layout/kulamp_bias.tcl``. The units of each mirror are interdigitated with the units that they copy, with a dummy at each end of every row.

.. figure:: kulamp_fbnet_layout.png
   :width: 40%

   The feedback string, drawn by ``layout/kulamp_fbnet.tcl``. The resistor units lie under the capacitor field, and the decoder and tap switches form one row along the edge nearest fb.

Integration
-----------

You place kulamp as a hard macro from its abstract, ``build/layout/kulamp.lef``, which ``make layout`` writes beside ``build/layout/kulamp.gds``. The macro's supplies are six metal4 straps, 1.6 um wide, that run its whole height. Nothing of the macro is drawn on metal5, and the abstract has no metal5 obstruction, so your grid's metal5 stripes run across the macro and drop a via4 onto every strap that they cross. Inside the macro the vdda straps are joined by a metal2 bar and the vssa straps by a metal3 bar, both along the bottom edge under the blocks.

.. list-table::
   :header-rows: 1
   :widths: 9 10 10 8 43 20

   * - Pin
     - Direction
     - Use
     - Layer
     - Position (um from the lower left corner)
     - Antenna area
   * - vdda
     - INOUT
     - POWER
     - met4
     - three straps from y = 0.2 to the top edge, at x = 36.2, 83.4 and 220.4 (left edges)
     -
   * - vssa
     - INOUT
     - GROUND
     - met4
     - three straps from y = 1.2 to the top edge, at x = 1.35, 81.2 and 218.2 (left edges)
     -
   * - inp
     - INPUT
     - ANALOG
     - met3
     - top edge, x = 87.5
     - diffusion 11.6 um²
   * - out
     - OUTPUT
     - ANALOG
     - met3
     - top edge, x = 85.9
     - diffusion 45.4 um²
   * - iref
     - INPUT
     - ANALOG
     - met3
     - right edge, y = 118.2
     - diffusion 5.8 um²
   * - en
     - INPUT
     - SIGNAL
     - met3
     - top edge, x = 89.1
     - gate 2.88 um²
   * - chop
     - INPUT
     - SIGNAL
     - met3
     - top edge, x = 86.7
     - gate 0.75 um²
   * - gain1
     - INPUT
     - SIGNAL
     - met3
     - left edge, y = 165.8
     - gate 0.63 um²
   * - gain0
     - INPUT
     - SIGNAL
     - met3
     - left edge, y = 164.8
     - gate 0.63 um²

The signal pins are 0.4 um wide. Each top pin is given in the abstract as the whole of its metal3 lane in the channel, because Magic's abstract keeps the metal3 that joins a pin's label, but the lanes lie under the macro's metal4 obstruction up to y = 158.1 um, so your router reaches them at the top edge. The antenna areas are those that Magic writes into the abstract from the macro's extraction: the gate area on each input that drives gates alone, and the diffusion area on each pin that reaches a junction (the input swap, the output devices and the bias block's series switch). Magic's antenna check on the macro's own extraction finds no violation (bench ``antenna`` of ``signoff run signoff/kulamp.toml``).

With the sky130hd platform's stock ``pdn.tcl``, connect the macro by global connections, vdda to VDD and vssa to VSS, as ``flow/integrate.tcl`` does for its instance amp:

.. code-block:: tcl

   add_global_connection -net VDD -inst_pattern {^amp$} -pin_pattern {^vdda$} -power
   add_global_connection -net VSS -inst_pattern {^amp$} -pin_pattern {^vssa$} -ground

Its core grid runs 1.6 um metal5 stripes at a 27.2 um pitch across the macro, and its macro grid (``add_pdn_connect -layers {met4 met5}``) drops the vias onto the straps. The grid's own metal4 stripes stop at the macro's halo.

The ``integrate`` bench of ``signoff/kulamp.toml`` (``make integrate``, ``flow/run_integration.sh``) places the macro as an integrator would. It synthesises the sequencer with the stock flow, reads the platform's technology LEF and cells and the macro's abstract, fixes the macro at the right of a small floorplan with a 40 um strip of rows on its left, places the sequencer's cells in those rows with die pins for every port of both blocks, runs the stock ``pdn.tcl`` unchanged, and routes every signal net, en to both blocks. The sequencer goes in as cells, because the abstract that its own flow writes has its supplies on metal5 under an obstruction that the stock grid cannot reach. In ``signoff run signoff/kulamp.toml`` the bench finds no PDN error, no supply pin left unconnected by ``check_power_grid`` on VDD and VSS (the macro's six straps included) and no detailed routing violation. The grid gives three warnings that it put no via4 where a metal5 stripe overlaps the top ends of the three vssa straps by only 0.68 um, and every strap is still connected by the stripes below.

.. figure:: kulamp_integration.png
   :width: 70%

   The integration run: the sequencer's cells in the rows on the left, the macro on the right, and the stock grid's metal5 stripes across both (``make integration-png``).

Behavioural model
-----------------

``model/kulamp_model.sv`` is a real-number SystemVerilog model of the macro, with the pins inp, out, en, gain, chop and vdda. You can use it in a system simulation in place of the transistors, and the sequencer's testbench runs around it. It holds out at vssa while en is low and for the bias wake delay after en rises. It then drives out toward gain times (inp plus the offset), within the output swing. The offset has a chopped part, which changes sign with chop, and a residue, which does not. The model prints a warning when gain or chop changes while en is high, or less than 100 ns before en rises. The error at fb first passes through the pair's transfer, a cubic term and then a square term. When the cubic term is compressive it takes the form of a tanh with the same cubic term, so that a large error saturates as the pair's tail current does instead of folding back. The loop integrates the pair's output at the GBW divided by the gain, each step is limited by the rising or falling slew rate, and the output stage then bends the integrator's output by a square and a cubic term about 0.7 V. Both nonlinearities sit inside the loop, so the loop gain divides their distortion, and less of it is corrected as the loop gain falls with frequency. The feedback string enters as a zero and a pole, so that a fast step passes the string's capacitive ratio before its resistive one.

The ``model`` bench fits the parameters at each corner from short runs of the same transistor netlists that ``signoff run`` simulates, all three blocks from their extractions. It records the hd3 bench's case on the transistors at 98, 317 and 977 kHz, fits the four distortion terms from the 98 and 977 kHz records alone, and runs the model in Icarus on the wake-up case and on the 317 kHz record. It times the transistors' own wake-up with the wake bench.

.. list-table:: Fitted parameters (``signoff run signoff/kulamp.toml``, bench ``model``, extracted blocks)
   :header-rows: 1
   :widths: 30 14 14 14 28

   * - Parameter
     - typical
     - slow_cold
     - fast_hot
     - Transistor run
   * - GBW at gain 1
     - 14.04 MHz
     - 15.92 MHz
     - 12.99 MHz
     - loop gain at gain 1, 5 pF
   * - Slew rate, rising
     - 10.60 V/us
     - 9.43 V/us
     - 11.85 V/us
     - 0.2 to 0.7 V step at gain 1, 5 pF
   * - Slew rate, falling
     - 12.38 V/us
     - 11.80 V/us
     - 13.50 V/us
     - as above
   * - Bias wake delay
     - 146.5 ns
     - 195.5 ns
     - 101.3 ns
     - en to the output's last rise through 2% of 0.6 V, in a wake-up run of its own
   * - Input offset, chopped part
     - 0.0 uV
     - 0.0 uV
     - -0.03 uV
     - half the difference of DC sweeps at gain 4 at chop 0 and chop 1
   * - Input offset, residue
     - -10.6 uV
     - -6.6 uV
     - -11.3 uV
     - half the sum of the same sweeps
   * - Pair's square term, per V
     - -0.207
     - -0.334
     - -0.164
     - complex HD2 of the hd3 bench's records of 4 and 40 periods (98 and 977 kHz), gain 4, 1 Vpp about 0.7 V
   * - Pair's cubic term, per V²
     - -14.98
     - -23.78
     - -10.05
     - complex HD3 of the same records
   * - Output stage's square term, per V
     - -6.91e-3
     - -13.82e-3
     - 1.73e-3
     - complex HD2 of the same records
   * - Output stage's cubic term, per V²
     - -17.8e-3
     - -12.2e-3
     - -27.2e-3
     - complex HD3 of the same records
   * - String time constant
     - 17.1 ns
     - 18.5 ns
     - 14.9 ns
     - 25 mV step at gain 4 with the amplifier on
   * - Load time constant at fb
     - 6.61 ns
     - 8.17 ns
     - 5.16 ns
     - as above

The extracted netlists carry no mismatch, and the two phases of the core are then mirror images of each other, so the chopped part of the offset fits to zero. On a mismatch sample it carries the pair's offset.

.. list-table:: Model figures (``signoff run signoff/kulamp.toml``, bench ``model``, extracted blocks)
   :header-rows: 1
   :widths: 30 22 16 16 16

   * - Figure
     - Limit
     - typical
     - slow_cold
     - fast_hot
   * - Wake-up time, model
     -
     - 425.4 ns
     - 471.9 ns
     - 339.1 ns
   * - Wake-up time, extracted transistors
     -
     - 425.8 ns
     - 510.3 ns
     - 366.1 ns
   * - Model's wake-up time against the transistors'
     - within 10% at typical
     - -0.09%
     - -7.5%
     - -7.4%
   * - HD3 at gain 4, 1 Vpp output about 0.7 V, 317 kHz, model (stretch)
     - below -60 dBc
     - -71.6 dBc
     - -76.9 dBc
     - -66.7 dBc
   * - HD3 as above, extracted transistors (project, stretch)
     - below -60 dBc
     - -71.8 dBc
     - -77.0 dBc
     - -66.8 dBc
   * - Model's HD3 against the transistors' (project)
     - within 3 dB at typical
     - +0.13 dB
     - +0.14 dB
     - +0.08 dB
   * - HD2 as above, model
     -
     - -69.5 dBc
     - -64.8 dBc
     - -77.7 dBc
   * - HD2 as above, extracted transistors
     -
     - -69.6 dBc
     - -64.4 dBc
     - -77.7 dBc

Both agreements are judged at typical alone, and the other two corners are printed for you. Each harmonic comes from a coherent record of 4096 points of 10 ns after 3 us of settling, 1 Vpp at gain 4 about 0.7 V into 2 pF, taken by the hd3 bench on the transistors and by the model's own bench in Icarus. The fit compares the harmonics in size and in phase against the fundamental, and it sets the four distortion terms so that the model's HD2 and HD3 match the transistors' in the records of 4 and 40 periods (98 and 977 kHz). There the fitted model lies within 0.5 dB of the transistors' HD3 and within 1.4 dB of their HD2 at every corner. The 13-period record at 317 kHz, between the two, never enters the fit, and the model's HD3 there is compared with the transistors' (model_hd3_agreement, at most 3 dB at typical). The model slews at none of these frequencies, so its harmonics come from the four distortion terms divided by the loop.
