# kulamp

kulamp is a duty-cycled programmable-gain amplifier hard macro in SKY130. It drives the sampling capacitor of a microcontroller's ADC, sits in power-down between conversions, and must wake to an output settled within 0.1% in at most 1.5 us at every corner. Its core is a two-stage amplifier whose push-pull output stage is biased by a floating class-AB loop in the Monticelli form, so a quiescent output current near 100 uA still gives a large transient drive. A feedback string sets gains of 1, 2, 4 and 8 from two static pins, a static chop pin exchanges the first stage's halves so that a sensor channel can average away its offset over two conversions, and a small sequencer raises a ready flag 24 clock cycles after enable.

```
                 en ───────────┬──────────────┬──────────────┐
                               │              │              │
 iref (10 uA) ──▶ kulamp_bias ─┴─ bias lines ─▶ kulamp_ota ───┴──▶ out ──▶ ADC sampling C (2 to 5 pF)
                                   inp ───────▶ (+)      ▲
                                               (−) ◀── fb │
                                                kulamp_fbnet ◀── out     gain1, gain0, chop (static)
 clk (16 MHz), rst_n, en ──▶ kulamp_seq ──▶ ready
```

The three analog blocks are drawn in Magic, and the macro that joins them has a LEF abstract. Every row of the specification and of the project is met at every corner, at chop 0 and at chop 1, with the three blocks simulated from their extracted layouts, in the runs of `signoff run`. The real-number model agrees with the transistors, and the sequencer passes its own bench, its reset test and the stock OpenROAD flow. The macro powers up from a chip's stock OpenROAD grid through six metal4 straps, and an integration bench places, powers and routes it beside the sequencer's cells. The first stage is sized for noise, so the output carries about 333 uV rms from 10 Hz to 100 MHz at gain 4 and typical, 0.76 LSB of a 12-bit ADC on 1.8 V (`.noise` estimate on the extracted blocks). `signoff run` ends in SIGNOFF PASS on all five configurations in `signoff/`. `signoff/pending` holds the two cases outside those runs that fail: wake_peak after a power-down of 1 to 100 us, and the open-loop gain at ff, 85 C and 1.62 V, under its 90 dB budget.

## Results

The figures below come from `signoff run` on this tree. In `signoff/kulamp.toml` all three analog blocks (kulamp_ota, kulamp_bias and kulamp_fbnet) are simulated from their extracted layouts. The rows of the drawn blocks come from their own configurations, each of which simulates its block and the core from their extractions, and the macro's wake-up comes from one extraction of the whole macro with its wiring between the blocks. The sign-off run takes its 30 mismatch samples at typical only, so the slow_cold and fast_hot figures of offset_sigma, chopped_offset_sigma and gain_sigma come from `signoff sim signoff/kulamp.toml offset gain --corner slow_cold,fast_hot --samples 30` on the same tree. The model rows come from the model that the `model` bench fits at each corner, and the sequencer's rows from its Icarus bench and its routed layout, which have no process corner. The limits are the specification's, except the rows marked "project", which hold budgets and cases of the design review. A row marked "chop 1" runs with the chop pin high.

| Row | Condition | Limit | typical | slow_cold | fast_hot |
|---|---|---|---|---|---|
| wake_time | gain 4, 0.15 V in, 2 pF, to 0.1% of 0.6 V | at most 1500 ns | 425.8 ns | 510.3 ns | 366.1 ns |
| wake_time_typical (stretch) | as above, typical only | at most 700 ns | 425.8 ns | | |
| slew_rise, slew_fall | gain 1, 5 pF, 0.2 to 0.7 V | at least 8 V/us | 10.6, 12.4 V/us | 9.4, 11.8 V/us | 11.8, 13.5 V/us |
| phase_margin | gain 1, 5 pF | at least 55 deg | 71.2 deg | 67.0 deg | 63.8 deg |
| dc_gain | output loaded by the string, 0.6 V out | at least 70 dB | 100.9 dB | 112.6 dB | 90.9 dB |
| offset_sigma | 30 mismatch samples, chop 0 | at most 4 mV | 1.64 mV | 1.51 mV | 1.73 mV |
| supply_enabled | vdda and iref pins, typical only | at most 300 uA | 255.6 uA | | |
| supply_powerdown | vdda and iref pins, fast_hot only | at most 200 nA | | | 9.3 nA |
| function_typical, function | whole circuit with the sequencer, error when ready rises, gains 1, 2, 4, 8 | at most 0.1% | 0.0017 to 0.0098% | 0.0011 to 0.0051% | 0.0016 to 0.0165% |
| startup | supply ramp, gain 4, 5 us after the ramp | at most 0.1% | 0.0065% | 0.0042% | 0.0056% |
| model_agreement | model's wake-up time against the extracted transistors, typical only | at most 10% | 0.09% (425.4 against 425.8 ns) | 7.5% (471.9 against 510.3 ns, not judged) | 7.4% (339.1 against 366.1 ns, not judged) |
| model_hd3 (stretch) | gain 4, 1 Vpp output at 317 kHz, from the model | below -60 dBc | -71.6 dBc | -76.9 dBc | -66.7 dBc |
| logic_bench, logic_reset | sequencer bench around the model at chop 0 and 1, and reset test, in Icarus | 0 failures, 0 unknown outputs | 0, 0 | | |
| logic_setup_slack, logic_hold_slack | routed sequencer, worst of the slow and fast corners with a 5% derate | at least 0 ns | 4.217 ns, 0.209 ns | | |
| logic_route | detailed routing of the sequencer | 0 violations | 0 | | |
| core_phase_margin | core alone as a buffer into 5 pF (`signoff/kulamp_core.toml`) | at least 55 deg | 72.2 deg | 68.2 deg | 64.5 deg |
| bias_wake_time | wake_time with the bias block and the core extracted (`signoff/kulamp_bias.toml`) | at most 1500 ns | 361.3 ns | 490.4 ns | 343.1 ns |
| string_function | function with the string and the core extracted, gains 1, 2, 4, 8 (`signoff/kulamp_fbnet.toml`) | at most 0.1% | 0.0017 to 0.0098% | 0.0011 to 0.0051% | 0.0016 to 0.0165% |
| macro_wake_time | wake_time on one extraction of the whole macro (`signoff/kulamp_macro.toml`) | at most 1500 ns | 432.3 ns | 514.6 ns | 371.5 ns |
| output_noise_typical, output_noise (project) | gain 4, 0.15 V in, 2 pF, chop 0, 10 Hz to 100 MHz, `.noise` | at most 350 uV (typical), 450 uV | 333.4 uV | 283.1 uV | 381.6 uV |
| input_noise_1k, input_noise_100k (project) | input-referred density, gain 4, `.noise`, typical only | at most 210, 40 nV/rtHz | 182.6, 36.9 nV/rtHz | | |
| mirror_pole_ratio (project) | mirror pole at mg over the loop's crossover, gain 1, 5 pF | at least 3 | 5.18 | 3.61 | 5.96 |
| wake_time_chopped (project) | wake_time, chop 1 | at most 1500 ns | 429.5 ns | 512.6 ns | 367.9 ns |
| wake_peak_chop_setup, wake_time_chop_setup (project) | chop moved from 0 to 1 100 ns before en, from the settled power-down state; the peak fails after a power-down of 1 to 100 us | at most 0.9 V, 1500 ns | 0.601 V, 409.4 ns | 0.600 V, 438.5 ns | 0.601 V, 369.9 ns |
| phase_margin_chopped (project) | gains 1, 2, 4, 8, 5 pF, chop 1 | at least 55 deg | 66.8 deg or more | 66.7 deg or more | 63.6 deg or more |
| phase_margin_top_input (project) | gain 1, 5 pF, 0.7 V in, chop 0 and 1 | at least 55 deg | 72.1 deg | 65.7 deg | 64.5 deg |
| dc_gain_chopped, dc_gain_chopped_high (project) | chop 1, at 0.6 and 1.2 V out | at least 90 dB | 100.9, 102.0 dB | 112.6, 113.9 dB | 90.9, 91.8 dB |
| function_chopped, function_chopped_gain8 (project) | chop 1, gain 4 at 0.15 and 0.3 V in, gain 8 | at most 0.1% | 0.0050 to 0.0098% | 0.0026 to 0.0051% | 0.0056 to 0.0165% |
| chopped_offset_sigma (project) | average of chop 0 and chop 1 of each sample, 30 samples | at most 50 uV | 3.66 uV | 2.55 uV | 10.06 uV |
| offset_systematic (project) | no mismatch, gain 1 at 0.45 V | at most 50 uV | 8.5 uV | 6.1 uV | 5.0 uV |
| wake_peak (project) | highest output after en rises, from the settled power-down state; fails after a power-down of 1 to 100 us | at most 0.9 V | 0.601 V | 0.602 V | 0.601 V |
| open_loop_gain_budget (project) | at 0.6 and 1.2 V out | at least 90 dB | 100.9, 102.0 dB | 112.6, 113.9 dB | 90.9, 91.8 dB |
| phase_margin_every_gain (project) | gains 2, 4, 8, 5 pF | at least 55 deg | 66.9 deg or more | 66.9 deg or more | 63.6 deg or more |
| gain_sigma (project) | gain 8, ratio of out to fb, 30 samples | at most 0.2% | 0.074% | 0.074% | 0.074% |
| gbw_floor (project) | gain 1, 5 pF | at least 10 MHz | 14.0 MHz | 15.9 MHz | 13.0 MHz |
| model_gbw (project) | the model's fitted GBW | at least 10 MHz | 14.0 MHz | 15.9 MHz | 13.0 MHz |
| model_hd3_agreement (project) | model's HD3 of the 317 kHz record against the extracted transistors' (typical only) | at most 3 dB | 0.13 dB (-71.65 against -71.77 dBc) | 0.14 dB (-76.90 against -77.04 dBc, not judged) | 0.08 dB (-66.73 against -66.81 dBc, not judged) |
| hd3_transistors (project, stretch) | the same record on the extracted transistors (`hd3` bench) | below -60 dBc | -71.8 dBc | -77.0 dBc | -66.8 dBc |
| ready_at_earliest (project) | en 3 ns before a clock edge | 1500 to 1505 ns | 1503.6 to 1503.7 ns | 1503.5 to 1503.9 ns | 1503.5 to 1503.7 ns |
| antenna_violations (project) | Magic's antenna check on the drawn macro, no corner | 0 | 0 | | |
| integration_unconnected_supplies, integration_route_violations (project) | macro and the sequencer's cells on one floorplan with the stock `pdn.tcl`, no corner | 0, 0 | 0, 0 | | |

The bias block's kick brings the first stage up in about 150 ns at typical (the model's fitted bias wake delay). In a wake from the settled power-down state of the wake bench, the output peaks within 2.3 mV of 0.6 V at every corner. After a power-down of 1 to 100 us, charge left on unclamped nodes of the core makes the output overshoot far above 0.9 V before it settles, so wake_peak fails there. The design notes hold the results at the crossings of the ranges (`make crossings`, both chop phases), where the open-loop gain at ff, 85 C and 1.62 V falls under its 90 dB budget, and the core's operating points (`make opoints`). `make noise` prints the noise, supply-rejection and common-mode estimates of the datasheet at the three corners.

## Layout and integration

Each analog block is drawn by one Magic script in `layout/`, and `layout/kulamp.tcl` places the three blocks and wires them into the macro. `make layout` writes every layout as GDS into `build/layout/`, with the macro's abstract beside it:

| File | Contents |
|---|---|
| `build/layout/kulamp.gds` | the macro, with the three blocks as its subcells |
| `build/layout/kulamp.lef` | the macro's LEF: six supply straps on metal4, seven signal pins on metal3 with their directions, uses and antenna areas, and an obstruction over the rest up to metal4 |
| `build/layout/kulamp_ota.gds`, `kulamp_bias.gds`, `kulamp_fbnet.gds` | each block alone, as signed off in its own configuration |
| `build/kulamp_macro.spice` | the macro's netlist for LVS: the three leaf netlists and `spice/kulamp.spice` |

| Block | Size | Area | Configuration |
|---|---|---|---|
| kulamp_ota | 124.2 by 165.7 um | 20581 um² | `signoff/kulamp_core.toml` |
| kulamp_bias | 40.0 by 54.0 um | 2157 um² | `signoff/kulamp_bias.toml` |
| kulamp_fbnet | 79.2 by 173.0 um | 13700 um² | `signoff/kulamp_fbnet.toml` |
| kulamp (the macro) | 223.0 by 176.7 um | 39406 um² | `signoff/kulamp_macro.toml` |

The areas are the `area_um2` figures of `signoff run` on each configuration, which also judges the layout's DRC in KLayout and Magic, its LVS in netgen and, for the macro, its LEF. Each configuration ends in SIGNOFF PASS. The planted faults are caught: a missing ring via in the core and a gain-8 tap wired to the wrong unit of the string fail LVS, a shortened nulling resistor fails core_phase_margin, Miller capacitors drawn too large fail model_gbw, an NMOS stack swap driven by the wrong phase fails function_chopped, fold sinks with their degeneration shorted fail output_noise_typical, a sequencer count one short fails logic_bench, and a metal5 plate drawn over the macro keeps the stock grid off its straps and fails integration_unconnected_supplies.

To use kulamp on a chip, place `kulamp.gds` as a hard macro from its LEF. Its supplies are six metal4 straps, 1.6 um wide, that run the macro's whole height: vssa at x = 1.35, 81.2 and 218.2 um and vdda at x = 36.2, 83.4 and 220.4 um. Nothing of the macro is on metal5 and the LEF obstructs no metal5, so your grid's metal5 stripes cross the macro and drop a via4 onto each strap. With the sky130hd platform's stock `pdn.tcl`, join the macro's vdda to VDD and vssa to VSS with `add_global_connection`, as `flow/integrate.tcl` does. out, chop, inp and en are metal3 pins on the top edge, gain1 and gain0 on the west edge and iref on the east edge. The sequencer kulamp_seq is not part of the macro. It is a separate digital block that your own flow places as cells from `rtl/kulamp_seq.sv`, clocked at 16 MHz, and it meets the macro at en alone: drive the macro's en and the sequencer's en from the same net, and read ready from the sequencer. The datasheet's section on integration gives every pin's direction, use, position and antenna area.

`make integrate` runs the integration bench of `signoff/kulamp.toml`. It synthesises the sequencer with the stock flow, places the macro and the sequencer's cells on one small floorplan, runs the platform's `pdn.tcl` unchanged and routes every signal net, in `build/integrate/`. It finds no PDN error, no supply pin left unconnected and no routing violation. `make integration-png` draws the committed `doc/kulamp_integration.png` from that run. Magic's antenna check on the macro (the `antenna` bench, `benches/antenna.sh`) finds no violation.

![Macro layout](doc/kulamp_layout.png)

## Set-up

The project needs these tools on the machine:

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command. It simulates every bench at each corner and judges each row. Only a run whose last line is SIGNOFF PASS is signed off |
| ngspice 45 with XSPICE and `ivlng` | simulation, and the sequencer in `d_cosim` |
| xschem | netlists of the leaf schematics |
| Icarus Verilog | the sequencer, its bench and its reset test |
| OpenROAD flow scripts under `$FLOW_HOME`, with OpenROAD, Yosys and KLayout | the sequencer's synthesis, place and route on sky130hd, and its timing |
| SKY130 (`sky130A`) under `$PDK_ROOT` | device models and xschem symbols |
| Magic, netgen and KLayout | every block's layout and the macro's, their DRC and LVS (run by `signoff`), and the layout pictures (`make layout-png`, with KLayout's Python module) |
| rsvg-convert (Debian's `librsvg2-bin`) | the schematic pictures (`make schematic-png`), which CI does not draw |
| Python 3 with NumPy 2 and pytest | bench measurements, the model fit and their tests |
| matplotlib (`python3 -m pip install matplotlib`) | the datasheet's plots (`make plots`), which CI does not draw |

To see the whole circuit wake at gain 4 at the typical corner, with its figures printed, run:

```
make wake
```

To build everything from source and run the tests (every configuration in `signoff/`, the list of open items, and the measurements' own tests), run:

```
make test
```

To run the sequencer's bench and reset test in Icarus, or to take the sequencer through the flow and time it at both corners, run:

```
make tb
make flow
```

The flow works in `build/flow/` and takes about a minute.

`.ci/run` installs what it needs and calls `make test`.

## Design

| Block | Source | Contents |
|---|---|---|
| `kulamp_bias` | `xschem/kulamp_bias.sch`, `layout/kulamp_bias.tcl` | iref series switch, cascoded NMOS and PMOS mirrors, the four gate lines (pbias, pcasc, nbias, ncasc), the wake-up kick and hold of pbias, power-down clamps |
| `kulamp_ota` | `xschem/kulamp_ota.sch`, `layout/kulamp_ota.tcl` | lvt PMOS pair with a degenerated tail, folded into a cascoded NMOS mirror with degenerated sinks and a level shift that holds both cascodes' drains equal, cascoded and degenerated PMOS top sources, the floating class-AB pair in the output branch and a floating current source in the other, two translinear stacks, header and series switch, Miller capacitors with nulling resistors, power-down clamps, and the chopper: an input swap at the pair's gates, NMOS and PMOS stack swaps at the cascodes' drains, and their drivers |
| `kulamp_fbnet` | `xschem/kulamp_fbnet.sch`, `layout/kulamp_fbnet.tcl` | eight 6.5 kOhm res_high_po_5p73 units, each with two 30 by 16.56 um MIM capacitors in parallel across it (2.02 pF), four transmission gates onto fb, a 2-to-4 decoder of gain1 and gain0 |
| `kulamp` | `spice/kulamp.spice`, `layout/kulamp.tcl` | top level, and the macro's layout with its supply straps and LEF |
| `kulamp_seq` | `rtl/kulamp_seq.sv` | wake-up sequencer |
| `kulamp_model` | `model/kulamp_model.sv`, `model/fit_model.py` | real-number model of the macro, and the command bench that fits it at each corner and compares its wake-up with the transistors' |

The core, the bias block and the feedback string are drawn by hand in xschem, and `make schematic-png` draws the pictures of the core and the bias block in `doc/`. `make layout` draws every block and the macro with Magic into `build/layout/`, and `make layout-png` draws the committed pictures `doc/kulamp_layout.png`, `doc/kulamp_ota_layout.png`, `doc/kulamp_bias_layout.png` and `doc/kulamp_fbnet_layout.png` from them with `layout/plot_layout.py` and KLayout's Python.

![Core schematic](doc/kulamp_ota_schematic.png)

The ports of the macro are these:

| Pin | Direction | Function |
|---|---|---|
| vdda, vssa | supply | 1.62 to 1.98 V, -40 to 85 C |
| inp | input | signal, 0.15 to 0.7 V |
| out | output | to the ADC's sampling capacitor, up to 1.2 V, at vssa in power-down |
| en | input | 1 enables, 0 powers down |
| gain1, gain0 | input | 00, 01, 10, 11 select gains 1, 2, 4, 8 |
| chop | input | chop phase of a sensor channel's two conversions, set with the gain pins at least 100 ns before en rises |
| iref | input | 10 uA sunk when enabled, none in power-down |
| clk, rst_n | input | sequencer clock (16 MHz) and asynchronous active-low reset |
| ready | output | rises on the 24th clock edge after the first that samples en high, falls at once with en or rst_n |

`doc/design_review.rst` holds the findings of the plan's reviews and what covers each. `doc/design_notes.rst` holds the core's operating points, the crossings and every design failure met so far.

## Repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf schematics and their symbols |
| `layout/` | one Magic script for each drawn block, the one that assembles the macro, and the script that draws their pictures |
| `spice/` | the top level |
| `rtl/` | the sequencer |
| `model/` | the real-number model, its own testbench and the script that fits it |
| `tb/` | the sequencer's bench around the model, its reset test and the script that runs both |
| `flow/` | the sequencer's configuration for the OpenROAD flow, its constraints and the script that runs and times it, and the integration bench that places the macro beside the sequencer's cells |
| `benches/` | one ngspice deck per bench, the bench reference, `measure.py`, which turns each run into figures, `crossings.toml`, the configuration of `make crossings` and `make opoints`, and the macro's antenna check |
| `signoff/` | the configurations, the locked limits and `pending` |
| `doc/` | datasheet, design review, design notes, the datasheet's plots and their script, and pictures of the schematics and the layout |
| `tests/` | tests of the measurements, the model's fit, the flow's and the integration's figures, the antenna count and the plot script's readers, and `faults/`, the planted faults |

`make` builds into `build/`, which is never committed.
