kulamp core loop gain as a unity-gain buffer
.include $ROOT/build/xschem/kulamp_bias.spice
.include $ROOT/benches/reference.spice

* Supplies and reference
vdda vdda 0 {vdd}
vssa vssa 0 0
vsupply_ref supply_ref 0 {vdd}
xreference supply_ref iref_source bench_reference
viref iref_source iref 0

* Input at 0.45 V and enable
vinp inp_source 0 0.45
rinp inp_source inp 1k
ven en_source 0 {vdd}
ren en_source en 500

* Chop phase, 0 unless the row sets it
.param chop = 0
vchop chop_source 0 {chop * vdd}
rchop chop_source chop 1k

* Bias block's gate lines into the core, out tied back to fb through the probe
xbias vdda vssa en iref pbias pcasc nbias ncasc kulamp_bias
xdut vdda vssa en chop inp fb out pbias pcasc nbias ncasc kulamp_ota
cload out 0 5p

* Inject a voltage in series, then a current into the output's side,
* because the output drives the pair's gate capacitance at fb
vprobe fb out dc 0 ac 1
iprobe 0 out dc 0 ac 0

.control
set num_threads=1
ac dec 40 10 1G
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 10 1G

* Save both ratios, the output's side against the amplifier's side
let voltage_ratio = -ac1.v(out) / ac1.v(fb)
let current_ratio = -(1 + ac2.vprobe#branch) / ac2.vprobe#branch
let voltage_re = real(voltage_ratio)
let voltage_im = imag(voltage_ratio)
let current_re = real(current_ratio)
let current_im = imag(current_ratio)
set wr_singlescale
set wr_vecnames
wrdata loop.txt voltage_re voltage_im current_re current_im
.endc

.end
