#!/usr/bin/env python3
# kulamp bias schematic writer
import itertools
import sys
from pathlib import Path

AREA = ('ad="\'int((nf+1)/2) * W/nf * 0.29\'" pd="\'2*int((nf+1)/2) * (W/nf + 0.29)\'"\n'
        'as="\'int((nf+2)/2) * W/nf * 0.29\'" ps="\'2*int((nf+2)/2) * (W/nf + 0.29)\'"\n'
        'nrd="\'0.29 / W\'" nrs="\'0.29 / W\'" sa=0 sb=0 sd=0')
HEADER = ["v {xschem version=3.4.5 file_version=1.2}", "G {}"]
NFET, PFET = "nfet_01v8", "pfet_01v8"
COLUMN, ROW = 380, 130

lines = HEADER + ["K {}", "V {}", "S {}", "E {}"]
label_numbers = itertools.count(1)
device_numbers = itertools.count(10)


def text(string, x, y, size=0.3):
    lines.append("T {%s} %g %g 0 0 %g %g {}" % (string, x, y, size, size))


def label(x, y, net, right):
    lines.append("C {lab_pin.sym} %g %g 0 %d {name=l%d sig_type=std_logic lab=%s}"
                 % (x, y, 1 if right else 0, next(label_numbers), net))


def mos(name, kind, width, length, drain, gate, source, body, x, y, note):
    lines.append("C {sky130_fd_pr/%s.sym} %g %g 0 0 {name=%s W=%g L=%g nf=1 mult=1\n%s model=%s spiceprefix=X}"
                 % (kind, x, y, name, width, length, AREA, kind))
    top, bottom = (drain, source) if kind == NFET else (source, drain)
    label(x + 20, y - 30, top, True)
    label(x + 20, y + 30, bottom, True)
    label(x + 20, y, body, True)
    label(x - 20, y, gate, False)
    text(note, x + 140, y - 10, 0.2)


def units(count, kind, width, length, drain, gate, source, body, x, y, note):
    for column in range(count):
        mos("M%d" % next(device_numbers), kind, width, length, drain, gate, source, body,
            x + column * COLUMN, y, note)


def wire_load(name, value, net, x, y, note):
    lines.append("C {capa.sym} %g %g 0 0 {name=%s m=1 value=%s}" % (x, y, name, value))
    label(x, y - 30, net, True)
    label(x, y + 30, "vssa", True)
    text(note, x + 60, y - 10, 0.2)


if len(sys.argv) != 2:
    sys.exit("usage: kulamp_bias_sch.py OUTPUT_FOLDER")
folder = Path(sys.argv[1])

# Place title and ports
text("kulamp bias distribution", -400, -900, 0.5)
text("Written by kulamp_bias_sch.py. Edit the script, not this file.", -400, -850, 0.25)
ports = [("iopin", "vdda"), ("iopin", "vssa"), ("ipin", "en"), ("ipin", "iref"),
         ("opin", "pbias"), ("opin", "pcasc"), ("opin", "nbias"), ("opin", "ncasc")]
for index, (symbol, net) in enumerate(ports):
    lines.append("C {%s.sym} %g %g 0 0 {name=p_%s lab=%s}" % (symbol, -350, -800 + 20 * index, net, net))

# Place enable buffer
x, y = -350, -500
text("Enable buffer", x - 50, y - 90)
mos("M1", PFET, 1, 0.5, "disable", "en", "vdda", "vdda", x, y, "L=0.5 for low leakage")
mos("M2", NFET, 0.5, 0.5, "disable", "en", "vssa", "vssa", x, y + ROW, "L=0.5 for low leakage")
mos("M3", PFET, 1, 0.5, "enable", "disable", "vdda", "vdda", x, y + 2 * ROW, "L=0.5 for low leakage")
mos("M4", NFET, 0.5, 0.5, "enable", "disable", "vssa", "vssa", x, y + 3 * ROW, "L=0.5 for low leakage")

# Place power-down switches
x, y = -350, 150
text("Power-down switches", x - 50, y - 90)
text("M5 passes about 0.75 V with only 1.62 V of gate drive when cold, so it is made\n"
     "wide to keep its drop small.", x - 50, y + 5 * ROW - 40, 0.2)
mos("M5", NFET, 20, 0.15, "iref", "enable", "nbias", "vssa", x, y, "series switch, W=20 for 10 mV drop cold")
mos("M6", NFET, 1, 0.5, "nbias", "disable", "vssa", "vssa", x, y + ROW, "clamp, L=0.5 for low leakage")
mos("M7", NFET, 1, 0.5, "ncasc", "disable", "vssa", "vssa", x, y + 2 * ROW, "clamp, L=0.5 for low leakage")
mos("M8", PFET, 2, 0.5, "pbias", "enable", "vdda", "vdda", x, y + 3 * ROW, "pull-up, L=0.5 for low leakage")
mos("M9", PFET, 2, 0.5, "pcasc", "enable", "vdda", "vdda", x, y + 4 * ROW, "pull-up, L=0.5 for low leakage")

# Place reference input
x, y = 300, -500
text("Reference input", x - 50, y - 90)
units(4, NFET, 2, 0.5, "nbias", "ncasc", "ref_tail", "vssa", x, y, "cascode replica")
units(4, NFET, 2, 1, "ref_tail", "nbias", "vssa", "vssa", x, y + ROW, "unit, 4 for 10 uA")

# Place pbias generator
x, y = 300, -100
text("pbias generator", x - 50, y - 90)
units(4, PFET, 4, 1, "pbias_tail", "pbias", "vdda", "vdda", x, y, "unit replica, 4 for slew rate")
units(4, PFET, 4, 0.5, "pbias", "pcasc", "pbias_tail", "vdda", x, y + ROW, "cascode replica")
units(4, NFET, 2, 0.5, "pbias", "ncasc", "pbias_sink", "vssa", x, y + 2 * ROW, "cascode replica")
units(4, NFET, 2, 1, "pbias_sink", "nbias", "vssa", "vssa", x, y + 3 * ROW, "unit, 4 for 10 uA")

# Place pcasc generator
x, y = 300, 500
text("pcasc generator", x - 50, y - 90)
units(2, PFET, 2, 2, "pcasc_tail", "pcasc", "vdda", "vdda", x, y, "sets unit Vsd near 0.2 V")
units(2, PFET, 4, 0.5, "pcasc", "pcasc", "pcasc_tail", "vdda", x, y + ROW, "cascode replica")
units(2, NFET, 2, 1, "pcasc", "nbias", "vssa", "vssa", x, y + 2 * ROW, "unit, no cascode for headroom")

# Place ncasc generator
x, y = 300 + 2 * COLUMN, 500
text("ncasc generator", x - 50, y - 90)
text("Feed ncasc from the pcasc stack rather than from pbias, so that start-up\n"
     "cannot lock with every line off.", x - 50, y + 4 * ROW - 30, 0.2)
units(1, PFET, 2, 2, "ncasc_feed", "pcasc", "vdda", "vdda", x, y, "copy of pcasc stack")
units(1, PFET, 4, 0.5, "ncasc", "pcasc", "ncasc_feed", "vdda", x, y + ROW, "copy of pcasc stack")
units(1, NFET, 2, 0.5, "ncasc", "ncasc", "ncasc_tail", "vssa", x, y + 2 * ROW, "cascode replica")
units(1, NFET, 1, 4, "ncasc_tail", "ncasc", "vssa", "vssa", x, y + 3 * ROW, "sets unit Vds near 0.2 V")

# Place wire loads
x, y = 1900, -500
text("Estimated wire loads", x - 50, y - 90)
loads = [("pbias", "20f", "across core"), ("pcasc", "20f", "across core"),
         ("nbias", "20f", "across core"), ("ncasc", "20f", "across core"),
         ("ref_tail", "5f", "local"), ("pbias_tail", "5f", "local"),
         ("pbias_sink", "5f", "local"), ("pcasc_tail", "3f", "local"),
         ("ncasc_feed", "2f", "local"), ("ncasc_tail", "2f", "local"),
         ("disable", "5f", "local"), ("enable", "10f", "to the switches"),
         ("iref", "5f", "to the pin")]
for index, (net, value, note) in enumerate(loads):
    wire_load("C%d" % (index + 1), value, net, x + (index % 4) * 250, y + (index // 4) * 130, note)

# Write schematic
path = folder / "kulamp_bias.sch"
path.write_text("\n".join(lines) + "\n")
print("wrote", path)

# Draw symbol, inputs left and outputs right
symbol = HEADER + ['K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
                   "V {}", "S {}", "E {}"]
pins = [("vdda", "inout", -1, -60), ("vssa", "inout", -1, -20), ("en", "in", -1, 20), ("iref", "in", -1, 60),
        ("pbias", "out", 1, -60), ("pcasc", "out", 1, -20), ("nbias", "out", 1, 20), ("ncasc", "out", 1, 60)]
for name, direction, side, y in pins:
    start, end = sorted((110 * side, 130 * side))
    symbol.append("L 4 %d %d %d %d {}" % (start, y, end, y))
symbol.append("B 4 -110 -90 110 90 {}")
for name, direction, side, y in pins:
    x = 130 * side
    symbol.append("B 5 %g %g %g %g {name=%s dir=%s}" % (x - 2.5, y - 2.5, x + 2.5, y + 2.5, name, direction))
for name, direction, side, y in pins:
    symbol.append("T {%s} %d %d 0 %d 0.2 0.2 {}" % (name, 105 * side, y - 7, 1 if side > 0 else 0))
symbol.append("T {@symname} -45 -115 0 0 0.25 0.25 {}")
symbol.append("T {@name} -20 95 0 0 0.2 0.2 {}")

# Write symbol
path = folder / "kulamp_bias.sym"
path.write_text("\n".join(symbol) + "\n")
print("wrote", path)
