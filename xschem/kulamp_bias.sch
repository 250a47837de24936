v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kulamp bias distribution} -400 -900 0 0 0.5 0.5 {}
T {Written by kulamp_bias_sch.py. Edit the script, not this file.} -400 -850 0 0 0.25 0.25 {}
C {iopin.sym} -350 -800 0 0 {name=p_vdda lab=vdda}
C {iopin.sym} -350 -780 0 0 {name=p_vssa lab=vssa}
C {ipin.sym} -350 -760 0 0 {name=p_en lab=en}
C {ipin.sym} -350 -740 0 0 {name=p_iref lab=iref}
C {opin.sym} -350 -720 0 0 {name=p_pbias lab=pbias}
C {opin.sym} -350 -700 0 0 {name=p_pcasc lab=pcasc}
C {opin.sym} -350 -680 0 0 {name=p_nbias lab=nbias}
C {opin.sym} -350 -660 0 0 {name=p_ncasc lab=ncasc}
T {Enable buffer} -400 -590 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -350 -500 0 0 {name=M1 W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -330 -530 0 1 {name=l1 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -330 -470 0 1 {name=l2 sig_type=std_logic lab=disable}
C {lab_pin.sym} -330 -500 0 1 {name=l3 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -370 -500 0 0 {name=l4 sig_type=std_logic lab=en}
T {L=0.5 for low leakage} -210 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -350 -370 0 0 {name=M2 W=0.5 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -330 -400 0 1 {name=l5 sig_type=std_logic lab=disable}
C {lab_pin.sym} -330 -340 0 1 {name=l6 sig_type=std_logic lab=vssa}
C {lab_pin.sym} -330 -370 0 1 {name=l7 sig_type=std_logic lab=vssa}
C {lab_pin.sym} -370 -370 0 0 {name=l8 sig_type=std_logic lab=en}
T {L=0.5 for low leakage} -210 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -350 -240 0 0 {name=M3 W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -330 -270 0 1 {name=l9 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -330 -210 0 1 {name=l10 sig_type=std_logic lab=enable}
C {lab_pin.sym} -330 -240 0 1 {name=l11 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -370 -240 0 0 {name=l12 sig_type=std_logic lab=disable}
T {L=0.5 for low leakage} -210 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -350 -110 0 0 {name=M4 W=0.5 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -330 -140 0 1 {name=l13 sig_type=std_logic lab=enable}
C {lab_pin.sym} -330 -80 0 1 {name=l14 sig_type=std_logic lab=vssa}
C {lab_pin.sym} -330 -110 0 1 {name=l15 sig_type=std_logic lab=vssa}
C {lab_pin.sym} -370 -110 0 0 {name=l16 sig_type=std_logic lab=disable}
T {L=0.5 for low leakage} -210 -120 0 0 0.2 0.2 {}
T {Power-down switches} -400 60 0 0 0.3 0.3 {}
T {M5 passes about 0.75 V with only 1.62 V of gate drive when cold, so it is made
wide to keep its drop small.} -400 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -350 150 0 0 {name=M5 W=20 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -330 120 0 1 {name=l17 sig_type=std_logic lab=iref}
C {lab_pin.sym} -330 180 0 1 {name=l18 sig_type=std_logic lab=nbias}
C {lab_pin.sym} -330 150 0 1 {name=l19 sig_type=std_logic lab=vssa}
C {lab_pin.sym} -370 150 0 0 {name=l20 sig_type=std_logic lab=enable}
T {series switch, W=20 for 10 mV drop cold} -210 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -350 280 0 0 {name=M6 W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -330 250 0 1 {name=l21 sig_type=std_logic lab=nbias}
C {lab_pin.sym} -330 310 0 1 {name=l22 sig_type=std_logic lab=vssa}
C {lab_pin.sym} -330 280 0 1 {name=l23 sig_type=std_logic lab=vssa}
C {lab_pin.sym} -370 280 0 0 {name=l24 sig_type=std_logic lab=disable}
T {clamp, L=0.5 for low leakage} -210 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -350 410 0 0 {name=M7 W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -330 380 0 1 {name=l25 sig_type=std_logic lab=ncasc}
C {lab_pin.sym} -330 440 0 1 {name=l26 sig_type=std_logic lab=vssa}
C {lab_pin.sym} -330 410 0 1 {name=l27 sig_type=std_logic lab=vssa}
C {lab_pin.sym} -370 410 0 0 {name=l28 sig_type=std_logic lab=disable}
T {clamp, L=0.5 for low leakage} -210 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -350 540 0 0 {name=M8 W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -330 510 0 1 {name=l29 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -330 570 0 1 {name=l30 sig_type=std_logic lab=pbias}
C {lab_pin.sym} -330 540 0 1 {name=l31 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -370 540 0 0 {name=l32 sig_type=std_logic lab=enable}
T {pull-up, L=0.5 for low leakage} -210 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -350 670 0 0 {name=M9 W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -330 640 0 1 {name=l33 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -330 700 0 1 {name=l34 sig_type=std_logic lab=pcasc}
C {lab_pin.sym} -330 670 0 1 {name=l35 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -370 670 0 0 {name=l36 sig_type=std_logic lab=enable}
T {pull-up, L=0.5 for low leakage} -210 660 0 0 0.2 0.2 {}
T {Reference input} 250 -590 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -500 0 0 {name=M10 W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -530 0 1 {name=l37 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 320 -470 0 1 {name=l38 sig_type=std_logic lab=ref_tail}
C {lab_pin.sym} 320 -500 0 1 {name=l39 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 280 -500 0 0 {name=l40 sig_type=std_logic lab=ncasc}
T {cascode replica} 440 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 -500 0 0 {name=M11 W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 -530 0 1 {name=l41 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 700 -470 0 1 {name=l42 sig_type=std_logic lab=ref_tail}
C {lab_pin.sym} 700 -500 0 1 {name=l43 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 660 -500 0 0 {name=l44 sig_type=std_logic lab=ncasc}
T {cascode replica} 820 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1060 -500 0 0 {name=M12 W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 -530 0 1 {name=l45 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1080 -470 0 1 {name=l46 sig_type=std_logic lab=ref_tail}
C {lab_pin.sym} 1080 -500 0 1 {name=l47 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1040 -500 0 0 {name=l48 sig_type=std_logic lab=ncasc}
T {cascode replica} 1200 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 -500 0 0 {name=M13 W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 -530 0 1 {name=l49 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1460 -470 0 1 {name=l50 sig_type=std_logic lab=ref_tail}
C {lab_pin.sym} 1460 -500 0 1 {name=l51 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1420 -500 0 0 {name=l52 sig_type=std_logic lab=ncasc}
T {cascode replica} 1580 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -370 0 0 {name=M14 W=2 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -400 0 1 {name=l53 sig_type=std_logic lab=ref_tail}
C {lab_pin.sym} 320 -340 0 1 {name=l54 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 320 -370 0 1 {name=l55 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 280 -370 0 0 {name=l56 sig_type=std_logic lab=nbias}
T {unit, 4 for 10 uA} 440 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 -370 0 0 {name=M15 W=2 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 -400 0 1 {name=l57 sig_type=std_logic lab=ref_tail}
C {lab_pin.sym} 700 -340 0 1 {name=l58 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 700 -370 0 1 {name=l59 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 660 -370 0 0 {name=l60 sig_type=std_logic lab=nbias}
T {unit, 4 for 10 uA} 820 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1060 -370 0 0 {name=M16 W=2 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 -400 0 1 {name=l61 sig_type=std_logic lab=ref_tail}
C {lab_pin.sym} 1080 -340 0 1 {name=l62 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1080 -370 0 1 {name=l63 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1040 -370 0 0 {name=l64 sig_type=std_logic lab=nbias}
T {unit, 4 for 10 uA} 1200 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 -370 0 0 {name=M17 W=2 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 -400 0 1 {name=l65 sig_type=std_logic lab=ref_tail}
C {lab_pin.sym} 1460 -340 0 1 {name=l66 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1460 -370 0 1 {name=l67 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1420 -370 0 0 {name=l68 sig_type=std_logic lab=nbias}
T {unit, 4 for 10 uA} 1580 -380 0 0 0.2 0.2 {}
T {pbias generator} 250 -190 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -100 0 0 {name=M18 W=4 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -130 0 1 {name=l69 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 320 -70 0 1 {name=l70 sig_type=std_logic lab=pbias_tail}
C {lab_pin.sym} 320 -100 0 1 {name=l71 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 280 -100 0 0 {name=l72 sig_type=std_logic lab=pbias}
T {unit replica, 4 for slew rate} 440 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 680 -100 0 0 {name=M19 W=4 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 -130 0 1 {name=l73 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 700 -70 0 1 {name=l74 sig_type=std_logic lab=pbias_tail}
C {lab_pin.sym} 700 -100 0 1 {name=l75 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 660 -100 0 0 {name=l76 sig_type=std_logic lab=pbias}
T {unit replica, 4 for slew rate} 820 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1060 -100 0 0 {name=M20 W=4 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 -130 0 1 {name=l77 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1080 -70 0 1 {name=l78 sig_type=std_logic lab=pbias_tail}
C {lab_pin.sym} 1080 -100 0 1 {name=l79 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1040 -100 0 0 {name=l80 sig_type=std_logic lab=pbias}
T {unit replica, 4 for slew rate} 1200 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 -100 0 0 {name=M21 W=4 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 -130 0 1 {name=l81 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1460 -70 0 1 {name=l82 sig_type=std_logic lab=pbias_tail}
C {lab_pin.sym} 1460 -100 0 1 {name=l83 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1420 -100 0 0 {name=l84 sig_type=std_logic lab=pbias}
T {unit replica, 4 for slew rate} 1580 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 30 0 0 {name=M22 W=4 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 0 0 1 {name=l85 sig_type=std_logic lab=pbias_tail}
C {lab_pin.sym} 320 60 0 1 {name=l86 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 320 30 0 1 {name=l87 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 280 30 0 0 {name=l88 sig_type=std_logic lab=pcasc}
T {cascode replica} 440 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 680 30 0 0 {name=M23 W=4 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 0 0 1 {name=l89 sig_type=std_logic lab=pbias_tail}
C {lab_pin.sym} 700 60 0 1 {name=l90 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 700 30 0 1 {name=l91 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 660 30 0 0 {name=l92 sig_type=std_logic lab=pcasc}
T {cascode replica} 820 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1060 30 0 0 {name=M24 W=4 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 0 0 1 {name=l93 sig_type=std_logic lab=pbias_tail}
C {lab_pin.sym} 1080 60 0 1 {name=l94 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1080 30 0 1 {name=l95 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1040 30 0 0 {name=l96 sig_type=std_logic lab=pcasc}
T {cascode replica} 1200 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 30 0 0 {name=M25 W=4 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 0 0 1 {name=l97 sig_type=std_logic lab=pbias_tail}
C {lab_pin.sym} 1460 60 0 1 {name=l98 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1460 30 0 1 {name=l99 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1420 30 0 0 {name=l100 sig_type=std_logic lab=pcasc}
T {cascode replica} 1580 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 160 0 0 {name=M26 W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 130 0 1 {name=l101 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 320 190 0 1 {name=l102 sig_type=std_logic lab=pbias_sink}
C {lab_pin.sym} 320 160 0 1 {name=l103 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 280 160 0 0 {name=l104 sig_type=std_logic lab=ncasc}
T {cascode replica} 440 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 160 0 0 {name=M27 W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 130 0 1 {name=l105 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 700 190 0 1 {name=l106 sig_type=std_logic lab=pbias_sink}
C {lab_pin.sym} 700 160 0 1 {name=l107 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 660 160 0 0 {name=l108 sig_type=std_logic lab=ncasc}
T {cascode replica} 820 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1060 160 0 0 {name=M28 W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 130 0 1 {name=l109 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1080 190 0 1 {name=l110 sig_type=std_logic lab=pbias_sink}
C {lab_pin.sym} 1080 160 0 1 {name=l111 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1040 160 0 0 {name=l112 sig_type=std_logic lab=ncasc}
T {cascode replica} 1200 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 160 0 0 {name=M29 W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 130 0 1 {name=l113 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1460 190 0 1 {name=l114 sig_type=std_logic lab=pbias_sink}
C {lab_pin.sym} 1460 160 0 1 {name=l115 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1420 160 0 0 {name=l116 sig_type=std_logic lab=ncasc}
T {cascode replica} 1580 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 290 0 0 {name=M30 W=2 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 260 0 1 {name=l117 sig_type=std_logic lab=pbias_sink}
C {lab_pin.sym} 320 320 0 1 {name=l118 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 320 290 0 1 {name=l119 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 280 290 0 0 {name=l120 sig_type=std_logic lab=nbias}
T {unit, 4 for 10 uA} 440 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 290 0 0 {name=M31 W=2 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 260 0 1 {name=l121 sig_type=std_logic lab=pbias_sink}
C {lab_pin.sym} 700 320 0 1 {name=l122 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 700 290 0 1 {name=l123 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 660 290 0 0 {name=l124 sig_type=std_logic lab=nbias}
T {unit, 4 for 10 uA} 820 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1060 290 0 0 {name=M32 W=2 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 260 0 1 {name=l125 sig_type=std_logic lab=pbias_sink}
C {lab_pin.sym} 1080 320 0 1 {name=l126 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1080 290 0 1 {name=l127 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1040 290 0 0 {name=l128 sig_type=std_logic lab=nbias}
T {unit, 4 for 10 uA} 1200 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 290 0 0 {name=M33 W=2 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 260 0 1 {name=l129 sig_type=std_logic lab=pbias_sink}
C {lab_pin.sym} 1460 320 0 1 {name=l130 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1460 290 0 1 {name=l131 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1420 290 0 0 {name=l132 sig_type=std_logic lab=nbias}
T {unit, 4 for 10 uA} 1580 280 0 0 0.2 0.2 {}
T {pcasc generator} 250 410 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 500 0 0 {name=M34 W=2 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 470 0 1 {name=l133 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 320 530 0 1 {name=l134 sig_type=std_logic lab=pcasc_tail}
C {lab_pin.sym} 320 500 0 1 {name=l135 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 280 500 0 0 {name=l136 sig_type=std_logic lab=pcasc}
T {sets unit Vsd near 0.2 V} 440 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 680 500 0 0 {name=M35 W=2 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 470 0 1 {name=l137 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 700 530 0 1 {name=l138 sig_type=std_logic lab=pcasc_tail}
C {lab_pin.sym} 700 500 0 1 {name=l139 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 660 500 0 0 {name=l140 sig_type=std_logic lab=pcasc}
T {sets unit Vsd near 0.2 V} 820 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 630 0 0 {name=M36 W=4 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 600 0 1 {name=l141 sig_type=std_logic lab=pcasc_tail}
C {lab_pin.sym} 320 660 0 1 {name=l142 sig_type=std_logic lab=pcasc}
C {lab_pin.sym} 320 630 0 1 {name=l143 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 280 630 0 0 {name=l144 sig_type=std_logic lab=pcasc}
T {cascode replica} 440 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 680 630 0 0 {name=M37 W=4 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 600 0 1 {name=l145 sig_type=std_logic lab=pcasc_tail}
C {lab_pin.sym} 700 660 0 1 {name=l146 sig_type=std_logic lab=pcasc}
C {lab_pin.sym} 700 630 0 1 {name=l147 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 660 630 0 0 {name=l148 sig_type=std_logic lab=pcasc}
T {cascode replica} 820 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 760 0 0 {name=M38 W=2 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 730 0 1 {name=l149 sig_type=std_logic lab=pcasc}
C {lab_pin.sym} 320 790 0 1 {name=l150 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 320 760 0 1 {name=l151 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 280 760 0 0 {name=l152 sig_type=std_logic lab=nbias}
T {unit, no cascode for headroom} 440 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 760 0 0 {name=M39 W=2 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 730 0 1 {name=l153 sig_type=std_logic lab=pcasc}
C {lab_pin.sym} 700 790 0 1 {name=l154 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 700 760 0 1 {name=l155 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 660 760 0 0 {name=l156 sig_type=std_logic lab=nbias}
T {unit, no cascode for headroom} 820 750 0 0 0.2 0.2 {}
T {ncasc generator} 1010 410 0 0 0.3 0.3 {}
T {Feed ncasc from the pcasc stack rather than from pbias, so that start-up
cannot lock with every line off.} 1010 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1060 500 0 0 {name=M40 W=2 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 470 0 1 {name=l157 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1080 530 0 1 {name=l158 sig_type=std_logic lab=ncasc_feed}
C {lab_pin.sym} 1080 500 0 1 {name=l159 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1040 500 0 0 {name=l160 sig_type=std_logic lab=pcasc}
T {copy of pcasc stack} 1200 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1060 630 0 0 {name=M41 W=4 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 600 0 1 {name=l161 sig_type=std_logic lab=ncasc_feed}
C {lab_pin.sym} 1080 660 0 1 {name=l162 sig_type=std_logic lab=ncasc}
C {lab_pin.sym} 1080 630 0 1 {name=l163 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1040 630 0 0 {name=l164 sig_type=std_logic lab=pcasc}
T {copy of pcasc stack} 1200 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1060 760 0 0 {name=M42 W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 730 0 1 {name=l165 sig_type=std_logic lab=ncasc}
C {lab_pin.sym} 1080 790 0 1 {name=l166 sig_type=std_logic lab=ncasc_tail}
C {lab_pin.sym} 1080 760 0 1 {name=l167 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1040 760 0 0 {name=l168 sig_type=std_logic lab=ncasc}
T {cascode replica} 1200 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1060 890 0 0 {name=M43 W=1 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 860 0 1 {name=l169 sig_type=std_logic lab=ncasc_tail}
C {lab_pin.sym} 1080 920 0 1 {name=l170 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1080 890 0 1 {name=l171 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1040 890 0 0 {name=l172 sig_type=std_logic lab=ncasc}
T {sets unit Vds near 0.2 V} 1200 880 0 0 0.2 0.2 {}
T {Estimated wire loads} 1850 -590 0 0 0.3 0.3 {}
C {capa.sym} 1900 -500 0 0 {name=C1 m=1 value=20f}
C {lab_pin.sym} 1900 -530 0 1 {name=l173 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1900 -470 0 1 {name=l174 sig_type=std_logic lab=vssa}
T {across core} 1960 -510 0 0 0.2 0.2 {}
C {capa.sym} 2150 -500 0 0 {name=C2 m=1 value=20f}
C {lab_pin.sym} 2150 -530 0 1 {name=l175 sig_type=std_logic lab=pcasc}
C {lab_pin.sym} 2150 -470 0 1 {name=l176 sig_type=std_logic lab=vssa}
T {across core} 2210 -510 0 0 0.2 0.2 {}
C {capa.sym} 2400 -500 0 0 {name=C3 m=1 value=20f}
C {lab_pin.sym} 2400 -530 0 1 {name=l177 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 2400 -470 0 1 {name=l178 sig_type=std_logic lab=vssa}
T {across core} 2460 -510 0 0 0.2 0.2 {}
C {capa.sym} 2650 -500 0 0 {name=C4 m=1 value=20f}
C {lab_pin.sym} 2650 -530 0 1 {name=l179 sig_type=std_logic lab=ncasc}
C {lab_pin.sym} 2650 -470 0 1 {name=l180 sig_type=std_logic lab=vssa}
T {across core} 2710 -510 0 0 0.2 0.2 {}
C {capa.sym} 1900 -370 0 0 {name=C5 m=1 value=5f}
C {lab_pin.sym} 1900 -400 0 1 {name=l181 sig_type=std_logic lab=ref_tail}
C {lab_pin.sym} 1900 -340 0 1 {name=l182 sig_type=std_logic lab=vssa}
T {local} 1960 -380 0 0 0.2 0.2 {}
C {capa.sym} 2150 -370 0 0 {name=C6 m=1 value=5f}
C {lab_pin.sym} 2150 -400 0 1 {name=l183 sig_type=std_logic lab=pbias_tail}
C {lab_pin.sym} 2150 -340 0 1 {name=l184 sig_type=std_logic lab=vssa}
T {local} 2210 -380 0 0 0.2 0.2 {}
C {capa.sym} 2400 -370 0 0 {name=C7 m=1 value=5f}
C {lab_pin.sym} 2400 -400 0 1 {name=l185 sig_type=std_logic lab=pbias_sink}
C {lab_pin.sym} 2400 -340 0 1 {name=l186 sig_type=std_logic lab=vssa}
T {local} 2460 -380 0 0 0.2 0.2 {}
C {capa.sym} 2650 -370 0 0 {name=C8 m=1 value=3f}
C {lab_pin.sym} 2650 -400 0 1 {name=l187 sig_type=std_logic lab=pcasc_tail}
C {lab_pin.sym} 2650 -340 0 1 {name=l188 sig_type=std_logic lab=vssa}
T {local} 2710 -380 0 0 0.2 0.2 {}
C {capa.sym} 1900 -240 0 0 {name=C9 m=1 value=2f}
C {lab_pin.sym} 1900 -270 0 1 {name=l189 sig_type=std_logic lab=ncasc_feed}
C {lab_pin.sym} 1900 -210 0 1 {name=l190 sig_type=std_logic lab=vssa}
T {local} 1960 -250 0 0 0.2 0.2 {}
C {capa.sym} 2150 -240 0 0 {name=C10 m=1 value=2f}
C {lab_pin.sym} 2150 -270 0 1 {name=l191 sig_type=std_logic lab=ncasc_tail}
C {lab_pin.sym} 2150 -210 0 1 {name=l192 sig_type=std_logic lab=vssa}
T {local} 2210 -250 0 0 0.2 0.2 {}
C {capa.sym} 2400 -240 0 0 {name=C11 m=1 value=5f}
C {lab_pin.sym} 2400 -270 0 1 {name=l193 sig_type=std_logic lab=disable}
C {lab_pin.sym} 2400 -210 0 1 {name=l194 sig_type=std_logic lab=vssa}
T {local} 2460 -250 0 0 0.2 0.2 {}
C {capa.sym} 2650 -240 0 0 {name=C12 m=1 value=10f}
C {lab_pin.sym} 2650 -270 0 1 {name=l195 sig_type=std_logic lab=enable}
C {lab_pin.sym} 2650 -210 0 1 {name=l196 sig_type=std_logic lab=vssa}
T {to the switches} 2710 -250 0 0 0.2 0.2 {}
C {capa.sym} 1900 -110 0 0 {name=C13 m=1 value=5f}
C {lab_pin.sym} 1900 -140 0 1 {name=l197 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1900 -80 0 1 {name=l198 sig_type=std_logic lab=vssa}
T {to the pin} 1960 -120 0 0 0.2 0.2 {}
