v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kulamp amplifier core} 40 2300 0 0 0.5 0.5 {}
T {Wire loads are not drawn, because extraction
of the drawn core supplies them.} 40 2380 0 0 0.25 0.25 {}
T {Mirror branch} 240 -100 0 0 0.4 0.4 {}
T {Input pair} 960 -100 0 0 0.4 0.4 {}
T {Output branch and floating class-AB pair} 1480 -100 0 0 0.4 0.4 {}
T {Output stage and Miller compensation} 2320 -100 0 0 0.4 0.4 {}
C {iopin.sym} 0 -120 0 1 {name=p1 lab=vdda}
N 0 -120 0 0 {lab=vdda}
C {iopin.sym} 0 1120 0 1 {name=p2 lab=vssa}
N 0 0 380 0 {lab=vdda}
N 380 0 400 0 {lab=vdda}
N 400 0 1100 0 {lab=vdda}
N 1100 0 1120 0 {lab=vdda}
N 1120 0 1620 0 {lab=vdda}
N 1620 0 1640 0 {lab=vdda}
N 1640 0 2160 0 {lab=vdda}
N 2160 0 2640 0 {lab=vdda}
N 0 1120 160 1120 {lab=vssa}
N 160 1120 400 1120 {lab=vssa}
N 400 1120 460 1120 {lab=vssa}
N 460 1120 1640 1120 {lab=vssa}
N 1640 1120 1700 1120 {lab=vssa}
N 1700 1120 2160 1120 {lab=vssa}
N 2160 1120 2640 1120 {lab=vssa}
N 2640 1120 2900 1120 {lab=vssa}
C {ipin.sym} 200 100 0 0 {name=p3 lab=pbias}
N 200 100 360 100 {lab=pbias}
C {sky130_fd_pr/pfet3_01v8.sym} 380 100 0 0 {name=MTM W=184 L=2 body=vdda nf=12 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {twin of MTO} 411 126 0 0 0.2 0.2 {}
N 400 0 400 5 {lab=vdda}
C {sky130_fd_pr/res_high_po_2p85.sym} 400 35 0 0 {name=RTM L=8 model=res_high_po_2p85 spiceprefix=X mult=1}
T {twin of RTO} 411 21 0 0 0.2 0.2 {}
N 380 35 380 0 {lab=vdda}
N 400 65 400 70 {lab=stm}
N 400 130 400 170 {lab=topm}
N 400 170 400 210 {lab=topm}
C {lab_wire.sym} 400 170 0 0 {name=l1 sig_type=std_logic lab=topm}
C {ipin.sym} 200 240 0 0 {name=p4 lab=pcasc}
N 200 240 360 240 {lab=pcasc}
C {sky130_fd_pr/pfet3_01v8.sym} 380 240 0 0 {name=MCM W=100 L=0.5 body=vdda nf=25 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {twin of MCO} 411 266 0 0 0.2 0.2 {}
N 400 270 400 285 {lab=cpm}
N 400 285 340 285 {lab=cpm}
C {lab_pin.sym} 340 285 0 0 {name=l49 sig_type=std_logic lab=cpm}
N 400 310 400 350 {lab=fa}
N 400 310 530 310 {lab=fa}
N 530 310 660 310 {lab=fa}
C {lab_wire.sym} 530 310 0 0 {name=l2 sig_type=std_logic lab=fa}
C {lab_pin.sym} 300 380 0 0 {name=l3 sig_type=std_logic lab=pgate}
N 300 380 360 380 {lab=pgate}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 380 380 0 0 {name=MFP2 W=224 L=1 body=fa nf=28 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {2 x MFP, so fa sits at gp
with the whole branch current} 411 406 0 0 0.2 0.2 {}
N 400 410 400 540 {lab=mg}
N 400 540 400 570 {lab=mg}
N 660 310 660 460 {lab=fa}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 680 490 0 1 {name=MFN2 W=40 L=0.5 body=vssa nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {twin of MFN} 649 516 0 1 0.2 0.2 {}
N 700 490 760 490 {lab=ngate}
C {lab_pin.sym} 760 490 0 1 {name=l4 sig_type=std_logic lab=ngate}
N 660 520 660 540 {lab=mg}
N 400 540 530 540 {lab=mg}
N 530 540 660 540 {lab=mg}
C {lab_wire.sym} 530 540 0 0 {name=l5 sig_type=std_logic lab=mg}
N 400 540 280 540 {lab=mg}
N 280 540 160 540 {lab=mg}
N 280 540 280 880 {lab=mg}
N 280 880 360 880 {lab=mg}
N 160 540 160 950 {lab=mg}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 420 600 0 1 {name=MX W=70 L=0.5 body=vssa nf=14 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {MFN's density at the whole branch
current, so mx sits at gn} 389 636 0 1 0.2 0.2 {}
N 440 600 500 600 {lab=ngate}
C {lab_pin.sym} 500 600 0 1 {name=l47 sig_type=std_logic lab=ngate}
N 400 630 400 680 {lab=mx}
N 400 680 460 680 {lab=mx}
C {lab_pin.sym} 460 680 0 1 {name=l48 sig_type=std_logic lab=mx}
N 400 720 400 705 {lab=cnm}
N 400 705 460 705 {lab=cnm}
C {lab_pin.sym} 460 705 0 1 {name=l50 sig_type=std_logic lab=cnm}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 420 750 0 1 {name=MNCM W=65 L=2 body=vssa nf=13 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {twin of MNCO} 389 786 0 1 0.2 0.2 {}
N 440 750 500 750 {lab=ncasc}
C {lab_pin.sym} 500 750 0 1 {name=l6 sig_type=std_logic lab=ncasc}
N 400 780 400 820 {lab=foldm}
N 400 820 400 850 {lab=foldm}
C {sky130_fd_pr/nfet3_01v8.sym} 380 880 0 0 {name=MSM W=68 L=0.7 body=vssa nf=16 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {twin of MSO, diode at mg} 411 906 0 0 0.2 0.2 {}
N 400 910 400 930 {lab=sm}
N 400 930 400 950 {lab=sm}
C {lab_wire.sym} 400 930 0 0 {name=l7 sig_type=std_logic lab=sm}
C {sky130_fd_pr/res_high_po_2p85.sym} 400 980 2 0 {name=RSM L=24 model=res_high_po_2p85 spiceprefix=X mult=1}
T {twin of RSO} 431 1006 0 0 0.2 0.2 {}
N 400 1010 400 1120 {lab=vssa}
N 420 980 460 980 {lab=vssa}
N 460 980 460 1120 {lab=vssa}
C {sky130_fd_pr/nfet3_01v8.sym} 140 980 0 0 {name=MCMG W=1 L=0.5 body=vssa nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {clamp, L=0.5 for
leakage at 85 C} 110 1006 0 1 0.2 0.2 {}
C {lab_pin.sym} 60 980 0 0 {name=l8 sig_type=std_logic lab=enb}
N 60 980 120 980 {lab=enb}
N 160 1010 160 1120 {lab=vssa}
C {lab_pin.sym} 1020 100 0 0 {name=l9 sig_type=std_logic lab=pbias}
N 1020 100 1080 100 {lab=pbias}
C {sky130_fd_pr/pfet3_01v8.sym} 1100 100 0 0 {name=MT W=129.92 L=2 body=vdda nf=28 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {28 fingers of 4.64/2, 32 uA tail, 1.6 x the first cut with Cc and the pair} 1131 126 0 0 0.2 0.2 {}
N 1120 0 1120 5 {lab=vdda}
C {sky130_fd_pr/res_high_po_2p85.sym} 1120 35 0 0 {name=RT L=11 model=res_high_po_2p85 spiceprefix=X mult=1}
T {2.85 x 11, a little more than the tops' drop, so they carry 1.2 x the tail} 1131 21 0 0 0.2 0.2 {}
N 1100 35 1100 0 {lab=vdda}
N 1120 65 1120 70 {lab=stl}
N 1120 130 1120 170 {lab=tail}
N 1000 170 1060 170 {lab=tail}
N 1060 170 1120 170 {lab=tail}
N 1120 170 1240 170 {lab=tail}
C {lab_wire.sym} 1060 170 0 0 {name=l10 sig_type=std_logic lab=tail}
N 1000 170 1000 210 {lab=tail}
N 1240 170 1240 210 {lab=tail}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1020 240 0 1 {name=MFB W=85 L=2 body=vdda nf=17 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {twin of MINP} 989 266 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1220 240 0 0 {name=MINP W=85 L=2 body=vdda nf=17 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {lvt 85/2, 17 uA each, area for offset,
gm sets the GBW near 15 MHz with 1.2 pF} 1251 266 0 0 0.2 0.2 {}
N 1000 270 1000 820 {lab=foldm}
N 400 820 700 820 {lab=foldm}
N 700 820 1000 820 {lab=foldm}
C {lab_wire.sym} 700 820 0 0 {name=l11 sig_type=std_logic lab=foldm}
N 1240 270 1240 820 {lab=foldo}
N 1240 820 1440 820 {lab=foldo}
N 1440 820 1640 820 {lab=foldo}
C {lab_wire.sym} 1440 820 0 0 {name=l12 sig_type=std_logic lab=foldo}
N 1040 240 1040 440 {lab=gateb}
N 1040 440 1080 440 {lab=gateb}
C {lab_pin.sym} 1080 440 0 1 {name=l51 sig_type=std_logic lab=gateb}
N 1200 240 1200 400 {lab=gatea}
N 1200 400 1160 400 {lab=gatea}
C {lab_pin.sym} 1160 400 0 0 {name=l52 sig_type=std_logic lab=gatea}
C {lab_pin.sym} 1540 100 0 0 {name=l13 sig_type=std_logic lab=pbias}
N 1540 100 1600 100 {lab=pbias}
C {sky130_fd_pr/pfet3_01v8.sym} 1620 100 0 0 {name=MTO W=184 L=2 body=vdda nf=12 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {184/2, 39 uA, at least 1.2 x the
tail so the falling edge keeps its slew, L=2 to match} 1651 126 0 0 0.2 0.2 {}
N 1640 0 1640 5 {lab=vdda}
C {sky130_fd_pr/res_high_po_2p85.sym} 1640 35 0 0 {name=RTO L=8 model=res_high_po_2p85 spiceprefix=X mult=1}
T {2.85 x 8, 42 mV, cuts the top's noise current by a third} 1651 21 0 0 0.2 0.2 {}
N 1620 35 1620 0 {lab=vdda}
N 1640 65 1640 70 {lab=sto}
N 1640 130 1640 170 {lab=topo}
N 1640 170 1640 210 {lab=topo}
C {lab_wire.sym} 1640 170 0 0 {name=l14 sig_type=std_logic lab=topo}
C {lab_pin.sym} 1540 240 0 0 {name=l15 sig_type=std_logic lab=pcasc}
N 1540 240 1600 240 {lab=pcasc}
C {sky130_fd_pr/pfet3_01v8.sym} 1620 240 0 0 {name=MCO W=100 L=0.5 body=vdda nf=25 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {pcasc cascode, 25 x 4/0.5} 1651 266 0 0 0.2 0.2 {}
N 1640 270 1640 285 {lab=cpo}
N 1640 285 1580 285 {lab=cpo}
C {lab_pin.sym} 1580 285 0 0 {name=l53 sig_type=std_logic lab=cpo}
N 1640 310 1640 350 {lab=gp}
N 1640 310 1780 310 {lab=gp}
N 1780 310 1900 310 {lab=gp}
C {lab_wire.sym} 1780 310 0 0 {name=l16 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1540 380 0 0 {name=l17 sig_type=std_logic lab=pgate}
N 1540 380 1600 380 {lab=pgate}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1620 380 0 0 {name=MFP W=112 L=1 body=gp nf=14 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {lvt 112/1, 7 x MPS2,
carries half the branch} 1651 406 0 0 0.2 0.2 {}
N 1640 410 1640 470 {lab=fpd}
N 1640 470 1640 530 {lab=fpd}
C {lab_wire.sym} 1640 470 0 0 {name=l18 sig_type=std_logic lab=fpd}
C {lab_pin.sym} 1540 560 0 0 {name=l19 sig_type=std_logic lab=en}
N 1540 560 1600 560 {lab=en}
C {sky130_fd_pr/nfet3_01v8.sym} 1620 560 2 1 {name=MFPS W=6 L=0.15 body=vssa nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {series switch, opens in
power-down so MFP cannot leak} 1651 606 0 0 0.2 0.2 {}
N 1640 590 1640 670 {lab=gn}
N 1900 310 1900 460 {lab=gp}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1920 490 0 1 {name=MFN W=40 L=0.5 body=vssa nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {lvt 40/0.5, 8 x MNS2} 1951 516 0 0 0.2 0.2 {}
N 1940 490 2000 490 {lab=ngate}
C {lab_pin.sym} 2000 490 0 1 {name=l20 sig_type=std_logic lab=ngate}
N 1900 520 1900 670 {lab=gn}
N 1640 670 1780 670 {lab=gn}
N 1780 670 1900 670 {lab=gn}
C {lab_wire.sym} 1780 670 0 0 {name=l21 sig_type=std_logic lab=gn}
N 1640 720 1640 705 {lab=cno}
N 1640 705 1580 705 {lab=cno}
C {lab_pin.sym} 1580 705 0 0 {name=l54 sig_type=std_logic lab=cno}
C {ipin.sym} 1520 750 0 0 {name=p7 lab=ncasc}
N 1520 750 1600 750 {lab=ncasc}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1620 750 0 0 {name=MNCO W=65 L=2 body=vssa nf=13 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {lvt 65/2, L=2 keeps the fold nodes
equal against systematic offset} 1651 776 0 0 0.2 0.2 {}
N 1640 780 1640 820 {lab=foldo}
N 1640 820 1640 850 {lab=foldo}
C {lab_pin.sym} 1540 880 0 0 {name=l22 sig_type=std_logic lab=mg}
N 1540 880 1600 880 {lab=mg}
C {sky130_fd_pr/nfet3_01v8.sym} 1620 880 0 0 {name=MSO W=68 L=0.7 body=vssa nf=16 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {68/0.7 fold sink, 58 uA, regular Vt for its lower
mismatch, area held so the mg pole stays 3 x the crossover} 1651 906 0 0 0.2 0.2 {}
N 1640 910 1640 930 {lab=so}
N 1640 930 1640 950 {lab=so}
C {lab_wire.sym} 1640 930 0 0 {name=l23 sig_type=std_logic lab=so}
C {sky130_fd_pr/res_high_po_2p85.sym} 1640 980 2 0 {name=RSO L=24 model=res_high_po_2p85 spiceprefix=X mult=1}
T {2.85 x 24, about 0.17 V, as deep as
the fold node allows when slow and cold} 1711 1006 0 0 0.2 0.2 {}
N 1640 1010 1640 1120 {lab=vssa}
N 1660 980 1700 980 {lab=vssa}
N 1700 980 1700 1120 {lab=vssa}
C {lab_pin.sym} 2060 100 0 0 {name=l24 sig_type=std_logic lab=en}
N 2060 100 2120 100 {lab=en}
C {sky130_fd_pr/pfet3_01v8.sym} 2140 100 0 0 {name=MCGP W=1 L=0.5 body=vdda nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {clamp, L=0.5 for
leakage at 85 C} 2171 126 0 0 0.2 0.2 {}
N 2160 0 2160 70 {lab=vdda}
N 2160 130 2160 310 {lab=gp}
N 1900 310 2160 310 {lab=gp}
N 2160 310 2320 310 {lab=gp}
N 1900 670 2160 670 {lab=gn}
N 2160 670 2360 670 {lab=gn}
N 2160 670 2160 850 {lab=gn}
C {lab_pin.sym} 2060 880 0 0 {name=l25 sig_type=std_logic lab=enb}
N 2060 880 2120 880 {lab=enb}
C {sky130_fd_pr/nfet3_01v8.sym} 2140 880 0 0 {name=MCGN W=1 L=0.5 body=vssa nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {clamp, L=0.5 for
leakage at 85 C} 2171 906 0 0 0.2 0.2 {}
N 2160 910 2160 1120 {lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2320 340 0 0 {name=CCP model=cap_mim_m3_1 W=24.5 L=24.5 MF=1 spiceprefix=X}
T {MIM 24.5 x 24.5, 1.2 pF,
slew above 12 V/us} 2441 326 0 0 0.2 0.2 {}
N 2320 370 2320 390 {lab=zp}
N 2320 390 2320 410 {lab=zp}
C {lab_wire.sym} 2320 390 0 0 {name=l26 sig_type=std_logic lab=zp}
C {sky130_fd_pr/res_high_po_0p35.sym} 2320 440 0 0 {name=RZP L=4.6 model=res_high_po_0p35 spiceprefix=X mult=1}
T {nulling, 0.35 x 4.6, Rz Cc held} 2441 446 0 0 0.2 0.2 {}
C {lab_pin.sym} 2260 440 0 0 {name=l27 sig_type=std_logic lab=vssa}
N 2260 440 2300 440 {lab=vssa}
N 2320 470 2320 520 {lab=out}
N 2320 520 2480 520 {lab=out}
N 2480 520 2480 540 {lab=out}
C {sky130_fd_pr/res_high_po_0p35.sym} 2480 570 2 0 {name=RZN L=4.6 model=res_high_po_0p35 spiceprefix=X mult=1}
T {nulling, 0.35 x 4.6, Rz Cc held} 2491 596 0 0 0.2 0.2 {}
N 2500 570 2540 570 {lab=vssa}
C {lab_pin.sym} 2540 570 0 1 {name=l28 sig_type=std_logic lab=vssa}
N 2480 600 2480 620 {lab=zn}
N 2480 620 2480 640 {lab=zn}
C {lab_wire.sym} 2480 620 0 0 {name=l29 sig_type=std_logic lab=zn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2480 670 2 0 {name=CCN model=cap_mim_m3_1 W=24.5 L=24.5 MF=1 spiceprefix=X}
T {MIM 24.5 x 24.5, 1.2 pF,
slew above 12 V/us} 2491 716 0 0 0.2 0.2 {}
N 2480 700 2480 880 {lab=gn}
N 2360 670 2360 880 {lab=gn}
N 2360 880 2480 880 {lab=gn}
N 2480 880 2600 880 {lab=gn}
C {lab_pin.sym} 2540 100 0 0 {name=l30 sig_type=std_logic lab=enb}
N 2540 100 2600 100 {lab=enb}
C {sky130_fd_pr/pfet3_01v8.sym} 2620 100 0 0 {name=MHD W=100 L=0.35 body=vdda nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {header, 100/0.35} 2651 126 0 0 0.2 0.2 {}
N 2640 0 2640 70 {lab=vdda}
N 2640 130 2640 170 {lab=ps}
N 2640 170 2640 210 {lab=ps}
C {lab_wire.sym} 2640 170 0 0 {name=l31 sig_type=std_logic lab=ps}
N 2320 310 2560 310 {lab=gp}
N 2560 310 2560 240 {lab=gp}
N 2560 240 2600 240 {lab=gp}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 2620 240 0 0 {name=MOP W=128 L=1 body=vdda nf=32 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {lvt 128/1, 32 x MPS1, 100 uA} 2651 266 0 0 0.2 0.2 {}
N 2640 270 2640 520 {lab=out}
N 2480 520 2640 520 {lab=out}
N 2640 520 2640 850 {lab=out}
N 2640 520 2900 520 {lab=out}
N 2900 520 3000 520 {lab=out}
C {opin.sym} 3000 520 0 0 {name=p8 lab=out}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 2620 880 0 0 {name=MON W=120 L=2 body=vssa nf=24 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {lvt 120/2, 40 x MNS1} 2651 906 0 0 0.2 0.2 {}
N 2640 910 2640 1120 {lab=vssa}
N 2900 520 2900 850 {lab=out}
C {lab_pin.sym} 2800 880 0 0 {name=l32 sig_type=std_logic lab=enb}
N 2800 880 2860 880 {lab=enb}
C {sky130_fd_pr/nfet3_01v8.sym} 2880 880 0 0 {name=MCOUT W=2 L=0.5 body=vssa nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {clamp, L=0.5 for
leakage at 85 C} 2911 906 0 0 0.2 0.2 {}
N 2900 910 2900 1120 {lab=vssa}
T {Enable inverter} 40 1300 0 0 0.4 0.4 {}
T {Class-AB bias stacks} 640 1300 0 0 0.4 0.4 {}
C {lab_pin.sym} 0 1400 0 0 {name=l33 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 0 2160 0 0 {name=l34 sig_type=std_logic lab=vssa}
N 0 1400 300 1400 {lab=vdda}
N 300 1400 800 1400 {lab=vdda}
N 800 1400 1100 1400 {lab=vdda}
N 1100 1400 1480 1400 {lab=vdda}
N 1480 1400 1500 1400 {lab=vdda}
N 0 2160 300 2160 {lab=vssa}
N 300 2160 800 2160 {lab=vssa}
N 800 2160 1500 2160 {lab=vssa}
N 1500 2160 1740 2160 {lab=vssa}
C {ipin.sym} 100 1700 0 0 {name=p9 lab=en}
N 100 1700 200 1700 {lab=en}
N 200 1700 200 1560 {lab=en}
N 200 1560 260 1560 {lab=en}
N 200 1700 200 1840 {lab=en}
N 200 1840 260 1840 {lab=en}
C {sky130_fd_pr/pfet3_01v8.sym} 280 1560 0 0 {name=MENP W=1 L=0.15 body=vdda nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum size} 311 1586 0 0 0.2 0.2 {}
N 300 1400 300 1530 {lab=vdda}
N 300 1590 300 1700 {lab=enb}
N 300 1700 300 1810 {lab=enb}
N 300 1700 420 1700 {lab=enb}
C {lab_pin.sym} 420 1700 0 1 {name=l35 sig_type=std_logic lab=enb}
C {sky130_fd_pr/nfet3_01v8.sym} 280 1840 0 0 {name=MENN W=0.5 L=0.15 body=vssa nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum size} 311 1866 0 0 0.2 0.2 {}
N 300 1870 300 2160 {lab=vssa}
C {lab_pin.sym} 700 1500 0 0 {name=l36 sig_type=std_logic lab=enb}
N 700 1500 760 1500 {lab=enb}
C {sky130_fd_pr/pfet3_01v8.sym} 780 1500 0 0 {name=MPSH W=2.5 L=0.35 body=vdda nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {1/40 of MHD, same drop} 811 1526 0 0 0.2 0.2 {}
N 800 1400 800 1470 {lab=vdda}
N 800 1530 800 1570 {lab=pss}
N 800 1570 800 1610 {lab=pss}
C {lab_wire.sym} 800 1570 0 0 {name=l37 sig_type=std_logic lab=pss}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 780 1640 0 0 {name=MPS1 W=4 L=1 body=vdda nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {twin of an MOP finger} 811 1666 0 0 0.2 0.2 {}
N 800 1670 800 1710 {lab=pmid}
N 800 1710 800 1750 {lab=pmid}
N 800 1710 760 1710 {lab=pmid}
N 760 1710 720 1710 {lab=pmid}
N 720 1710 720 1640 {lab=pmid}
N 720 1640 760 1640 {lab=pmid}
C {lab_wire.sym} 760 1710 0 0 {name=l38 sig_type=std_logic lab=pmid}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 780 1780 0 0 {name=MPS2 W=16 L=1 body=pmid nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {twin of MFP} 811 1806 0 0 0.2 0.2 {}
N 800 1810 800 1850 {lab=pgate}
N 800 1850 800 1990 {lab=pgate}
N 800 1850 720 1850 {lab=pgate}
N 720 1850 720 1780 {lab=pgate}
N 720 1780 760 1780 {lab=pgate}
N 800 1850 1100 1850 {lab=pgate}
N 1100 1850 1180 1850 {lab=pgate}
C {lab_pin.sym} 1180 1850 0 1 {name=l39 sig_type=std_logic lab=pgate}
C {ipin.sym} 680 2020 0 0 {name=p10 lab=nbias}
N 680 2020 760 2020 {lab=nbias}
C {sky130_fd_pr/nfet3_01v8.sym} 780 2020 0 0 {name=MPSK W=1.94 L=1 body=vssa nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {0.97 of a bare nbias unit, trims the output current} 811 2046 0 0 0.2 0.2 {}
N 800 2050 800 2160 {lab=vssa}
C {lab_pin.sym} 1000 1500 0 0 {name=l40 sig_type=std_logic lab=en}
N 1000 1500 1060 1500 {lab=en}
C {sky130_fd_pr/pfet3_01v8.sym} 1080 1500 0 0 {name=MCPG W=1 L=0.5 body=vdda nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {clamp, L=0.5 for
leakage at 85 C} 1111 1526 0 0 0.2 0.2 {}
N 1100 1400 1100 1470 {lab=vdda}
N 1100 1530 1100 1850 {lab=pgate}
C {lab_pin.sym} 1400 1500 0 0 {name=l41 sig_type=std_logic lab=pbias}
N 1400 1500 1460 1500 {lab=pbias}
C {sky130_fd_pr/pfet3_01v8.sym} 1480 1500 0 0 {name=MNSS W=3.88 L=1 body=vdda nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {0.97 of a pbias unit, degenerated as the tops} 1511 1526 0 0 0.2 0.2 {}
N 1500 1400 1500 1405 {lab=vdda}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 1435 0 0 {name=RNS L=17 model=res_high_po_0p35 spiceprefix=X mult=1}
T {0.35 x 17, the same 42 mV at 2.5 uA} 1511 1421 0 0 0.2 0.2 {}
N 1480 1435 1480 1400 {lab=vdda}
N 1500 1465 1500 1470 {lab=sns}
N 1500 1530 1500 1570 {lab=nsc}
N 1500 1570 1500 1610 {lab=nsc}
C {lab_wire.sym} 1500 1570 0 0 {name=l42 sig_type=std_logic lab=nsc}
C {lab_pin.sym} 1400 1640 0 0 {name=l43 sig_type=std_logic lab=pcasc}
N 1400 1640 1460 1640 {lab=pcasc}
C {sky130_fd_pr/pfet3_01v8.sym} 1480 1640 0 0 {name=MNSC W=12 L=0.5 body=vdda nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {pcasc unit, wide so MNSS keeps its Vds} 1511 1666 0 0 0.2 0.2 {}
N 1500 1670 1500 1700 {lab=ngate}
N 1500 1700 1500 1720 {lab=ngate}
N 1500 1720 1500 1750 {lab=ngate}
N 1500 1720 1420 1720 {lab=ngate}
N 1420 1720 1420 1780 {lab=ngate}
N 1420 1780 1460 1780 {lab=ngate}
N 1500 1700 1740 1700 {lab=ngate}
N 1740 1700 1820 1700 {lab=ngate}
C {lab_pin.sym} 1820 1700 0 1 {name=l44 sig_type=std_logic lab=ngate}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1480 1780 0 0 {name=MNS2 W=5 L=0.5 body=vssa nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {twin of MFN} 1511 1806 0 0 0.2 0.2 {}
N 1500 1810 1500 1850 {lab=nmid}
N 1500 1850 1500 1890 {lab=nmid}
N 1500 1850 1460 1850 {lab=nmid}
N 1460 1850 1420 1850 {lab=nmid}
N 1420 1850 1420 1920 {lab=nmid}
N 1420 1920 1460 1920 {lab=nmid}
C {lab_wire.sym} 1460 1850 0 0 {name=l45 sig_type=std_logic lab=nmid}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1480 1920 0 0 {name=MNS1 W=3 L=2 body=vssa nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {twin of an MON finger} 1511 1946 0 0 0.2 0.2 {}
N 1500 1950 1500 2160 {lab=vssa}
N 1740 1700 1740 1990 {lab=ngate}
C {lab_pin.sym} 1640 2020 0 0 {name=l46 sig_type=std_logic lab=enb}
N 1640 2020 1700 2020 {lab=enb}
C {sky130_fd_pr/nfet3_01v8.sym} 1720 2020 0 0 {name=MCNG W=1 L=0.5 body=vssa nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {clamp, L=0.5 for
leakage at 85 C} 1751 2046 0 0 0.2 0.2 {}
N 1740 2050 1740 2160 {lab=vssa}
T {Chop drivers} 2000 1300 0 0 0.4 0.4 {}
T {keep is high with chop at 0,
swap is high with chop at 1} 2000 2200 0 0 0.25 0.25 {}
N 1500 1400 2200 1400 {lab=vdda}
N 2200 1400 2400 1400 {lab=vdda}
N 1740 2160 2200 2160 {lab=vssa}
N 2200 2160 2400 2160 {lab=vssa}
C {ipin.sym} 2000 1700 0 0 {name=p11 lab=chop}
N 2000 1700 2100 1700 {lab=chop}
N 2100 1700 2100 1560 {lab=chop}
N 2100 1560 2160 1560 {lab=chop}
N 2100 1700 2100 1840 {lab=chop}
N 2100 1840 2160 1840 {lab=chop}
C {sky130_fd_pr/pfet3_01v8.sym} 2180 1560 0 0 {name=MKP W=1 L=0.5 body=vdda nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {L=0.5 for leakage at 85 C} 2211 1586 0 0 0.2 0.2 {}
N 2200 1400 2200 1530 {lab=vdda}
N 2200 1590 2200 1700 {lab=keep}
N 2200 1700 2200 1810 {lab=keep}
N 2200 1700 2300 1700 {lab=keep}
C {lab_wire.sym} 2250 1700 0 0 {name=l55 sig_type=std_logic lab=keep}
C {sky130_fd_pr/nfet3_01v8.sym} 2180 1840 0 0 {name=MKN W=0.5 L=0.5 body=vssa nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {L=0.5 for leakage at 85 C} 2211 1866 0 0 0.2 0.2 {}
N 2200 1870 2200 2160 {lab=vssa}
N 2300 1700 2300 1560 {lab=keep}
N 2300 1560 2360 1560 {lab=keep}
N 2300 1700 2300 1840 {lab=keep}
N 2300 1840 2360 1840 {lab=keep}
C {sky130_fd_pr/pfet3_01v8.sym} 2380 1560 0 0 {name=MSP W=1 L=0.5 body=vdda nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {L=0.5 for leakage at 85 C} 2411 1586 0 0 0.2 0.2 {}
N 2400 1400 2400 1530 {lab=vdda}
N 2400 1590 2400 1700 {lab=swap}
N 2400 1700 2400 1810 {lab=swap}
N 2400 1700 2520 1700 {lab=swap}
C {lab_pin.sym} 2520 1700 0 1 {name=l56 sig_type=std_logic lab=swap}
C {sky130_fd_pr/nfet3_01v8.sym} 2380 1840 0 0 {name=MSN W=0.5 L=0.5 body=vssa nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {L=0.5 for leakage at 85 C} 2411 1866 0 0 0.2 0.2 {}
N 2400 1870 2400 2160 {lab=vssa}
T {Chopper swaps} 2700 1300 0 0 0.4 0.4 {}
T {Input swap} 2700 1380 0 0 0.3 0.3 {}
C {ipin.sym} 2760 1490 0 0 {name=p6 lab=inp}
N 2760 1490 3020 1490 {lab=inp}
C {ipin.sym} 2760 1450 0 0 {name=p5 lab=fb}
N 2760 1450 3420 1450 {lab=fb}
N 2820 1530 2820 1490 {lab=inp}
N 3020 1530 3020 1490 {lab=inp}
N 3220 1530 3220 1450 {lab=fb}
N 3420 1530 3420 1450 {lab=fb}
C {lab_pin.sym} 2740 1560 0 0 {name=l57 sig_type=std_logic lab=keep}
N 2740 1560 2780 1560 {lab=keep}
C {sky130_fd_pr/nfet3_01v8.sym} 2800 1560 0 0 {name=MWI1 W=40 L=0.15 body=vssa nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {40/0.15, under 300 Ohm
at 0.7 V in, slow_cold} 2831 1586 0 0 0.2 0.2 {}
C {lab_pin.sym} 2940 1560 0 0 {name=l58 sig_type=std_logic lab=swap}
N 2940 1560 2980 1560 {lab=swap}
C {sky130_fd_pr/nfet3_01v8.sym} 3000 1560 0 0 {name=MWI2 W=40 L=0.15 body=vssa nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {twin of MWI1} 3031 1586 0 0 0.2 0.2 {}
C {lab_pin.sym} 3140 1560 0 0 {name=l59 sig_type=std_logic lab=swap}
N 3140 1560 3180 1560 {lab=swap}
C {sky130_fd_pr/nfet3_01v8.sym} 3200 1560 0 0 {name=MWI3 W=40 L=0.15 body=vssa nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {twin of MWI1} 3231 1586 0 0 0.2 0.2 {}
C {lab_pin.sym} 3340 1560 0 0 {name=l60 sig_type=std_logic lab=keep}
N 3340 1560 3380 1560 {lab=keep}
C {sky130_fd_pr/nfet3_01v8.sym} 3400 1560 0 0 {name=MWI4 W=40 L=0.15 body=vssa nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {twin of MWI1} 3431 1586 0 0 0.2 0.2 {}
N 2820 1590 2820 1630 {lab=gatea}
N 3220 1590 3220 1630 {lab=gatea}
N 2820 1630 3480 1630 {lab=gatea}
C {lab_pin.sym} 3480 1630 0 1 {name=l61 sig_type=std_logic lab=gatea}
N 3020 1590 3020 1670 {lab=gateb}
N 3420 1590 3420 1670 {lab=gateb}
N 3020 1670 3480 1670 {lab=gateb}
C {lab_pin.sym} 3480 1670 0 1 {name=l62 sig_type=std_logic lab=gateb}
T {PMOS stack swap} 3700 1380 0 0 0.3 0.3 {}
C {lab_pin.sym} 3760 1490 0 0 {name=l63 sig_type=std_logic lab=cpo}
N 3760 1490 4020 1490 {lab=cpo}
C {lab_pin.sym} 3760 1450 0 0 {name=l64 sig_type=std_logic lab=cpm}
N 3760 1450 4420 1450 {lab=cpm}
N 3820 1530 3820 1490 {lab=cpo}
N 4020 1530 4020 1490 {lab=cpo}
N 4220 1530 4220 1450 {lab=cpm}
N 4420 1530 4420 1450 {lab=cpm}
C {lab_pin.sym} 3740 1560 0 0 {name=l65 sig_type=std_logic lab=swap}
N 3740 1560 3780 1560 {lab=swap}
C {sky130_fd_pr/pfet3_01v8.sym} 3800 1560 0 0 {name=MWP1 W=36 L=0.35 body=vdda nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {36/0.35, L=0.35 so that an off
switch cannot lift fa at 85 C} 3831 1586 0 0 0.2 0.2 {}
C {lab_pin.sym} 3940 1560 0 0 {name=l66 sig_type=std_logic lab=keep}
N 3940 1560 3980 1560 {lab=keep}
C {sky130_fd_pr/pfet3_01v8.sym} 4000 1560 0 0 {name=MWP2 W=36 L=0.35 body=vdda nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {twin of MWP1} 4031 1586 0 0 0.2 0.2 {}
C {lab_pin.sym} 4140 1560 0 0 {name=l67 sig_type=std_logic lab=keep}
N 4140 1560 4180 1560 {lab=keep}
C {sky130_fd_pr/pfet3_01v8.sym} 4200 1560 0 0 {name=MWP3 W=36 L=0.35 body=vdda nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {twin of MWP1} 4231 1586 0 0 0.2 0.2 {}
C {lab_pin.sym} 4340 1560 0 0 {name=l68 sig_type=std_logic lab=swap}
N 4340 1560 4380 1560 {lab=swap}
C {sky130_fd_pr/pfet3_01v8.sym} 4400 1560 0 0 {name=MWP4 W=36 L=0.35 body=vdda nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {twin of MWP1} 4431 1586 0 0 0.2 0.2 {}
N 3820 1590 3820 1630 {lab=gp}
N 4220 1590 4220 1630 {lab=gp}
N 3820 1630 4480 1630 {lab=gp}
C {lab_pin.sym} 4480 1630 0 1 {name=l69 sig_type=std_logic lab=gp}
N 4020 1590 4020 1670 {lab=fa}
N 4420 1590 4420 1670 {lab=fa}
N 4020 1670 4480 1670 {lab=fa}
C {lab_pin.sym} 4480 1670 0 1 {name=l70 sig_type=std_logic lab=fa}
T {NMOS stack swap} 2700 1780 0 0 0.3 0.3 {}
C {lab_pin.sym} 2760 1890 0 0 {name=l71 sig_type=std_logic lab=cno}
N 2760 1890 3020 1890 {lab=cno}
C {lab_pin.sym} 2760 1850 0 0 {name=l72 sig_type=std_logic lab=cnm}
N 2760 1850 3420 1850 {lab=cnm}
N 2820 1930 2820 1890 {lab=cno}
N 3020 1930 3020 1890 {lab=cno}
N 3220 1930 3220 1850 {lab=cnm}
N 3420 1930 3420 1850 {lab=cnm}
C {lab_pin.sym} 2740 1960 0 0 {name=l73 sig_type=std_logic lab=keep}
N 2740 1960 2780 1960 {lab=keep}
C {sky130_fd_pr/nfet3_01v8.sym} 2800 1960 0 0 {name=MWN1 W=8 L=0.15 body=vssa nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {8/0.15, 5 mV at 41 uA} 2831 1986 0 0 0.2 0.2 {}
C {lab_pin.sym} 2940 1960 0 0 {name=l74 sig_type=std_logic lab=swap}
N 2940 1960 2980 1960 {lab=swap}
C {sky130_fd_pr/nfet3_01v8.sym} 3000 1960 0 0 {name=MWN2 W=8 L=0.15 body=vssa nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {twin of MWN1} 3031 1986 0 0 0.2 0.2 {}
C {lab_pin.sym} 3140 1960 0 0 {name=l75 sig_type=std_logic lab=swap}
N 3140 1960 3180 1960 {lab=swap}
C {sky130_fd_pr/nfet3_01v8.sym} 3200 1960 0 0 {name=MWN3 W=8 L=0.15 body=vssa nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {twin of MWN1} 3231 1986 0 0 0.2 0.2 {}
C {lab_pin.sym} 3340 1960 0 0 {name=l76 sig_type=std_logic lab=keep}
N 3340 1960 3380 1960 {lab=keep}
C {sky130_fd_pr/nfet3_01v8.sym} 3400 1960 0 0 {name=MWN4 W=8 L=0.15 body=vssa nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {twin of MWN1} 3431 1986 0 0 0.2 0.2 {}
N 2820 1990 2820 2030 {lab=gn}
N 3220 1990 3220 2030 {lab=gn}
N 2820 2030 3480 2030 {lab=gn}
C {lab_pin.sym} 3480 2030 0 1 {name=l77 sig_type=std_logic lab=gn}
N 3020 1990 3020 2070 {lab=mx}
N 3420 1990 3420 2070 {lab=mx}
N 3020 2070 3480 2070 {lab=mx}
C {lab_pin.sym} 3480 2070 0 1 {name=l78 sig_type=std_logic lab=mx}
