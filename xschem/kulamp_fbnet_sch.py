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
RESISTOR = "res_high_po_2p85"
CAPACITOR = "cap_mim_m3_1"
PIN_SYMBOLS = {"inout": "iopin", "in": "ipin", "out": "opin"}
UNIT_LENGTH = 130
CAP_WIDTH, CAP_LENGTH = 30, 16.56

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


def wire(x1, y1, x2, y2):
    lines.append("N %g %g %g %g {}" % (x1, y1, x2, y2))


def net_name(x, y, net):
    lines.append("C {lab_wire.sym} %g %g 0 0 {name=l%d sig_type=std_logic lab=%s}"
                 % (x, y, next(label_numbers), net))


def device(model, name, x, y, width, length, fingers=1):
    lines.append("C {sky130_fd_pr/%s.sym} %g %g 0 0 {name=%s W=%g L=%g nf=%d mult=1\n%s model=%s spiceprefix=X}"
                 % (model, x, y, name, width, length, fingers, AREA, model))


def fet(model, name, x, y, width, drain, gate, source, body, note, length=0.15):
    device(model, name, x, y, width, length)
    top, bottom = (drain, source) if model == NFET else (source, drain)
    label(x + 20, y - 30, top, True)
    label(x + 20, y + 30, bottom, True)
    label(x + 20, y, body, True)
    label(x - 20, y, gate, False)
    text(note, x + 70, y - 10, 0.15)


def logic(model, name, x, y, drain, gate, source, body):
    fet(model, name, x, y, 0.42, drain, gate, source, body, "L=0.25 cuts hot leakage", 0.25)


def resistor(name, x, y):
    lines.append("C {sky130_fd_pr/%s.sym} %g %g 0 0 {name=%s L=%g model=%s spiceprefix=X mult=1}"
                 % (RESISTOR, x, y, name, UNIT_LENGTH, RESISTOR))


def capacitor(name, x, y):
    lines.append("C {sky130_fd_pr/%s.sym} %g %g 0 0 {name=%s model=%s W=%g L=%g MF=1 spiceprefix=X}"
                 % (CAPACITOR, x, y, name, CAPACITOR, CAP_WIDTH, CAP_LENGTH))


if len(sys.argv) != 2:
    sys.exit("usage: kulamp_fbnet_sch.py OUTPUT_FOLDER")
folder = Path(sys.argv[1])

def port(net, x, y):
    index = [entry[0] for entry in PORTS].index(net)
    lines.append("C {%s.sym} %g %g 0 0 {name=p%d lab=%s}" % (PIN_SYMBOLS[PORTS[index][1]], x, y, index + 1, net))


# Place title and the ports that reach the sheet by name
text("Feedback string and gain selector", -600, -640, 0.5)
text("Written by kulamp_fbnet_sch.py. Edit the script, not this file.", -600, -590, 0.25)
text("Ports", -600, -400, 0.3)
for index, net in enumerate(["vdda", "gain1", "gain0"]):
    port(net, -540, -340 + 30 * index)

# Stack the string from out down to vssa, two capacitors in parallel across each unit
text("Resistor string", -100, -560, 0.3)
nodes = ["out", "string7", "string6", "string5", "tap2", "string3", "tap4", "tap8", "vssa"]
string_x, capacitor_x, twin_x, body_x, top = 0, 100, 220, -60, -460
for index, net in enumerate(nodes):
    y = top + 120 * index
    wire(string_x, y, 50, y)
    wire(50, y, capacitor_x, y)
    wire(capacitor_x, y, twin_x, y)
    net_name(50, y, net)
    if index > 0:
        wire(string_x, y - 30, string_x, y)
        wire(capacitor_x, y - 30, capacitor_x, y)
        wire(twin_x, y - 30, twin_x, y)
    if index < 8:
        unit = 8 - index
        wire(string_x, y, string_x, y + 30)
        wire(capacitor_x, y, capacitor_x, y + 30)
        wire(twin_x, y, twin_x, y + 30)
        resistor("R%d" % unit, string_x, y + 60)
        capacitor("CU%dA" % unit, capacitor_x, y + 60)
        capacitor("CU%dB" % unit, twin_x, y + 60)
        wire(body_x, y + 60, string_x - 20, y + 60)
        wire(body_x, y + 60, body_x, y + 180)
text("R: 14.9k, 2.85 x 130 um, 0.19% sigma at gain 8", -380, -430, 0.15)
text("CUA, CUB: 30 x 16.56 MIM, 2.02 pF a pair as one", -380, -410, 0.15)
text("31.6 um square within the 30 um generator limit,", -380, -390, 0.15)
text("holds the tap ratio past the GBW", -380, -370, 0.15)
text("eight equal units", -380, -350, 0.15)
wire(body_x, top + 960, string_x, top + 960)
wire(body_x, top + 960, body_x, top + 1000)
port("vssa", body_x, top + 1000)
wire(string_x, top, string_x, top - 40)
port("out", string_x, top - 40)

# Place one transmission gate beside each tap, all onto the fb line
text("Tap switches", 360, -560, 0.3)
switches = [("1", 0, 20, 4, "MSN1 20/0.15 in 4 fingers, alone near fb = 0.7 V at ss"),
            ("2", 4, 1, 1, "W=1 and 2: Ron small against the string"),
            ("4", 6, 1, 1, "as gain 2"),
            ("8", 7, 1, 1, "as gain 2")]
nmos_x, pmos_x, fb_x = 360, 580, 700
for number, (gain, index, width, fingers, note) in enumerate(switches):
    y = top + 120 * index
    wire(twin_x, y, nmos_x + 20, y)
    wire(nmos_x + 20, y, pmos_x + 20, y)
    device(NFET, "MSN" + gain, nmos_x, y + 30, width, 0.15, fingers)
    device(PFET, "MSP" + gain, pmos_x, y + 30, 2, 0.15)
    label(nmos_x - 20, y + 30, "sel" + gain, False)
    label(nmos_x + 20, y + 30, "vssa", True)
    label(pmos_x - 20, y + 30, "sel%s_n" % gain, False)
    label(pmos_x + 20, y + 30, "vdda", True)
    wire(nmos_x + 20, y + 60, pmos_x + 20, y + 60)
    wire(pmos_x + 20, y + 60, fb_x, y + 60)
    if number > 0:
        wire(fb_x, previous, fb_x, y + 60)
    previous = y + 60
    text(note, fb_x + 40, y + 20, 0.15)
wire(fb_x, top + 60, fb_x + 80, top + 60)
port("fb", fb_x + 80, top + 60)

# Place code inverters
text("Code inverters", 1000, 0, 0.3)
for index, bit in enumerate(["gain1", "gain0"]):
    x = 1040 + 280 * index
    logic(PFET, "MIP%d" % index, x, 80, bit + "_n", bit, "vdda", "vdda")
    logic(NFET, "MIN%d" % index, x, 200, bit + "_n", bit, "vssa", "vssa")

# Place select decoder, a NAND2 for the active-low select and an inverter
text("Select decoder", 1000, 320, 0.3)
codes = [("1", "gain1_n", "gain0_n"), ("2", "gain1_n", "gain0"),
         ("4", "gain1", "gain0_n"), ("8", "gain1", "gain0")]
for index, (gain, first, second) in enumerate(codes):
    x = 1040 + 280 * index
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
