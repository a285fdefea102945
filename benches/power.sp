iris_lna active supply power
.include ../circuits/lna_analog.spice
.include ../circuits/iris_lna.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

VSRC src 0 dc 0
.include env/rf_env.spice
.include env/macro.spice
XDRV pd_src clk_src rst_src pd clk rst_n iref vdrv vref_sup macro_drive
XDUT rfin outp outn iref pd clk rst_n ready vdda vddd 0 iris_lna
CREADY ready 0 5f

* 50 MHz clock, reset released at 20 ns, PD low throughout
BCLK clk_src 0 v={vddd/2}*(1 + tanh(30*sin(2*pi*50e6*time - pi)))
VRST rst_src 0 pwl(0 0 20n 0 20.1n {vddd})
VPD pd_src 0 0

* Gear integration, and a clock source with smooth 0.2 ns edges and no
* breakpoints: with a pulse source, trapezoidal and Gear alike stopped at
* a CLK falling edge once the sequencer ran (timestep too small).
.option method=gear

.control
set num_threads=1
save vdda#branch vddd#branch ready vdda vddd
tran 20p 700n
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata power.dat v(vdda) i(vdda) v(vddd) i(vddd) v(ready)
.endc
.end
