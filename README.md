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

This is a first cut. Every block exists as transistors or RTL and meets its rows at the typical corner, but the corners, mismatch of the gain, the layout of the core, the model and the sequencer's own bench and flow are still open. `signoff/pending` lists each open item with its reason.

## Results

Every figure below is from the schematic netlists at the typical corner (tt, 1.80 V, 27 C), made by `signoff run signoff/kulamp.toml` on this tree. No figure comes from an extracted layout or from the model yet. The limits are the specification's, except the last four rows, which hold budgets and cases of the design review.

| Row | Condition | Limit | Typical | Other corners |
|---|---|---|---|---|
| wake_time | gain 4, 0.15 V in, 2 pF, to 0.1% of 0.6 V | at most 1500 ns | 227 ns | never settles at slow_cold and fast_hot (open) |
| wake_time_typical (stretch) | as above | at most 700 ns | 227 ns | |
| slew_rise, slew_fall | gain 1, 5 pF, 0.2 to 0.7 V | at least 8 V/us | 11.0, 12.1 V/us | met |
| phase_margin | gain 1, 5 pF | at least 55 deg | 65.7 deg | met |
| dc_gain | output loaded by the string | at least 70 dB | 72.7 dB | 69.5 dB at fast_hot (open) |
| offset_sigma | 30 mismatch samples | at most 4 mV | 2.59 mV | typical only |
| supply_enabled | vdda and iref pins | at most 300 uA | 171.5 uA | typical only |
| supply_powerdown | vdda and iref pins, fast_hot | at most 200 nA | 1.0 nA | 2.4 nA at fast_hot |
| function_typical, function | whole circuit with the sequencer, error when ready rises | at most 0.1% | 0.009, 0.014, 0.023, 0.065% at gains 1, 2, 4, 8 | up to 0.21% at slow_cold gain 8 (open) |
| startup | supply ramp, gain 4, 5 us after the ramp | at most 0.1% | 0.023% | up to 0.19% at fast_hot (open) |
| offset_systematic | no mismatch | at most 200 uV | 79 uV | 254 uV at fast_hot (open) |
| floating_source_sink | gp source against its replica sink | at most 4 nA | 8.3 nA (open) | 15.8 nA at fast_hot |
| gbw_floor | gain 1, 5 pF | at least 10 MHz | 15.1 MHz | met |
| ready_at_earliest | en raised 3 ns before a clock edge | 1500 to 1505 ns | 1503.5 ns | met |

The model's agreement, HD3 and the sequencer's rows have no bench yet.

## Set-up

The project needs these tools on the machine:

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command. It simulates every bench at each corner and judges each row. Only a run whose last line is SIGNOFF PASS is signed off |
| ngspice 45 with XSPICE and `ivlng` | simulation, and the sequencer in `d_cosim` |
| xschem | netlists of the leaf schematics |
| Icarus Verilog | the sequencer |
| SKY130 (`sky130A`) under `$PDK_ROOT` | device models and xschem symbols |
| Python 3 with pytest | bench measurements and their tests |

To see the whole circuit wake at gain 4 at the typical corner, with its figures printed, run:

```
make wake
```

To build everything from source and run the tests (every configuration in `signoff/`, the list of open items, and the measurements' own tests), run:

```
make test
```

`.ci/run` installs what it needs and calls `make test`.

## Design

| Block | Source | Contents |
|---|---|---|
| `kulamp_bias` | `xschem/kulamp_bias.sch` | iref series switch, cascoded NMOS and PMOS mirrors, the four gate lines (pbias, pcasc, nbias, ncasc), power-down clamps |
| `kulamp_ota` | `xschem/kulamp_ota.sch` | lvt PMOS pair and NMOS mirror, class-AB output stage with floating pair and two translinear stacks, header, Miller capacitors with nulling resistors, power-down clamps |
| `kulamp_fbnet` | `xschem/kulamp_fbnet.sch` | eight 25 kOhm res_high_po units, four transmission gates onto fb, a 2-to-4 decoder of gain1 and gain0 |
| `kulamp` | `spice/kulamp.spice` | top level |
| `kulamp_seq` | `rtl/kulamp_seq.sv` | wake-up sequencer |

The bias schematic is drawn by hand in xschem, and `doc/kulamp_bias_schematic.png` shows it (`make schematic-png` draws it again). The core's and the feedback string's schematics are written by the Python scripts beside them (`xschem/*_sch.py`), so edit the script, not the schematic. The sign-off run checks that the committed feedback string equals what its script writes.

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

`doc/design_review.rst` holds the findings of the plan's review and what covers each. `doc/design_notes.rst` holds the core's operating point and every design failure met so far.

## Repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf schematics, symbols and the scripts that write the regular ones |
| `spice/` | the top level |
| `rtl/` | the sequencer |
| `benches/` | one ngspice deck per bench, the bench reference, and `measure.py`, which turns each run into figures |
| `signoff/` | the configuration, the locked limits and `pending` |
| `doc/` | design review, design notes and pictures of the schematics |
| `tests/` | tests of the measurements |

`make` builds into `build/`, which is never committed.
