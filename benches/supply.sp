kulamp supply current enabled and in power-down
.include $ROOT/spice/kulamp.spice
.include $ROOT/benches/reference.spice

* Supplies and reference
vdda vdda 0 {vdd}
vssa vssa 0 0
vsupply_ref supply_ref 0 {vdd}
xreference supply_ref iref_source bench_reference
viref iref_source iref 0

* Wake-up conditions, gain 4 at 0.15 V
vinp inp_source 0 0.15
rinp inp_source inp 1k
vgain1 gain1_source 0 {vdd}
rgain1 gain1_source gain1 1k
vgain0 gain0_source 0 0
rgain0 gain0_source gain0 1k

* Chop phase, 0 unless the row sets it
.param chop = 0
vchop chop_source 0 {chop * vdd}
rchop chop_source chop 1k

* Enabled for 4 us, then powered down
ven en_source 0 pwl(0 {vdd} 4u {vdd} 4.001u 0)
ren en_source en 500

* Amplifier and ADC sampling capacitor
xdut vdda vssa inp out en gain1 gain0 chop iref kulamp
cload out 0 2p

* Use Gear integration, because trapezoidal steps ring by microamps on the
* supply currents once every node has come to rest in power-down
.options method=gear

.control
set num_threads=1
tran 1n 10u 0 10n

* Save pin currents for the post script
set wr_singlescale
set wr_vecnames
wrdata supply.txt i(vdda) i(viref)
echo "on_from_s = 3e-6" > supply.params
echo "on_to_s = 4e-6" >> supply.params
echo "off_from_s = 9e-6" >> supply.params
echo "off_to_s = 10e-6" >> supply.params
.endc

.end
