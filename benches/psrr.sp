kulamp supply rejection of vdda at gain 1
.include $ROOT/spice/kulamp.spice
.include $ROOT/benches/reference.spice

* Supplies, with the reference on its own supply so that vdda alone carries the AC
vdda vdda 0 dc {vdd} ac 0
vssa vssa 0 0
vsupply_ref supply_ref 0 {vdd}
xreference supply_ref iref_source bench_reference
viref iref_source iref 0

* Buffer at 0.45 V
vinp inp_source 0 dc 0.45 ac 1
rinp inp_source inp 1k
vgain1 gain1_source 0 0
rgain1 gain1_source gain1 1k
vgain0 gain0_source 0 0
rgain0 gain0_source gain0 1k

* Chop phase, 0 unless the row sets it
.param chop = 0
vchop chop_source 0 {chop * vdd}
rchop chop_source chop 1k
ven en_source 0 {vdd}
ren en_source en 500

* Amplifier and ADC sampling capacitor
xdut vdda vssa inp out en gain1 gain0 chop iref kulamp
cload out 0 2p

.control
set num_threads=1

* Drive the input first, then vdda alone
ac dec 20 10 10Meg
alter @vinp[acmag] = 0
alter @vdda[acmag] = 1
ac dec 20 10 10Meg

* Save both gains to out for the post script
let signal_gain = mag(ac1.v(out))
let supply_gain = mag(ac2.v(out))
set wr_singlescale
set wr_vecnames
set numdgt=10
wrdata psrr.txt signal_gain supply_gain
.endc

.end
