source [file join [file dirname [info script]] common.tcl]

proc place_device {name generator x y args} {
    box values 0 0 0 0
    magic::gencell sg13g2::$generator $name {*}$args doports 0
    select cell $name
    move to [snap $x]um [snap $y]um
    select clear
}

proc via_at {layer x y} {
    paint_box $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

load fc_gate_driver

# NMOS row: sources on Metal1 down to the ptap ring, drains on Metal2 up to Metal3 tracks.
# The offsets below follow the generator's devices with the gate contact on one side only.
# Contacts tied down on Metal1 get no Via1, whose lone Metal2 pad would fail M2.d (the
# generator calls the left contact the drain). At W 0.15 um the gate contact's Metal1 lands
# 0.16 um from the diffusion contacts' (M1.b), so gate_to_polycont moves it out by 0.05 um.
set nmos_row {
    nmos_dummy_left  0.15 2    0.00 1.345  {viasrc 0 viadrn 0 gate_to_polycont 0.28}
    M3               0.15 2    3.34 1.345  {viadrn 0 gate_to_polycont 0.28}
    M1               0.3  1    6.68 0.37   {viadrn 0}
    M6               2    0.13 8.96 0.0    {}
    M7               2    0.13 10.16 0.0   {}
    nmos_dummy_right 2    0.13 11.57 0.0   {}
}
foreach {name w l x y options} $nmos_row {
    place_device $name sg13_lv_nmos $x $y w $w l $l topc 1 botc 0 {*}$options
}

# PMOS row: gate contacts face the NMOS row, sources run up to the ntap ring
set pmos_y 7.7
set pmos_row {
    pmos_dummy_left  2 0.13 2.265
    M2               2 0.13 3.995
    M4               6 0.25 6.745
    M5               2 0.13 8.65
    pmos_dummy_right 2 0.13 10.38
}
foreach {name w l x} $pmos_row {
    place_device $name sg13_lv_pmos $x $pmos_y w $w l $l topc 0 botc 1
}

# horizontal Metal3 tracks
set nmos_gate_track 0.7
set nmos_kb_track 1.6
set pmos_kb_track [expr {$pmos_y + 0.85}]
set pmos_gate_track [expr {$pmos_y + 1.85}]
array set channel {GATE 4.25 KB 4.85 RELB 5.45}

set gate_spine -2.1
set kb_spine 17.95

# rings
set nmos_core {-0.5 -0.5 12.88 3.05}
set pmos_core [list 1.765 [expr {$pmos_y - 0.5}] 12.31 [expr {$pmos_y + 6.68 + 0.5}]]
lassign $nmos_core nx1 ny1 nx2 ny2
lassign $pmos_core px1 py1 px2 py2
paint_ring psd $nx1 $ny1 $nx2 $ny2 0 0.8
paint_ring psc $nx1 $ny1 $nx2 $ny2 0.2 0.6
paint_ring metal1 $nx1 $ny1 $nx2 $ny2 0.15 0.65
paint_box nwell [expr {$px1 - 1.3}] [expr {$py1 - 1.3}] [expr {$px2 + 1.3}] [expr {$py2 + 1.3}]
paint_ring nsd $px1 $py1 $px2 $py2 0 0.8
paint_ring nsc $px1 $py1 $px2 $py2 0.2 0.6
paint_ring metal1 $px1 $py1 $px2 $py2 0.15 0.65
set ptap_top [expr {$ny2 + 0.4}]
set ptap_bottom [expr {$ny1 - 0.4}]
set ntap_top [expr {$py2 + 0.4}]
set ntap_bottom [expr {$py1 - 0.4}]

# NMOS sources and dummies onto the ptap ring
foreach {x1 x2 top} {
    0.00 0.30 1.705   2.44 2.74 1.705
    3.34 3.64 1.705
    6.68 6.98 0.805
    10.69 10.95 0.5
    11.59 11.85 0.5   12.10 12.36 0.5
} {
    paint_box metal1 $x1 [expr {$ptap_bottom - 0.2}] $x2 $top
}

# PMOS sources and dummies onto the ntap ring
foreach {x1 x2 bottom} {
    2.595 2.855 9.9   3.105 3.365 9.9
    4.325 4.585 9.9
    7.075 7.335 13.9
    8.98 9.24 9.9
    10.71 10.97 9.9   11.22 11.48 9.9
} {
    paint_box metal1 $x1 [expr {$bottom + $pmos_y - 7.7}] $x2 [expr {$ntap_top + 0.2}]
}

# STACK between M6 and M7
paint_box metal1 9.49 1.0 10.44 1.36

# drains
foreach {x y} [list 5.93 $nmos_kb_track 8.21 $nmos_gate_track 9.11 $nmos_gate_track \
                   4.965 $pmos_kb_track 9.62 $pmos_kb_track 7.835 $pmos_gate_track] {
    via_at via2 $x $y
}
# drain pads of M3 and M1 grown down to the Metal1 and Metal2 minimum areas
# Metal2 keeps the pad's 0.2 um width to stay 0.21 um clear of the gate contact's pad (M2.b)
foreach {x top} {5.93 1.705 8.21 0.805} {
    paint_box metal1 [expr {$x - 0.15}] [expr {$top - 0.5}] [expr {$x + 0.15}] $top
    paint_box metal2 [expr {$x - 0.1}] [expr {$top - 0.72}] [expr {$x + 0.1}] [expr {$top + 0.04}]
}
paint_box metal3 [expr {$gate_spine - 0.2}] [expr {$nmos_gate_track - 0.15}] 9.26 [expr {$nmos_gate_track + 0.15}]
paint_box metal3 5.78 [expr {$nmos_kb_track - 0.15}] [expr {$kb_spine + 0.2}] [expr {$nmos_kb_track + 0.15}]
paint_box metal3 4.815 [expr {$pmos_kb_track - 0.15}] [expr {$kb_spine + 0.2}] [expr {$pmos_kb_track + 0.15}]
paint_box metal3 [expr {$gate_spine - 0.2}] [expr {$pmos_gate_track - 0.15}] 7.985 [expr {$pmos_gate_track + 0.15}]

# gate links: PMOS gates run down and NMOS gates up into the channel between the rings.
# A gate on a rail stops at its own ring.
set gates {
    pmos_dummy_left  VDD   2.98  7.85
    M2               GATE  4.71  7.85
    M4               KB    7.52  7.85
    M5               RELB  9.365 7.85
    pmos_dummy_right VDD   11.095 7.85
    nmos_dummy_left  VSS   1.37  1.9
    M3               GATE  4.71  1.9
    M1               KB    7.52  1.02
    M6               RELB  9.365 2.4
    M7               KB    10.565 2.4
    nmos_dummy_right VSS   11.975 2.4
}
foreach {name net x pad} $gates {
    if {$pad > 6} {
        set pad [expr {$pad + $pmos_y - 7.7}]
    }
    switch $net {
        VDD {
            set target $ntap_bottom
            set via via1
        }
        VSS {
            set target $ptap_top
            set via via1
        }
        default {
            set target $channel($net)
            set via via2
        }
    }
    set step [expr {$target > $pad ? 0.15 : -0.15}]
    paint_box metal2 [expr {$x - 0.1}] $pad [expr {$x + 0.1}] [expr {$target + $step}]
    via_at $via $x $target
}
paint_box metal3 -3.4 [expr {$channel(GATE) - 0.15}] 4.86 [expr {$channel(GATE) + 0.15}]
paint_box metal3 7.37 [expr {$channel(KB) - 0.15}] [expr {$kb_spine + 0.2}] [expr {$channel(KB) + 0.15}]
paint_box metal3 -3.4 [expr {$channel(RELB) - 0.15}] 9.515 [expr {$channel(RELB) + 0.15}]

# bleed resistor along the bottom, its GATE end under the gate spine
set bleed_x [expr {$gate_spine - 1.21}]
set bleed_y -4.2
box values 0 0 0 0
magic::gencell sg13g2::rppd R1 w 0.5 l 58 bar 0 doports 0
select cell R1
rotate 90
move to [snap $bleed_x]um [snap $bleed_y]um
select clear
# VSS end onto the guard ring, guard ring onto the ptap ring
# the VSS end's own Via1 pad is below M2.d, so Metal2 follows the Metal1 tie
foreach layer {metal1 metal2} {
    paint_box $layer [expr {$bleed_x + 59.545}] [expr {$bleed_y + 1.04}] [expr {$bleed_x + 60.52}] [expr {$bleed_y + 1.5}]
}
foreach x {5.0 11.0} {
    paint_box metal1 $x [expr {$bleed_y + 2.0}] [expr {$x + 0.5}] [expr {$ptap_bottom - 0.2}]
}
paint_box metal2 [expr {$gate_spine - 0.185}] [expr {$bleed_y + 1.09}] [expr {$gate_spine + 0.185}] -1.6
via_at via2 $gate_spine -1.8
paint_box metal3 [expr {$gate_spine - 0.2}] -2.0 [expr {$gate_spine + 0.2}] -0.9
via_at via3 $gate_spine -1.1

# GATE spine
paint_box metal4 [expr {$gate_spine - 0.2}] -1.3 [expr {$gate_spine + 0.2}] [expr {$pmos_gate_track + 0.2}]
foreach y [list $nmos_gate_track $channel(GATE) $pmos_gate_track] {
    via_at via3 $gate_spine $y
}

# KB capacitor beside the PMOS row, its bottom plate merged into the VDD rail
set cap_x [expr {$kb_spine - 3.45}]
set cap_y 10.8
place_device C1 cap_cmim $cap_x $cap_y w 5.7 l 5.7
paint_box metal6 [expr {$kb_spine - 0.85}] 8.8 [expr {$kb_spine + 0.85}] [expr {$cap_y + 1.0}]
paint_box metal5 [expr {$kb_spine - 0.85}] 8.9 [expr {$kb_spine + 0.85}] 10.3
paint_box via5 [expr {$kb_spine - 0.31}] 9.5 [expr {$kb_spine + 0.31}] 10.12
via_at via4 $kb_spine 9.1

# KB spine
paint_box metal4 [expr {$kb_spine - 0.2}] [expr {$nmos_kb_track - 0.2}] [expr {$kb_spine + 0.2}] 9.3
foreach y [list $nmos_kb_track $channel(KB) $pmos_kb_track] {
    via_at via3 $kb_spine $y
}

# rails on Metal5, each tied to its ring by a via stack
set cell_left -3.4
set cell_right [expr {$bleed_x + 60.9 + 0.1}]
set cell_bottom [expr {$bleed_y - 0.1}]
set cell_top 17.8
paint_box metal5 $cell_left $cell_bottom $cell_right [expr {$ptap_bottom + 0.35}]
paint_box metal5 $cell_left [expr {$ntap_top - 0.5}] $cell_right $cell_top
foreach via {via1 via2 via3 via4} {
    paint_box $via 0.0 [expr {$ptap_bottom - 0.2}] 12.4 [expr {$ptap_bottom + 0.2}]
    paint_box $via 2.0 [expr {$ntap_top - 0.2}] 12.0 [expr {$ntap_top + 0.2}]
}

# KB is labelled, not made a port, so that the extracted netlist keeps the name the testbench probes
box values 7.6um [snap [expr {$channel(KB) - 0.15}]]um 8.4um [snap [expr {$channel(KB) + 0.15}]]um
label KB c metal3

# pins
port_label VDD metal5 $cell_left [expr {$cell_top - 1.5}] [expr {$cell_left + 1}] [expr {$cell_top - 0.5}] 1
port_label GATE metal3 $cell_left [expr {$channel(GATE) - 0.15}] [expr {$cell_left + 0.5}] [expr {$channel(GATE) + 0.15}] 2
port_label RELB metal3 $cell_left [expr {$channel(RELB) - 0.15}] [expr {$cell_left + 0.5}] [expr {$channel(RELB) + 0.15}] 3
port_label VSS metal5 $cell_left [expr {$cell_bottom + 0.5}] [expr {$cell_left + 1}] [expr {$cell_bottom + 1.5}] 4

file mkdir build/gds
select top cell
gds write build/gds/fc_gate_driver.gds
quit -noprompt
