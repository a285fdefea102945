iris_lna power-down current
.include ../circuits/lna_analog.spice
.include ../circuits/iris_lna.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

VSRC src 0 dc 0
.include env/rf_env.spice
.include env/macro.spice
XDRV pd_src clk_src rst_src pd clk rst_n iref vdrv vref_sup macro_drive
XDUT rfin outp outn iref pd clk rst_n ready vdda vddd 0 iris_lna
CREADY ready 0 5f

* PD high and the 50 MHz clock running throughout
BCLK clk_src 0 v={vddd/2}*(1 + tanh(30*sin(2*pi*50e6*time - pi)))
VRST rst_src 0 {vddd}
VPD pd_src 0 {vddd}

* Gear integration, and a clock source with smooth 0.2 ns edges and no
* breakpoints: with a pulse source, trapezoidal and Gear alike stopped at
* a CLK falling edge once the sequencer ran (timestep too small).
.option method=gear

.control
set num_threads=1
save vdda#branch vddd#branch v(xdut.xtop.gclk)
tran 20p 400n
* ten whole clock periods once settled
meas tran idda avg vdda#branch from=200n to=400n
meas tran iddd avg vddd#branch from=200n to=400n
meas tran gclk_max max v(xdut.xtop.gclk) from=200n to=400n
let pd_current_ua = -1e6*(idda + iddd)
let pd_vdda_ua = -1e6*idda
let pd_vddd_ua = -1e6*iddd
print pd_current_ua pd_vdda_ua pd_vddd_ua
.endc
.end
