iris_lna replica-bias loop gain
.include ../circuits/lna_analog.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

VSRC src 0 dc 0
.include env/rf_env.spice

IREF vdda iref 50u
RIREF vdda iref 1meg
XBPD 0 0 0 vddd vddd pd_in sky130_fd_sc_hd__buf_2
XBCS 0 0 0 vddd vddd cs_pd_in sky130_fd_sc_hd__buf_2
XBFC 0 0 0 vddd vddd fc_in sky130_fd_sc_hd__buf_2

* lna_analog with the loop opened between VBP and the replica gate VBPR:
* the inductor keeps the DC loop closed, the capacitor injects the test signal
xbias vdda 0 iref pd_in cs_pd_in fc_in vbcg vbn vbp0 vtail pd pdb fc fcb lna_bias
xcmfb vdda 0 vbcg vbn vtail vbp0 pd pdb fc fcb vbp vbpr lna_cmfb
xcore vdda 0 rfin outp outn vbcg vbn vbp fc fcb lna_core
LBRK vbp vbpr 1k
CINJ vbpr inj 1
VINJ inj 0 dc 0 ac 1

* the wire loads of lna_analog
CWRFIN rfin 0 40f
CWOUTP outp 0 30f
CWOUTN outn 0 30f
CWVBCG vbcg 0 20f
CWVBN vbn 0 20f
CWVBP vbp 0 20f
CWVBP0 vbp0 0 10f
CWFC fc 0 15f
CWFCB fcb 0 15f
CWPD pd 0 15f
CWPDB pdb 0 15f

.control
set num_threads=1
ac dec 40 1e3 1e10
let t = -v(vbp)/v(vbpr)
let t_re = real(t)
let t_im = imag(t)
set wr_singlescale
set wr_vecnames
wrdata loop.dat t_re t_im
.endc
.end
