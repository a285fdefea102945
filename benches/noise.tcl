# Noise bench: the noise figure at 1 GHz on the core as drawn, with its RF devices' gate feeds,
# and again with the feeds taken out, and each RF device's gate resistance

source [file join [file dirname [file normalize [info script]]] model params.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] layout gate.tcl]

# One .noise run; the source resistor's density first, since the post script takes its noise out
# and puts 4kT0*50 back. The core's own devices have no names once it is extracted, so they are
# left in the rest.
proc noise_run {netlist name} {
    params::static_run $::env(SIGNOFF_DIR) $::env(SIGNOFF_HEADER) $netlist $name "VSRC src 0 dc 0 ac 1" \
            "noise v(outp,outn) vsrc lin 3 0.9e9 1.1e9 1
setplot noise1
let n_source = onoise_r.xfix.rsrc
let n_mixer = sqrt(onoise_r.xfix.rmp^2 + onoise_r.xfix.rmn^2)" \
            {onoise_spectrum inoise_spectrum n_source n_mixer}
    return [params::post [file join $::root benches post nf.tcl] [file join $::env(SIGNOFF_DIR) $name.dat] \
            --frequency 1e9 --source n_source --rs 50]
}

wave::main noise {
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST PDK_ROOT} {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "$name is not set"
        }
    }
    set ::root [pwd]

    set drawn [noise_run $env(SIGNOFF_NETLIST) noise]

    # the same cells with every finger on its gate net
    set text [gate::slurp $env(SIGNOFF_NETLIST)]
    set bare [file join $env(SIGNOFF_DIR) bare.spice]
    gate::spill $bare [gate::strip $text]\n
    set without [noise_run $bare noise_bare]

    set figures $drawn
    set nf [params::figure $drawn nf_db]
    set nf_bare [params::figure $without nf_db]
    lappend figures nf_bare_db $nf_bare nf_gate_cost_db [expr {$nf - $nf_bare}]
    dict for {device ohms} [gate::netlist_ohms $text] {
        lappend figures rg_${device}_ohm $ohms
    }
    wave::figures $figures
}
