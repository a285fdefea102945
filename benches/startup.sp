iris_lna start-up from a supply ramp, fast charge held off
.include ../circuits/lna_analog.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include env/rf_fixture.spice

* both rails ramp from 0 V in 200 ns; every node starts at 0 V
VDDA vdda 0 pwl(0 0 200n {vdd})
VDDD vddd 0 pwl(0 0 200n {vddd})
VSRC src 0 dc 0
XFIX src brd rfin outp outn rf_fixture

* PD held through the ramp and released at 300 ns, the CS lines with it,
* FC low throughout, so S_OUT, S_BN, S_BP, S_F and the VBP preset never act
VPD pd_src 0 pwl(0 0 200n {vddd} 300n {vddd} 300.05n 0)
XBPD pd_src 0 0 vddd vddd pd_in sky130_fd_sc_hd__buf_2
XBFC 0 0 0 vddd vddd fc_in sky130_fd_sc_hd__buf_2
XBTIE 0 0 0 vddd vddd tie_in sky130_fd_sc_hd__buf_2
XBTRIM 0 0 0 vddd vddd trim_in sky130_fd_sc_hd__buf_2
BIREF vdda iref i=50u*(1 - v(pd_src)/vddd)
RIREF vdda iref 1meg
XDUT vdda 0 rfin outp outn iref pd_in pd_in pd_in fc_in tie_in trim_in vdda 0 vdda lna_analog

.control
set num_threads=1
save outp outn xdut.vcmt
tran 100p 1300n uic
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata startup.dat v(outp) v(outn) v(xdut.vcmt)
.endc
.end
