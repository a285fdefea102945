iris_lna two-tone IIP3
.include ../circuits/lna_analog.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* two tones of -30 dBm available power each, 20 mV open-circuit
VTONE1 tone 0 dc 0 sin(0 20m 1.0e9)
VTONE2 src tone dc 0 sin(0 20m 1.1e9)
.include env/rf_env.spice
.include env/analog_static.spice

* The outputs drift by a few mV for some 200 ns while the bias and the core
* trim settle under the tones, so the 40 ns record starts at 360 ns. The
* post script's Hann window keeps what is left of the drift out of the IM3
* bins.
.control
set num_threads=1
save outp outn
tran 5p 400n 355n 5p
set wr_singlescale
set wr_vecnames
wrdata iip3.dat v(outp) v(outn)
.endc
.end
