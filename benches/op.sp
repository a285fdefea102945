iris_lna operating point
.include ../circuits/lna_analog.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

VSRC src 0 dc 0 ac 1
.include env/rf_env.spice
.include env/analog_static.spice

.control
set num_threads=1
op
let vdd_v = v(vdda)
let vbcg_headroom_v = v(vdda) - v(xdut.vbcg)
let ics_ma = 1000*i(vicsn)
let csp_vds = v(vdda) - v(outn)
* VDSAT from the replica PMOS, which has M_CSP's VSG and current density,
* because the extracted core has no device names
let csp_vdsat = abs(@m.xdut.xcmfb.xmpr.msky130_fd_pr__pfet_01v8[vdsat])
let vcm_v = (v(outp) + v(outn))/2
let outn_offset_mv = 1000*(v(outn) - v(outp))
let errp = abs(v(outp) - v(xdut.xcmfb.vcmt))
let errn = abs(v(outn) - v(xdut.xcmfb.vcmt))
let cm_error_mv = 500*(errp + errn + abs(errp - errn))
let supply_ma = -1000*i(vdda)
let replica_offset_mv = 1000*(v(xdut.xcmfb.vcsr) - v(outn))
print vbcg_headroom_v ics_ma csp_vds csp_vdsat vcm_v outn_offset_mv cm_error_mv supply_ma replica_offset_mv
print v(rfin) v(outp) v(outn) v(xdut.vbcg) v(xdut.vbn) v(xdut.vbp) v(xdut.vbp0) v(xdut.xcmfb.vcmt) v(xdut.xcmfb.vcsr) v(xdut.xcmfb.ntail)
* peak OUTN swing for two -30 dBm tones: 20 mV open-circuit each
ac lin 1 1e9 1e9
let swing_v = 2*0.02*abs(v(outn))
let csp_vds_margin_v = op1.csp_vds - op1.csp_vdsat - swing_v
print swing_v csp_vds_margin_v
.endc
.end
