kulamp common-mode rejection from the offset at two inputs, gain 1
.include $ROOT/spice/kulamp.spice
.include $ROOT/benches/reference.spice

* Supplies and reference
vdda vdda 0 {vdd}
vssa vssa 0 0
vsupply_ref supply_ref 0 {vdd}
xreference supply_ref iref_source bench_reference
viref iref_source iref 0

* Buffer at 0.15 V first, then at 0.7 V in the same sample
.param input_low = 0.15 input_high = 0.7
vinp inp_source 0 {input_low}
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
op
let offset_v = v(out) - v(inp)
let input_v = v(inp)
echo "input_low_v = $&input_v" > cmrr.params
echo "offset_low_v = $&offset_v" >> cmrr.params

* Solve the high input of the same sample
alter vinp dc = $&input_high
op
let offset_v = v(out) - v(inp)
let input_v = v(inp)
echo "input_high_v = $&input_v" >> cmrr.params
echo "offset_high_v = $&offset_v" >> cmrr.params
.endc

.csparam input_high={input_high}

.end
