iris_lna replica-bias loop gain
.include ../circuits/lna_analog.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

VSRC src 0 dc 0
.include env/rf_env.spice

IREF vdda iref 50u
RIREF vdda iref 1meg
XBPD 0 0 0 vddd vddd pd_in sky130_fd_sc_hd__buf_2
XBCSP 0 0 0 vddd vddd csp_pd_in sky130_fd_sc_hd__buf_2
XBCSN 0 0 0 vddd vddd csn_pd_in sky130_fd_sc_hd__buf_2
XBFC 0 0 0 vddd vddd fc_in sky130_fd_sc_hd__buf_2
XBTIE 0 0 0 vddd vddd tie_in sky130_fd_sc_hd__buf_2
XBTRIM 0 0 0 vddd vddd trim_in sky130_fd_sc_hd__buf_2

* lna_analog with the loop opened at the sensing node: S is where R_F and
* C_F return, SG the follower gate. The inductor keeps the DC loop closed
* and the capacitor injects the test signal.
xbias vdda 0 iref pd_in csp_pd_in csn_pd_in fc_in tie_in trim_in vbcg vbn vbn vbp0 vtail vcmt vcmh pd pdb fc fcb tie tieb th thb lna_bias
xcmfb vdda 0 vbcg vbn vtail vbp0 pd pdb fc fcb th thb outn vbp s sg vcmt vcmh lna_cmfb
xcore vdda 0 rfin outp outn vbcg vbn vbp tie tieb th thb vdda 0 vdda lna_core
LBRK s sg 1k
CINJ sg inj 1
VINJ inj 0 dc 0 ac 1

* follower gate load on the returned side, biased like XMF1
XMFL vdda s nfl 0 sky130_fd_pr__nfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRFL nfl 0 0 sky130_fd_pr__res_high_po_0p35 l=18

* the wire loads of lna_analog
.include env/wire_loads.spice

.control
set num_threads=1
ac dec 40 1e3 1e10
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata loop.dat real(v(s)) imag(v(s)) real(v(sg)) imag(v(sg))
.endc
.end
