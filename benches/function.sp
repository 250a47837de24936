kulamp whole circuit with its wake-up sequencer
.include $ROOT/spice/kulamp.spice
.include $ROOT/benches/reference.spice

* Gain pins from the row's gain, and the input from the row or else from the gain
.param inp = 0
.param gain1_v = {gain >= 4 ? vdd : 0}
.param gain0_v = {(gain == 2 || gain == 8) ? vdd : 0}
.param inp_v = {inp > 0 ? inp : max(0.15, 0.6 / gain)}
.csparam gain = {gain}
.csparam inp_v = {inp_v}
.csparam vdd = {vdd}

* Supplies and reference
vdda vdda 0 {vdd}
vssa vssa 0 0
vsupply_ref supply_ref 0 {vdd}
xreference supply_ref iref_source bench_reference
viref iref_source iref 0

* Static pins and input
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

* Clock at 16 MHz, rising through mid-supply at 10.5 ns + k * 62.5 ns
vclk clk_source 0 pulse(0 {vdd} 10n 1n 1n 30.25n 62.5n)
rclk clk_source clk 1k
cclk clk 0 20f
vrst rst_source 0 pwl(0 0 100n 0 101n {vdd})
rrst rst_source rst_n 1k
crst rst_n 0 20f

* Enable rises 3 ns before the clock edge at 1010.5 ns, so ready comes at its earliest
ven en_source 0 pwl(0 0 1007n 0 1008n {vdd})
ren en_source en 500
cen en 0 20f

* Wake-up sequencer in Icarus
abridge_in [clk rst_n en] [clk_d rst_n_d en_d] to_digital
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p
asequencer [clk_d rst_n_d en_d] [ready_d] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/kulamp_seq.vvp"] delay=100p
abridge_out [ready_d] [ready] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=500p t_fall=500p
cready ready 0 20f

* Amplifier and ADC sampling capacitor
xdut vdda vssa inp out en gain1 gain0 chop iref kulamp
cload out 0 5p

.control
set num_threads=1
tran 0.2n 2.7u 0 0.5n

* Save waveforms for the post script
set wr_singlescale
set wr_vecnames
wrdata function.txt v(out) v(en) v(ready)
echo "gain = $&gain" > function.params
echo "inp_v = $&inp_v" >> function.params
echo "supply_v = $&vdd" >> function.params
.endc

.end
