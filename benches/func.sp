iris_lna whole macro: wake-up, then a 1 GHz tone
.include ../circuits/lna_analog.spice
.include ../circuits/iris_lna.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* -30 dBm available, 20 mV open-circuit, running from the start
VSRC src 0 dc 0 sin(0 20m 1e9)
.include env/rf_env.spice
.include env/macro.spice
XDRV pd_src clk_src rst_src pd clk rst_n iref vdrv vref_sup macro_drive
XDUT rfin outp outn iref pd clk rst_n ready vdda vddd 0 iris_lna
CREADY ready 0 5f

* PD released 0.3 ns after the CLK edge at 30 ns; READY comes near 250 ns
BCLK clk_src 0 v={vddd/2}*(1 + tanh(30*sin(2*pi*50e6*time - pi)))
VRST rst_src 0 {vddd}
VPD pd_src 0 pwl(0 {vddd} 30.3n {vddd} 30.35n 0)
VHALF half 0 {vddd/2}

* Gear integration, and a clock source with smooth 0.2 ns edges and no
* breakpoints: with a pulse source, trapezoidal and Gear alike stopped at
* a CLK falling edge once the sequencer ran (timestep too small).
.option method=gear

.control
set num_threads=1
save rfin outp outn ready half
tran 10p 440n 0 10p
meas tran ready_s when v(ready)=v(half) rise=1
let ready_ns = 1e9*(ready_s - 30.35e-9)
print ready_ns
set wr_singlescale
set wr_vecnames
wrdata func.dat v(rfin) v(outp) v(outn)
.endc
.end
