v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kulamp bias distribution} -480 -600 0 0 0.5 0.5 {}
T {M5 passes about 0.75 V with only 1.62 V of gate drive when cold, so it is made wide to keep its drop small.} -480 -520 0 0 0.25 0.25 {}
T {ncasc is fed from the pcasc stack rather than from pbias, so that start-up cannot lock with every line off.} 640 -520 0 0 0.25 0.25 {}
T {Enable buffer} -440 520 0 0 0.4 0.4 {}
T {Output lines and power-down clamps} 520 520 0 0 0.4 0.4 {}
C {iopin.sym} -480 -400 0 1 {name=p1 lab=vdda}
C {iopin.sym} -480 400 0 1 {name=p2 lab=vssa}
C {ipin.sym} -440 -250 0 0 {name=p3 lab=iref}
C {ipin.sym} -440 850 0 0 {name=p4 lab=en}
C {opin.sym} 760 850 0 0 {name=p5 lab=pbias}
C {opin.sym} 1120 850 0 0 {name=p6 lab=pcasc}
C {opin.sym} 1640 850 0 0 {name=p7 lab=nbias}
C {opin.sym} 2160 850 0 0 {name=p8 lab=ncasc}
N -480 -400 540 -400 {lab=vdda}
N 540 -400 560 -400 {lab=vdda}
N 560 -400 1120 -400 {lab=vdda}
N 1120 -400 1680 -400 {lab=vdda}
N -480 400 0 400 {lab=vssa}
N 0 400 560 400 {lab=vssa}
N 560 400 1120 400 {lab=vssa}
N 1120 400 1680 400 {lab=vssa}
N -440 -250 0 -250 {lab=iref}
N 0 -250 0 -190 {lab=iref}
C {sky130_fd_pr/nfet3_01v8.sym} -20 -160 0 0 {name=M5 W=20 L=0.15 body=vssa nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {series switch, W=20 for 10 mV drop cold} 11 -134 0 0 0.2 0.2 {}
C {lab_pin.sym} -120 -160 0 0 {name=l1 sig_type=std_logic lab=enable}
N -120 -160 -40 -160 {lab=enable}
N 0 -130 0 0 {lab=nbias}
N 0 0 0 60 {lab=nbias}
N 0 60 0 130 {lab=nbias}
C {lab_pin.sym} -120 0 0 0 {name=l2 sig_type=std_logic lab=nbias}
N -120 0 0 0 {lab=nbias}
N 0 60 200 60 {lab=nbias}
N 200 60 200 300 {lab=nbias}
N 40 300 200 300 {lab=nbias}
N 200 300 520 300 {lab=nbias}
C {sky130_fd_pr/nfet3_01v8.sym} -20 160 0 0 {name=M10[3:0] W=2 L=0.5 body=vssa nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {cascode replica} 11 186 0 0 0.2 0.2 {}
C {lab_pin.sym} -120 160 0 0 {name=l3 sig_type=std_logic lab=ncasc}
N -120 160 -40 160 {lab=ncasc}
N 0 190 0 230 {lab=ref_tail}
N 0 230 0 270 {lab=ref_tail}
C {lab_wire.sym} 0 230 0 0 {name=l4 sig_type=std_logic lab=ref_tail}
C {sky130_fd_pr/nfet3_01v8.sym} 20 300 0 1 {name=M14[3:0] W=2 L=1 body=vssa nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {unit, 4 for 10 uA} -20 326 0 1 0.2 0.2 {}
N 0 330 0 400 {lab=vssa}
C {sky130_fd_pr/pfet3_01v8.sym} 540 -300 0 0 {name=M18[3:0] W=4 L=1 body=vdda nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {unit replica, 4 for slew rate} 571 -274 0 0 0.2 0.2 {}
N 560 -400 560 -395 {lab=vdda}
C {sky130_fd_pr/res_high_po_2p85.sym} 560 -365 0 0 {name=R18 L=38 model=res_high_po_2p85 spiceprefix=X mult=1}
T {2.85 x 38, the core's 42 mV of top
degeneration at the units' 10 uA} 571 -379 0 0 0.2 0.2 {}
N 540 -365 540 -400 {lab=vdda}
N 560 -335 560 -330 {lab=pbias_deg}
N 560 -270 560 -230 {lab=pbias_tail}
N 560 -230 560 -190 {lab=pbias_tail}
C {lab_wire.sym} 560 -230 0 0 {name=l5 sig_type=std_logic lab=pbias_tail}
C {sky130_fd_pr/pfet3_01v8.sym} 540 -160 0 0 {name=M22[3:0] W=4 L=0.5 body=vdda nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {cascode replica} 571 -134 0 0 0.2 0.2 {}
C {lab_pin.sym} 440 -160 0 0 {name=l7 sig_type=std_logic lab=pcasc}
N 440 -160 520 -160 {lab=pcasc}
N 560 -130 560 -60 {lab=pbias}
N 560 -60 560 10 {lab=pbias}
C {sky130_fd_pr/nfet3_01v8.sym} 540 40 0 0 {name=M52 W=2 L=0.15 body=vssa nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {hold switch, L=0.15 for a drop of a few mV} 571 66 0 0 0.2 0.2 {}
C {lab_pin.sym} 440 40 0 0 {name=l31 sig_type=std_logic lab=late}
N 440 40 520 40 {lab=late}
N 560 70 560 130 {lab=pbias_unit}
N 560 -60 360 -60 {lab=pbias}
N 360 -60 280 -60 {lab=pbias}
C {lab_pin.sym} 280 -60 0 0 {name=l8 sig_type=std_logic lab=pbias}
N 360 -60 360 -300 {lab=pbias}
N 360 -300 520 -300 {lab=pbias}
C {sky130_fd_pr/nfet3_01v8.sym} 540 160 0 0 {name=M26[3:0] W=2 L=0.5 body=vssa nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {cascode replica} 571 186 0 0 0.2 0.2 {}
C {lab_pin.sym} 440 160 0 0 {name=l9 sig_type=std_logic lab=ncasc}
N 440 160 520 160 {lab=ncasc}
N 560 190 560 230 {lab=pbias_sink}
N 560 230 560 270 {lab=pbias_sink}
C {lab_wire.sym} 560 230 0 0 {name=l10 sig_type=std_logic lab=pbias_sink}
C {sky130_fd_pr/nfet3_01v8.sym} 540 300 0 0 {name=M30[3:0] W=2 L=1 body=vssa nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {unit, 4 for 10 uA} 571 326 0 0 0.2 0.2 {}
N 560 330 560 400 {lab=vssa}
C {sky130_fd_pr/pfet3_01v8.sym} 1100 -300 0 0 {name=M34[1:0] W=2 L=2 body=vdda nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {sets unit Vsd near 0.2 V} 1131 -274 0 0 0.2 0.2 {}
N 1120 -400 1120 -330 {lab=vdda}
N 1120 -270 1120 -230 {lab=pcasc_tail}
N 1120 -230 1120 -190 {lab=pcasc_tail}
C {lab_wire.sym} 1120 -230 0 0 {name=l11 sig_type=std_logic lab=pcasc_tail}
C {sky130_fd_pr/pfet3_01v8.sym} 1100 -160 0 0 {name=M36[1:0] W=4 L=0.5 body=vdda nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {cascode replica} 1131 -134 0 0 0.2 0.2 {}
N 1120 -130 1120 -60 {lab=pcasc}
N 1120 -60 1120 270 {lab=pcasc}
N 1120 -60 1040 -60 {lab=pcasc}
N 1040 -60 900 -60 {lab=pcasc}
C {lab_pin.sym} 900 -60 0 0 {name=l13 sig_type=std_logic lab=pcasc}
N 1040 -60 1040 -160 {lab=pcasc}
N 1040 -160 1040 -300 {lab=pcasc}
N 1040 -300 1080 -300 {lab=pcasc}
N 1040 -160 1080 -160 {lab=pcasc}
N 1120 -60 1600 -60 {lab=pcasc}
N 1600 -60 1600 -160 {lab=pcasc}
N 1600 -160 1600 -300 {lab=pcasc}
N 1600 -300 1640 -300 {lab=pcasc}
N 1600 -160 1640 -160 {lab=pcasc}
C {sky130_fd_pr/nfet3_01v8.sym} 1100 300 0 0 {name=M38[1:0] W=2 L=1 body=vssa nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {unit, no cascode for headroom} 1131 326 0 0 0.2 0.2 {}
C {lab_pin.sym} 1000 300 0 0 {name=l14 sig_type=std_logic lab=nbias}
N 1000 300 1080 300 {lab=nbias}
N 1120 330 1120 400 {lab=vssa}
C {sky130_fd_pr/pfet3_01v8.sym} 1660 -300 0 0 {name=M40 W=2 L=2 body=vdda nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {copy of pcasc stack} 1691 -274 0 0 0.2 0.2 {}
N 1680 -400 1680 -330 {lab=vdda}
N 1680 -270 1680 -230 {lab=ncasc_feed}
N 1680 -230 1680 -190 {lab=ncasc_feed}
C {lab_wire.sym} 1680 -230 0 0 {name=l15 sig_type=std_logic lab=ncasc_feed}
C {sky130_fd_pr/pfet3_01v8.sym} 1660 -160 0 0 {name=M41 W=4 L=0.5 body=vdda nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {copy of pcasc stack} 1691 -134 0 0 0.2 0.2 {}
N 1680 -130 1680 0 {lab=ncasc}
N 1680 0 1680 130 {lab=ncasc}
N 1680 0 1800 0 {lab=ncasc}
N 1800 0 1880 0 {lab=ncasc}
C {lab_pin.sym} 1880 0 0 1 {name=l17 sig_type=std_logic lab=ncasc}
N 1800 0 1800 160 {lab=ncasc}
N 1800 160 1800 300 {lab=ncasc}
N 1720 160 1800 160 {lab=ncasc}
N 1720 300 1800 300 {lab=ncasc}
C {sky130_fd_pr/nfet3_01v8.sym} 1700 160 0 1 {name=M42 W=2 L=0.5 body=vssa nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {cascode replica} 1660 186 0 1 0.2 0.2 {}
N 1680 190 1680 230 {lab=ncasc_tail}
N 1680 230 1680 270 {lab=ncasc_tail}
C {lab_wire.sym} 1680 230 0 0 {name=l18 sig_type=std_logic lab=ncasc_tail}
C {sky130_fd_pr/nfet3_01v8.sym} 1700 300 0 1 {name=M43 W=1 L=4 body=vssa nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {sets unit Vds near 0.2 V} 1660 326 0 1 0.2 0.2 {}
N 1680 330 1680 400 {lab=vssa}
C {lab_pin.sym} -440 600 0 0 {name=l19 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -440 1100 0 0 {name=l20 sig_type=std_logic lab=vssa}
N -440 600 -200 600 {lab=vdda}
N -200 600 120 600 {lab=vdda}
N 120 600 640 600 {lab=vdda}
N 640 600 1000 600 {lab=vdda}
N -440 1100 -200 1100 {lab=vssa}
N -200 1100 120 1100 {lab=vssa}
N 120 1100 640 1100 {lab=vssa}
N 640 1100 1000 1100 {lab=vssa}
N 1000 1100 1520 1100 {lab=vssa}
N 1520 1100 2040 1100 {lab=vssa}
C {sky130_fd_pr/pfet3_01v8.sym} -220 760 0 0 {name=M1 W=1 L=0.5 body=vdda nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {L=0.5 for low leakage} -189 786 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} -220 940 0 0 {name=M2 W=0.5 L=0.5 body=vssa nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {L=0.5 for low leakage} -189 966 0 0 0.2 0.2 {}
N -200 600 -200 730 {lab=vdda}
N -200 790 -200 850 {lab=disable}
N -200 850 -200 910 {lab=disable}
N -200 970 -200 1100 {lab=vssa}
N -240 760 -280 760 {lab=en}
N -280 760 -280 850 {lab=en}
N -280 850 -280 940 {lab=en}
N -280 940 -240 940 {lab=en}
N -440 850 -280 850 {lab=en}
N -200 850 -100 850 {lab=disable}
N -100 850 40 850 {lab=disable}
C {lab_wire.sym} -100 850 0 0 {name=l21 sig_type=std_logic lab=disable}
C {sky130_fd_pr/pfet3_01v8.sym} 100 760 0 0 {name=M3 W=1 L=0.5 body=vdda nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {L=0.5 for low leakage} 131 786 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 100 940 0 0 {name=M4 W=0.5 L=0.5 body=vssa nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {L=0.5 for low leakage} 131 966 0 0 0.2 0.2 {}
N 80 760 40 760 {lab=disable}
N 40 760 40 850 {lab=disable}
N 40 850 40 940 {lab=disable}
N 40 940 80 940 {lab=disable}
N 120 600 120 730 {lab=vdda}
N 120 790 120 850 {lab=enable}
N 120 850 120 910 {lab=enable}
N 120 970 120 1100 {lab=vssa}
N 120 850 360 850 {lab=enable}
C {lab_pin.sym} 360 850 0 1 {name=l22 sig_type=std_logic lab=enable}
C {sky130_fd_pr/pfet3_01v8.sym} 620 760 0 0 {name=M8 W=2 L=0.5 body=vdda nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {pull-up, L=0.5 for low leakage} 651 786 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 760 0 0 {name=l23 sig_type=std_logic lab=enable}
N 520 760 600 760 {lab=enable}
N 640 600 640 730 {lab=vdda}
N 640 790 640 850 {lab=pbias}
C {lab_pin.sym} 560 850 0 0 {name=l24 sig_type=std_logic lab=pbias}
N 560 850 640 850 {lab=pbias}
N 640 850 760 850 {lab=pbias}
C {sky130_fd_pr/pfet3_01v8.sym} 980 760 0 0 {name=M9 W=2 L=0.5 body=vdda nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {pull-up, L=0.5 for low leakage} 1011 786 0 0 0.2 0.2 {}
C {lab_pin.sym} 880 760 0 0 {name=l25 sig_type=std_logic lab=enable}
N 880 760 960 760 {lab=enable}
N 1000 600 1000 730 {lab=vdda}
N 1000 790 1000 850 {lab=pcasc}
C {lab_pin.sym} 920 850 0 0 {name=l26 sig_type=std_logic lab=pcasc}
N 920 850 1000 850 {lab=pcasc}
N 1000 850 1120 850 {lab=pcasc}
C {lab_pin.sym} 1280 850 0 0 {name=l27 sig_type=std_logic lab=nbias}
N 1280 850 1520 850 {lab=nbias}
N 1520 850 1520 910 {lab=nbias}
N 1520 850 1640 850 {lab=nbias}
C {sky130_fd_pr/nfet3_01v8.sym} 1500 940 0 0 {name=M6 W=1 L=0.5 body=vssa nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {clamp, L=0.5 for low leakage} 1531 966 0 0 0.2 0.2 {}
C {lab_pin.sym} 1440 940 0 0 {name=l28 sig_type=std_logic lab=disable}
N 1440 940 1480 940 {lab=disable}
N 1520 970 1520 1100 {lab=vssa}
C {lab_pin.sym} 1800 850 0 0 {name=l29 sig_type=std_logic lab=ncasc}
N 1800 850 2040 850 {lab=ncasc}
N 2040 850 2040 910 {lab=ncasc}
N 2040 850 2160 850 {lab=ncasc}
C {sky130_fd_pr/nfet3_01v8.sym} 2020 940 0 0 {name=M7 W=1 L=0.5 body=vssa nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {clamp, L=0.5 for low leakage} 2051 966 0 0 0.2 0.2 {}
C {lab_pin.sym} 1960 940 0 0 {name=l30 sig_type=std_logic lab=disable}
N 1960 940 2000 940 {lab=disable}
N 2040 970 2040 1100 {lab=vssa}
T {Wake-up kick and unit hold} 2360 -640 0 0 0.4 0.4 {}
T {M52 keeps the pbias units off until the charge that iref dumps onto nbias at wake has drained,
because until then they pull pbias far below its working point. M56 holds pbias near that point
meanwhile, because M18 alone would let it drift up and starve the core. When late rises, M59 and M46
take the kick and the keeper off pbias for good, so the operating point has no path through them.} 2360 -580 0 0 0.25 0.25 {}
C {lab_pin.sym} 2360 -400 0 0 {name=l32 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2360 400 0 0 {name=l33 sig_type=std_logic lab=vssa}
N 2360 -400 2480 -400 {lab=vdda}
N 2360 400 2480 400 {lab=vssa}
N 2480 400 2760 400 {lab=vssa}
N 2760 400 2960 400 {lab=vssa}
N 2960 400 3200 400 {lab=vssa}
N 3200 400 3520 400 {lab=vssa}
N 3520 400 3760 400 {lab=vssa}
N 3760 400 3940 400 {lab=vssa}
C {sky130_fd_pr/pfet3_01v8.sym} 2460 -300 0 0 {name=M44 W=4 L=0.5 body=vdda nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {sensor, trips 20 to 45 mV above the working point} 2491 -274 0 0 0.2 0.2 {}
N 2480 -400 2480 -330 {lab=vdda}
C {lab_pin.sym} 2400 -300 0 0 {name=l34 sig_type=std_logic lab=pbias}
N 2400 -300 2440 -300 {lab=pbias}
N 2480 -270 2480 -200 {lab=det}
N 2480 -200 2480 -60 {lab=det}
N 2480 -60 2480 130 {lab=det}
N 2480 -200 2560 -200 {lab=det}
C {lab_pin.sym} 2560 -200 0 1 {name=l35 sig_type=std_logic lab=det}
C {sky130_fd_pr/nfet3_01v8.sym} 2460 160 0 0 {name=M45 W=0.42 L=0.5 body=vssa nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum size} 2491 186 0 0 0.2 0.2 {}
C {lab_pin.sym} 2400 160 0 0 {name=l36 sig_type=std_logic lab=kick}
N 2400 160 2440 160 {lab=kick}
N 2480 190 2480 230 {lab=foot}
N 2480 230 2480 270 {lab=foot}
N 2480 230 2560 230 {lab=foot}
C {lab_pin.sym} 2560 230 0 1 {name=l51 sig_type=std_logic lab=foot}
C {sky130_fd_pr/nfet3_01v8.sym} 2460 300 0 0 {name=M46 W=0.42 L=6 body=vssa nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {trip and keeper, 8 uA} 2491 326 0 0 0.2 0.2 {}
C {lab_pin.sym} 2400 300 0 0 {name=l37 sig_type=std_logic lab=late_n}
N 2400 300 2440 300 {lab=late_n}
N 2480 330 2480 400 {lab=vssa}
N 2480 -60 2760 -60 {lab=det}
N 2760 -60 2880 -60 {lab=det}
N 2760 -60 2760 270 {lab=det}
C {sky130_fd_pr/nfet3_01v8.sym} 2740 300 0 0 {name=M47 W=0.42 L=0.5 body=vssa nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {reset, minimum} 2771 326 0 0 0.2 0.2 {}
C {lab_pin.sym} 2680 300 0 0 {name=l38 sig_type=std_logic lab=disable}
N 2680 300 2720 300 {lab=disable}
N 2760 330 2760 400 {lab=vssa}
N 2880 -160 2880 -60 {lab=det}
N 2880 -60 2880 160 {lab=det}
N 2880 -160 2920 -160 {lab=det}
N 2880 160 2920 160 {lab=det}
C {sky130_fd_pr/pfet3_01v8.sym} 2940 -160 0 0 {name=M48 W=0.42 L=0.5 body=vdda nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum, little coupling onto det} 2971 -134 0 0 0.2 0.2 {}
N 2960 -190 2960 -230 {lab=enable}
N 2960 -230 3040 -230 {lab=enable}
C {lab_pin.sym} 3040 -230 0 1 {name=l39 sig_type=std_logic lab=enable}
N 2960 -130 2960 0 {lab=kick}
N 2960 0 2960 130 {lab=kick}
C {sky130_fd_pr/nfet3_01v8.sym} 2940 160 0 0 {name=M49 W=0.42 L=0.5 body=vssa nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum size} 2971 186 0 0 0.2 0.2 {}
N 2960 190 2960 400 {lab=vssa}
N 2960 0 3080 0 {lab=kick}
N 3080 0 3200 0 {lab=kick}
N 3080 0 3080 -80 {lab=kick}
C {lab_pin.sym} 3080 -80 0 1 {name=l40 sig_type=std_logic lab=kick}
N 3200 0 3440 0 {lab=kick}
N 3200 0 3200 270 {lab=kick}
C {sky130_fd_pr/nfet3_01v8.sym} 3180 300 0 0 {name=M50 W=0.42 L=0.5 body=vssa nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {reset, minimum} 3211 326 0 0 0.2 0.2 {}
C {lab_pin.sym} 3120 300 0 0 {name=l41 sig_type=std_logic lab=disable}
N 3120 300 3160 300 {lab=disable}
N 3200 330 3200 400 {lab=vssa}
N 3440 0 3440 160 {lab=kick}
N 3440 160 3480 160 {lab=kick}
C {sky130_fd_pr/nfet3_01v8.sym} 3500 160 0 0 {name=M51 W=1 L=0.5 body=vssa nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {kick, about 110 uA with M59} 3531 186 0 0 0.2 0.2 {}
N 3520 130 3520 -120 {lab=pbias}
N 3520 -120 3600 -120 {lab=pbias}
C {lab_pin.sym} 3600 -120 0 1 {name=l42 sig_type=std_logic lab=pbias}
N 3520 190 3520 270 {lab=kick_foot}
C {sky130_fd_pr/nfet3_01v8.sym} 3500 300 0 0 {name=M59 W=1 L=0.5 body=vssa nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as M51} 3531 326 0 0 0.2 0.2 {}
C {lab_pin.sym} 3440 300 0 0 {name=l52 sig_type=std_logic lab=late_n}
N 3440 300 3480 300 {lab=late_n}
N 3520 330 3520 400 {lab=vssa}
C {sky130_fd_pr/pfet3_01v8.sym} 3740 -160 0 0 {name=M53 W=0.42 L=12 body=vdda nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {L=12 for about 1 uA} 3771 -134 0 0 0.2 0.2 {}
N 3760 -190 3760 -230 {lab=vdda}
N 3760 -230 3840 -230 {lab=vdda}
C {lab_pin.sym} 3840 -230 0 1 {name=l43 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 3680 -160 0 0 {name=l44 sig_type=std_logic lab=disable}
N 3680 -160 3720 -160 {lab=disable}
N 3760 -130 3760 0 {lab=late}
N 3760 0 3760 270 {lab=late}
C {sky130_fd_pr/nfet3_01v8.sym} 3740 300 0 0 {name=M54 W=0.42 L=0.5 body=vssa nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {reset, minimum} 3771 326 0 0 0.2 0.2 {}
C {lab_pin.sym} 3680 300 0 0 {name=l45 sig_type=std_logic lab=disable}
N 3680 300 3720 300 {lab=disable}
N 3760 330 3760 400 {lab=vssa}
N 3760 0 3860 0 {lab=late}
N 3860 0 3860 160 {lab=late}
N 3860 160 3900 160 {lab=late}
N 3860 0 4000 0 {lab=late}
N 4000 0 4120 0 {lab=late}
N 4000 0 4000 -80 {lab=late}
C {lab_pin.sym} 4000 -80 0 1 {name=l46 sig_type=std_logic lab=late}
C {sky130_fd_pr/nfet3_01v8.sym} 3920 160 0 0 {name=M55 W=3 L=6 body=vssa nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {timer, about 100 ns with M53} 3991 186 0 0 0.2 0.2 {}
N 3940 130 3980 130 {lab=vssa}
N 3980 130 3980 190 {lab=vssa}
N 3940 190 3980 190 {lab=vssa}
N 3940 190 3940 400 {lab=vssa}
N 3940 400 4200 400 {lab=vssa}
N 4120 -160 4120 0 {lab=late}
N 4120 0 4120 160 {lab=late}
N 4120 -160 4160 -160 {lab=late}
N 4120 160 4160 160 {lab=late}
C {sky130_fd_pr/pfet3_01v8.sym} 4180 -160 0 0 {name=M57 W=0.42 L=0.5 body=vdda nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum size} 4211 -134 0 0 0.2 0.2 {}
N 4200 -190 4200 -230 {lab=vdda}
N 4200 -230 4280 -230 {lab=vdda}
C {lab_pin.sym} 4280 -230 0 1 {name=l47 sig_type=std_logic lab=vdda}
N 4200 -130 4200 0 {lab=late_n}
N 4200 0 4200 130 {lab=late_n}
C {sky130_fd_pr/nfet3_01v8.sym} 4180 160 0 0 {name=M58 W=0.42 L=0.5 body=vssa nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum size} 4211 186 0 0 0.2 0.2 {}
N 4200 190 4200 400 {lab=vssa}
N 4200 0 4280 0 {lab=late_n}
C {lab_pin.sym} 4280 0 0 1 {name=l48 sig_type=std_logic lab=late_n}
C {lab_pin.sym} 4380 160 0 0 {name=l53 sig_type=std_logic lab=det}
N 4380 160 4420 160 {lab=det}
C {sky130_fd_pr/nfet3_01v8.sym} 4440 160 0 0 {name=M56 W=0.42 L=0.5 body=vssa nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {keeper, takes its current from M46} 4471 186 0 0 0.2 0.2 {}
N 4460 130 4460 -120 {lab=pbias}
N 4460 -120 4540 -120 {lab=pbias}
C {lab_pin.sym} 4540 -120 0 1 {name=l49 sig_type=std_logic lab=pbias}
N 4460 190 4460 270 {lab=foot}
N 4460 270 4540 270 {lab=foot}
C {lab_pin.sym} 4540 270 0 1 {name=l50 sig_type=std_logic lab=foot}
