kulamp closed-loop gain at gain 8
.include $ROOT/spice/kulamp.spice
.include $ROOT/benches/reference.spice

* Supplies and reference
vdda vdda 0 {vdd}
vssa vssa 0 0
vsupply_ref supply_ref 0 {vdd}
xreference supply_ref iref_source bench_reference
viref iref_source iref 0

* Gain 8 at the bottom of the input range
vinp inp_source 0 0.15
rinp inp_source inp 1k
vgain1 gain1_source 0 {vdd}
rgain1 gain1_source gain1 1k
vgain0 gain0_source 0 {vdd}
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
op

* Save out and fb of this sample, whose ratio is free of the offset
* Print them with 12 digits, because echo keeps only six.
set numdgt=12
let out_v = v(out)
let fb_v = v(xdut.fb)
echo "gain = 8" > gain.params
print out_v >> gain.params
print fb_v >> gain.params
.endc

.end
