iris_lna small-signal gain and match
.include ../circuits/lna_analog.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

VSRC src 0 dc 0 ac 1
.include env/rf_env.spice
.include env/analog_static.spice

.control
set num_threads=1
ac dec 100 0.3e9 2.2e9
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata ac.dat real(v(outp)) imag(v(outp)) real(v(outn)) imag(v(outn)) real(v(rfin)) imag(v(rfin))
+ real(v(brd)) imag(v(brd)) real(v(src)) imag(v(src))
.endc
.end
