v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -100 -60 100 {}
L 4 -60 -100 80 0 {}
L 4 -60 100 80 0 {}
B 5 17.5 -142.5 22.5 -137.5 {name=vdda dir=inout}
L 4 20 -140 20 -90 {}
T {vdda} 25 -135 0 0 0.15 0.15 {}
B 5 17.5 137.5 22.5 142.5 {name=vssa dir=inout}
L 4 20 140 20 90 {}
T {vssa} 25 120 0 0 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=en dir=in}
L 4 -100 80 -60 80 {}
T {en} -55 74 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=chop dir=in}
L 4 -100 20 -60 20 {}
T {chop} -55 14 0 0 0.15 0.15 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=inp dir=in}
L 4 -100 -40 -60 -40 {}
T {inp} -55 -46 0 0 0.15 0.15 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=fb dir=in}
L 4 -100 0 -60 0 {}
T {fb} -55 -6 0 0 0.15 0.15 {}
B 5 117.5 -2.5 122.5 2.5 {name=out dir=out}
L 4 80 0 120 0 {}
T {out} 90 -16 0 0 0.15 0.15 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=pbias dir=in}
L 4 -100 -80 -60 -80 {}
T {pbias} -55 -86 0 0 0.15 0.15 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=pcasc dir=in}
L 4 -100 -60 -60 -60 {}
T {pcasc} -55 -66 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=nbias dir=in}
L 4 -100 40 -60 40 {}
T {nbias} -55 34 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=ncasc dir=in}
L 4 -100 60 -60 60 {}
T {ncasc} -55 54 0 0 0.15 0.15 {}
T {@symname} -40 -10 0 0 0.2 0.2 {}
T {@name} 20 -120 0 0 0.2 0.2 {}
