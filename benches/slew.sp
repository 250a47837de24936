kulamp slew rate at gain 1
.include $ROOT/spice/kulamp.spice
.include $ROOT/benches/reference.spice

* Supplies and reference
vdda vdda 0 {vdd}
vssa vssa 0 0
vsupply_ref supply_ref 0 {vdd}
xreference supply_ref iref_source bench_reference
viref iref_source iref 0

* Input steps 0.2 to 0.7 V and back, gain 1
vinp inp_source 0 pwl(0 0.2 2u 0.2 2.002u 0.7 4u 0.7 4.002u 0.2)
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
cload out 0 5p

.control
set num_threads=1
tran 0.2n 6u 0 0.5n

* Save waveforms for the post script
set wr_singlescale
set wr_vecnames
wrdata slew.txt v(out)
echo "low_v = 0.2" > slew.params
echo "high_v = 0.7" >> slew.params
echo "rise_at_s = 2e-6" >> slew.params
echo "fall_at_s = 4e-6" >> slew.params
.endc

.end
