* iris_lna macro top level

.subckt iris_lna RFIN OUTP OUTN IREF PD CLK RST_N READY VDDA VDDD VSS
xtop RFIN OUTP OUTN IREF PD CLK RST_N READY VDDA VDDD VSS VDDA VSS lna_top
.ends iris_lna

* the macro with the CS pair's source pins brought out for the wake bench
.subckt lna_top RFIN OUTP OUTN IREF PD CLK RST_N READY VDDA VDDD VSS VDDCS VSSCS

xana VDDA VSS RFIN OUTP OUTN IREF PD_IN CSP_PD_IN CSN_PD_IN FC_IN TIE_IN TRIM_IN VDDCS VSSCS lna_analog

* clock gate
xgate_inv PD VSS VSS VDDD VDDD GATE sky130_fd_sc_hd__inv_1
xclock_gate CLK GATE VSS VSS VDDD VDDD GCLK sky130_fd_sc_hd__dlclkp_1

* sequencer flops in Icarus
* The ~ on every output but ready undoes the inversion in benches/cosim/lna_seq_cosim.sv.
aseq_in [GCLK RST_N PD] [gclk_d rst_n_d pd_d] lna_seq_adc
aseq [gclk_d rst_n_d pd_d] [~bias_pd_d ~csp_pd_d ~csn_pd_d ~fc_d ~tie_d ~trim_hold_d ready_d] lna_seq_cosim
aseq_out [bias_pd_d csp_pd_d csn_pd_d fc_d tie_d trim_hold_d ready_d]
+ [BIAS_PD_Q CSP_PD_Q CSN_PD_Q FC_Q TIE_Q TRIM_Q READY_Q] lna_seq_dac

* output buffers
xbuf_bias_pd BIAS_PD_Q VSS VSS VDDD VDDD PD_IN sky130_fd_sc_hd__buf_2
xbuf_csp_pd CSP_PD_Q VSS VSS VDDD VDDD CSP_PD_IN sky130_fd_sc_hd__buf_2
xbuf_csn_pd CSN_PD_Q VSS VSS VDDD VDDD CSN_PD_IN sky130_fd_sc_hd__buf_2
xbuf_fc FC_Q VSS VSS VDDD VDDD FC_IN sky130_fd_sc_hd__buf_2
xbuf_tie TIE_Q VSS VSS VDDD VDDD TIE_IN sky130_fd_sc_hd__buf_2
xbuf_trim TRIM_Q VSS VSS VDDD VDDD TRIM_IN sky130_fd_sc_hd__buf_2
xbuf_ready READY_Q VSS VSS VDDD VDDD READY sky130_fd_sc_hd__buf_2

.ends lna_top

* bridges
* Both input thresholds sit at vddd/2, because an unknown state between two thresholds would reach
* the flops as a second posedge of GCLK.
.model lna_seq_adc adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p
.model lna_seq_dac dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2}
+ input_load=1f t_rise=40p t_fall=40p

* sequencer model
* The delay stands for the clock-to-output time of a kit dfrtp_1 (0.2 ns at tt and 1.8 V).
.model lna_seq_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/lna_seq_cosim.vvp"] delay=200p
