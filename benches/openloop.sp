kulamp open-loop gain with the feedback string
.include $ROOT/benches/reference.spice

* Supplies and reference
vdda vdda 0 {vdd}
vssa vssa 0 0
vsupply_ref supply_ref 0 {vdd}
xreference supply_ref iref_source bench_reference
viref iref_source iref 0

* Wake-up operating point, gain 4 at 0.15 V, then gain 8 for 1.2 V out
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
ven en_source 0 {vdd}
ren en_source en 500

* Blocks as in the top level, the string still loading out
xbias vdda vssa en iref pbias pcasc nbias ncasc kulamp_bias
xota vdda vssa en chop inp fb_amp out pbias pcasc nbias ncasc kulamp_ota
xfbnet vdda vssa out fb_string gain1 gain0 kulamp_fbnet
cload out 0 2p

* Hold the DC point through a very slow loop
lbreak fb_string fb_amp 1T
cinject fb_amp inject 1T
vinject inject 0 dc 0 ac 1

.control
set num_threads=1
ac dec 10 0.01 10

* Gain from the inverting input to out
let gain = -v(out) / v(fb_amp)
let gain_re = real(gain)
let gain_im = imag(gain)
set wr_singlescale
set wr_vecnames
wrdata openloop.txt gain_re gain_im

* Repeat at gain 8, 1.2 V out
alter vgain0 dc = $&vdd
ac dec 10 0.01 10
let gain = -v(out) / v(fb_amp)
let gain_re = real(gain)
let gain_im = imag(gain)
wrdata openloop_high.txt gain_re gain_im
.endc

.csparam vdd={vdd}

.end
