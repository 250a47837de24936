* kulamp wake-up stimulus

.include reference.spice

* Supplies and reference
vdda vdda 0 {vdd}
vssa vssa 0 0
vsupply_ref supply_ref 0 {vdd}
xreference supply_ref iref_source bench_reference
viref iref_source iref 0

* Input, gain 4
vinp inp_source 0 0.15
rinp inp_source inp 1k
vgain1 gain1_source 0 {vdd}
rgain1 gain1_source gain1 1k
vgain0 gain0_source 0 0
rgain0 gain0_source gain0 1k

* Chop phase, 0 unless the row sets it. A row's chop_setup_ns moves chop from the
* other phase to this one that long before en rises, and 0 holds it throughout.
.param chop = 0
.param chop_setup_ns = 0
.param chop_first = {chop_setup_ns > 0 ? 1 - chop : chop}
.param chop_step_at = {1u - chop_setup_ns * 1n}
vchop chop_source 0 pwl(0 {chop_first * vdd} {chop_step_at - 1n} {chop_first * vdd} {chop_step_at} {chop * vdd})
rchop chop_source chop 1k

* Enable rises after 1 us of power-down
ven en_source 0 pwl(0 0 1u 0 1.001u {vdd})
ren en_source en 500

* Amplifier and ADC sampling capacitor
xdut vdda vssa inp out en gain1 gain0 chop iref kulamp
cload out 0 2p

.control
set num_threads=1
tran 0.2n 4u 0 0.5n

* Save waveforms for the post script
set wr_singlescale
set wr_vecnames
wrdata wake.txt v(out) v(en)
echo "target_v = 0.6" > wake.params
echo "tolerance = 0.001" >> wake.params
echo "supply_v = $&vdd" >> wake.params
.endc

.csparam vdd={vdd}
