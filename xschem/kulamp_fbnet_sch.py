#!/usr/bin/env python3
# kulamp feedback network schematic writer
import itertools
import sys
from pathlib import Path

AREA = ("ad=\"'int((nf+1)/2) * W/nf * 0.29'\" pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"\n"
        "as=\"'int((nf+2)/2) * W/nf * 0.29'\" ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"\n"
        "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\" sa=0 sb=0 sd=0")
HEADER = ["v {xschem version=3.4.5 file_version=1.2}", "G {}"]
NFET, PFET = "nfet_01v8", "pfet_01v8"
RESISTOR = "res_high_po_0p69"
PIN_SYMBOLS = {"inout": "iopin", "in": "ipin", "out": "opin"}

# List ports in order with symbol pin side and height
PORTS = [("vdda", "inout", 0, -100), ("vssa", "inout", 0, 100), ("out", "inout", -1, -40),
         ("fb", "out", 1, 0), ("gain1", "in", -1, 20), ("gain0", "in", -1, 40)]

lines = HEADER + ["K {}", "V {}", "S {}", "E {}"]
label_numbers = itertools.count(1)


def text(string, x, y, size=0.2):
    lines.append("T {%s} %g %g 0 0 %g %g {}" % (string, x, y, size, size))


def label(x, y, net, right):
    lines.append("C {lab_pin.sym} %g %g 0 %d {name=l%d sig_type=std_logic lab=%s}"
                 % (x, y, 1 if right else 0, next(label_numbers), net))


def fet(model, name, x, y, width, drain, gate, source, body, note, length=0.15):
    lines.append("C {sky130_fd_pr/%s.sym} %g %g 0 0 {name=%s W=%g L=%g nf=1 mult=1\n%s model=%s spiceprefix=X}"
                 % (model, x, y, name, width, length, AREA, model))
    top, bottom = (drain, source) if model == NFET else (source, drain)
    label(x + 20, y - 30, top, True)
    label(x + 20, y + 30, bottom, True)
    label(x + 20, y, body, True)
    label(x - 20, y, gate, False)
    text(note, x + 70, y - 10, 0.15)


def logic(model, name, x, y, drain, gate, source, body):
    fet(model, name, x, y, 0.42, drain, gate, source, body, "L=0.25 cuts hot leakage", 0.25)


def resistor(name, x, y, top, bottom, note):
    lines.append("C {sky130_fd_pr/%s.sym} %g %g 0 0 {name=%s L=52 model=%s spiceprefix=X mult=1}"
                 % (RESISTOR, x, y, name, RESISTOR))
    label(x, y - 30, top, False)
    label(x, y + 30, bottom, False)
    label(x - 20, y, "vssa", False)
    text(note, x + 120, y - 10, 0.15)


def wire_load(name, x, y, net, value):
    lines.append("C {capa.sym} %g %g 0 0 {name=%s m=1 value=%s}" % (x, y, name, value))
    label(x, y - 30, net, False)
    label(x, y + 30, "vssa", False)


if len(sys.argv) != 2:
    sys.exit("usage: kulamp_fbnet_sch.py OUTPUT_FOLDER")
folder = Path(sys.argv[1])

# Place title and ports
text("Feedback string and gain selector", -600, -500, 0.5)
text("Written by kulamp_fbnet_sch.py. Edit the script, not this file.", -600, -450, 0.25)
text("Ports", -600, -400, 0.3)
for index, (net, direction, _, _) in enumerate(PORTS):
    lines.append("C {%s.sym} -540 %d 0 0 {name=p%d lab=%s}"
                 % (PIN_SYMBOLS[direction], -340 + 30 * index, index + 1, net))

# Place resistor string from out down to vssa
text("Resistor string", -200, -400, 0.3)
nodes = ["out", "string7", "string6", "string5", "tap2", "string3", "tap4", "tap8", "vssa"]
for index in range(8):
    note = "25k unit, 0.69 wide for matching" if index == 0 else "same unit"
    resistor("R%d" % (8 - index), -160, -320 + 100 * index, nodes[index], nodes[index + 1], note)

# Place wire loads
text("Estimated wire loads", 200, -400, 0.3)
for index, (net, value) in enumerate([("fb", "5f"), ("tap2", "3f"), ("tap4", "3f"), ("tap8", "3f")]):
    wire_load("C%d" % (index + 1), 240 + 80 * index, -320, net, value)
selects = ["sel1", "sel1_n", "sel2", "sel2_n", "sel4", "sel4_n", "sel8", "sel8_n"]
for index, net in enumerate(selects):
    wire_load("C%d" % (index + 5), 240 + 80 * (index % 4), -180 + 120 * (index // 4), net, "2f")

# Place tap switches
text("Tap switches", 700, -400, 0.3)
switches = [("1", "out", 3, "wider, fb up to 0.7 V", "helps near fb=0.7 V, ss"),
            ("2", "tap2", 1, "Ron vs fb cap", "as MSP1"),
            ("4", "tap4", 1, "as MSN2", "as MSP1"),
            ("8", "tap8", 1, "as MSN2", "as MSP1")]
for index, (gain, tap, width, nmos_note, pmos_note) in enumerate(switches):
    x = 740 + 280 * index
    fet(NFET, "MSN" + gain, x, -300, width, tap, "sel" + gain, "fb", "vssa", nmos_note)
    fet(PFET, "MSP" + gain, x, -160, 2, tap, "sel%s_n" % gain, "fb", "vdda", pmos_note)

# Place code inverters
text("Code inverters", 700, 0, 0.3)
for index, bit in enumerate(["gain1", "gain0"]):
    x = 740 + 280 * index
    logic(PFET, "MIP%d" % index, x, 80, bit + "_n", bit, "vdda", "vdda")
    logic(NFET, "MIN%d" % index, x, 200, bit + "_n", bit, "vssa", "vssa")

# Place select decoder, a NAND2 for the active-low select and an inverter
text("Select decoder", 700, 320, 0.3)
codes = [("1", "gain1_n", "gain0_n"), ("2", "gain1_n", "gain0"),
         ("4", "gain1", "gain0_n"), ("8", "gain1", "gain0")]
for index, (gain, first, second) in enumerate(codes):
    x = 740 + 280 * index
    select_n = "sel%s_n" % gain
    logic(PFET, "MDPA" + gain, x, 400, select_n, first, "vdda", "vdda")
    logic(PFET, "MDPB" + gain, x, 520, select_n, second, "vdda", "vdda")
    logic(NFET, "MDNA" + gain, x, 640, select_n, first, "nand%s_mid" % gain, "vssa")
    logic(NFET, "MDNB" + gain, x, 760, "nand%s_mid" % gain, second, "vssa", "vssa")
    logic(PFET, "MSELP" + gain, x, 900, "sel" + gain, select_n, "vdda", "vdda")
    logic(NFET, "MSELN" + gain, x, 1020, "sel" + gain, select_n, "vssa", "vssa")

# Write schematic
path = folder / "kulamp_fbnet.sch"
path.write_text("\n".join(lines) + "\n")
print("wrote", path)

# Draw symbol, a box with supplies on top and bottom
symbol = HEADER + ['K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
                   "V {}", "S {}", "E {}",
                   "L 4 -100 -80 100 -80 {}", "L 4 -100 80 100 80 {}",
                   "L 4 -100 -80 -100 80 {}", "L 4 100 -80 100 80 {}"]
for name, direction, side, y in PORTS:
    x = 120 * side
    symbol.append("B 5 %g %g %g %g {name=%s dir=%s}" % (x - 2.5, y - 2.5, x + 2.5, y + 2.5, name, direction))
    if side == 0:
        end = -80 if y < 0 else 80
        symbol.append("L 4 0 %d 0 %d {}" % (y, end))
        symbol.append("T {%s} 5 %d 0 0 0.2 0.2 {}" % (name, end + 5 if y < 0 else end - 25))
    else:
        symbol.append("L 4 %d %d %d %d {}" % (x, y, 100 * side, y))
        symbol.append("T {%s} %d %d 0 %d 0.2 0.2 {}" % (name, 95 * side, y - 7, 1 if side > 0 else 0))
symbol.append("T {@symname} -60 -60 0 0 0.2 0.2 {}")
symbol.append("T {@name} 105 -100 0 0 0.2 0.2 {}")

# Write symbol
path = folder / "kulamp_fbnet.sym"
path.write_text("\n".join(symbol) + "\n")
print("wrote", path)
