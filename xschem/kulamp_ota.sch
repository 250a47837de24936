v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by kulamp_ota_sch.py. Edit the script, not this file.} -400 -860 0 0 0.25 0.25 {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdda}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=vssa}
C {ipin.sym} -400 -560 0 0 {name=p3 lab=en}
C {ipin.sym} -400 -540 0 0 {name=p4 lab=inp}
C {ipin.sym} -400 -520 0 0 {name=p5 lab=fb}
C {opin.sym} -400 -500 0 0 {name=p6 lab=out}
C {ipin.sym} -400 -480 0 0 {name=p7 lab=pbias}
C {ipin.sym} -400 -460 0 0 {name=p8 lab=pcasc}
C {ipin.sym} -400 -440 0 0 {name=p9 lab=nbias}
C {ipin.sym} -400 -420 0 0 {name=p10 lab=ncasc}
T {Enable inverter} -400 -400 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 -300 0 0 {name=MENP W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -270 0 1 {name=l1 sig_type=std_logic lab=enb}
C {lab_pin.sym} -280 -330 0 1 {name=l2 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -280 -300 0 1 {name=l3 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -320 -300 0 0 {name=l4 sig_type=std_logic lab=en}
T {min size, drives switch gates} -220 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 -180 0 0 {name=MENN W=0.5 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -210 0 1 {name=l5 sig_type=std_logic lab=enb}
C {lab_pin.sym} -280 -150 0 1 {name=l6 sig_type=std_logic lab=vssa}
C {lab_pin.sym} -280 -180 0 1 {name=l7 sig_type=std_logic lab=vssa}
C {lab_pin.sym} -320 -180 0 0 {name=l8 sig_type=std_logic lab=en}
T {min size} -220 -190 0 0 0.2 0.2 {}
T {Input tail, 8 units} 0 -800 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -700 0 0 {name=MT1 W=4 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -670 0 1 {name=l9 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 -730 0 1 {name=l10 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 -700 0 1 {name=l11 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 -700 0 0 {name=l12 sig_type=std_logic lab=pbias}
T {pbias unit, 2.5 uA} 80 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -590 0 0 {name=MT2 W=4 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -560 0 1 {name=l13 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 -620 0 1 {name=l14 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 -590 0 1 {name=l15 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 -590 0 0 {name=l16 sig_type=std_logic lab=pbias}
C {sky130_fd_pr/pfet_01v8.sym} 0 -480 0 0 {name=MT3 W=4 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -450 0 1 {name=l17 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 -510 0 1 {name=l18 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 -480 0 1 {name=l19 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 -480 0 0 {name=l20 sig_type=std_logic lab=pbias}
C {sky130_fd_pr/pfet_01v8.sym} 0 -370 0 0 {name=MT4 W=4 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -340 0 1 {name=l21 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 -400 0 1 {name=l22 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 -370 0 1 {name=l23 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 -370 0 0 {name=l24 sig_type=std_logic lab=pbias}
C {sky130_fd_pr/pfet_01v8.sym} 0 -260 0 0 {name=MT5 W=4 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l25 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 -290 0 1 {name=l26 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 -260 0 1 {name=l27 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 -260 0 0 {name=l28 sig_type=std_logic lab=pbias}
C {sky130_fd_pr/pfet_01v8.sym} 0 -150 0 0 {name=MT6 W=4 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -120 0 1 {name=l29 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 -180 0 1 {name=l30 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 -150 0 1 {name=l31 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 -150 0 0 {name=l32 sig_type=std_logic lab=pbias}
C {sky130_fd_pr/pfet_01v8.sym} 0 -40 0 0 {name=MT7 W=4 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -10 0 1 {name=l33 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 -70 0 1 {name=l34 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 -40 0 1 {name=l35 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 -40 0 0 {name=l36 sig_type=std_logic lab=pbias}
C {sky130_fd_pr/pfet_01v8.sym} 0 70 0 0 {name=MT8 W=4 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 100 0 1 {name=l37 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 40 0 1 {name=l38 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 70 0 1 {name=l39 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 70 0 0 {name=l40 sig_type=std_logic lab=pbias}
T {Input pair and mirror} 500 -800 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -700 0 0 {name=MINP W=100 L=2 nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 -670 0 1 {name=l41 sig_type=std_logic lab=gn}
C {lab_pin.sym} 520 -730 0 1 {name=l42 sig_type=std_logic lab=tail}
C {lab_pin.sym} 520 -700 0 1 {name=l43 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 480 -700 0 0 {name=l44 sig_type=std_logic lab=inp}
T {10 uA at 0.1 uA/um, L=2 for gain and offset} 580 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -560 0 0 {name=MFB W=100 L=2 nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 -530 0 1 {name=l45 sig_type=std_logic lab=md}
C {lab_pin.sym} 520 -590 0 1 {name=l46 sig_type=std_logic lab=tail}
C {lab_pin.sym} 520 -560 0 1 {name=l47 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 480 -560 0 0 {name=l48 sig_type=std_logic lab=fb}
T {twin of MINP} 580 -570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -420 0 0 {name=MMD W=20 L=2 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 -450 0 1 {name=l49 sig_type=std_logic lab=md}
C {lab_pin.sym} 520 -390 0 1 {name=l50 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 520 -420 0 1 {name=l51 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 480 -420 0 0 {name=l52 sig_type=std_logic lab=md}
T {4 NMOS units, same density as MON} 580 -430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -280 0 0 {name=MMO W=20 L=2 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 -310 0 1 {name=l53 sig_type=std_logic lab=gn}
C {lab_pin.sym} 520 -250 0 1 {name=l54 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 520 -280 0 1 {name=l55 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 480 -280 0 0 {name=l56 sig_type=std_logic lab=md}
T {twin of MMD} 580 -290 0 0 0.2 0.2 {}
T {Output stage} 1000 -800 0 0 0.4 0.4 {}
T {MOP runs at a much larger drain voltage than its diode twin MPS1, so its width ratio is 32 rather than 40.} 1000 -360 0 0 0.2 0.2 {}
T {MFN has no series switch, its leakage in power-down is below 1 nA at fast_hot.} 1000 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -700 0 0 {name=MHD W=100 L=0.35 nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -670 0 1 {name=l57 sig_type=std_logic lab=ps}
C {lab_pin.sym} 1020 -730 0 1 {name=l58 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1020 -700 0 1 {name=l59 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 980 -700 0 0 {name=l60 sig_type=std_logic lab=enb}
T {header, 6 mV drop at 100 uA} 1080 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -560 0 0 {name=MOP W=128 L=1 nf=32 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -530 0 1 {name=l61 sig_type=std_logic lab=out}
C {lab_pin.sym} 1020 -590 0 1 {name=l62 sig_type=std_logic lab=ps}
C {lab_pin.sym} 1020 -560 0 1 {name=l63 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 980 -560 0 0 {name=l64 sig_type=std_logic lab=gp}
T {32 x MPS1 for 100 uA, see text} 1080 -570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -420 0 0 {name=MON W=200 L=2 nf=40 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -450 0 1 {name=l65 sig_type=std_logic lab=out}
C {lab_pin.sym} 1020 -390 0 1 {name=l66 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1020 -420 0 1 {name=l67 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 980 -420 0 0 {name=l68 sig_type=std_logic lab=gn}
T {40 x MNS1, L=2 for gain} 1080 -430 0 0 0.2 0.2 {}
T {Floating class-AB pair} 1500 -800 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -700 0 0 {name=MFP W=80 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 -670 0 1 {name=l69 sig_type=std_logic lab=fpd}
C {lab_pin.sym} 1520 -730 0 1 {name=l70 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1520 -700 0 1 {name=l71 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1480 -700 0 0 {name=l72 sig_type=std_logic lab=pgate}
T {2.5 uA, low density for headroom} 1580 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -560 0 0 {name=MFPS W=4 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -590 0 1 {name=l73 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1520 -530 0 1 {name=l74 sig_type=std_logic lab=fpd}
C {lab_pin.sym} 1520 -560 0 1 {name=l75 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1480 -560 0 0 {name=l76 sig_type=std_logic lab=en}
T {series switch, opens in power-down} 1580 -570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 -420 0 0 {name=MFN W=10 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 -450 0 1 {name=l77 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1520 -390 0 1 {name=l78 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1520 -420 0 1 {name=l79 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1480 -420 0 0 {name=l80 sig_type=std_logic lab=ngate}
T {2.5 uA, twin of MNS2} 1580 -430 0 0 0.2 0.2 {}
T {Class-AB bias stacks} 2000 -800 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -840 0 0 {name=MPSH W=2.5 L=0.35 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -810 0 1 {name=l81 sig_type=std_logic lab=pss}
C {lab_pin.sym} 2020 -870 0 1 {name=l82 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2020 -840 0 1 {name=l83 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1980 -840 0 0 {name=l84 sig_type=std_logic lab=enb}
T {1/40 of MHD, same drop as the header} 2080 -850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 -700 0 0 {name=MPS1 W=4 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 -670 0 1 {name=l85 sig_type=std_logic lab=pmid}
C {lab_pin.sym} 2020 -730 0 1 {name=l86 sig_type=std_logic lab=pss}
C {lab_pin.sym} 2020 -700 0 1 {name=l87 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1980 -700 0 0 {name=l88 sig_type=std_logic lab=pmid}
T {twin of MOP unit} 2080 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 -560 0 0 {name=MPS2 W=80 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 -530 0 1 {name=l89 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 2020 -590 0 1 {name=l90 sig_type=std_logic lab=pmid}
C {lab_pin.sym} 2020 -560 0 1 {name=l91 sig_type=std_logic lab=pmid}
C {lab_pin.sym} 1980 -560 0 0 {name=l92 sig_type=std_logic lab=pgate}
T {twin of MFP} 2080 -570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -420 0 0 {name=MPSK W=2 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -450 0 1 {name=l93 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 2020 -390 0 1 {name=l94 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2020 -420 0 1 {name=l95 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1980 -420 0 0 {name=l96 sig_type=std_logic lab=nbias}
T {bare nbias unit, no room for cascode} 2080 -430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -100 0 0 {name=MNSS W=4 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -70 0 1 {name=l97 sig_type=std_logic lab=nsc}
C {lab_pin.sym} 2020 -130 0 1 {name=l98 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2020 -100 0 1 {name=l99 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1980 -100 0 0 {name=l100 sig_type=std_logic lab=pbias}
T {pbias unit, 2.5 uA} 2080 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 40 0 0 {name=MNSC W=4 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 70 0 1 {name=l101 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 2020 10 0 1 {name=l102 sig_type=std_logic lab=nsc}
C {lab_pin.sym} 2020 40 0 1 {name=l103 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1980 40 0 0 {name=l104 sig_type=std_logic lab=pcasc}
T {pcasc unit} 2080 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 180 0 0 {name=MNS2 W=10 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 150 0 1 {name=l105 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 2020 210 0 1 {name=l106 sig_type=std_logic lab=nmid}
C {lab_pin.sym} 2020 180 0 1 {name=l107 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1980 180 0 0 {name=l108 sig_type=std_logic lab=ngate}
T {twin of MFN} 2080 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 320 0 0 {name=MNS1 W=5 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 290 0 1 {name=l109 sig_type=std_logic lab=nmid}
C {lab_pin.sym} 2020 350 0 1 {name=l110 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2020 320 0 1 {name=l111 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1980 320 0 0 {name=l112 sig_type=std_logic lab=nmid}
T {twin of MON unit} 2080 310 0 0 0.2 0.2 {}
T {Source into gp, replica sink from gn} 2500 -800 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -700 0 0 {name=MGS1 W=4 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 -670 0 1 {name=l113 sig_type=std_logic lab=gsc}
C {lab_pin.sym} 2520 -730 0 1 {name=l114 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2520 -700 0 1 {name=l115 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2480 -700 0 0 {name=l116 sig_type=std_logic lab=pbias}
T {pbias unit} 2580 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -420 0 0 {name=MGC1 W=4 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 -390 0 1 {name=l117 sig_type=std_logic lab=gp}
C {lab_pin.sym} 2520 -450 0 1 {name=l118 sig_type=std_logic lab=gsc}
C {lab_pin.sym} 2520 -420 0 1 {name=l119 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2480 -420 0 0 {name=l120 sig_type=std_logic lab=pcasc}
T {pcasc unit} 2580 -430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -560 0 0 {name=MGS2 W=4 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 -530 0 1 {name=l121 sig_type=std_logic lab=gsc}
C {lab_pin.sym} 2520 -590 0 1 {name=l122 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2520 -560 0 1 {name=l123 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2480 -560 0 0 {name=l124 sig_type=std_logic lab=pbias}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -280 0 0 {name=MGC2 W=4 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 -250 0 1 {name=l125 sig_type=std_logic lab=gp}
C {lab_pin.sym} 2520 -310 0 1 {name=l126 sig_type=std_logic lab=gsc}
C {lab_pin.sym} 2520 -280 0 1 {name=l127 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2480 -280 0 0 {name=l128 sig_type=std_logic lab=pcasc}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -700 0 0 {name=MRS1 W=4 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -670 0 1 {name=l129 sig_type=std_logic lab=rsc}
C {lab_pin.sym} 3020 -730 0 1 {name=l130 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 3020 -700 0 1 {name=l131 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2980 -700 0 0 {name=l132 sig_type=std_logic lab=pbias}
T {same as MGS} 3080 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -420 0 0 {name=MRC1 W=4 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -390 0 1 {name=l133 sig_type=std_logic lab=rd}
C {lab_pin.sym} 3020 -450 0 1 {name=l134 sig_type=std_logic lab=rsc}
C {lab_pin.sym} 3020 -420 0 1 {name=l135 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2980 -420 0 0 {name=l136 sig_type=std_logic lab=pcasc}
T {same as MGC} 3080 -430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -560 0 0 {name=MRS2 W=4 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -530 0 1 {name=l137 sig_type=std_logic lab=rsc}
C {lab_pin.sym} 3020 -590 0 1 {name=l138 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 3020 -560 0 1 {name=l139 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2980 -560 0 0 {name=l140 sig_type=std_logic lab=pbias}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -280 0 0 {name=MRC2 W=4 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -250 0 1 {name=l141 sig_type=std_logic lab=rd}
C {lab_pin.sym} 3020 -310 0 1 {name=l142 sig_type=std_logic lab=rsc}
C {lab_pin.sym} 3020 -280 0 1 {name=l143 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2980 -280 0 0 {name=l144 sig_type=std_logic lab=pcasc}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 -140 0 0 {name=MRD W=10 L=2 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3020 -170 0 1 {name=l145 sig_type=std_logic lab=rd}
C {lab_pin.sym} 3020 -110 0 1 {name=l146 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 3020 -140 0 1 {name=l147 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2980 -140 0 0 {name=l148 sig_type=std_logic lab=rd}
T {2 NMOS units, Vds matches gn} 3080 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 0 0 0 {name=MRK W=10 L=2 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 1 {name=l149 sig_type=std_logic lab=gn}
C {lab_pin.sym} 3020 30 0 1 {name=l150 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 3020 0 0 1 {name=l151 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2980 0 0 0 {name=l152 sig_type=std_logic lab=rd}
T {sink from gn, twin of MRD} 3080 -10 0 0 0.2 0.2 {}
T {Power-down clamps} 3500 -800 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 -700 0 0 {name=MCGP W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 -670 0 1 {name=l153 sig_type=std_logic lab=gp}
C {lab_pin.sym} 3520 -730 0 1 {name=l154 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 3520 -700 0 1 {name=l155 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 3480 -700 0 0 {name=l156 sig_type=std_logic lab=en}
T {gp to vdda} 3580 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 -560 0 0 {name=MCPG W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 -530 0 1 {name=l157 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 3520 -590 0 1 {name=l158 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 3520 -560 0 1 {name=l159 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 3480 -560 0 0 {name=l160 sig_type=std_logic lab=en}
T {PMOS stack to vdda} 3580 -570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 -420 0 0 {name=MCGN W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 -450 0 1 {name=l161 sig_type=std_logic lab=gn}
C {lab_pin.sym} 3520 -390 0 1 {name=l162 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 3520 -420 0 1 {name=l163 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 3480 -420 0 0 {name=l164 sig_type=std_logic lab=enb}
T {gn to vssa} 3580 -430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 -280 0 0 {name=MCNG W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 -310 0 1 {name=l165 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 3520 -250 0 1 {name=l166 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 3520 -280 0 1 {name=l167 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 3480 -280 0 0 {name=l168 sig_type=std_logic lab=enb}
T {NMOS stack to vssa} 3580 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 -140 0 0 {name=MCOUT W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 -170 0 1 {name=l169 sig_type=std_logic lab=out}
C {lab_pin.sym} 3520 -110 0 1 {name=l170 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 3520 -140 0 1 {name=l171 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 3480 -140 0 0 {name=l172 sig_type=std_logic lab=enb}
T {out to vssa} 3580 -150 0 0 0.2 0.2 {}
T {Miller compensation} 4000 -800 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4000 -700 0 0 {name=CCP model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 4000 -730 0 1 {name=l173 sig_type=std_logic lab=gp}
C {lab_pin.sym} 4000 -670 0 1 {name=l174 sig_type=std_logic lab=zp}
T {half of 1.6 pF} 4060 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 4000 -560 0 0 {name=RZP L=6 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 4000 -590 0 1 {name=l175 sig_type=std_logic lab=zp}
C {lab_pin.sym} 4000 -530 0 1 {name=l176 sig_type=std_logic lab=out}
C {lab_pin.sym} 3980 -560 0 0 {name=l177 sig_type=std_logic lab=vssa}
T {nulling resistor, 6.9 kOhm} 4060 -570 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4000 -420 0 0 {name=CCN model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 4000 -450 0 1 {name=l178 sig_type=std_logic lab=gn}
C {lab_pin.sym} 4000 -390 0 1 {name=l179 sig_type=std_logic lab=zn}
T {half of 1.6 pF} 4060 -430 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 4000 -280 0 0 {name=RZN L=6 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 4000 -310 0 1 {name=l180 sig_type=std_logic lab=zn}
C {lab_pin.sym} 4000 -250 0 1 {name=l181 sig_type=std_logic lab=out}
C {lab_pin.sym} 3980 -280 0 0 {name=l182 sig_type=std_logic lab=vssa}
T {nulling resistor, 6.9 kOhm} 4060 -290 0 0 0.2 0.2 {}
T {Estimated wire loads} 4500 -800 0 0 0.4 0.4 {}
C {capa.sym} 4500 -700 0 0 {name=CW1 m=1 value=5f}
C {lab_pin.sym} 4500 -730 0 1 {name=l183 sig_type=std_logic lab=gp}
C {lab_pin.sym} 4500 -670 0 1 {name=l184 sig_type=std_logic lab=vssa}
C {capa.sym} 4650 -700 0 0 {name=CW2 m=1 value=5f}
C {lab_pin.sym} 4650 -730 0 1 {name=l185 sig_type=std_logic lab=gn}
C {lab_pin.sym} 4650 -670 0 1 {name=l186 sig_type=std_logic lab=vssa}
C {capa.sym} 4800 -700 0 0 {name=CW3 m=1 value=3f}
C {lab_pin.sym} 4800 -730 0 1 {name=l187 sig_type=std_logic lab=tail}
C {lab_pin.sym} 4800 -670 0 1 {name=l188 sig_type=std_logic lab=vssa}
C {capa.sym} 4950 -700 0 0 {name=CW4 m=1 value=3f}
C {lab_pin.sym} 4950 -730 0 1 {name=l189 sig_type=std_logic lab=md}
C {lab_pin.sym} 4950 -670 0 1 {name=l190 sig_type=std_logic lab=vssa}
C {capa.sym} 5100 -700 0 0 {name=CW5 m=1 value=2f}
C {lab_pin.sym} 5100 -730 0 1 {name=l191 sig_type=std_logic lab=pmid}
C {lab_pin.sym} 5100 -670 0 1 {name=l192 sig_type=std_logic lab=vssa}
C {capa.sym} 4500 -560 0 0 {name=CW6 m=1 value=3f}
C {lab_pin.sym} 4500 -590 0 1 {name=l193 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 4500 -530 0 1 {name=l194 sig_type=std_logic lab=vssa}
C {capa.sym} 4650 -560 0 0 {name=CW7 m=1 value=2f}
C {lab_pin.sym} 4650 -590 0 1 {name=l195 sig_type=std_logic lab=nmid}
C {lab_pin.sym} 4650 -530 0 1 {name=l196 sig_type=std_logic lab=vssa}
C {capa.sym} 4800 -560 0 0 {name=CW8 m=1 value=3f}
C {lab_pin.sym} 4800 -590 0 1 {name=l197 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 4800 -530 0 1 {name=l198 sig_type=std_logic lab=vssa}
C {capa.sym} 4950 -560 0 0 {name=CW9 m=1 value=2f}
C {lab_pin.sym} 4950 -590 0 1 {name=l199 sig_type=std_logic lab=rd}
C {lab_pin.sym} 4950 -530 0 1 {name=l200 sig_type=std_logic lab=vssa}
C {capa.sym} 5100 -560 0 0 {name=CW10 m=1 value=3f}
C {lab_pin.sym} 5100 -590 0 1 {name=l201 sig_type=std_logic lab=ps}
C {lab_pin.sym} 5100 -530 0 1 {name=l202 sig_type=std_logic lab=vssa}
