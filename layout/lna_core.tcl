# lna_core layout, drawn with the kit's device generators

# Sizes
set cg_finger 7.5
set cg_fingers 10
set csn_finger 12.5
set csn_fingers 20
set csp_finger 15
set csp_fingers 30
set out_switch_width 20
set bn_switch_width 4
set bp_switch_width 5
set unit_width 5.73
set r_cg_length 6.3
set r_src_length 3.5
set r_cs_length 0.9
set dummy_length 3.5
set r_bn_length 20
set r_bp_length 12
set c_trim_side 11
set c_bg_unit 20
set c_cn_unit 17.5
set c_cp_unit 22.5
set c_cs_unit 25

# Floorplan
set device_row 20
set pitch 0.48
set track_base 36
set track_pitch 1.4
set cap_base 66
set width 290
set vdda_low 57
set vss_top 176
set height 179

set tracks {RFIN OUTP OUTN GN GP VBCG NCS VBN VBP TIE TIEB TH THB VDDCS VSSCS}

load lna_core
units microns
drc off

proc put {name device x y args} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$device $name {*}$args
    select cell $name
    lassign [box values] x0 y0 x1 y1
    move to [expr {$x - ($x1 - $x0) / 2.0}]um [expr {$y - ($y1 - $y0) / 2.0}]um
    select clear
}

proc rect {layer x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc line {layer x y0 y1 {half 0.3}} {
    rect $layer [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
}

# A via stack between two metals, centred on x y
proc stack {x y low high} {
    set metals {m1 m2 m3 m4}
    set vias {via1 via2 via3}
    for {set i [expr {$low - 1}]} {$i < $high} {incr i} {
        rect [lindex $metals $i] [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
    }
    for {set i [expr {$low - 1}]} {$i < $high - 1} {incr i} {
        rect [lindex $vias $i] [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
}

proc track {net} {
    expr {$::track_base + [lsearch $::tracks $net] * $::track_pitch + 0.4}
}

# A device terminal raised on metal3 to its track, or to the VDDA strap
proc drop {net x y0} {
    if {$net eq "VDDA"} {
        set y1 [expr {$::vdda_low + 1.5}]
    } else {
        set y1 [track $net]
    }
    if {$net ne "VDDA"} {
        lappend ::span($net) $x
    }
    line m3 $x $y0 $y1
    rect via2 [expr {$x - 0.2}] [expr {$y1 - 0.2}] [expr {$x + 0.2}] [expr {$y1 + 0.2}]
}

# A strap on metal2 taken up through a via2 at y0, its lower edge, and raised to its track
proc tap {net x y0} {
    rect via2 [expr {$x - 0.2}] $y0 [expr {$x + 0.2}] [expr {$y0 + 0.4}]
    drop $net $x $y0
}

proc ring {x y gw gh kind sides} {
    if {$kind eq "n"} {
        set types {plus_diff_type nsd plus_contact_type nsc sub_type nwell}
    } else {
        set types {plus_diff_type psd plus_contact_type psc sub_type psub}
    }
    box ${x}um ${y}um ${x}um ${y}um
    # The kit's via drawing reads the box in internal units
    units internal
    sky130::guard_ring $gw $gh [dict merge $sky130::ruleset $types $sides]
    units microns
}

# Source on even strips, drain on odd ones, each on its own metal2 strap
proc straps {x y finger fingers source_net drain_net} {
    set half [expr {$finger / 2.0}]
    set left [expr {$x - $fingers * $::pitch / 2.0}]
    set right [expr {$x + $fingers * $::pitch / 2.0}]
    set low [expr {$y - $half + 0.1}]
    set high [expr {$y + $half - 0.1}]
    rect m2 [expr {$left - 0.3}] $low [expr {$right + 0.3}] [expr {$y - 0.4}]
    rect m2 [expr {$left - 0.3}] [expr {$y + 0.4}] [expr {$right + 0.3}] $high
    for {set k 0} {$k <= $fingers} {incr k} {
        set strip [expr {$left + $k * $::pitch}]
        if {$k % 2 == 0} {
            rect via1 [expr {$strip - 0.13}] [expr {$low + 0.1}] [expr {$strip + 0.13}] [expr {$y - 0.5}]
        } else {
            rect via1 [expr {$strip - 0.13}] [expr {$y + 0.5}] [expr {$strip + 0.13}] [expr {$high - 0.1}]
        }
    }
}

# Gate bars over the alternating poly contacts, widened outward for a via stack
proc gates {x y finger fingers contact gate_x} {
    set half [expr {$finger / 2.0}]
    set left [expr {$x - $fingers * $::pitch / 2.0}]
    set near [expr {$half + $contact}]
    set far [expr {$half + $contact + 0.9}]
    set bottom_first [expr {$left + 0.24 - 0.145}]
    set bottom_last [expr {$left + (($fingers - 1) / 2 * 2 + 0.5) * $::pitch + 0.145}]
    set top_first [expr {$left + 1.5 * $::pitch - 0.145}]
    set top_last [expr {$left + (($fingers - 2) / 2 * 2 + 1.5) * $::pitch + 0.145}]
    if {$fingers == 1} {
        set top_first $bottom_first
        set top_last $bottom_last
    }
    rect m1 $bottom_first [expr {$y - $near - 0.23}] $bottom_last [expr {$y - $near}]
    rect m1 $top_first [expr {$y + $near}] $top_last [expr {$y + $near + 0.23}]
    foreach side {-1 1} {
        set mid [expr {$y + $side * ($near + 0.45)}]
        rect m1 [expr {$gate_x - 0.4}] [expr {$y + $side * $near}] [expr {$gate_x + 0.4}] [expr {$y + $side * $far}]
        stack $gate_x $mid 1 3
    }
}

# Dummy fingers beside a fingered device, every terminal on its outer strip
proc dummies {name device x y finger fingers contact} {
    set half [expr {$finger / 2.0}]
    set offset [expr {($fingers / 2.0 + 1) * $::pitch}]
    foreach side {-1 1} {
        set dx [expr {$x + $side * $offset}]
        put $name$side $device $dx $y w $finger l 0.15 nf 2 guard 0
        rect m1 [expr {$dx - $::pitch - 0.115}] [expr {$y - $half}] [expr {$dx + $::pitch + 0.115}] [expr {$y + $half}]
        set bottom_pad [expr {$dx - 0.24}]
        set top_pad [expr {$dx + 0.24}]
        rect m1 [expr {$bottom_pad - 0.145}] [expr {$y - $half - $contact - 0.23}] [expr {$bottom_pad + 0.145}] [expr {$y - $half}]
        rect m1 [expr {$top_pad - 0.145}] [expr {$y + $half}] [expr {$top_pad + 0.145}] [expr {$y + $half + $contact + 0.23}]
    }
}

# A CS device with its dummies, straps and gate bars; returns the half width of the group
proc fingered {name device x y finger fingers contact gate_x source} {
    put $name $device $x $y w $finger l 0.15 nf $fingers guard 0
    dummies ${name}_dummy $device $x $y $finger $fingers $contact
    straps $x $y $finger $fingers $source OUTN
    gates $x $y $finger $fingers $contact $gate_x
    expr {($fingers / 2.0 + 2) * $::pitch + 0.145}
}

# Pads of a high-po resistor centred on x y: top and bottom metal1
proc pad_y {y length side} {
    expr {$y + $side * ($length / 2.0 + 1.0)}
}

# Rails
rect m1 0 0 $width 3
rect m2 0 0 $width 3
rect via1 0.5 0.5 [expr {$width - 0.5}] 2.5
rect m3 0 0 3 $height
rect via2 0.5 0.5 2.5 2.5
rect m3 0 $vss_top $width $height
rect m2 0 $vdda_low $width [expr {$vdda_low + 3}]

# Resistor row: dummy, R_SRC, R_CG, R_CS, dummy
set y $device_row
set r_pitch [expr {$unit_width + 1.0}]
set names {res_dummy_left r_src r_cg r_cs res_dummy_right}
set lengths [list $dummy_length $r_src_length $r_cg_length $r_cs_length $dummy_length]
set ring_height [expr {$r_cg_length + 4.2 + 2.0}]
set ring_bottom [expr {$y - $ring_height / 2.0}]
foreach name $names length $lengths i {0 1 2 3 4} {
    set x [expr {8 + $i * $r_pitch}]
    put $name res_high_po_5p73 $x $y w $unit_width l $length guard 0
    set rx($name) $x
}
ring [expr {8 + 2 * $r_pitch}] $y [expr {4 * $r_pitch + $unit_width + 2.0}] $ring_height p {viagb 100}
rect m1 20 1 23 [expr {$ring_bottom + 0.1}]
foreach name {res_dummy_left res_dummy_right} {
    set x $rx($name)
    rect m1 [expr {$x - 2.845}] [expr {$ring_bottom - 0.1}] [expr {$x + 2.845}] [expr {[pad_y $y $dummy_length 1] + 1.0}]
}
set x $rx(r_src)
rect m1 [expr {$x - 1}] [expr {$ring_bottom - 0.1}] [expr {$x + 1}] [pad_y $y $r_src_length -1]
stack [expr {$x - 1.5}] [pad_y $y $r_src_length 1] 1 3
drop RFIN [expr {$x - 1.5}] [pad_y $y $r_src_length 1]
set x $rx(r_cg)
stack [expr {$x - 1.5}] [pad_y $y $r_cg_length 1] 1 3
drop VDDA [expr {$x - 1.5}] [pad_y $y $r_cg_length 1]
stack [expr {$x + 1.5}] [pad_y $y $r_cg_length -1] 1 3
drop OUTP [expr {$x + 1.5}] [pad_y $y $r_cg_length -1]
set x $rx(r_cs)
stack [expr {$x - 1.5}] [pad_y $y $r_cs_length 1] 1 3
drop NCS [expr {$x - 1.5}] [pad_y $y $r_cs_length 1]
stack [expr {$x + 1.5}] [pad_y $y $r_cs_length -1] 1 3
drop OUTN [expr {$x + 1.5}] [pad_y $y $r_cs_length -1]

# M_CG
set x 50
put m_cg nfet_01v8 $x $y w $cg_finger l 0.15 nf $cg_fingers guard 1 viagl 100
set ring_x [expr {$x - $cg_fingers * $pitch / 2.0 - 0.57}]
rect m1 [expr {$ring_x - 0.4}] 1 [expr {$ring_x + 0.1}] [expr {$y - 3}]
straps $x $y $cg_finger $cg_fingers RFIN OUTP
gates $x $y $cg_finger $cg_fingers 0.16 $x
drop VBCG $x [expr {$y - $cg_finger / 2.0 - 0.61}]
tap RFIN 48 [expr {$y - 2}]
tap OUTP 52 [expr {$y + 1.6}]

# M_CSN with dummy fingers
set x 75
set group [fingered m_csn nfet_01v8 $x $y $csn_finger $csn_fingers 0.16 79 VSSCS]
ring $x $y [expr {2 * $group + 2.0}] [expr {$csn_finger + 2.6}] p {viagl 100}
rect m1 [expr {$x - $group - 1.2}] 1 [expr {$x - $group - 0.8}] $y
foreach sx {73 75 77} {
    tap VSSCS $sx [expr {$y - 2.4}]
}
drop GN 79 [expr {$y - $csn_finger / 2.0 - 0.61}]
tap OUTN 71 [expr {$y + 2}]

# M_CSP with dummy fingers, in its own well
set x 100
set group [fingered m_csp pfet_01v8 $x $y $csp_finger $csp_fingers 0.205 105.5 VDDCS]
set ring_x [expr {$x + $group + 1.0}]
ring $x $y [expr {2 * $group + 2.0}] [expr {$csp_finger + 2.6}] n {viagr 100}
rect nwell [expr {$x - $group - 1.6}] [expr {$y - $csp_finger / 2.0 - 1.9}] [expr {$x + $group + 1.6}] [expr {$y + $csp_finger / 2.0 + 1.9}]
stack $ring_x [expr {$y + 4}] 1 3
drop VDDA $ring_x [expr {$y + 4}]
foreach sx {94 96 98} {
    tap VDDCS $sx [expr {$y - 2.4}]
}
drop GP 105.5 [expr {$y - $csp_finger / 2.0 - 0.65}]
tap OUTN 104 [expr {$y + 2}]

# Switches: S_BN, S_BPN, S_OUTN, S_OUTP, S_BPP
foreach {name device x source drain gate size} {
    s_bn nfet_01v8 118 VBN GN TH bn
    s_bpn nfet_01v8 124 VBP GP TH bp
    s_outn nfet_01v8 130 OUTP OUTN TIE out
    s_outp pfet_01v8 138 OUTP OUTN TIEB out
    s_bpp pfet_01v8 144 VBP GP THB bp
} {
    set switch_width [set ${size}_switch_width]
    set half [expr {$switch_width / 2.0}]
    if {$device eq "nfet_01v8"} {
        set contact 0.16
        put $name $device $x $y w $switch_width l 0.15 nf 1 guard 1 viagb 100
        rect m1 [expr {$x - 0.4}] 1 [expr {$x + 0.4}] [expr {$y - $half - 0.8}]
    } else {
        set contact 0.205
        put $name $device $x $y w $switch_width l 0.15 nf 1 guard 1 viagb 100
        rect m1 [expr {$x - 0.4}] [expr {$y - $half - 1.5}] [expr {$x + 2.8}] [expr {$y - $half - 0.8}]
        stack [expr {$x + 2.5}] [expr {$y - $half - 1.15}] 1 3
        drop VDDA [expr {$x + 2.5}] [expr {$y - $half - 1.15}]
    }
    rect m2 [expr {$x - 1.5}] [expr {$y - $half + 0.2}] [expr {$x + 0.4}] [expr {$y - 0.4}]
    rect m2 [expr {$x - 0.4}] [expr {$y + 0.4}] [expr {$x + 1.5}] [expr {$y + $half - 0.2}]
    rect via1 [expr {$x - 0.37}] [expr {$y - $half + 0.3}] [expr {$x - 0.11}] [expr {$y - 0.5}]
    rect via1 [expr {$x + 0.11}] [expr {$y + 0.5}] [expr {$x + 0.37}] [expr {$y + $half - 0.3}]
    tap $source [expr {$x - 1.1}] [expr {$y - $half + 0.4}]
    tap $drain [expr {$x + 1.1}] [expr {$y + $half - 0.8}]
    rect m1 [expr {$x - 0.145}] [expr {$y - $half - $contact - 0.3}] [expr {$x + 0.145}] [expr {$y - $half - $contact}]
    rect m1 [expr {$x - 0.4}] [expr {$y + $half + $contact}] [expr {$x + 0.4}] [expr {$y + $half + $contact + 0.9}]
    stack $x [expr {$y + $half + $contact + 0.45}] 1 3
    drop $gate $x [expr {$y + $half + $contact + 0.45}]
}

# Gate resistors R_BN and R_BP
foreach {name x length bottom top} [list r_bn 152 $r_bn_length VBN GN r_bp 158 $r_bp_length VBP GP] {
    put $name res_high_po_1p41 $x $y l $length guard 1 viagb 100
    set ring_low [expr {$y - $length / 2.0 - 2.6}]
    rect m1 [expr {$x - 0.4}] 1 [expr {$x + 0.4}] $ring_low
    stack $x [pad_y $y $length -1] 1 3
    drop $bottom $x [pad_y $y $length -1]
    rect m1 $x [expr {[pad_y $y $length 1] - 0.4}] [expr {$x + 2.9}] [expr {[pad_y $y $length 1] + 0.4}]
    stack [expr {$x + 2.5}] [pad_y $y $length 1] 1 3
    drop $top [expr {$x + 2.5}] [pad_y $y $length 1]
}

# MIM arrays: bottom plates merged on metal3, top plates bridged on metal4 below
proc mim {name x unit columns rows top bottom drop_x} {
    set side [expr {$unit + 3.06}]
    set array_width [expr {$columns * ($unit + 1.86) + ($columns - 1) * 1.2}]
    set array_height [expr {$rows * ($unit + 1.0) + ($rows - 1) * 1.2}]
    set cx [expr {$x + $array_width / 2.0}]
    set cy [expr {$::cap_base + $array_height / 2.0}]
    put $name cap_mim_m3_1 $cx $cy w $unit l $unit nx $columns ny $rows
    set left $x
    set low $::cap_base
    set high [expr {$low + $array_height}]
    rect m3 $left $low [expr {$left + $array_width}] $high
    for {set i 0} {$i < $columns} {incr i} {
        set plate [expr {$left + 0.395 + $i * $side}]
        rect m4 [expr {$plate + 1}] [expr {$low - 1.5}] [expr {$plate + 3}] [expr {$low + 2.2}]
    }
    rect m4 [expr {$left + 1.395}] [expr {$low - 1.5}] [expr {max($left + 0.395 + ($columns - 1) * $side + 3, $drop_x + 0.4)}] [expr {$low - 0.5}]
    lappend ::span($top) $drop_x
    line m4 $drop_x [track $top] [expr {$low - 0.5}] 0.4
    rect via3 [expr {$drop_x - 0.2}] [expr {[track $top] - 0.2}] [expr {$drop_x + 0.2}] [expr {[track $top] + 0.2}]
    line m3 $drop_x [expr {[track $top] - 0.3}] [expr {[track $top] + 0.3}]
    rect via2 [expr {$drop_x - 0.2}] [expr {[track $top] - 0.2}] [expr {$drop_x + 0.2}] [expr {[track $top] + 0.2}]
    if {$bottom eq "VSS"} {
        rect m3 [expr {$left + 2}] $high [expr {$left + $array_width - 2}] $::vss_top
    }
}

mim c_cs 6 $c_cs_unit 4 4 NCS VSS 60
mim c_cp 122 $c_cp_unit 2 2 GP RFIN 150
mim c_cn 177 $c_cn_unit 2 2 GN RFIN 196
mim c_bg 222 $c_bg_unit 2 2 VBCG VSS 244
mim c_trim 272 $c_trim_side 1 1 OUTN VSS 278

# RFIN under both coupling capacitors
rect m3 170 $cap_base 179 [expr {$cap_base + 3}]
line m3 174.5 [track RFIN] [expr {$cap_base + 3}]
lappend span(RFIN) 174.5
rect via2 174.3 [expr {[track RFIN] - 0.2}] 174.7 [expr {[track RFIN] + 0.2}]

# Tracks, each as long as its net needs
foreach net $tracks {
    set y [track $net]
    set left [expr {[tcl::mathfunc::min {*}$span($net)] - 0.5}]
    rect m2 $left [expr {$y - 0.4}] [expr {[tcl::mathfunc::max {*}$span($net)] + 0.5}] [expr {$y + 0.4}]
    if {$net ni {GN GP NCS}} {
        box ${left}um [expr {$y - 0.4}]um [expr {$left + 0.4}]um [expr {$y + 0.4}]um
        label $net c metal2
    }
}

# Ports
box 5um 0um 6um 3um
label VSS c metal2
box 5um ${vdda_low}um 6um [expr {$vdda_low + 3}]um
label VDDA c metal2

select top cell
port makeall
save lna_core
gds write lna_core
quit -noprompt
