iris_lna power-down current
.include ../circuits/lna_analog.spice
.include ../circuits/iris_lna.spice
.include ../build/flow/lna_seq_routed.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

VSRC src 0 dc 0
.include env/rf_env.spice
.include env/macro.spice
XDRV pd_src clk_src rst_src pd clk rst_n iref vdrv vref_sup macro_drive
XDUT rfin outp outn iref pd clk rst_n ready vdda vddd 0 lna_top_routed
CREADY ready 0 5f

* PD high and the 50 MHz clock running throughout. PD holds every flop of the routed sequencer in
* reset, so none starts the run in an arbitrary state.
BCLK clk_src 0 v={vddd/2}*(1 + tanh(30*sin(2*pi*50e6*time - pi)))
VRST rst_src 0 {vddd}
VPD pd_src 0 {vddd}

* Gear integration, and a clock source with smooth 0.2 ns edges and no
* breakpoints: with a pulse source, trapezoidal and Gear alike stopped at
* a CLK falling edge once the sequencer ran (timestep too small).
.option method=gear

.control
set num_threads=1
save vdda#branch vddd#branch vdda vddd xdut.xseq.core_gclk xdut.bias_pd_q xdut.csp_pd_q
+ xdut.csn_pd_q xdut.fc_q xdut.tie_q xdut.trim_q xdut.ready_q
tran 20p 400n
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata pdown.dat v(vdda) i(vdda) v(vddd) i(vddd)
wrdata pdown_logic.dat v(vddd) v(xdut.xseq.core_gclk) v(xdut.bias_pd_q) v(xdut.csp_pd_q)
+ v(xdut.csn_pd_q) v(xdut.fc_q) v(xdut.tie_q) v(xdut.trim_q) v(xdut.ready_q)
.endc
.end
