noise measurement known circuit
* A 10k resistor ahead of an ideal amplifier of gain 1, 2, 4 or 8 from its two gain pins, then 10k
* into 2 pF, under the control lines of the noise bench with the per-device summary and every gain on

.param vdd = 1.8
.param devices = 1
.csparam devices = {devices}
.param all_gains = 1
.csparam all_gains = {all_gains}
.csparam vdd = {vdd}

vinp inp_source 0 dc 0.15 ac 1
rinp inp_source inp 1k noisy=0
rseries inp amp_in 10k
vgain1 gain1 0 {vdd}
vgain0 gain0 0 0
bamp drive 0 v = v(amp_in) * pwr(2, v(gain0) / 1.8) * pwr(4, v(gain1) / 1.8)
rout drive out 10k
cload out 0 2p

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
