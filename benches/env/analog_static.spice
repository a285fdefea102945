* static controls for lna_analog benches: active, reference on

IREF vdda iref 50u
RIREF vdda iref 1meg
XBPD 0 0 0 vddd vddd pd_in sky130_fd_sc_hd__buf_2
XBCSP 0 0 0 vddd vddd csp_pd_in sky130_fd_sc_hd__buf_2
XBCSN 0 0 0 vddd vddd csn_pd_in sky130_fd_sc_hd__buf_2
XBFC 0 0 0 vddd vddd fc_in sky130_fd_sc_hd__buf_2
XBTIE tie_set 0 0 vddd vddd tie_in sky130_fd_sc_hd__buf_2
XBTRIM trim_set 0 0 vddd vddd trim_in sky130_fd_sc_hd__buf_2
* the op bench raises these two for its charge-state point
VTIESET tie_set 0 0
VTRIMSET trim_set 0 0
XDUT vdda 0 rfin outp outn iref pd_in csp_pd_in csn_pd_in fc_in tie_in trim_in vddcs vsscs vddcg lna_analog
VICSP vdda vddcs 0
VICG vdda vddcg 0
VICSN vsscs 0 0
