v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Feedback string and gain selector} -600 -640 0 0 0.5 0.5 {}
T {Ports} -600 -400 0 0 0.3 0.3 {}
C {iopin.sym} -540 -340 0 0 {name=p1 lab=vdda}
C {ipin.sym} -540 -310 0 0 {name=p5 lab=gain1}
C {ipin.sym} -540 -280 0 0 {name=p6 lab=gain0}
T {Resistor string} -100 -560 0 0 0.3 0.3 {}
N 0 -460 50 -460 {}
N 50 -460 100 -460 {}
N 100 -460 220 -460 {}
C {lab_wire.sym} 50 -460 0 0 {name=l1 sig_type=std_logic lab=out}
N 0 -460 0 -430 {}
N 100 -460 100 -430 {}
N 220 -460 220 -430 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 -400 0 0 {name=R8 L=113.47 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 -400 0 0 {name=CU8A model=cap_mim_m3_1 W=30 L=16.56 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 220 -400 0 0 {name=CU8B model=cap_mim_m3_1 W=30 L=16.56 MF=1 spiceprefix=X}
N -60 -400 -20 -400 {}
N -60 -400 -60 -280 {}
N 0 -340 50 -340 {}
N 50 -340 100 -340 {}
N 100 -340 220 -340 {}
C {lab_wire.sym} 50 -340 0 0 {name=l2 sig_type=std_logic lab=string7}
N 0 -370 0 -340 {}
N 100 -370 100 -340 {}
N 220 -370 220 -340 {}
N 0 -340 0 -310 {}
N 100 -340 100 -310 {}
N 220 -340 220 -310 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 -280 0 0 {name=R7 L=113.47 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 -280 0 0 {name=CU7A model=cap_mim_m3_1 W=30 L=16.56 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 220 -280 0 0 {name=CU7B model=cap_mim_m3_1 W=30 L=16.56 MF=1 spiceprefix=X}
N -60 -280 -20 -280 {}
N -60 -280 -60 -160 {}
N 0 -220 50 -220 {}
N 50 -220 100 -220 {}
N 100 -220 220 -220 {}
C {lab_wire.sym} 50 -220 0 0 {name=l3 sig_type=std_logic lab=string6}
N 0 -250 0 -220 {}
N 100 -250 100 -220 {}
N 220 -250 220 -220 {}
N 0 -220 0 -190 {}
N 100 -220 100 -190 {}
N 220 -220 220 -190 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 -160 0 0 {name=R6 L=113.47 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 -160 0 0 {name=CU6A model=cap_mim_m3_1 W=30 L=16.56 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 220 -160 0 0 {name=CU6B model=cap_mim_m3_1 W=30 L=16.56 MF=1 spiceprefix=X}
N -60 -160 -20 -160 {}
N -60 -160 -60 -40 {}
N 0 -100 50 -100 {}
N 50 -100 100 -100 {}
N 100 -100 220 -100 {}
C {lab_wire.sym} 50 -100 0 0 {name=l4 sig_type=std_logic lab=string5}
N 0 -130 0 -100 {}
N 100 -130 100 -100 {}
N 220 -130 220 -100 {}
N 0 -100 0 -70 {}
N 100 -100 100 -70 {}
N 220 -100 220 -70 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 -40 0 0 {name=R5 L=113.47 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 -40 0 0 {name=CU5A model=cap_mim_m3_1 W=30 L=16.56 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 220 -40 0 0 {name=CU5B model=cap_mim_m3_1 W=30 L=16.56 MF=1 spiceprefix=X}
N -60 -40 -20 -40 {}
N -60 -40 -60 80 {}
N 0 20 50 20 {}
N 50 20 100 20 {}
N 100 20 220 20 {}
C {lab_wire.sym} 50 20 0 0 {name=l5 sig_type=std_logic lab=tap2}
N 0 -10 0 20 {}
N 100 -10 100 20 {}
N 220 -10 220 20 {}
N 0 20 0 50 {}
N 100 20 100 50 {}
N 220 20 220 50 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 80 0 0 {name=R4 L=113.47 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 80 0 0 {name=CU4A model=cap_mim_m3_1 W=30 L=16.56 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 220 80 0 0 {name=CU4B model=cap_mim_m3_1 W=30 L=16.56 MF=1 spiceprefix=X}
N -60 80 -20 80 {}
N -60 80 -60 200 {}
N 0 140 50 140 {}
N 50 140 100 140 {}
N 100 140 220 140 {}
C {lab_wire.sym} 50 140 0 0 {name=l6 sig_type=std_logic lab=string3}
N 0 110 0 140 {}
N 100 110 100 140 {}
N 220 110 220 140 {}
N 0 140 0 170 {}
N 100 140 100 170 {}
N 220 140 220 170 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 200 0 0 {name=R3 L=113.47 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 200 0 0 {name=CU3A model=cap_mim_m3_1 W=30 L=16.56 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 220 200 0 0 {name=CU3B model=cap_mim_m3_1 W=30 L=16.56 MF=1 spiceprefix=X}
N -60 200 -20 200 {}
N -60 200 -60 320 {}
N 0 260 50 260 {}
N 50 260 100 260 {}
N 100 260 220 260 {}
C {lab_wire.sym} 50 260 0 0 {name=l7 sig_type=std_logic lab=tap4}
N 0 230 0 260 {}
N 100 230 100 260 {}
N 220 230 220 260 {}
N 0 260 0 290 {}
N 100 260 100 290 {}
N 220 260 220 290 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 320 0 0 {name=R2 L=113.47 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 320 0 0 {name=CU2A model=cap_mim_m3_1 W=30 L=16.56 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 220 320 0 0 {name=CU2B model=cap_mim_m3_1 W=30 L=16.56 MF=1 spiceprefix=X}
N -60 320 -20 320 {}
N -60 320 -60 440 {}
N 0 380 50 380 {}
N 50 380 100 380 {}
N 100 380 220 380 {}
C {lab_wire.sym} 50 380 0 0 {name=l8 sig_type=std_logic lab=tap8}
N 0 350 0 380 {}
N 100 350 100 380 {}
N 220 350 220 380 {}
N 0 380 0 410 {}
N 100 380 100 410 {}
N 220 380 220 410 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 440 0 0 {name=R1 L=113.47 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 440 0 0 {name=CU1A model=cap_mim_m3_1 W=30 L=16.56 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 220 440 0 0 {name=CU1B model=cap_mim_m3_1 W=30 L=16.56 MF=1 spiceprefix=X}
N -60 440 -20 440 {}
N -60 440 -60 560 {}
N 0 500 50 500 {}
N 50 500 100 500 {}
N 100 500 220 500 {}
C {lab_wire.sym} 50 500 0 0 {name=l9 sig_type=std_logic lab=vssa}
N 0 470 0 500 {}
N 100 470 100 500 {}
N 220 470 220 500 {}
T {R: 6.5k, 5.73 x 113.47 um: 6.5k about halves the string's noise,} -380 -450 0 0 0.15 0.15 {}
T {5.73 um keeps 0.14% sigma at gain 8 (kit's 5p73 coefficient)} -380 -430 0 0 0.15 0.15 {}
T {CUA, CUB: 30 x 16.56 MIM, 2.02 pF a pair as one} -380 -410 0 0 0.15 0.15 {}
T {31.6 um square within the 30 um generator limit,} -380 -390 0 0 0.15 0.15 {}
T {holds the tap ratio past the GBW} -380 -370 0 0 0.15 0.15 {}
T {eight equal units} -380 -350 0 0 0.15 0.15 {}
N -60 500 0 500 {}
N -60 500 -60 540 {}
C {iopin.sym} -60 540 0 0 {name=p2 lab=vssa}
N 0 -460 0 -500 {}
C {iopin.sym} 0 -500 0 0 {name=p3 lab=out}
T {Tap switches} 360 -560 0 0 0.3 0.3 {}
N 220 -460 380 -460 {}
N 380 -460 600 -460 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 -430 0 0 {name=MSN1 W=30 L=0.15 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 580 -430 0 0 {name=MSP1 W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -430 0 0 {name=l10 sig_type=std_logic lab=sel1}
C {lab_pin.sym} 380 -430 0 1 {name=l11 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 560 -430 0 0 {name=l12 sig_type=std_logic lab=sel1_n}
C {lab_pin.sym} 600 -430 0 1 {name=l13 sig_type=std_logic lab=vdda}
N 380 -400 600 -400 {}
N 600 -400 700 -400 {}
T {MSN1 30/0.15 in 4 fingers, alone near fb = 0.7 V at ss} 740 -440 0 0 0.15 0.15 {}
N 220 20 380 20 {}
N 380 20 600 20 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 50 0 0 {name=MSN2 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 580 50 0 0 {name=MSP2 W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 50 0 0 {name=l14 sig_type=std_logic lab=sel2}
C {lab_pin.sym} 380 50 0 1 {name=l15 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 560 50 0 0 {name=l16 sig_type=std_logic lab=sel2_n}
C {lab_pin.sym} 600 50 0 1 {name=l17 sig_type=std_logic lab=vdda}
N 380 80 600 80 {}
N 600 80 700 80 {}
N 700 -400 700 80 {}
T {W=1 and 2: Ron small against the string} 740 40 0 0 0.15 0.15 {}
N 220 260 380 260 {}
N 380 260 600 260 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 290 0 0 {name=MSN4 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 580 290 0 0 {name=MSP4 W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 290 0 0 {name=l18 sig_type=std_logic lab=sel4}
C {lab_pin.sym} 380 290 0 1 {name=l19 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 560 290 0 0 {name=l20 sig_type=std_logic lab=sel4_n}
C {lab_pin.sym} 600 290 0 1 {name=l21 sig_type=std_logic lab=vdda}
N 380 320 600 320 {}
N 600 320 700 320 {}
N 700 80 700 320 {}
T {as gain 2} 740 280 0 0 0.15 0.15 {}
N 220 380 380 380 {}
N 380 380 600 380 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 410 0 0 {name=MSN8 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 580 410 0 0 {name=MSP8 W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 410 0 0 {name=l22 sig_type=std_logic lab=sel8}
C {lab_pin.sym} 380 410 0 1 {name=l23 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 560 410 0 0 {name=l24 sig_type=std_logic lab=sel8_n}
C {lab_pin.sym} 600 410 0 1 {name=l25 sig_type=std_logic lab=vdda}
N 380 440 600 440 {}
N 600 440 700 440 {}
N 700 320 700 440 {}
T {as gain 2} 740 400 0 0 0.15 0.15 {}
N 700 -400 780 -400 {}
C {opin.sym} 780 -400 0 0 {name=p4 lab=fb}
T {Code inverters} 1000 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 80 0 0 {name=MIP0 W=0.42 L=0.25 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 50 0 1 {name=l26 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1060 110 0 1 {name=l27 sig_type=std_logic lab=gain1_n}
C {lab_pin.sym} 1060 80 0 1 {name=l28 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1020 80 0 0 {name=l29 sig_type=std_logic lab=gain1}
T {L=0.25 cuts hot leakage} 1110 70 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 200 0 0 {name=MIN0 W=0.42 L=0.25 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 170 0 1 {name=l30 sig_type=std_logic lab=gain1_n}
C {lab_pin.sym} 1060 230 0 1 {name=l31 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1060 200 0 1 {name=l32 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1020 200 0 0 {name=l33 sig_type=std_logic lab=gain1}
T {L=0.25 cuts hot leakage} 1110 190 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1320 80 0 0 {name=MIP1 W=0.42 L=0.25 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 50 0 1 {name=l34 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1340 110 0 1 {name=l35 sig_type=std_logic lab=gain0_n}
C {lab_pin.sym} 1340 80 0 1 {name=l36 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1300 80 0 0 {name=l37 sig_type=std_logic lab=gain0}
T {L=0.25 cuts hot leakage} 1390 70 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 200 0 0 {name=MIN1 W=0.42 L=0.25 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 170 0 1 {name=l38 sig_type=std_logic lab=gain0_n}
C {lab_pin.sym} 1340 230 0 1 {name=l39 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1340 200 0 1 {name=l40 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1300 200 0 0 {name=l41 sig_type=std_logic lab=gain0}
T {L=0.25 cuts hot leakage} 1390 190 0 0 0.15 0.15 {}
T {Select decoder} 1000 320 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 400 0 0 {name=MDPA1 W=0.42 L=0.25 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 370 0 1 {name=l42 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1060 430 0 1 {name=l43 sig_type=std_logic lab=sel1_n}
C {lab_pin.sym} 1060 400 0 1 {name=l44 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1020 400 0 0 {name=l45 sig_type=std_logic lab=gain1_n}
T {L=0.25 cuts hot leakage} 1110 390 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 520 0 0 {name=MDPB1 W=0.42 L=0.25 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 490 0 1 {name=l46 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1060 550 0 1 {name=l47 sig_type=std_logic lab=sel1_n}
C {lab_pin.sym} 1060 520 0 1 {name=l48 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1020 520 0 0 {name=l49 sig_type=std_logic lab=gain0_n}
T {L=0.25 cuts hot leakage} 1110 510 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 640 0 0 {name=MDNA1 W=0.42 L=0.25 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 610 0 1 {name=l50 sig_type=std_logic lab=sel1_n}
C {lab_pin.sym} 1060 670 0 1 {name=l51 sig_type=std_logic lab=nand1_mid}
C {lab_pin.sym} 1060 640 0 1 {name=l52 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1020 640 0 0 {name=l53 sig_type=std_logic lab=gain1_n}
T {L=0.25 cuts hot leakage} 1110 630 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 760 0 0 {name=MDNB1 W=0.42 L=0.25 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 730 0 1 {name=l54 sig_type=std_logic lab=nand1_mid}
C {lab_pin.sym} 1060 790 0 1 {name=l55 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1060 760 0 1 {name=l56 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1020 760 0 0 {name=l57 sig_type=std_logic lab=gain0_n}
T {L=0.25 cuts hot leakage} 1110 750 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 900 0 0 {name=MSELP1 W=0.42 L=0.25 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 870 0 1 {name=l58 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1060 930 0 1 {name=l59 sig_type=std_logic lab=sel1}
C {lab_pin.sym} 1060 900 0 1 {name=l60 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1020 900 0 0 {name=l61 sig_type=std_logic lab=sel1_n}
T {L=0.25 cuts hot leakage} 1110 890 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1020 0 0 {name=MSELN1 W=0.42 L=0.25 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 990 0 1 {name=l62 sig_type=std_logic lab=sel1}
C {lab_pin.sym} 1060 1050 0 1 {name=l63 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1060 1020 0 1 {name=l64 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1020 1020 0 0 {name=l65 sig_type=std_logic lab=sel1_n}
T {L=0.25 cuts hot leakage} 1110 1010 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1320 400 0 0 {name=MDPA2 W=0.42 L=0.25 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 370 0 1 {name=l66 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1340 430 0 1 {name=l67 sig_type=std_logic lab=sel2_n}
C {lab_pin.sym} 1340 400 0 1 {name=l68 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1300 400 0 0 {name=l69 sig_type=std_logic lab=gain1_n}
T {L=0.25 cuts hot leakage} 1390 390 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1320 520 0 0 {name=MDPB2 W=0.42 L=0.25 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 490 0 1 {name=l70 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1340 550 0 1 {name=l71 sig_type=std_logic lab=sel2_n}
C {lab_pin.sym} 1340 520 0 1 {name=l72 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1300 520 0 0 {name=l73 sig_type=std_logic lab=gain0}
T {L=0.25 cuts hot leakage} 1390 510 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 640 0 0 {name=MDNA2 W=0.42 L=0.25 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 610 0 1 {name=l74 sig_type=std_logic lab=sel2_n}
C {lab_pin.sym} 1340 670 0 1 {name=l75 sig_type=std_logic lab=nand2_mid}
C {lab_pin.sym} 1340 640 0 1 {name=l76 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1300 640 0 0 {name=l77 sig_type=std_logic lab=gain1_n}
T {L=0.25 cuts hot leakage} 1390 630 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 760 0 0 {name=MDNB2 W=0.42 L=0.25 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 730 0 1 {name=l78 sig_type=std_logic lab=nand2_mid}
C {lab_pin.sym} 1340 790 0 1 {name=l79 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1340 760 0 1 {name=l80 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1300 760 0 0 {name=l81 sig_type=std_logic lab=gain0}
T {L=0.25 cuts hot leakage} 1390 750 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1320 900 0 0 {name=MSELP2 W=0.42 L=0.25 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 870 0 1 {name=l82 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1340 930 0 1 {name=l83 sig_type=std_logic lab=sel2}
C {lab_pin.sym} 1340 900 0 1 {name=l84 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1300 900 0 0 {name=l85 sig_type=std_logic lab=sel2_n}
T {L=0.25 cuts hot leakage} 1390 890 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 1020 0 0 {name=MSELN2 W=0.42 L=0.25 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 990 0 1 {name=l86 sig_type=std_logic lab=sel2}
C {lab_pin.sym} 1340 1050 0 1 {name=l87 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1340 1020 0 1 {name=l88 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1300 1020 0 0 {name=l89 sig_type=std_logic lab=sel2_n}
T {L=0.25 cuts hot leakage} 1390 1010 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 400 0 0 {name=MDPA4 W=0.42 L=0.25 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 370 0 1 {name=l90 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1620 430 0 1 {name=l91 sig_type=std_logic lab=sel4_n}
C {lab_pin.sym} 1620 400 0 1 {name=l92 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1580 400 0 0 {name=l93 sig_type=std_logic lab=gain1}
T {L=0.25 cuts hot leakage} 1670 390 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 520 0 0 {name=MDPB4 W=0.42 L=0.25 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 490 0 1 {name=l94 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1620 550 0 1 {name=l95 sig_type=std_logic lab=sel4_n}
C {lab_pin.sym} 1620 520 0 1 {name=l96 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1580 520 0 0 {name=l97 sig_type=std_logic lab=gain0_n}
T {L=0.25 cuts hot leakage} 1670 510 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 640 0 0 {name=MDNA4 W=0.42 L=0.25 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 610 0 1 {name=l98 sig_type=std_logic lab=sel4_n}
C {lab_pin.sym} 1620 670 0 1 {name=l99 sig_type=std_logic lab=nand4_mid}
C {lab_pin.sym} 1620 640 0 1 {name=l100 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1580 640 0 0 {name=l101 sig_type=std_logic lab=gain1}
T {L=0.25 cuts hot leakage} 1670 630 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 760 0 0 {name=MDNB4 W=0.42 L=0.25 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 730 0 1 {name=l102 sig_type=std_logic lab=nand4_mid}
C {lab_pin.sym} 1620 790 0 1 {name=l103 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1620 760 0 1 {name=l104 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1580 760 0 0 {name=l105 sig_type=std_logic lab=gain0_n}
T {L=0.25 cuts hot leakage} 1670 750 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 900 0 0 {name=MSELP4 W=0.42 L=0.25 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 870 0 1 {name=l106 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1620 930 0 1 {name=l107 sig_type=std_logic lab=sel4}
C {lab_pin.sym} 1620 900 0 1 {name=l108 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1580 900 0 0 {name=l109 sig_type=std_logic lab=sel4_n}
T {L=0.25 cuts hot leakage} 1670 890 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1020 0 0 {name=MSELN4 W=0.42 L=0.25 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 990 0 1 {name=l110 sig_type=std_logic lab=sel4}
C {lab_pin.sym} 1620 1050 0 1 {name=l111 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1620 1020 0 1 {name=l112 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1580 1020 0 0 {name=l113 sig_type=std_logic lab=sel4_n}
T {L=0.25 cuts hot leakage} 1670 1010 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 400 0 0 {name=MDPA8 W=0.42 L=0.25 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 370 0 1 {name=l114 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1900 430 0 1 {name=l115 sig_type=std_logic lab=sel8_n}
C {lab_pin.sym} 1900 400 0 1 {name=l116 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1860 400 0 0 {name=l117 sig_type=std_logic lab=gain1}
T {L=0.25 cuts hot leakage} 1950 390 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 520 0 0 {name=MDPB8 W=0.42 L=0.25 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 490 0 1 {name=l118 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1900 550 0 1 {name=l119 sig_type=std_logic lab=sel8_n}
C {lab_pin.sym} 1900 520 0 1 {name=l120 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1860 520 0 0 {name=l121 sig_type=std_logic lab=gain0}
T {L=0.25 cuts hot leakage} 1950 510 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 640 0 0 {name=MDNA8 W=0.42 L=0.25 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 610 0 1 {name=l122 sig_type=std_logic lab=sel8_n}
C {lab_pin.sym} 1900 670 0 1 {name=l123 sig_type=std_logic lab=nand8_mid}
C {lab_pin.sym} 1900 640 0 1 {name=l124 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1860 640 0 0 {name=l125 sig_type=std_logic lab=gain1}
T {L=0.25 cuts hot leakage} 1950 630 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 760 0 0 {name=MDNB8 W=0.42 L=0.25 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 730 0 1 {name=l126 sig_type=std_logic lab=nand8_mid}
C {lab_pin.sym} 1900 790 0 1 {name=l127 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1900 760 0 1 {name=l128 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1860 760 0 0 {name=l129 sig_type=std_logic lab=gain0}
T {L=0.25 cuts hot leakage} 1950 750 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 900 0 0 {name=MSELP8 W=0.42 L=0.25 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 870 0 1 {name=l130 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1900 930 0 1 {name=l131 sig_type=std_logic lab=sel8}
C {lab_pin.sym} 1900 900 0 1 {name=l132 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1860 900 0 0 {name=l133 sig_type=std_logic lab=sel8_n}
T {L=0.25 cuts hot leakage} 1950 890 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 1020 0 0 {name=MSELN8 W=0.42 L=0.25 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 990 0 1 {name=l134 sig_type=std_logic lab=sel8}
C {lab_pin.sym} 1900 1050 0 1 {name=l135 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1900 1020 0 1 {name=l136 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1860 1020 0 0 {name=l137 sig_type=std_logic lab=sel8_n}
T {L=0.25 cuts hot leakage} 1950 1010 0 0 0.15 0.15 {}
