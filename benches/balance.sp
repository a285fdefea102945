iris_lna output balance at 1 GHz
.include ../circuits/lna_analog.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

VSRC src 0 dc 0 ac 1
.include env/rf_env.spice
.include env/analog_static.spice

.control
set num_threads=1
op
set numdgt=12
print v(outp) v(outn) > balance.txt
ac lin 1 1e9 1e9
print real(v(outp)) imag(v(outp)) real(v(outn)) imag(v(outn)) real(v(rfin)) imag(v(rfin)) >> balance.txt
.endc
.end
