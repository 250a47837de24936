kulamp harmonics of a 1 Vpp output at gain 4
.include $ROOT/spice/kulamp.spice
.include $ROOT/benches/reference.spice

* Record of 13 periods in 4096 steps of 10 ns (317.4 kHz), after 3 us of settling
.param cycles = 13
.param samples = 4096 sample_step = 10n settle = 3u
.param frequency = {cycles / (samples * sample_step)}
.param record = {samples * sample_step}

* Supplies and reference
vdda vdda 0 {vdd}
vssa vssa 0 0
vsupply_ref supply_ref 0 {vdd}
xreference supply_ref iref_source bench_reference
viref iref_source iref 0

* Input 0.175 V +/- 0.125 V, gain 4, so out swings 0.2 to 1.2 V
vinp inp_source 0 sin(0.175 0.125 {frequency})
rinp inp_source inp 1k
vgain1 gain1_source 0 {vdd}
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

* Tighten reltol so that the record resolves harmonics near -90 dBc
.options reltol=1e-6

.control
set num_threads=1
save v(out)
tran $&sample_step $&stop $&settle $&sample_step

* Resample onto the record's own steps for the post script, in 10 digits so that it can check their spacing
linearize v(out)
set wr_singlescale
set wr_vecnames
set numdgt=10
wrdata hd3.txt v(out)
echo "record_start_s = $&settle" > hd3.params
echo "record_s = $&record" >> hd3.params
echo "cycles = $&cycles" >> hd3.params
.endc

.csparam sample_step={sample_step}
.csparam settle={settle}
.csparam stop={settle + record}
.csparam record={record}
.csparam cycles={cycles}
.end
