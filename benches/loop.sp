kulamp loop gain at the row's gain
.include $ROOT/benches/reference.spice

* Gain pins from the row's gain, gain 1 unless the row sets it, and the input from the row or else from the gain
.param gain = 1
.param inp = 0
.param gain1_v = {gain >= 4 ? vdd : 0}
.param gain0_v = {(gain == 2 || gain == 8) ? vdd : 0}
.param inp_v = {inp > 0 ? inp : max(0.15, 0.45 / gain)}

* Supplies and reference
vdda vdda 0 {vdd}
vssa vssa 0 0
vsupply_ref supply_ref 0 {vdd}
xreference supply_ref iref_source bench_reference
viref iref_source iref 0

* Static pins and input, output at 0.45 V up to gain 4 and 1.2 V at gain 8
vinp inp_source 0 {inp_v}
rinp inp_source inp 1k
vgain1 gain1_source 0 {gain1_v}
rgain1 gain1_source gain1 1k
vgain0 gain0_source 0 {gain0_v}
rgain0 gain0_source gain0 1k

* Chop phase, 0 unless the row sets it
.param chop = 0
vchop chop_source 0 {chop * vdd}
rchop chop_source chop 1k
ven en_source 0 {vdd}
ren en_source en 500

* Blocks as in the top level, with a probe between the string and the amplifier at fb
xbias vdda vssa en iref pbias pcasc nbias ncasc kulamp_bias
xota vdda vssa en chop inp fb_amp out pbias pcasc nbias ncasc kulamp_ota
xfbnet vdda vssa out fb_string gain1 gain0 kulamp_fbnet
cload out 0 5p

* Inject a voltage in series, then a current into the string's side.
* Both runs are needed, because the string's 30 kOhm at a tap drives the
* pair's gate capacitance, and a one-sided break would drop that pole.
vprobe fb_amp fb_string dc 0 ac 1
iprobe 0 fb_string dc 0 ac 0

* A second amplifier at the same operating point, its loop opened for AC by a very
* large inductor, for the admittance of the mirror node mg alone
xreference_open supply_ref iref_open_source bench_reference
viref_open iref_open_source iref_open 0
rinp_open inp_source inp_open 1k
xbias_open vdda vssa en iref_open pbias_open pcasc_open nbias_open ncasc_open kulamp_bias
xota_open vdda vssa en chop inp_open fb_open_amp out_open pbias_open pcasc_open nbias_open ncasc_open kulamp_ota
xfbnet_open vdda vssa out_open fb_open gain1 gain0 kulamp_fbnet
cload_open out_open 0 5p
lbreak fb_open fb_open_amp 1T
cground fb_open_amp 0 1T
imirror 0 xota_open.mg dc 0 ac 0

.control
set num_threads=1
ac dec 40 10 1G
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 10 1G

* Save both ratios, the string's side against the amplifier's side
let voltage_ratio = -ac1.v(fb_string) / ac1.v(fb_amp)
let current_ratio = -(1 + ac2.vprobe#branch) / ac2.vprobe#branch
let voltage_re = real(voltage_ratio)
let voltage_im = imag(voltage_ratio)
let current_re = real(current_ratio)
let current_im = imag(current_ratio)
set wr_singlescale
set wr_vecnames
wrdata loop.txt voltage_re voltage_im current_re current_im

* Admittance of mg, whose phase reaches 45 degrees at the mirror pole
alter @iprobe[acmag] = 0
alter @imirror[acmag] = 1
ac dec 40 10 1G
let mirror_re = real(1 / v(xota_open.mg))
let mirror_im = imag(1 / v(xota_open.mg))
wrdata mirror.txt mirror_re mirror_im
.endc

.end
