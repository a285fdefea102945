iris_lna noise figure at 1 GHz
.include ../circuits/lna_analog.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

VSRC src 0 dc 0 ac 1
.include env/rf_env.spice
.include env/analog_static.spice

.control
set num_threads=1
noise v(outp,outn) vsrc lin 3 0.9e9 1.1e9 1
setplot noise1

* output noise density of the fixture's contributors; the source resistor
* first, since the post script takes its noise out and puts 4kT0*50 back.
* The core's own devices have no names once it is extracted, so they are
* left in the rest.
let n_source = onoise_r.xfix.rsrc
let n_mixer = sqrt(onoise_r.xfix.rmp^2 + onoise_r.xfix.rmn^2)
set wr_singlescale
set wr_vecnames
wrdata noise.dat onoise_spectrum inoise_spectrum n_source n_mixer
.endc
.end
