kulamp output and input-referred noise at gains 4 and 8, or at every gain
.include $ROOT/spice/kulamp.spice
.include $ROOT/benches/reference.spice

* Supplies and reference
vdda vdda 0 {vdd}
vssa vssa 0 0
vsupply_ref supply_ref 0 {vdd}
xreference supply_ref iref_source bench_reference
viref iref_source iref 0

* Input at 0.15 V through a noiseless 1k, so that the figures hold the macro's own noise
vinp inp_source 0 dc 0.15 ac 1
rinp inp_source inp 1k noisy=0

* Gain pins, set again on each pass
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

* Keep the Sparse 1.3 solver, because KLU breaks .noise
.option sparse

* Per-device summary, 0 unless the run sets it (make noise-devices), and gains 1 and 2 as well
* when the run sets all_gains (make noise)
.param devices = 0
.csparam devices = {devices}
.param all_gains = 0
.csparam all_gains = {all_gains}
.csparam vdd = {vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=10
echo "start_hz = 10" > noise.params
echo "stop_hz = 100e6" >> noise.params
echo "devices = $&devices" >> noise.params
echo "all_gains = $&all_gains" >> noise.params

if $&all_gains > 0
  set gains = ( 1 2 4 8 )
else
  set gains = ( 4 8 )
end

foreach gain $gains
  * Select the pass's gain
  if $gain < 4
    alter vgain1 dc = 0
  else
    alter vgain1 dc = $&vdd
  end
  if $gain = 2 | $gain = 8
    alter vgain0 dc = $&vdd
  else
    alter vgain0 dc = 0
  end

  * Sweep 10 Hz to 100 MHz. Each noise run adds two plots, so clear them
  * first to keep the spectrum in noise1 and the totals in noise2.
  destroy all
  noise v(out) vinp dec 40 10 100Meg

  * Save both spectra, and ngspice's own total as a check of the integration
  setplot noise1
  wrdata noise_g{$gain}.txt onoise_spectrum inoise_spectrum
  setplot noise2
  echo "gain_g$gain = $gain" >> noise.params
  echo "onoise_total_g$gain = $&onoise_total" >> noise.params

  * Repeat with one summary over the sweep, which keeps no spectrum, for the per-device totals
  if $&devices > 0
    destroy all
    noise v(out) vinp dec 40 10 100Meg 1000
    setplot noise2
    wrdata noise_summary_g{$gain}.txt all
  end
end
.endc

.end
