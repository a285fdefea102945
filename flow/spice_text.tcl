# SPICE text for the routed sequencer

namespace eval spice_text {}

# Port lists of every .subckt in a SPICE library, as a dict from the cell name
proc spice_text::subckt_ports {text} {
    set ports {}
    set joined [regsub -all {\n\+} $text " "]
    foreach line [split $joined \n] {
        if {![regexp -nocase {^\s*\.subckt\s+(\S+)(.*)$} $line -> name rest]} {
            continue
        }
        set pins {}
        foreach word [regexp -all -inline {\S+} $rest] {
            if {[string first = $word] >= 0} {
                break
            }
            lappend pins $word
        }
        if {[llength $pins] == 0} {
            error "the subcircuit $name has no ports"
        }
        dict set ports $name $pins
    }
    if {[dict size $ports] == 0} {
        error "no .subckt found"
    }
    return $ports
}

# A node name that ngspice reads as one plain word. Escapes, brackets and dots (core.count[0])
# become underscores.
proc spice_text::node {name} {
    set plain [regsub -all {[^A-Za-z0-9_]} [string map {\\ ""} $name] _]
    if {$plain eq "" || [regexp {^_*$} $plain]} {
        error "no node name can be made from '$name'"
    }
    return $plain
}
