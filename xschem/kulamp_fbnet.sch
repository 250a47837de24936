v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Feedback string and gain selector} -600 -500 0 0 0.5 0.5 {}
T {Written by kulamp_fbnet_sch.py. Edit the script, not this file.} -600 -450 0 0 0.25 0.25 {}
T {Ports} -600 -400 0 0 0.3 0.3 {}
C {iopin.sym} -540 -340 0 0 {name=p1 lab=vdda}
C {iopin.sym} -540 -310 0 0 {name=p2 lab=vssa}
C {iopin.sym} -540 -280 0 0 {name=p3 lab=out}
C {opin.sym} -540 -250 0 0 {name=p4 lab=fb}
C {ipin.sym} -540 -220 0 0 {name=p5 lab=gain1}
C {ipin.sym} -540 -190 0 0 {name=p6 lab=gain0}
T {Resistor string} -200 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p69.sym} -160 -320 0 0 {name=R8 L=52 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} -160 -350 0 0 {name=l1 sig_type=std_logic lab=out}
C {lab_pin.sym} -160 -290 0 0 {name=l2 sig_type=std_logic lab=string7}
C {lab_pin.sym} -180 -320 0 0 {name=l3 sig_type=std_logic lab=vssa}
T {25k unit, 0.69 wide for matching} -40 -330 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p69.sym} -160 -220 0 0 {name=R7 L=52 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} -160 -250 0 0 {name=l4 sig_type=std_logic lab=string7}
C {lab_pin.sym} -160 -190 0 0 {name=l5 sig_type=std_logic lab=string6}
C {lab_pin.sym} -180 -220 0 0 {name=l6 sig_type=std_logic lab=vssa}
T {same unit} -40 -230 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p69.sym} -160 -120 0 0 {name=R6 L=52 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} -160 -150 0 0 {name=l7 sig_type=std_logic lab=string6}
C {lab_pin.sym} -160 -90 0 0 {name=l8 sig_type=std_logic lab=string5}
C {lab_pin.sym} -180 -120 0 0 {name=l9 sig_type=std_logic lab=vssa}
T {same unit} -40 -130 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p69.sym} -160 -20 0 0 {name=R5 L=52 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} -160 -50 0 0 {name=l10 sig_type=std_logic lab=string5}
C {lab_pin.sym} -160 10 0 0 {name=l11 sig_type=std_logic lab=tap2}
C {lab_pin.sym} -180 -20 0 0 {name=l12 sig_type=std_logic lab=vssa}
T {same unit} -40 -30 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p69.sym} -160 80 0 0 {name=R4 L=52 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} -160 50 0 0 {name=l13 sig_type=std_logic lab=tap2}
C {lab_pin.sym} -160 110 0 0 {name=l14 sig_type=std_logic lab=string3}
C {lab_pin.sym} -180 80 0 0 {name=l15 sig_type=std_logic lab=vssa}
T {same unit} -40 70 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p69.sym} -160 180 0 0 {name=R3 L=52 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} -160 150 0 0 {name=l16 sig_type=std_logic lab=string3}
C {lab_pin.sym} -160 210 0 0 {name=l17 sig_type=std_logic lab=tap4}
C {lab_pin.sym} -180 180 0 0 {name=l18 sig_type=std_logic lab=vssa}
T {same unit} -40 170 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p69.sym} -160 280 0 0 {name=R2 L=52 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} -160 250 0 0 {name=l19 sig_type=std_logic lab=tap4}
C {lab_pin.sym} -160 310 0 0 {name=l20 sig_type=std_logic lab=tap8}
C {lab_pin.sym} -180 280 0 0 {name=l21 sig_type=std_logic lab=vssa}
T {same unit} -40 270 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p69.sym} -160 380 0 0 {name=R1 L=52 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} -160 350 0 0 {name=l22 sig_type=std_logic lab=tap8}
C {lab_pin.sym} -160 410 0 0 {name=l23 sig_type=std_logic lab=vssa}
C {lab_pin.sym} -180 380 0 0 {name=l24 sig_type=std_logic lab=vssa}
T {same unit} -40 370 0 0 0.15 0.15 {}
T {Estimated wire loads} 200 -400 0 0 0.3 0.3 {}
C {capa.sym} 240 -320 0 0 {name=C1 m=1 value=5f}
C {lab_pin.sym} 240 -350 0 0 {name=l25 sig_type=std_logic lab=fb}
C {lab_pin.sym} 240 -290 0 0 {name=l26 sig_type=std_logic lab=vssa}
C {capa.sym} 320 -320 0 0 {name=C2 m=1 value=3f}
C {lab_pin.sym} 320 -350 0 0 {name=l27 sig_type=std_logic lab=tap2}
C {lab_pin.sym} 320 -290 0 0 {name=l28 sig_type=std_logic lab=vssa}
C {capa.sym} 400 -320 0 0 {name=C3 m=1 value=3f}
C {lab_pin.sym} 400 -350 0 0 {name=l29 sig_type=std_logic lab=tap4}
C {lab_pin.sym} 400 -290 0 0 {name=l30 sig_type=std_logic lab=vssa}
C {capa.sym} 480 -320 0 0 {name=C4 m=1 value=3f}
C {lab_pin.sym} 480 -350 0 0 {name=l31 sig_type=std_logic lab=tap8}
C {lab_pin.sym} 480 -290 0 0 {name=l32 sig_type=std_logic lab=vssa}
C {capa.sym} 240 -180 0 0 {name=C5 m=1 value=2f}
C {lab_pin.sym} 240 -210 0 0 {name=l33 sig_type=std_logic lab=sel1}
C {lab_pin.sym} 240 -150 0 0 {name=l34 sig_type=std_logic lab=vssa}
C {capa.sym} 320 -180 0 0 {name=C6 m=1 value=2f}
C {lab_pin.sym} 320 -210 0 0 {name=l35 sig_type=std_logic lab=sel1_n}
C {lab_pin.sym} 320 -150 0 0 {name=l36 sig_type=std_logic lab=vssa}
C {capa.sym} 400 -180 0 0 {name=C7 m=1 value=2f}
C {lab_pin.sym} 400 -210 0 0 {name=l37 sig_type=std_logic lab=sel2}
C {lab_pin.sym} 400 -150 0 0 {name=l38 sig_type=std_logic lab=vssa}
C {capa.sym} 480 -180 0 0 {name=C8 m=1 value=2f}
C {lab_pin.sym} 480 -210 0 0 {name=l39 sig_type=std_logic lab=sel2_n}
C {lab_pin.sym} 480 -150 0 0 {name=l40 sig_type=std_logic lab=vssa}
C {capa.sym} 240 -60 0 0 {name=C9 m=1 value=2f}
C {lab_pin.sym} 240 -90 0 0 {name=l41 sig_type=std_logic lab=sel4}
C {lab_pin.sym} 240 -30 0 0 {name=l42 sig_type=std_logic lab=vssa}
C {capa.sym} 320 -60 0 0 {name=C10 m=1 value=2f}
C {lab_pin.sym} 320 -90 0 0 {name=l43 sig_type=std_logic lab=sel4_n}
C {lab_pin.sym} 320 -30 0 0 {name=l44 sig_type=std_logic lab=vssa}
C {capa.sym} 400 -60 0 0 {name=C11 m=1 value=2f}
C {lab_pin.sym} 400 -90 0 0 {name=l45 sig_type=std_logic lab=sel8}
C {lab_pin.sym} 400 -30 0 0 {name=l46 sig_type=std_logic lab=vssa}
C {capa.sym} 480 -60 0 0 {name=C12 m=1 value=2f}
C {lab_pin.sym} 480 -90 0 0 {name=l47 sig_type=std_logic lab=sel8_n}
C {lab_pin.sym} 480 -30 0 0 {name=l48 sig_type=std_logic lab=vssa}
T {Tap switches} 700 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 740 -300 0 0 {name=MSN1 W=3 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 -330 0 1 {name=l49 sig_type=std_logic lab=out}
C {lab_pin.sym} 760 -270 0 1 {name=l50 sig_type=std_logic lab=fb}
C {lab_pin.sym} 760 -300 0 1 {name=l51 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 720 -300 0 0 {name=l52 sig_type=std_logic lab=sel1}
T {wider, fb up to 0.7 V} 810 -310 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 740 -160 0 0 {name=MSP1 W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 -190 0 1 {name=l53 sig_type=std_logic lab=fb}
C {lab_pin.sym} 760 -130 0 1 {name=l54 sig_type=std_logic lab=out}
C {lab_pin.sym} 760 -160 0 1 {name=l55 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 720 -160 0 0 {name=l56 sig_type=std_logic lab=sel1_n}
T {helps near fb=0.7 V, ss} 810 -170 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 -300 0 0 {name=MSN2 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 -330 0 1 {name=l57 sig_type=std_logic lab=tap2}
C {lab_pin.sym} 1040 -270 0 1 {name=l58 sig_type=std_logic lab=fb}
C {lab_pin.sym} 1040 -300 0 1 {name=l59 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1000 -300 0 0 {name=l60 sig_type=std_logic lab=sel2}
T {Ron vs fb cap} 1090 -310 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 -160 0 0 {name=MSP2 W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 -190 0 1 {name=l61 sig_type=std_logic lab=fb}
C {lab_pin.sym} 1040 -130 0 1 {name=l62 sig_type=std_logic lab=tap2}
C {lab_pin.sym} 1040 -160 0 1 {name=l63 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1000 -160 0 0 {name=l64 sig_type=std_logic lab=sel2_n}
T {as MSP1} 1090 -170 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -300 0 0 {name=MSN4 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -330 0 1 {name=l65 sig_type=std_logic lab=tap4}
C {lab_pin.sym} 1320 -270 0 1 {name=l66 sig_type=std_logic lab=fb}
C {lab_pin.sym} 1320 -300 0 1 {name=l67 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1280 -300 0 0 {name=l68 sig_type=std_logic lab=sel4}
T {as MSN2} 1370 -310 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -160 0 0 {name=MSP4 W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -190 0 1 {name=l69 sig_type=std_logic lab=fb}
C {lab_pin.sym} 1320 -130 0 1 {name=l70 sig_type=std_logic lab=tap4}
C {lab_pin.sym} 1320 -160 0 1 {name=l71 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1280 -160 0 0 {name=l72 sig_type=std_logic lab=sel4_n}
T {as MSP1} 1370 -170 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1580 -300 0 0 {name=MSN8 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1600 -330 0 1 {name=l73 sig_type=std_logic lab=tap8}
C {lab_pin.sym} 1600 -270 0 1 {name=l74 sig_type=std_logic lab=fb}
C {lab_pin.sym} 1600 -300 0 1 {name=l75 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1560 -300 0 0 {name=l76 sig_type=std_logic lab=sel8}
T {as MSN2} 1650 -310 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1580 -160 0 0 {name=MSP8 W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1600 -190 0 1 {name=l77 sig_type=std_logic lab=fb}
C {lab_pin.sym} 1600 -130 0 1 {name=l78 sig_type=std_logic lab=tap8}
C {lab_pin.sym} 1600 -160 0 1 {name=l79 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1560 -160 0 0 {name=l80 sig_type=std_logic lab=sel8_n}
T {as MSP1} 1650 -170 0 0 0.15 0.15 {}
T {Code inverters} 700 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 740 80 0 0 {name=MIP0 W=0.42 L=0.25 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 50 0 1 {name=l81 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 760 110 0 1 {name=l82 sig_type=std_logic lab=gain1_n}
C {lab_pin.sym} 760 80 0 1 {name=l83 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 720 80 0 0 {name=l84 sig_type=std_logic lab=gain1}
T {L=0.25 cuts hot leakage} 810 70 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 740 200 0 0 {name=MIN0 W=0.42 L=0.25 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 170 0 1 {name=l85 sig_type=std_logic lab=gain1_n}
C {lab_pin.sym} 760 230 0 1 {name=l86 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 760 200 0 1 {name=l87 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 720 200 0 0 {name=l88 sig_type=std_logic lab=gain1}
T {L=0.25 cuts hot leakage} 810 190 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 80 0 0 {name=MIP1 W=0.42 L=0.25 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 50 0 1 {name=l89 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1040 110 0 1 {name=l90 sig_type=std_logic lab=gain0_n}
C {lab_pin.sym} 1040 80 0 1 {name=l91 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1000 80 0 0 {name=l92 sig_type=std_logic lab=gain0}
T {L=0.25 cuts hot leakage} 1090 70 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 200 0 0 {name=MIN1 W=0.42 L=0.25 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 170 0 1 {name=l93 sig_type=std_logic lab=gain0_n}
C {lab_pin.sym} 1040 230 0 1 {name=l94 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1040 200 0 1 {name=l95 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1000 200 0 0 {name=l96 sig_type=std_logic lab=gain0}
T {L=0.25 cuts hot leakage} 1090 190 0 0 0.15 0.15 {}
T {Select decoder} 700 320 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 740 400 0 0 {name=MDPA1 W=0.42 L=0.25 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 370 0 1 {name=l97 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 760 430 0 1 {name=l98 sig_type=std_logic lab=sel1_n}
C {lab_pin.sym} 760 400 0 1 {name=l99 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 720 400 0 0 {name=l100 sig_type=std_logic lab=gain1_n}
T {L=0.25 cuts hot leakage} 810 390 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 740 520 0 0 {name=MDPB1 W=0.42 L=0.25 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 490 0 1 {name=l101 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 760 550 0 1 {name=l102 sig_type=std_logic lab=sel1_n}
C {lab_pin.sym} 760 520 0 1 {name=l103 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 720 520 0 0 {name=l104 sig_type=std_logic lab=gain0_n}
T {L=0.25 cuts hot leakage} 810 510 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 740 640 0 0 {name=MDNA1 W=0.42 L=0.25 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 610 0 1 {name=l105 sig_type=std_logic lab=sel1_n}
C {lab_pin.sym} 760 670 0 1 {name=l106 sig_type=std_logic lab=nand1_mid}
C {lab_pin.sym} 760 640 0 1 {name=l107 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 720 640 0 0 {name=l108 sig_type=std_logic lab=gain1_n}
T {L=0.25 cuts hot leakage} 810 630 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 740 760 0 0 {name=MDNB1 W=0.42 L=0.25 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 730 0 1 {name=l109 sig_type=std_logic lab=nand1_mid}
C {lab_pin.sym} 760 790 0 1 {name=l110 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 760 760 0 1 {name=l111 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 720 760 0 0 {name=l112 sig_type=std_logic lab=gain0_n}
T {L=0.25 cuts hot leakage} 810 750 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 740 900 0 0 {name=MSELP1 W=0.42 L=0.25 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 870 0 1 {name=l113 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 760 930 0 1 {name=l114 sig_type=std_logic lab=sel1}
C {lab_pin.sym} 760 900 0 1 {name=l115 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 720 900 0 0 {name=l116 sig_type=std_logic lab=sel1_n}
T {L=0.25 cuts hot leakage} 810 890 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 740 1020 0 0 {name=MSELN1 W=0.42 L=0.25 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 990 0 1 {name=l117 sig_type=std_logic lab=sel1}
C {lab_pin.sym} 760 1050 0 1 {name=l118 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 760 1020 0 1 {name=l119 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 720 1020 0 0 {name=l120 sig_type=std_logic lab=sel1_n}
T {L=0.25 cuts hot leakage} 810 1010 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 400 0 0 {name=MDPA2 W=0.42 L=0.25 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 370 0 1 {name=l121 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1040 430 0 1 {name=l122 sig_type=std_logic lab=sel2_n}
C {lab_pin.sym} 1040 400 0 1 {name=l123 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1000 400 0 0 {name=l124 sig_type=std_logic lab=gain1_n}
T {L=0.25 cuts hot leakage} 1090 390 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 520 0 0 {name=MDPB2 W=0.42 L=0.25 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 490 0 1 {name=l125 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1040 550 0 1 {name=l126 sig_type=std_logic lab=sel2_n}
C {lab_pin.sym} 1040 520 0 1 {name=l127 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1000 520 0 0 {name=l128 sig_type=std_logic lab=gain0}
T {L=0.25 cuts hot leakage} 1090 510 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 640 0 0 {name=MDNA2 W=0.42 L=0.25 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 610 0 1 {name=l129 sig_type=std_logic lab=sel2_n}
C {lab_pin.sym} 1040 670 0 1 {name=l130 sig_type=std_logic lab=nand2_mid}
C {lab_pin.sym} 1040 640 0 1 {name=l131 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1000 640 0 0 {name=l132 sig_type=std_logic lab=gain1_n}
T {L=0.25 cuts hot leakage} 1090 630 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 760 0 0 {name=MDNB2 W=0.42 L=0.25 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 730 0 1 {name=l133 sig_type=std_logic lab=nand2_mid}
C {lab_pin.sym} 1040 790 0 1 {name=l134 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1040 760 0 1 {name=l135 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1000 760 0 0 {name=l136 sig_type=std_logic lab=gain0}
T {L=0.25 cuts hot leakage} 1090 750 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 900 0 0 {name=MSELP2 W=0.42 L=0.25 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 870 0 1 {name=l137 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1040 930 0 1 {name=l138 sig_type=std_logic lab=sel2}
C {lab_pin.sym} 1040 900 0 1 {name=l139 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1000 900 0 0 {name=l140 sig_type=std_logic lab=sel2_n}
T {L=0.25 cuts hot leakage} 1090 890 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 1020 0 0 {name=MSELN2 W=0.42 L=0.25 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 990 0 1 {name=l141 sig_type=std_logic lab=sel2}
C {lab_pin.sym} 1040 1050 0 1 {name=l142 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1040 1020 0 1 {name=l143 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1000 1020 0 0 {name=l144 sig_type=std_logic lab=sel2_n}
T {L=0.25 cuts hot leakage} 1090 1010 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 400 0 0 {name=MDPA4 W=0.42 L=0.25 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 370 0 1 {name=l145 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1320 430 0 1 {name=l146 sig_type=std_logic lab=sel4_n}
C {lab_pin.sym} 1320 400 0 1 {name=l147 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1280 400 0 0 {name=l148 sig_type=std_logic lab=gain1}
T {L=0.25 cuts hot leakage} 1370 390 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 520 0 0 {name=MDPB4 W=0.42 L=0.25 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 490 0 1 {name=l149 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1320 550 0 1 {name=l150 sig_type=std_logic lab=sel4_n}
C {lab_pin.sym} 1320 520 0 1 {name=l151 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1280 520 0 0 {name=l152 sig_type=std_logic lab=gain0_n}
T {L=0.25 cuts hot leakage} 1370 510 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 640 0 0 {name=MDNA4 W=0.42 L=0.25 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 610 0 1 {name=l153 sig_type=std_logic lab=sel4_n}
C {lab_pin.sym} 1320 670 0 1 {name=l154 sig_type=std_logic lab=nand4_mid}
C {lab_pin.sym} 1320 640 0 1 {name=l155 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1280 640 0 0 {name=l156 sig_type=std_logic lab=gain1}
T {L=0.25 cuts hot leakage} 1370 630 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 760 0 0 {name=MDNB4 W=0.42 L=0.25 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 730 0 1 {name=l157 sig_type=std_logic lab=nand4_mid}
C {lab_pin.sym} 1320 790 0 1 {name=l158 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1320 760 0 1 {name=l159 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1280 760 0 0 {name=l160 sig_type=std_logic lab=gain0_n}
T {L=0.25 cuts hot leakage} 1370 750 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 900 0 0 {name=MSELP4 W=0.42 L=0.25 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 870 0 1 {name=l161 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1320 930 0 1 {name=l162 sig_type=std_logic lab=sel4}
C {lab_pin.sym} 1320 900 0 1 {name=l163 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1280 900 0 0 {name=l164 sig_type=std_logic lab=sel4_n}
T {L=0.25 cuts hot leakage} 1370 890 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1020 0 0 {name=MSELN4 W=0.42 L=0.25 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 990 0 1 {name=l165 sig_type=std_logic lab=sel4}
C {lab_pin.sym} 1320 1050 0 1 {name=l166 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1320 1020 0 1 {name=l167 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1280 1020 0 0 {name=l168 sig_type=std_logic lab=sel4_n}
T {L=0.25 cuts hot leakage} 1370 1010 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1580 400 0 0 {name=MDPA8 W=0.42 L=0.25 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1600 370 0 1 {name=l169 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1600 430 0 1 {name=l170 sig_type=std_logic lab=sel8_n}
C {lab_pin.sym} 1600 400 0 1 {name=l171 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1560 400 0 0 {name=l172 sig_type=std_logic lab=gain1}
T {L=0.25 cuts hot leakage} 1650 390 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1580 520 0 0 {name=MDPB8 W=0.42 L=0.25 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1600 490 0 1 {name=l173 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1600 550 0 1 {name=l174 sig_type=std_logic lab=sel8_n}
C {lab_pin.sym} 1600 520 0 1 {name=l175 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1560 520 0 0 {name=l176 sig_type=std_logic lab=gain0}
T {L=0.25 cuts hot leakage} 1650 510 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1580 640 0 0 {name=MDNA8 W=0.42 L=0.25 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1600 610 0 1 {name=l177 sig_type=std_logic lab=sel8_n}
C {lab_pin.sym} 1600 670 0 1 {name=l178 sig_type=std_logic lab=nand8_mid}
C {lab_pin.sym} 1600 640 0 1 {name=l179 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1560 640 0 0 {name=l180 sig_type=std_logic lab=gain1}
T {L=0.25 cuts hot leakage} 1650 630 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1580 760 0 0 {name=MDNB8 W=0.42 L=0.25 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1600 730 0 1 {name=l181 sig_type=std_logic lab=nand8_mid}
C {lab_pin.sym} 1600 790 0 1 {name=l182 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1600 760 0 1 {name=l183 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1560 760 0 0 {name=l184 sig_type=std_logic lab=gain0}
T {L=0.25 cuts hot leakage} 1650 750 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1580 900 0 0 {name=MSELP8 W=0.42 L=0.25 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1600 870 0 1 {name=l185 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1600 930 0 1 {name=l186 sig_type=std_logic lab=sel8}
C {lab_pin.sym} 1600 900 0 1 {name=l187 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1560 900 0 0 {name=l188 sig_type=std_logic lab=sel8_n}
T {L=0.25 cuts hot leakage} 1650 890 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1580 1020 0 0 {name=MSELN8 W=0.42 L=0.25 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1600 990 0 1 {name=l189 sig_type=std_logic lab=sel8}
C {lab_pin.sym} 1600 1050 0 1 {name=l190 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1600 1020 0 1 {name=l191 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1560 1020 0 0 {name=l192 sig_type=std_logic lab=sel8_n}
T {L=0.25 cuts hot leakage} 1650 1010 0 0 0.15 0.15 {}
