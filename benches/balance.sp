iris_lna output balance at 1 GHz
.include ../circuits/lna_analog.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

VSRC src 0 dc 0 ac 1
.include env/rf_env.spice
.include env/analog_static.spice

.control
set num_threads=1
op
let outn_offset_mv = 1000*(v(outn) - v(outp))
print outn_offset_mv
ac lin 1 1e9 1e9
let gain_imbalance_db = abs(db(v(outp)/v(outn)))
let phase_error_deg = abs(180 - abs(180/pi*ph(v(outp)/v(outn))))
print gain_imbalance_db phase_error_deg
.endc
.end
