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

* output noise density of each contributor; the source resistor first,
* since the post script takes its noise out and puts 4kT0*50 back
let n_source = onoise_r.xfix.rsrc
let n_mcg = onoise.m.xdut.xcore.xmcg.msky130_fd_pr__nfet_01v8
let n_mcsn = onoise.m.xdut.xcore.xmcsn.msky130_fd_pr__nfet_01v8
let n_mcsp = onoise.m.xdut.xcore.xmcsp.msky130_fd_pr__pfet_01v8
let n_rcg = sqrt(onoise_r.xdut.xcore.xrcg.x0.rbody^2 + onoise_r.xdut.xcore.xrcg.x0.rhead^2)
let n_rsrc = sqrt(onoise_r.xdut.xcore.xrsrc.x0.rbody^2 + onoise_r.xdut.xcore.xrsrc.x0.rhead^2)
let n_rcs = sqrt(onoise_r.xdut.xcore.xrcs.x0.rbody^2 + onoise_r.xdut.xcore.xrcs.x0.rhead^2)
let n_rbn = sqrt(onoise_r.xdut.xcore.xrbn.x0.rbody^2 + onoise_r.xdut.xcore.xrbn.x0.rhead^2)
let n_rbp = sqrt(onoise_r.xdut.xcore.xrbp.x0.rbody^2 + onoise_r.xdut.xcore.xrbp.x0.rhead^2)
let n_mixer = sqrt(onoise_r.xfix.rmp^2 + onoise_r.xfix.rmn^2)
set wr_singlescale
set wr_vecnames
wrdata noise.dat onoise_spectrum inoise_spectrum n_source n_mcg n_mcsn n_mcsp n_rcg n_rsrc n_rcs n_rbn n_rbp n_mixer
.endc
.end
