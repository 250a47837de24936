#!/usr/bin/env python3
# kulamp OTA schematic writer
import itertools
import sys
from pathlib import Path

AREA = ('ad="\'int((nf+1)/2) * W/nf * 0.29\'" pd="\'2*int((nf+1)/2) * (W/nf + 0.29)\'"\n'
        'as="\'int((nf+2)/2) * W/nf * 0.29\'" ps="\'2*int((nf+2)/2) * (W/nf + 0.29)\'"\n'
        'nrd="\'0.29 / W\'" nrs="\'0.29 / W\'" sa=0 sb=0 sd=0')
HEADER = ['v {xschem version=3.4.5 file_version=1.2}', 'G {}']
PIN_SYMBOLS = {'inout': 'iopin', 'in': 'ipin', 'out': 'opin'}

# List ports in order with symbol pin positions
PORTS = [('vdda', 'inout', 20, -140), ('vssa', 'inout', 20, 140), ('en', 'in', -100, 80),
         ('inp', 'in', -100, -40), ('fb', 'in', -100, 0), ('out', 'out', 120, 0),
         ('pbias', 'in', -100, -80), ('pcasc', 'in', -100, -60), ('nbias', 'in', -100, 40),
         ('ncasc', 'in', -100, 60)]

lines = HEADER + ['K {}', 'V {}', 'S {}', 'E {}']
label_numbers = itertools.count(1)


def label(x, y, net, right=True):
    flip = '0 1' if right else '0 0'
    lines.append(f'C {{lab_pin.sym}} {x} {y} {flip} {{name=l{next(label_numbers)} sig_type=std_logic lab={net}}}')


def text(x, y, string, size=0.2):
    lines.append(f'T {{{string}}} {x} {y} 0 0 {size} {size} {{}}')


def title(x, y, string):
    text(x, y, string, 0.4)


def mos(x, y, kind, name, drain, gate, source, body, width, length, nf=1, note=''):
    lines.append(f'C {{sky130_fd_pr/{kind}.sym}} {x} {y} 0 0 {{name={name} W={width} L={length} nf={nf} mult=1\n'
                 f'{AREA} model={kind} spiceprefix=X}}')
    offset = 30 if kind.startswith('p') else -30
    label(x + 20, y + offset, drain)
    label(x + 20, y - offset, source)
    label(x + 20, y, body)
    label(x - 20, y, gate, right=False)
    if note:
        text(x + 80, y - 10, note)


def two_terminal(x, y, symbol, attributes, top, bottom, substrate=None, note=''):
    lines.append(f'C {{{symbol}}} {x} {y} 0 0 {{{attributes}}}')
    label(x, y - 30, top)
    label(x, y + 30, bottom)
    if substrate:
        label(x - 20, y, substrate, right=False)
    if note:
        text(x + 60, y - 10, note)


if len(sys.argv) != 2:
    sys.exit('usage: kulamp_ota_sch.py OUTPUT_FOLDER')
folder = Path(sys.argv[1])

# Place ports
text(-400, -860, 'Written by kulamp_ota_sch.py. Edit the script, not this file.', 0.25)
for index, (net, direction, _, _) in enumerate(PORTS):
    lines.append(f'C {{{PIN_SYMBOLS[direction]}.sym}} -400 {-600 + 20 * index} 0 0 {{name=p{index + 1} lab={net}}}')

# Place enable inverter
title(-400, -400, 'Enable inverter')
mos(-300, -300, 'pfet_01v8', 'MENP', 'enb', 'en', 'vdda', 'vdda', 1, 0.15, note='min size, drives switch gates')
mos(-300, -180, 'nfet_01v8', 'MENN', 'enb', 'en', 'vssa', 'vssa', 0.5, 0.15, note='min size')

# Place input tail
title(0, -800, 'Input tail, 8 units')
for index in range(8):
    mos(0, -700 + 110 * index, 'pfet_01v8', f'MT{index + 1}', 'tail', 'pbias', 'vdda', 'vdda', 4, 1,
        note='pbias unit, 2.5 uA' if index == 0 else '')

# Place input pair and mirror
title(500, -800, 'Input pair and mirror')
mos(500, -700, 'pfet_01v8_lvt', 'MINP', 'gn', 'inp', 'tail', 'vdda', 100, 2, 10,
    note='10 uA at 0.1 uA/um, L=2 for gain and offset')
mos(500, -560, 'pfet_01v8_lvt', 'MFB', 'md', 'fb', 'tail', 'vdda', 100, 2, 10, note='twin of MINP')
mos(500, -420, 'nfet_01v8_lvt', 'MMD', 'md', 'md', 'vssa', 'vssa', 20, 2, 4, note='4 NMOS units, same density as MON')
mos(500, -280, 'nfet_01v8_lvt', 'MMO', 'gn', 'md', 'vssa', 'vssa', 20, 2, 4, note='twin of MMD')

# Place output stage
title(1000, -800, 'Output stage')
text(1000, -360, 'MOP runs at a much larger drain voltage than its diode twin MPS1, '
     'so its width ratio is 32 rather than 40.')
text(1000, -330, 'MFN has no series switch, its leakage in power-down is below 1 nA at fast_hot.')
mos(1000, -700, 'pfet_01v8', 'MHD', 'ps', 'enb', 'vdda', 'vdda', 100, 0.35, 10, note='header, 6 mV drop at 100 uA')
mos(1000, -560, 'pfet_01v8_lvt', 'MOP', 'out', 'gp', 'ps', 'vdda', 128, 1, 32, note='32 x MPS1 for 100 uA, see text')
mos(1000, -420, 'nfet_01v8_lvt', 'MON', 'out', 'gn', 'vssa', 'vssa', 200, 2, 40, note='40 x MNS1, L=2 for gain')

# Place floating class-AB pair
title(1500, -800, 'Floating class-AB pair')
mos(1500, -700, 'pfet_01v8_lvt', 'MFP', 'fpd', 'pgate', 'gp', 'gp', 80, 1, note='2.5 uA, low density for headroom')
mos(1500, -560, 'nfet_01v8', 'MFPS', 'gn', 'en', 'fpd', 'vssa', 4, 0.15, note='series switch, opens in power-down')
mos(1500, -420, 'nfet_01v8_lvt', 'MFN', 'gp', 'ngate', 'gn', 'vssa', 10, 0.5, note='2.5 uA, twin of MNS2')

# Place class-AB bias stacks
title(2000, -800, 'Class-AB bias stacks')
mos(2000, -840, 'pfet_01v8', 'MPSH', 'pss', 'enb', 'vdda', 'vdda', 2.5, 0.35,
    note='1/40 of MHD, same drop as the header')
mos(2000, -700, 'pfet_01v8_lvt', 'MPS1', 'pmid', 'pmid', 'pss', 'vdda', 4, 1, note='twin of MOP unit')
mos(2000, -560, 'pfet_01v8_lvt', 'MPS2', 'pgate', 'pgate', 'pmid', 'pmid', 80, 1, note='twin of MFP')
mos(2000, -420, 'nfet_01v8', 'MPSK', 'pgate', 'nbias', 'vssa', 'vssa', 2, 1,
    note='bare nbias unit, no room for cascode')
mos(2000, -100, 'pfet_01v8', 'MNSS', 'nsc', 'pbias', 'vdda', 'vdda', 4, 1, note='pbias unit, 2.5 uA')
mos(2000, 40, 'pfet_01v8', 'MNSC', 'ngate', 'pcasc', 'nsc', 'vdda', 4, 0.5, note='pcasc unit')
mos(2000, 180, 'nfet_01v8_lvt', 'MNS2', 'ngate', 'ngate', 'nmid', 'vssa', 10, 0.5, note='twin of MFN')
mos(2000, 320, 'nfet_01v8_lvt', 'MNS1', 'nmid', 'nmid', 'vssa', 'vssa', 5, 2, note='twin of MON unit')

# Place gp source and replica sink
title(2500, -800, 'Source into gp, replica sink from gn')
for index in range(2):
    mos(2500, -700 + 140 * index, 'pfet_01v8', f'MGS{index + 1}', 'gsc', 'pbias', 'vdda', 'vdda', 4, 1,
        note='pbias unit' if index == 0 else '')
    mos(2500, -420 + 140 * index, 'pfet_01v8', f'MGC{index + 1}', 'gp', 'pcasc', 'gsc', 'vdda', 4, 0.5,
        note='pcasc unit' if index == 0 else '')
for index in range(2):
    mos(3000, -700 + 140 * index, 'pfet_01v8', f'MRS{index + 1}', 'rsc', 'pbias', 'vdda', 'vdda', 4, 1,
        note='same as MGS' if index == 0 else '')
    mos(3000, -420 + 140 * index, 'pfet_01v8', f'MRC{index + 1}', 'rd', 'pcasc', 'rsc', 'vdda', 4, 0.5,
        note='same as MGC' if index == 0 else '')
mos(3000, -140, 'nfet_01v8_lvt', 'MRD', 'rd', 'rd', 'vssa', 'vssa', 10, 2, 2, note='2 NMOS units, Vds matches gn')
mos(3000, 0, 'nfet_01v8_lvt', 'MRK', 'gn', 'rd', 'vssa', 'vssa', 10, 2, 2, note='sink from gn, twin of MRD')

# Place power-down clamps
title(3500, -800, 'Power-down clamps')
mos(3500, -700, 'pfet_01v8', 'MCGP', 'gp', 'en', 'vdda', 'vdda', 1, 0.15, note='gp to vdda')
mos(3500, -560, 'pfet_01v8', 'MCPG', 'pgate', 'en', 'vdda', 'vdda', 1, 0.15, note='PMOS stack to vdda')
mos(3500, -420, 'nfet_01v8', 'MCGN', 'gn', 'enb', 'vssa', 'vssa', 1, 0.15, note='gn to vssa')
mos(3500, -280, 'nfet_01v8', 'MCNG', 'ngate', 'enb', 'vssa', 'vssa', 1, 0.15, note='NMOS stack to vssa')
mos(3500, -140, 'nfet_01v8', 'MCOUT', 'out', 'enb', 'vssa', 'vssa', 2, 0.15, note='out to vssa')

# Place Miller compensation
title(4000, -800, 'Miller compensation')
capacitor = 'sky130_fd_pr/cap_mim_m3_1.sym'
resistor = 'sky130_fd_pr/res_high_po_0p35.sym'
two_terminal(4000, -700, capacitor, 'name=CCP model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X',
             'gp', 'zp', note='half of 1.6 pF')
two_terminal(4000, -560, resistor, 'name=RZP L=6 model=res_high_po_0p35 spiceprefix=X mult=1',
             'zp', 'out', substrate='vssa', note='nulling resistor, 6.9 kOhm')
two_terminal(4000, -420, capacitor, 'name=CCN model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X',
             'gn', 'zn', note='half of 1.6 pF')
two_terminal(4000, -280, resistor, 'name=RZN L=6 model=res_high_po_0p35 spiceprefix=X mult=1',
             'zn', 'out', substrate='vssa', note='nulling resistor, 6.9 kOhm')

# Place wire loads
title(4500, -800, 'Estimated wire loads')
loads = [('gp', '5f'), ('gn', '5f'), ('tail', '3f'), ('md', '3f'), ('pmid', '2f'),
         ('pgate', '3f'), ('nmid', '2f'), ('ngate', '3f'), ('rd', '2f'), ('ps', '3f')]
for index, (net, value) in enumerate(loads):
    two_terminal(4500 + 150 * (index % 5), -700 + 140 * (index // 5), 'capa.sym',
                 f'name=CW{index + 1} m=1 value={value}', net, 'vssa')

# Write schematic
path = folder / 'kulamp_ota.sch'
path.write_text('\n'.join(lines) + '\n')
print('wrote', path)

# Draw symbol, a triangle with inputs left
symbol = HEADER + ['K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
                   'V {}', 'S {}', 'E {}',
                   'L 4 -60 -100 -60 100 {}', 'L 4 -60 -100 80 0 {}', 'L 4 -60 100 80 0 {}']
for net, direction, x, y in PORTS:
    symbol.append(f'B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={net} dir={direction}}}')
    if x < 0:
        symbol.append(f'L 4 {x} {y} -60 {y} {{}}')
        symbol.append(f'T {{{net}}} -55 {y - 6} 0 0 0.15 0.15 {{}}')
    elif y == 0:
        symbol.append(f'L 4 80 0 {x} 0 {{}}')
        symbol.append(f'T {{{net}}} 90 -16 0 0 0.15 0.15 {{}}')
    else:
        symbol.append(f'L 4 {x} {y} {x} {-90 if y < 0 else 90} {{}}')
        symbol.append(f'T {{{net}}} 25 {y + 5 if y < 0 else y - 20} 0 0 0.15 0.15 {{}}')
symbol.append('T {@symname} -40 -10 0 0 0.2 0.2 {}')
symbol.append('T {@name} 20 -120 0 0 0.2 0.2 {}')

# Write symbol
path = folder / 'kulamp_ota.sym'
path.write_text('\n'.join(symbol) + '\n')
print('wrote', path)
