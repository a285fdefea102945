iris_lna small-signal gain and match
.include ../circuits/lna_analog.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

VSRC src 0 dc 0 ac 1
.include env/rf_env.spice
.include env/analog_static.spice

.control
set num_threads=1
ac dec 100 0.3e9 2.2e9
let gain = db((v(outp) - v(outn))/v(rfin))
let s11 = db(2*v(brd)/v(src) - 1)
meas ac gain_min_db min gain from=0.4e9 to=2e9
meas ac s11_max_db max s11 from=0.4e9 to=2e9
meas ac gain_04g_db find gain at=0.4e9
meas ac gain_1g_db find gain at=1e9
meas ac gain_2g_db find gain at=2e9
let gain_p = db(v(outp)/v(rfin))
let gain_n = db(v(outn)/v(rfin))
let phase_pn = 180/pi*cph(v(outp)/v(outn))
meas ac gain_p_1g_db find gain_p at=1e9
meas ac gain_n_1g_db find gain_n at=1e9
meas ac phase_pn_1g_deg find phase_pn at=1e9
.endc
.end
