v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -80 100 -80 {}
L 4 -100 80 100 80 {}
L 4 -100 -80 -100 80 {}
L 4 100 -80 100 80 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdda dir=inout}
L 4 0 -100 0 -80 {}
T {vdda} 5 -75 0 0 0.2 0.2 {}
B 5 -2.5 97.5 2.5 102.5 {name=vssa dir=inout}
L 4 0 100 0 80 {}
T {vssa} 5 55 0 0 0.2 0.2 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=out dir=inout}
L 4 -120 -40 -100 -40 {}
T {out} -95 -47 0 0 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=fb dir=out}
L 4 120 0 100 0 {}
T {fb} 95 -7 0 1 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=gain1 dir=in}
L 4 -120 20 -100 20 {}
T {gain1} -95 13 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=gain0 dir=in}
L 4 -120 40 -100 40 {}
T {gain0} -95 33 0 0 0.2 0.2 {}
T {@symname} -60 -60 0 0 0.2 0.2 {}
T {@name} 105 -100 0 0 0.2 0.2 {}
