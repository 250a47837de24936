kulamp loop gain at gain 1
.include $ROOT/benches/reference.spice

* Supplies and reference
vdda vdda 0 {vdd}
vssa vssa 0 0
vsupply_ref supply_ref 0 {vdd}
xreference supply_ref iref_source bench_reference
viref iref_source iref 0

* Input at mid-range, gain 1
vinp inp_source 0 0.45
rinp inp_source inp 1k
vgain1 gain1_source 0 0
rgain1 gain1_source gain1 1k
vgain0 gain0_source 0 0
rgain0 gain0_source gain0 1k
ven en_source 0 {vdd}
ren en_source en 500

* Blocks as in the top level, with the loop broken at fb
xbias vdda vssa en iref pbias pcasc nbias ncasc kulamp_bias
xota vdda vssa en inp fb_amp out pbias pcasc nbias ncasc kulamp_ota
xfbnet vdda vssa out fb_string gain1 gain0 kulamp_fbnet
cload out 0 5p

* Close the loop at DC only and inject at the amplifier's side
lbreak fb_string fb_amp 1T
cinject fb_amp inject 1T
vinject inject 0 dc 0 ac 1

.control
set num_threads=1
ac dec 40 10 1G

* Loop gain around the amplifier and string
let loop = -v(fb_string) / v(fb_amp)
let loop_re = real(loop)
let loop_im = imag(loop)
set wr_singlescale
set wr_vecnames
wrdata loop.txt loop_re loop_im
.endc

.end
