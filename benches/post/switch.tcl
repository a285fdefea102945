# On-resistance and overdrive of transmission gates from an operating-point record
#
# Each gate is NAME NMOS PMOS, the devices' @-prefixes in the record, which
# holds PREFIX[gds], PREFIX[vgs] and PREFIX[vth] for both. ngspice gives a
# PMOS's vgs and vth with the sign turned, so VGS - VTH is the overdrive of
# either device. A switch of one device gives - for the other.

source [file join [file dirname [info script]] wave.tcl]

wave::main switch {
    set arguments $argv
    if {[llength $arguments] < 4 || ([llength $arguments] - 1) % 3 != 0} {
        error "usage: switch.tcl FILE NAME NMOS PMOS \[NAME NMOS PMOS ...\], - for an absent device"
    }
    set record [wave::point [lindex $arguments 0]]

    set figures {}
    foreach {name nmos pmos} [lrange $arguments 1 end] {
        set conductance 0.0
        set overdrives {}
        foreach device [list $nmos $pmos] {
            if {$device eq "-"} {
                continue
            }
            set conductance [expr {$conductance + [wave::value $record $device\[gds\]]}]
            lappend overdrives [expr {[wave::value $record $device\[vgs\]] - [wave::value $record $device\[vth\]]}]
        }
        if {[llength $overdrives] == 0} {
            error "$name: no device"
        }
        if {$conductance <= 0} {
            error "$name: channel conductance $conductance S is not positive"
        }
        lappend figures ${name}_ron_ohm [expr {1.0 / $conductance}] \
            ${name}_overdrive_v [tcl::mathfunc::max {*}$overdrives]
    }
    wave::figures $figures
}
