hd3 measurement known record
* Three sine sources in series shape 0.7 V + 0.5 V at 976.6 kHz with its second and third harmonics,
* and the control lines of the hd3 bench record 5 periods of it in 512 steps of 10 ns after 1 us

.param cycles = 5
.param samples = 512 sample_step = 10n settle = 1u
.param frequency = {cycles / (samples * sample_step)}
.param record = {samples * sample_step}

vfundamental first 0 sin(0.7 0.5 {frequency})
vsecond second first sin(0 {0.5 * 1e-4} {2 * frequency} 0 0 30)
vthird out second sin(0 {0.5 * pow(10, -3.5)} {3 * frequency} 0 0 -60)
rload out 0 10k

.control
set num_threads=1
save v(out)
tran $&sample_step $&stop $&settle $&sample_step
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
