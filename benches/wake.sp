iris_lna wake-up from power-down
.include ../circuits/lna_analog.spice
.include ../circuits/iris_lna.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

VSRC src 0 dc 0
.include env/rf_env.spice
.include env/macro.spice
XDRV pd_src clk_src rst_src pd clk rst_n iref vdrv vref_sup macro_drive
XDUT rfin outp outn iref pd clk rst_n ready vdda vddd 0 vddcs vsscs lna_top

* ammeters on the CS pair's source pins
VICSP vdda vddcs 0
VICSN vsscs 0 0
CREADY ready 0 5f

* CLK rises at 10 ns + k 20 ns, 0.2 ns later at the pin. The first
* wake-up starts from C_CS at 0 V, with PD released 0.3 ns after an edge;
* the second, after 250 ns of power-down with C_CS charged, releases PD
* 0.3 ns before an edge.
BCLK clk_src 0 v={vddd/2}*(1 + tanh(30*sin(2*pi*50e6*time - pi)))
VRST rst_src 0 {vddd}
VPD pd_src 0 pwl(0 {vddd} 30.4n {vddd} 30.45n 0 550n 0 550.05n {vddd} 809.8n {vddd} 809.85n 0)
VHALF half 0 {vddd/2}
.ic v(xdut.xana.xcore.ncs)=0

* Gear integration, and a clock source with smooth 0.2 ns edges and no
* breakpoints: with a pulse source, trapezoidal and Gear alike stopped at
* a CLK falling edge once the sequencer ran (timestep too small).
.option method=gear

.control
set num_threads=1
save outp outn ready clk pd half xdut.xana.vcmt i(vicsn) i(vicsp)
tran 20p 1310n

* PD against the CLK pin, positive when on the intended side of the edge
meas tran clk_after when v(clk)=v(half) rise=2
meas tran pd_after when v(pd)=v(half) fall=1
meas tran clk_before when v(clk)=v(half) rise=41
meas tran pd_before when v(pd)=v(half) fall=2
let pd_after_edge_ns = 1e9*(pd_after - clk_after)
let pd_before_edge_ns = 1e9*(clk_before - pd_before)
print pd_after_edge_ns pd_before_edge_ns

let icsn = i(vicsn)
let icsp = i(vicsp)
let vcmt = v(xdut.xana.vcmt)
set wr_singlescale
set wr_vecnames
wrdata wake.dat icsn icsp v(outp) v(outn) v(ready) vcmt
.endc
.end
