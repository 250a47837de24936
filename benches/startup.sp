kulamp start-up on a supply ramp with enable high
.include $ROOT/spice/kulamp.spice
.include $ROOT/benches/reference.spice

* Supplies ramp in 10 us, the reference's with them
vdda vdda 0 pwl(0 0 10u {vdd})
vssa vssa 0 0
vsupply_ref supply_ref 0 pwl(0 0 10u {vdd})
xreference supply_ref iref_source bench_reference
viref iref_source iref 0

* Enable and gain pins follow the supply, gain 4 at 0.15 V
vinp inp_source 0 0.15
rinp inp_source inp 1k
rgain1 vdda gain1 1k
vgain0 gain0_source 0 0
rgain0 gain0_source gain0 1k

* Chop phase, 0 unless the row sets it
.param chop = 0
vchop chop_source 0 {chop * vdd}
rchop chop_source chop 1k
ren vdda en 500

* Amplifier and ADC sampling capacitor
xdut vdda vssa inp out en gain1 gain0 chop iref kulamp
cload out 0 2p

.control
set num_threads=1
tran 1n 15.2u 0 5n

* Save waveforms for the post script
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(out)
echo "target_v = 0.6" > startup.params
echo "judge_at_s = 15e-6" >> startup.params
.endc

.end
