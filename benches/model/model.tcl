# Model bench: block runs at the corner give the model its parameters, the model runs with them,
# and a tone on the transistors gives the gain that the model must match at 1 GHz

source [file join [file dirname [file normalize [info script]]] params.tcl]

proc run_block {command name args} {
    return [$command $::env(SIGNOFF_DIR) $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) $name {*}$args]
}

proc run_model {args} {
    return [params::model [file join $::env(SIGNOFF_DIR) model_tb.vvp] {*}$args]
}

wave::main model {
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_VDDD PDK_ROOT} {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "$name is not set"
        }
    }
    set ::root [pwd]
    set root $::root
    set post [file join $root benches post]
    set corner $env(SIGNOFF_CORNER)
    set fixture [file join $root benches env]
    set rs 50.0
    set pin_dbm -30.0
    set large_dbm -10.0
    set emf [params::emf_amplitude $pin_dbm $rs]

    # model and sequencer in Icarus
    params::compile [file join $env(SIGNOFF_DIR) model_tb.vvp]
    set schedule [params::schedule [run_model +mode=schedule]]
    cd $env(SIGNOFF_DIR)

    # Gain, match and supply
    run_block params::static_run ac "VSRC src 0 dc 0 ac 1" "op
print i(vdda) > supply.txt
ac lin 17 0.4e9 2.0e9
let outp = v(outp)
let outn = v(outn)
let rfin = v(rfin)
let src = v(src)" {real(outp) imag(outp) real(outn) imag(outn) real(rfin) imag(rfin) real(src) imag(src)}
    set points [params::ac_points [wave::read ac.dat frequency]]
    set active [expr {-1000.0 * [wave::value [wave::point supply.txt] i(vdda)]}]

    # Noise at the same points
    run_block params::static_run noise "VSRC src 0 dc 0 ac 1" "noise v(outp,outn) vsrc lin 17 0.4e9 2.0e9 1
setplot noise1
let n_source = onoise_r.xfix.rsrc" {onoise_spectrum inoise_spectrum n_source}
    set data [wave::read noise.dat frequency]
    set noise {}
    foreach frequency [wave::column $data frequency] onoise [wave::column $data onoise_spectrum] \
            source [wave::column $data n_source] point $points {
        if {abs($frequency - [lindex $point 0]) > 1e-6 * $frequency} {
            error "noise point $frequency Hz is not the AC point [lindex $point 0] Hz"
        }
        lappend noise [params::added_noise $onoise $source [wave::magnitude [lindex $point 1]]]
    }
    set nf [params::post $post/nf.tcl noise.dat --frequency 1e9 --source n_source --rs $rs]

    # Two tones where the IIP3 figure is flat: -30 dBm each, recorded after the bias drift
    set iip3 [params::figure [run_block params::two_tone twotone 1.0e9 1.1e9 $pin_dbm] iip3_dbm]
    set match_twotone [params::match_at $points 1.05e9]
    set iip3_pin [expr {[params::emf_amplitude $iip3 $rs] * $match_twotone}]

    # Compression: one -10 dBm tone at 1 GHz
    set large [run_block params::tone large 1e9 $large_dbm]
    set swing [params::output_swing [wave::magnitude [lindex [params::point_at $points 1e9] 1]] \
            $iip3_pin [params::figure $large in_amplitude_v] [params::figure $large out_amplitude_v]]

    # Wake-up of the analog blocks on the sequencer's steps, from C_CS at 0 V. The steps have smooth
    # edges without breakpoints: with PWL edges ngspice stopped at the CS turn-on (timestep too small).
    set release [dict get $schedule release]
    set sources {}
    foreach {name pin} {bias_pd pd_in csp_pd csp_pd_in csn_pd csn_pd_in fc fc_in tie tie_in trim_hold trim_in} {
        set edge [dict get $schedule $name]
        append sources [format "B%s %s_src 0 v={vddd}*0.5*(1 - tanh((time - %.4fn)/15p))\n" $name $name [expr {$edge + 0.025}]]
        append sources "X$name ${name}_src 0 0 vddd vddd $pin sky130_fd_sc_hd__buf_2\n"
    }
    set ready [dict get $schedule ready]
    run_block params::ngspice wake "
VSRC src 0 dc 0
.include $fixture/rf_env.spice
$sources
VREADY ready 0 pwl(0 0 [format %.4fn $ready] 0 [format %.4fn [expr {$ready + 0.05}]] {vddd})
IREF vdda iref pwl(0 0 [format %.4fn $release] 0 [format %.4fn [expr {$release + 0.05}]] 50u)
RIREF vdda iref 1meg
XDUT vdda 0 rfin outp outn iref pd_in csp_pd_in csn_pd_in fc_in tie_in trim_in vddcs vsscs vdda lna_analog
VICSP vdda vddcs 0
VICSN vsscs 0 0
.ic v(xdut.xcore.ncs)=0
.option method=gear
.control
set num_threads=1
save outp outn ready i(vicsn) i(vicsp)
tran 20p 1000n
let icsn = i(vicsn)
let icsp = i(vicsp)
set wr_singlescale
set wr_vecnames
wrdata wake.dat icsn icsp v(outp) v(outn) v(ready)
.endc"
    set wake [params::post $post/wake.tcl wake.dat --release [format %.6e [expr {1e-9 * $release}]] \
            --vddd $env(SIGNOFF_VDDD) --icsn icsn --icsp icsp --outp v(outp) --outn v(outn) --ready v(ready)]
    set settled [expr {$release + [params::figure $wake settle_ns]}]
    set settle [params::settle_step $schedule $settled]

    # The model with these parameters
    params::write model.params $corner $points $noise $iip3_pin $swing $settle $active
    set match [params::match_at $points 1.0e9]
    set model [params::figures [join [list \
        [run_model +mode=gain +model_params=model.params +carrier=1e9 +amplitude=[expr {$emf * $match}]] \
        [run_model +mode=noise +model_params=model.params +carrier=1e9 +match=$match] \
        [run_model +mode=twotone +model_params=model.params +carrier=1.05e9 \
            +amplitude=[expr {$emf * $match_twotone}] +pin_dbm=$pin_dbm] \
        [run_model +mode=wake +model_params=model.params]] \n]]

    # The transistors' gain at 1 GHz, one -30 dBm tone
    set tone [run_block params::tone tone 1e9 $pin_dbm]

    set model_gain [params::figure $model model_gain_db]
    set gain [params::figure $tone gain_db]
    wave::figures [list \
        model_gain_db $model_gain \
        large_gain_db [params::figure $large gain_db] \
        swing_v $swing \
        gain_db $gain \
        gain_error_db [expr {abs($model_gain - $gain)}] \
        model_nf_db [params::figure $model model_nf_db] \
        nf_db [params::figure $nf nf_db] \
        model_iip3_dbm [params::figure $model model_iip3_dbm] \
        iip3_dbm $iip3 \
        model_settle_ns [params::figure $model model_settle_ns] \
        settle_ns [params::figure $wake settle_ns] \
        model_ready_ns [params::figure $model model_ready_ns] \
        active_ma $active]
}
