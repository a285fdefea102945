iris_lna replica-bias loop step response
.include ../circuits/lna_analog.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

VSRC src 0 dc 0
.include env/rf_env.spice
.include env/analog_static.spice

* 50 uA into OUTN at 200 ns
ISTEP 0 outn pwl(0 0 200n 0 201n 50u)

* VBP moves by a few mV, so the default tolerances would hide its shape
.option reltol=1e-5 abstol=1e-12 vntol=1e-7

.control
set num_threads=1
save xdut.vbp outn
tran 0.2n 1200n
set wr_singlescale
set wr_vecnames
wrdata step.dat v(xdut.vbp) v(outn)
.endc
.end
