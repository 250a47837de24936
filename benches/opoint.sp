kulamp core operating point at the wake-up condition
.include $ROOT/spice/kulamp.spice
.include $ROOT/benches/reference.spice

* Supplies and reference
vdda vdda 0 {vdd}
vssa vssa 0 0
vsupply_ref supply_ref 0 {vdd}
xreference supply_ref iref_source bench_reference
viref iref_source iref 0

* Gain 4 at 0.15 V, settled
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

* Amplifier and ADC sampling capacitor
xdut vdda vssa inp out en gain1 gain0 chop iref kulamp
cload out 0 2p

.control
set num_threads=1
op

* Write the core transistors' operating points for the post script
set parameter_id = "[id]"
set parameter_vgs = "[vgs]"
set parameter_vds = "[vds]"
set parameter_vdsat = "[vdsat]"
echo "device id_ua vgs_v vds_v vdsat_v" > opoint.txt
foreach device xmt.msky130_fd_pr__pfet_01v8 xminp.msky130_fd_pr__pfet_01v8_lvt xmfb.msky130_fd_pr__pfet_01v8_lvt xmto.msky130_fd_pr__pfet_01v8 xmco.msky130_fd_pr__pfet_01v8 xmtm.msky130_fd_pr__pfet_01v8 xmcm.msky130_fd_pr__pfet_01v8 xmfp.msky130_fd_pr__pfet_01v8_lvt xmfn.msky130_fd_pr__nfet_01v8_lvt xmfp2.msky130_fd_pr__pfet_01v8_lvt xmfn2.msky130_fd_pr__nfet_01v8_lvt xmnco.msky130_fd_pr__nfet_01v8_lvt xmncm.msky130_fd_pr__nfet_01v8_lvt xmx.msky130_fd_pr__nfet_01v8_lvt xmso.msky130_fd_pr__nfet_01v8 xmsm.msky130_fd_pr__nfet_01v8 xmhd.msky130_fd_pr__pfet_01v8 xmop.msky130_fd_pr__pfet_01v8_lvt xmon.msky130_fd_pr__nfet_01v8_lvt xmps1.msky130_fd_pr__pfet_01v8_lvt xmps2.msky130_fd_pr__pfet_01v8_lvt xmpsk.msky130_fd_pr__nfet_01v8 xmnss.msky130_fd_pr__pfet_01v8 xmnsc.msky130_fd_pr__pfet_01v8 xmns2.msky130_fd_pr__nfet_01v8_lvt xmns1.msky130_fd_pr__nfet_01v8_lvt
  let id_ua = @m.xdut.xota.$device$parameter_id * 1e6
  let vgs_v = @m.xdut.xota.$device$parameter_vgs
  let vds_v = @m.xdut.xota.$device$parameter_vds
  let vdsat_v = @m.xdut.xota.$device$parameter_vdsat
  echo "$device $&id_ua $&vgs_v $&vds_v $&vdsat_v" >> opoint.txt
end
.endc

.end
