iris_lna operating point
.include ../circuits/lna_analog.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

VSRC src 0 dc 0 ac 1
.include env/rf_env.spice
.include env/analog_static.spice

.control
set num_threads=1
op
set numdgt=12
* VDSAT from the replica PMOS, which has M_CSP's VSG and current density,
* because the extracted core has no device names
print v(vdda) i(vdda) v(xdut.vbcg) i(vicsn) v(outp) v(outn) v(xdut.xcmfb.vcmt) v(xdut.xcmfb.vcsr)
+ @m.xdut.xcmfb.xmpr.msky130_fd_pr__pfet_01v8[vdsat] > op.txt
print v(rfin) v(outp) v(outn) v(xdut.vbcg) v(xdut.vbn) v(xdut.vbp) v(xdut.vbp0) v(xdut.xcmfb.vcmt) v(xdut.xcmfb.vcsr) v(xdut.xcmfb.ntail)
ac lin 1 1e9 1e9
print real(v(outn)) imag(v(outn)) real(v(src)) imag(v(src)) >> op.txt
.endc
.end
