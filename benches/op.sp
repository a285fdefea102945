iris_lna operating point
.include ../circuits/lna_analog.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

VSRC src 0 dc 0 ac 1
.include env/rf_env.spice
.include env/analog_static.spice

* S_OUT probe
* The extracted core has no device names, so a copy of S_OUT with drain and
* source on OUTN reads the switch's own bias while the outputs are tied.
* Its gates sit off until the charge-state point.
VPROBEN probe_n 0 0
VPROBEP probe_p 0 {vdd}
XPROBEN outn probe_n outn 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15
+ ad=5.8 as=5.8 pd=40.58 ps=40.58
XPROBEP outn probe_p outn vdda sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35
+ ad=11.6 as=11.6 pd=80.58 ps=80.58
* S_BN probe, the same way: a copy of S_BN on a follower of VBN, since VBN
* is inside the macro
BPROBEBN probe_vbn 0 v=v(xdut.vbn)
VPROBEBN probe_bn 0 0
VPROBEBNP probe_bnp 0 {vdd}
XPROBEBN probe_vbn probe_bn probe_vbn 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
XPROBEBNP probe_vbn probe_bnp probe_vbn vdda sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35
+ ad=8.7 as=8.7 pd=60.58 ps=60.58

.control
set num_threads=1
op
set numdgt=12
* a control variable, since vectors stay with their plot
let level = v(vddd)
set level = $&level
* VDSAT from the replica PMOS, which has M_CSP's VSG and current density,
* because the extracted core has no device names
print v(vdda) i(vdda) v(xdut.vbcg) i(vicsn) i(vicg) v(outp) v(outn) v(xdut.vcmt) v(xdut.xcmfb.vcsr)
+ @m.xdut.xcmfb.xmpr.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xdut.xcmfb.xm5.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcmfb.xm5.msky130_fd_pr__pfet_01v8[vdsat] > op.txt
print @m.xdut.xcmfb.xsgn.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xdut.xcmfb.xsgn.msky130_fd_pr__nfet_01v8_lvt[vgs]
+ @m.xdut.xcmfb.xsgn.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xdut.xcmfb.xsgp.msky130_fd_pr__pfet_01v8_lvt[gds]
+ @m.xdut.xcmfb.xsgp.msky130_fd_pr__pfet_01v8_lvt[vgs] @m.xdut.xcmfb.xsgp.msky130_fd_pr__pfet_01v8_lvt[vth] > active.txt
print v(rfin) v(outp) v(outn) v(xdut.vbcg) v(xdut.vbn) v(xdut.vbp) v(xdut.vbp0) v(xdut.vcmt) v(xdut.xcmfb.vcsr) v(xdut.xcmfb.ntail)
ac lin 1 1e9 1e9
print real(v(outn)) imag(v(outn)) real(v(src)) imag(v(src)) >> op.txt

* charge state, outputs tied and the trim held
alter vtieset dc = $level
alter vtrimset dc = $level
alter vproben dc = $level
alter vprobep dc = 0
alter vprobebn dc = $level
alter vprobebnp dc = 0
op
print v(outp) v(outn)
+ @m.xproben.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xproben.msky130_fd_pr__nfet_01v8_lvt[vgs]
+ @m.xproben.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xprobep.msky130_fd_pr__pfet_01v8_lvt[gds]
+ @m.xprobep.msky130_fd_pr__pfet_01v8_lvt[vgs] @m.xprobep.msky130_fd_pr__pfet_01v8_lvt[vth]
+ @m.xdut.xcmfb.xsfn.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xdut.xcmfb.xsfn.msky130_fd_pr__nfet_01v8_lvt[vgs]
+ @m.xdut.xcmfb.xsfn.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xdut.xcmfb.xsfp.msky130_fd_pr__pfet_01v8_lvt[gds]
+ @m.xdut.xcmfb.xsfp.msky130_fd_pr__pfet_01v8_lvt[vgs] @m.xdut.xcmfb.xsfp.msky130_fd_pr__pfet_01v8_lvt[vth]
+ @m.xdut.xcmfb.xsrn.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xdut.xcmfb.xsrn.msky130_fd_pr__nfet_01v8_lvt[vgs]
+ @m.xdut.xcmfb.xsrn.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xdut.xcmfb.xsrp.msky130_fd_pr__pfet_01v8_lvt[gds]
+ @m.xdut.xcmfb.xsrp.msky130_fd_pr__pfet_01v8_lvt[vgs] @m.xdut.xcmfb.xsrp.msky130_fd_pr__pfet_01v8_lvt[vth]
+ @m.xprobebn.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xprobebn.msky130_fd_pr__nfet_01v8_lvt[vgs]
+ @m.xprobebn.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xprobebnp.msky130_fd_pr__pfet_01v8_lvt[gds]
+ @m.xprobebnp.msky130_fd_pr__pfet_01v8_lvt[vgs] @m.xprobebnp.msky130_fd_pr__pfet_01v8_lvt[vth] > charge.txt
.endc
.end
