# Bias, headroom and output common mode from the operating-point record

source [file join [file dirname [info script]] wave.tcl]

wave::main op {
    set names {vdda supply vbcg ics icg outp outn vcmt vcsr vdsat tail-vds tail-vdsat source}
    set spec {pin-dbm "" tones "" rs ""}
    foreach name $names {
        dict set spec $name ""
    }
    set options [wave::options $argv $spec]
    set positional [dict get $options {}]
    if {[llength $positional] != 1} {
        error "usage: op.tcl FILE --vdda V --supply I --vbcg V --ics I --icg I --outp V --outn V --vcmt V\
                --vcsr V --vdsat NAME --tail-vds NAME --tail-vdsat NAME --source V --pin-dbm P --tones N --rs R"
    }
    foreach name $names {
        if {[dict get $options $name] eq ""} {
            error "option --$name is required"
        }
    }
    set pin_dbm [wave::number_option $options pin-dbm]
    set tones [wave::number_option $options tones]
    set rs [wave::number_option $options rs]
    if {$tones < 1 || $rs <= 0} {
        error "--tones $tones and --rs $rs ohm must be positive"
    }

    set record [wave::point [lindex $positional 0]]
    foreach name {vdda supply vbcg ics icg outp outn vcmt vcsr vdsat tail-vds tail-vdsat} {
        set [string map {- _} $name] [wave::value $record [dict get $options $name]]
    }
    if {$icg <= 0} {
        error "I_CG is $icg A: the ammeter reads no current into R_CG"
    }
    if {$supply >= 0} {
        error "VDDA delivers no current ($supply A): the supply's current has the wrong sign"
    }

    # Output common mode against its target
    set outp_error [expr {abs($outp - $vcmt)}]
    set outn_error [expr {abs($outn - $vcmt)}]

    # Peak OUTN swing for the tones, each of pin-dbm available from rs,
    # so sqrt(8 rs P) open-circuit
    set tone_v [expr {sqrt(8.0 * $rs * 1e-3 * 10.0 ** ($pin_dbm / 10.0))}]
    set response [wave::divide [wave::phasor $record [dict get $options outn]] \
            [wave::phasor $record [dict get $options source]]]
    set swing [expr {$tones * $tone_v * [wave::magnitude $response]}]

    # M_CSP sits between VDDA and OUTN.
    set csp_vds [expr {$vdda - $outn}]
    set csp_vdsat [expr {abs($vdsat)}]

    wave::figures [list \
        vbcg_headroom_v [expr {$vdda - $vbcg}] \
        ics_ma [expr {1e3 * $ics}] \
        icg_ma [expr {1e3 * $icg}] \
        cs_cg_ratio [expr {$ics / $icg}] \
        csp_vds $csp_vds \
        csp_vdsat $csp_vdsat \
        vcm_v [expr {0.5 * ($outp + $outn)}] \
        outn_offset_mv [expr {1e3 * ($outn - $outp)}] \
        cm_error_mv [expr {1e3 * max($outp_error, $outn_error)}] \
        supply_ma [expr {-1e3 * $supply}] \
        power_mw [expr {-1e3 * $supply * $vdda}] \
        tail_margin_v [expr {abs($tail_vds) - abs($tail_vdsat)}] \
        replica_offset_mv [expr {1e3 * ($vcsr - $outn)}] \
        swing_v $swing \
        csp_vds_margin_v [expr {$csp_vds - $csp_vdsat - $swing}]]
}
