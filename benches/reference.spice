* Bench reference current source

* A PMOS mirror from its own supply, so the macro's pin sees a real output
* impedance and the source rests at its compliance limit in power-down
.subckt bench_reference supply iref
iset diode 0 10u
xdiode diode diode supply supply sky130_fd_pr__pfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 mult=1 m=1
xout iref diode supply supply sky130_fd_pr__pfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 mult=1 m=1
cpin iref 0 1p
.ends bench_reference
