iris_lna VBN servo loop gain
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
XBTIE tie_set 0 0 vddd vddd tie_in sky130_fd_sc_hd__buf_2
XBTRIM trim_set 0 0 vddd vddd trim_in sky130_fd_sc_hd__buf_2
* raised for the charge state
VTIESET tie_set 0 0
VTRIMSET trim_set 0 0

* lna_analog with the servo opened at the copy's gate
* VBNC holds the copy's gate alone, and VBN everything else the servo
* drives. The inductor keeps the DC loop closed and the capacitor injects
* the test signal.
xbias vdda 0 iref pd_in csp_pd_in csn_pd_in fc_in tie_in trim_in vbcg vbn vbnc vbp0 vtail vcmt vcmh pd pdb fc fcb tie tieb th thb lna_bias
xcmfb vdda 0 vbcg vbn vtail vbp0 pd pdb fc fcb th thb outn vbp s s vcmt vcmh lna_cmfb
xcore vdda 0 rfin outp outn vbcg vbn vbp tie tieb th thb vdda 0 vdda lna_core
LBRK vbn vbnc 1k
CINJ vbnc inj 1
VINJ inj 0 dc 0 ac 1

* the wire loads of lna_analog
.include env/wire_loads.spice

.control
set num_threads=1
save vbn vbnc vddd
set wr_singlescale
set wr_vecnames
set numdgt=12
op
let level = v(vddd)
set level = $&level

ac dec 40 1e3 1e10
wrdata servo_active.dat real(v(vbn)) imag(v(vbn)) real(v(vbnc)) imag(v(vbnc))

* charge state, S_BN closed and the outputs tied
alter vtieset dc = $level
alter vtrimset dc = $level
ac dec 40 1e3 1e10
wrdata servo_charge.dat real(v(vbn)) imag(v(vbn)) real(v(vbnc)) imag(v(vbnc))
.endc
.end
