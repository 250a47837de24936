# kulamp

kulamp is a duty-cycled programmable-gain amplifier hard macro in SKY130. It drives the sampling capacitor of a microcontroller's ADC, sits in power-down between conversions, and must wake to an output settled within 0.1% in at most 1.5 us at every corner. Its core is a two-stage amplifier whose push-pull output stage is biased by a floating class-AB loop in the Monticelli form, so a quiescent output current near 100 uA still gives a large transient drive. A feedback string sets gains of 1, 2, 4 and 8 from two static pins, and a small sequencer raises a ready flag 24 clock cycles after enable.

```
                 en ───────────┬──────────────┬──────────────┐
                               │              │              │
 iref (10 uA) ──▶ kulamp_bias ─┴─ bias lines ─▶ kulamp_ota ───┴──▶ out ──▶ ADC sampling C (2 to 5 pF)
                                   inp ───────▶ (+)      ▲
                                               (−) ◀── fb │
                                                kulamp_fbnet ◀── out     gain1, gain0 (static)
 clk (16 MHz), rst_n, en ──▶ kulamp_seq ──▶ ready
```

The core is drawn in Magic and signed off with its layout. Every row of the specification and of the project is met at every corner on the extracted core, the real-number model agrees with the transistors, and the sequencer passes its own bench, its reset test and the stock OpenROAD flow. `signoff run` ends in SIGNOFF PASS on both configurations in `signoff/`. `signoff/pending` holds only the chopped input stage, which is later work.

## Results

The figures below come from `signoff run signoff/kulamp.toml` on this tree, with the core (kulamp_ota) simulated from its extracted layout and the bias block and the feedback string from their schematics. `signoff` labels these rows "schematic" in its table because two of the three blocks are not drawn. The sign-off run takes its 30 mismatch samples at typical only, so the slow_cold and fast_hot figures of offset_sigma and gain_sigma come from `signoff sim signoff/kulamp.toml offset gain --corner typical,slow_cold,fast_hot --samples 30` on the same tree. The model rows come from the model that the `model` bench fits at each corner, and the sequencer's rows from its Icarus bench and its routed layout, which have no process corner. The limits are the specification's, except the rows marked "project", which hold budgets and cases of the design review.

| Row | Condition | Limit | typical | slow_cold | fast_hot |
|---|---|---|---|---|---|
| wake_time | gain 4, 0.15 V in, 2 pF, to 0.1% of 0.6 V | at most 1500 ns | 650.5 ns | 778.9 ns | 532.9 ns |
| wake_time_typical (stretch) | as above, typical only | at most 700 ns | 650.5 ns | | |
| slew_rise, slew_fall | gain 1, 5 pF, 0.2 to 0.7 V | at least 8 V/us | 11.3, 13.3 V/us | 10.0, 11.8 V/us | 12.7, 14.7 V/us |
| phase_margin | gain 1, 5 pF | at least 55 deg | 67.6 deg | 68.9 deg | 59.9 deg |
| dc_gain | output loaded by the string, 0.6 V out | at least 70 dB | 103.0 dB | 105.4 dB | 94.5 dB |
| offset_sigma | 30 mismatch samples | at most 4 mV | 2.56 mV | 2.42 mV | 2.66 mV |
| supply_enabled | vdda and iref pins, typical only | at most 300 uA | 207.7 uA | | |
| supply_powerdown | vdda and iref pins, fast_hot only | at most 200 nA | | | 6.5 nA |
| function_typical, function | whole circuit with the sequencer, error when ready rises, gains 1, 2, 4, 8 | at most 0.1% | 0.0007 to 0.0057% | 0.0017 to 0.0086% | 0.0010 to 0.0043% |
| startup | supply ramp, gain 4, 5 us after the ramp | at most 0.1% | 0.0029% | 0.0065% | 0.0043% |
| model_agreement | model's wake-up time against the extracted transistors, typical only | at most 10% | 4.0% (624.3 against 650.5 ns) | 5.2% (738.7 against 778.9 ns, not judged) | 0.7% (536.5 against 532.9 ns, not judged) |
| model_hd3 (stretch) | gain 4, 1 Vpp output, from the model | below -60 dBc | -128.3 dBc | -132.6 dBc | -113.5 dBc |
| logic_bench, logic_reset | sequencer bench around the model, and reset test, in Icarus | 0 failures, 0 unknown outputs | 0, 0 | | |
| logic_setup_slack, logic_hold_slack | routed sequencer, worst of the slow and fast corners with a 5% derate | at least 0 ns | 4.217 ns, 0.209 ns | | |
| logic_route | detailed routing of the sequencer | 0 violations | 0 | | |
| core_phase_margin | core alone as a buffer into 5 pF (`signoff/kulamp_core.toml`) | at least 55 deg | 69.1 deg | 70.7 deg | 61.0 deg |
| offset_systematic (project) | no mismatch, gain 1 at 0.45 V | at most 50 uV | 3.2 uV | 9.1 uV | 8.9 uV |
| wake_peak (project) | highest output after en rises | at most 0.9 V | 0.612 V | 0.626 V | 0.606 V |
| open_loop_gain_budget (project) | at 0.6 and 1.2 V out | at least 90 dB | 103.0, 102.9 dB | 105.4, 104.5 dB | 94.5, 94.8 dB |
| phase_margin_every_gain (project) | gains 2, 4, 8, 5 pF | at least 55 deg | 73.4 deg or more | 78.6 deg or more | 67.9 deg or more |
| gain_sigma (project) | gain 8, ratio of out to fb, 30 samples | at most 0.2% | 0.084% | 0.084% | 0.084% |
| gbw_floor (project) | gain 1, 5 pF | at least 10 MHz | 14.8 MHz | 18.4 MHz | 13.7 MHz |
| model_gbw (project) | the model's fitted GBW | at least 10 MHz | 14.8 MHz | 18.4 MHz | 13.7 MHz |
| ready_at_earliest (project) | en 3 ns before a clock edge | 1500 to 1505 ns | 1503.4 to 1503.7 ns | 1503.5 to 1503.6 ns | 1503.5 to 1503.7 ns |

The design notes hold the results at the crossings of the ranges (`make crossings`) and the core's operating points (`make opoints`).

The core, drawn by `layout/kulamp_ota.tcl`, is 112.5 by 153.4 um (17262 um², the `kulamp_ota.area_um2` figure of `signoff run signoff/kulamp_core.toml`), which ends in SIGNOFF PASS with zero DRC errors, an LVS match and its two planted faults caught. The other two planted faults, Miller capacitors drawn too large (caught by model_gbw) and a sequencer count one short (caught by logic_bench), are judged in `signoff/kulamp.toml`.

![Core schematic](doc/kulamp_ota_schematic.png)

![Core layout](doc/kulamp_ota_layout.png)

The datasheet, `doc/datasheet.rst`, is the user guide to the macro. It gives the pins, the operating conditions, the en and ready timing, the electrical characteristics at the three corners with the run behind each figure, the mismatch spread and the area. Its plots of the wake-up, the loop gain, both slew edges and the mismatch samples are drawn by `doc/plot_figures.py`, which `make plots` runs on a sign-off run folder (`build/signoff/kulamp` unless you give `RUN=folder`). It fails if the run lacks a bench, a file or a column.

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
| Magic, netgen and KLayout | the core's layout, its DRC and LVS (run by `signoff`) |
| Python 3 with pytest | bench measurements and their tests |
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
| `kulamp_bias` | `xschem/kulamp_bias.sch` | iref series switch, cascoded NMOS and PMOS mirrors, the four gate lines (pbias, pcasc, nbias, ncasc), power-down clamps |
| `kulamp_ota` | `xschem/kulamp_ota.sch`, `layout/kulamp_ota.tcl` | lvt PMOS pair folded into a cascoded NMOS mirror with degenerated sinks and a level shift that holds both cascodes' drains equal, cascoded PMOS top sources, the floating class-AB pair in the output branch and a floating current source in the other, two translinear stacks, header and series switch, Miller capacitors with nulling resistors, power-down clamps |
| `kulamp_fbnet` | `xschem/kulamp_fbnet.sch` | eight 14.9 kOhm res_high_po units with a 2 pF MIM capacitor across each, four transmission gates onto fb, a 2-to-4 decoder of gain1 and gain0 |
| `kulamp` | `spice/kulamp.spice` | top level |
| `kulamp_seq` | `rtl/kulamp_seq.sv` | wake-up sequencer |
| `kulamp_model` | `model/kulamp_model.sv`, `model/fit_model.py` | real-number model of the macro, and the command bench that fits it at each corner and compares its wake-up with the transistors' |

The core and the bias block are drawn by hand in xschem, and `make schematic-png` draws their pictures in `doc/`. The feedback string is regular, so its schematic is written by `xschem/kulamp_fbnet_sch.py`: edit the script, not the schematic. The sign-off run checks that the committed feedback string equals what its script writes. `make layout` draws the core with Magic into `build/layout/`, and `make layout-png` draws `doc/kulamp_ota_layout.png` from it with `layout/plot_layout.py`.

The ports of the macro are these:

| Pin | Direction | Function |
|---|---|---|
| vdda, vssa | supply | 1.62 to 1.98 V, -40 to 85 C |
| inp | input | signal, 0.15 to 0.7 V |
| out | output | to the ADC's sampling capacitor, up to 1.2 V, at vssa in power-down |
| en | input | 1 enables, 0 powers down |
| gain1, gain0 | input | 00, 01, 10, 11 select gains 1, 2, 4, 8 |
| iref | input | 10 uA sunk when enabled, none in power-down |
| clk, rst_n | input | sequencer clock (16 MHz) and asynchronous active-low reset |
| ready | output | rises on the 24th clock edge after the first that samples en high, falls at once with en or rst_n |

`doc/design_review.rst` holds the findings of the plan's reviews and what covers each. `doc/design_notes.rst` holds the core's operating points, the crossings and every design failure met so far.

## Repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf schematics, symbols and the script that writes the feedback string |
| `layout/` | the Magic script that draws the core, and the script that draws its picture |
| `spice/` | the top level |
| `rtl/` | the sequencer |
| `model/` | the real-number model, its own testbench and the script that fits it |
| `tb/` | the sequencer's bench around the model, its reset test and the script that runs both |
| `flow/` | the sequencer's configuration for the OpenROAD flow, its constraints and the script that runs and times it |
| `benches/` | one ngspice deck per bench, the bench reference, `measure.py`, which turns each run into figures, and `crossings.toml`, the configuration of `make crossings` and `make opoints` |
| `signoff/` | the configurations, the locked limits and `pending` |
| `doc/` | datasheet, design review, design notes, the datasheet's plots and their script, and pictures of the schematics and the layout |
| `tests/` | tests of the measurements, the model's fit, the flow's figures and the plot script's readers, and `faults/`, the planted faults |

`make` builds into `build/`, which is never committed.
