kulamp input offset as a gain-1 buffer
.include $ROOT/spice/kulamp.spice
.include $ROOT/benches/reference.spice

* Supplies and reference
vdda vdda 0 {vdd}
vssa vssa 0 0
vsupply_ref supply_ref 0 {vdd}
xreference supply_ref iref_source bench_reference
viref iref_source iref 0

* Buffer at 0.45 V
vinp inp_source 0 0.45
rinp inp_source inp 1k
vgain1 gain1_source 0 0
rgain1 gain1_source gain1 1k
vgain0 gain0_source 0 0
rgain0 gain0_source gain0 1k

* Chop at 0 first, then at 1 in the same sample
vchop chop_source 0 0
rchop chop_source chop 1k
ven en_source 0 {vdd}
ren en_source en 500

* Amplifier and ADC sampling capacitor
xdut vdda vssa inp out en gain1 gain0 chop iref kulamp
cload out 0 5p

.control
set num_threads=1
op
let offset_v = v(out) - v(inp)
echo "offset_v = $&offset_v" > offset.params

* Solve the other chop phase of the same sample
alter vchop dc = $&vdd
op
let offset_chop1_v = v(out) - v(inp)
echo "offset_chop1_v = $&offset_chop1_v" >> offset.params
.endc

.csparam vdd={vdd}

.end
