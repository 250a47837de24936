v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -60 -110 -60 {}
L 4 -130 -20 -110 -20 {}
L 4 -130 20 -110 20 {}
L 4 -130 60 -110 60 {}
L 4 110 -60 130 -60 {}
L 4 110 -20 130 -20 {}
L 4 110 20 130 20 {}
L 4 110 60 130 60 {}
B 4 -110 -90 110 90 {}
B 5 -132.5 -62.5 -127.5 -57.5 {name=vdda dir=inout}
B 5 -132.5 -22.5 -127.5 -17.5 {name=vssa dir=inout}
B 5 -132.5 17.5 -127.5 22.5 {name=en dir=in}
B 5 -132.5 57.5 -127.5 62.5 {name=iref dir=in}
B 5 127.5 -62.5 132.5 -57.5 {name=pbias dir=out}
B 5 127.5 -22.5 132.5 -17.5 {name=pcasc dir=out}
B 5 127.5 17.5 132.5 22.5 {name=nbias dir=out}
B 5 127.5 57.5 132.5 62.5 {name=ncasc dir=out}
T {vdda} -105 -67 0 0 0.2 0.2 {}
T {vssa} -105 -27 0 0 0.2 0.2 {}
T {en} -105 13 0 0 0.2 0.2 {}
T {iref} -105 53 0 0 0.2 0.2 {}
T {pbias} 105 -67 0 1 0.2 0.2 {}
T {pcasc} 105 -27 0 1 0.2 0.2 {}
T {nbias} 105 13 0 1 0.2 0.2 {}
T {ncasc} 105 53 0 1 0.2 0.2 {}
T {@symname} -45 -115 0 0 0.25 0.25 {}
T {@name} -20 95 0 0 0.2 0.2 {}
