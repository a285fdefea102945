iris_lna core gain at 1 GHz, drawn core with the schematic bias and loop
.include ../circuits/lna_analog.spice
.include ../circuits/lna_bias.spice
.include ../circuits/lna_cmfb.spice
.include ../circuits/lna_core.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

VSRC src 0 dc 0 ac 1
.include env/rf_env.spice
.include env/analog_static.spice

.control
set num_threads=1
ac lin 3 0.9e9 1.1e9
let gain = db((v(outp) - v(outn))/v(rfin))
meas ac gain_1g_db find gain at=1e9
.endc
.end
