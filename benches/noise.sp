iris_lna noise figure at 1 GHz
.include ../circuits/lna_analog.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

VSRC src 0 dc 0 ac 1
.include env/rf_env.spice
.include env/analog_static.spice

.control
set num_threads=1
noise v(outp,outn) vsrc lin 1 1e9 1e9 1
setplot noise1

* Noise factor against a source at 290 K. ngspice heats RSRC to the
* corner temperature, so its own noise is taken out and 4kT0*50 put back.
let gain2 = (onoise_spectrum/inoise_spectrum)^2
let source290 = 4*1.380649e-23*290*50*gain2
let added = onoise_spectrum^2 - onoise_r.xfix.rsrc^2
let total = source290 + added
let nf_db = 10*log10(total/source290)
print nf_db

* contributors, as shares of the output noise power
let share_source = source290/total
let share_mcg = onoise.m.xdut.xcore.xmcg.msky130_fd_pr__nfet_01v8^2/total
let share_mcsn = onoise.m.xdut.xcore.xmcsn.msky130_fd_pr__nfet_01v8^2/total
let share_mcsp = onoise.m.xdut.xcore.xmcsp.msky130_fd_pr__pfet_01v8^2/total
let share_rcg = (onoise_r.xdut.xcore.xrcg.x0.rbody^2 + onoise_r.xdut.xcore.xrcg.x0.rhead^2)/total
let share_rsrc = (onoise_r.xdut.xcore.xrsrc.x0.rbody^2 + onoise_r.xdut.xcore.xrsrc.x0.rhead^2)/total
let share_rcs = (onoise_r.xdut.xcore.xrcs.x0.rbody^2 + onoise_r.xdut.xcore.xrcs.x0.rhead^2)/total
let share_rbn = (onoise_r.xdut.xcore.xrbn.x0.rbody^2 + onoise_r.xdut.xcore.xrbn.x0.rhead^2)/total
let share_rbp = (onoise_r.xdut.xcore.xrbp.x0.rbody^2 + onoise_r.xdut.xcore.xrbp.x0.rhead^2)/total
let share_mixer = (onoise_r.xfix.rmp^2 + onoise_r.xfix.rmn^2)/total
let share_rest = 1 - share_source - share_mcg - share_mcsn - share_mcsp - share_rcg - share_rsrc - share_rcs - share_rbn - share_rbp - share_mixer
print share_source share_mcg share_mcsn share_mcsp share_rcg share_rsrc share_rcs share_rbn share_rbp share_mixer share_rest
.endc
.end
