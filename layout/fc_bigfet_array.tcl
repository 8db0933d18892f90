set units 40
set columns 8

set rows [expr {($units + $columns - 1) / $columns}]

# unit guard rings overlap: the pitch is the ring's outer size less its 0.3 um width
set pitch_x 7.14
set pitch_y 6.18

source [file join [file dirname [info script]] common.tcl]

# unit: 12 x 5 um fingers with its own ptap ring, centred on the origin
load fc_bigfet_unit
box values 0 0 0 0
magic::gencell sg13g2::sg13_lv_nmos device w 5 l 0.13 nf 12 guard 1 conn_gates 1 doports 0
load [instance list celldef device]
select top cell
set own [box values]
load fc_bigfet_unit
# gencell leaves the device off the origin; its own bounding box gives the move that centres it
select cell device
move to [lindex $own 0]um [lindex $own 1]um
select clear

# the offsets below follow the generator's device: strips at a 0.51 um pitch ending at 2.365 um,
# gate lines on Metal2 from 2.62 to 2.82 um

# drain strap above the centre line, source strap below
paint_box metal3 -3.2 0.12 3.2 2.6
paint_box metal3 -3.2 -2.6 3.2 -0.12

# Via2 cuts one by one on the 0.2 um Metal2 strips; drains are the even strips
for {set finger 0} {$finger <= 12} {incr finger} {
    set x [expr {-3.06 + 0.51 * $finger}]
    set side [expr {$finger % 2 == 0 ? 1 : -1}]
    for {set cut 0} {$cut < 5} {incr cut} {
        set y [expr {$side * (0.27 + 0.41 * $cut)}]
        paint_box via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}

# array: odd rows are flipped so that straps of one net face each other
load fc_bigfet_array
box values 0 0 0 0
for {set index 0} {$index < $units} {incr index} {
    set row [expr {$index / $columns}]
    set column [expr {$index % $columns}]
    set x [expr {$column * $pitch_x}]
    set y [expr {$row * $pitch_y}]
    if {$row % 2 == 0} {
        getcell fc_bigfet_unit child 0 0 parent [snap $x]um [snap $y]um
    } else {
        getcell fc_bigfet_unit v child 0 0 parent [snap $x]um [snap $y]um
    }
    identify unit_${row}_${column}
}

set core_left -3.72
set core_bottom -3.24
set core_right [expr {($columns - 1) * $pitch_x + 3.72}]
set core_top [expr {($rows - 1) * $pitch_y + 3.24}]

# Metal4 bands over the straps, VSS on even bands and VDD on odd ones
set bands {}
for {set band 0} {$band <= $rows} {incr band} {
    set bottom [expr {$band == 0 ? -2.6 : ($band - 1) * $pitch_y + 0.12}]
    set top [expr {$band == $rows ? ($rows - 1) * $pitch_y + 2.6 : $band * $pitch_y - 0.12}]
    lappend bands [list $bottom $top [expr {$band % 2 == 0 ? "VSS" : "VDD"}]]
    paint_box metal4 -3.2 $bottom [expr {($columns - 1) * $pitch_x + 3.2}] $top
}
set band_bottom [lindex $bands 0 0]
set band_top [lindex $bands end 1]

# cell outline: rails at least 60 um wide
set margin 5.0
set cell_left [expr {$core_left - $margin}]
set cell_right [expr {$core_right + $margin}]
if {$cell_right - $cell_left < 60.5} {
    set extra [expr {(60.5 - ($cell_right - $cell_left)) / 2.0}]
    set cell_left [expr {$cell_left - $extra}]
    set cell_right [expr {$cell_right + $extra}]
}
set cell_bottom [expr {$core_bottom - $margin}]
set cell_top [expr {$core_top + $margin}]

# rails: VSS along the bottom edge, VDD along the top edge
set south_top [expr {$band_bottom - 0.3}]
set north_bottom [expr {$band_top + 0.3}]
foreach layer {metal5 metal6} {
    paint_box $layer $cell_left $cell_bottom $cell_right $south_top
    paint_box $layer $cell_left $north_bottom $cell_right $cell_top
}

# Metal5 and TopMetal1 fingers, VDD over even columns and VSS over odd ones
for {set column 0} {$column < $columns} {incr column} {
    set x [expr {$column * $pitch_x}]
    if {$column % 2 == 0} {
        set net VDD
        paint_box metal5 [expr {$x - 3.45}] $band_bottom [expr {$x + 3.45}] $north_bottom
        paint_box metal6 [expr {$x - 2.63}] [expr {$band_bottom + 1.4}] [expr {$x + 2.63}] $north_bottom
        paint_box via5 [expr {$x - 2.31}] [expr {$band_bottom + 1.72}] [expr {$x + 2.31}] [expr {$north_bottom - 0.32}]
    } else {
        set net VSS
        paint_box metal5 [expr {$x - 3.45}] $south_top [expr {$x + 3.45}] $band_top
        paint_box metal6 [expr {$x - 2.63}] $south_top [expr {$x + 2.63}] [expr {$band_top - 1.4}]
        paint_box via5 [expr {$x - 2.31}] [expr {$south_top + 0.32}] [expr {$x + 2.31}] [expr {$band_top - 1.72}]
    }
    set left [expr {max($x - 3.45, -3.2) + 0.06}]
    set right [expr {min($x + 3.45, ($columns - 1) * $pitch_x + 3.2) - 0.06}]
    foreach band $bands {
        lassign $band bottom top band_net
        if {$band_net eq $net} {
            paint_box via4 $left [expr {$bottom + 0.06}] $right [expr {$top - 0.06}]
        }
    }
}
foreach {bottom top} [list $cell_bottom $south_top $north_bottom $cell_top] {
    paint_box via5 [expr {$cell_left + 0.32}] [expr {$bottom + 0.32}] [expr {$cell_right - 0.32}] [expr {$top - 0.32}]
}

# strap Via3 arrays, one a strap of every unit
for {set index 0} {$index < $units} {incr index} {
    set row [expr {$index / $columns}]
    set column [expr {$index % $columns}]
    set x [expr {$column * $pitch_x}]
    set y [expr {$row * $pitch_y}]
    set drain_low [expr {$row % 2 == 0 ? $y + 0.18 : $y - 2.54}]
    set source_low [expr {$row % 2 == 0 ? $y - 2.54 : $y + 0.18}]
    paint_box via3 [expr {$x - 3.14}] $drain_low [expr {$x + 3.14}] [expr {$drain_low + 2.36}]
    paint_box via3 [expr {$x - 3.14}] $source_low [expr {$x + 3.14}] [expr {$source_low + 2.36}]
}

# gate bus: Metal2 links between units, a spine on the left and the GATE pin
set spine_left [expr {$core_left - 0.7}]
set spine_right [expr {$core_left + 0.1}]
paint_box metal2 $spine_left -2.865 $spine_right [expr {($rows - 1) * $pitch_y + 2.865}]
for {set index 0} {$index < $units} {incr index} {
    set row [expr {$index / $columns}]
    set column [expr {$index % $columns}]
    set x [expr {$column * $pitch_x}]
    set y [expr {$row * $pitch_y}]
    set next [expr {$column == 0 ? $spine_right : $x - $pitch_x + 3.06}]
    foreach side {1 -1} {
        set near [expr {$y + $side * 2.62}]
        set far [expr {$y + $side * 2.82}]
        paint_box metal2 [expr {$next - 0.01}] [expr {min($near, $far)}] [expr {$x - 3.06}] [expr {max($near, $far)}]
    }
}
set gate_y [expr {($rows - 1) * $pitch_y / 2.0}]
paint_box metal2 $cell_left [expr {$gate_y - 0.5}] $spine_right [expr {$gate_y + 0.5}]

# ptap guard ring on VSS, overlapping the outer unit rings
paint_ring psd $core_left $core_bottom $core_right $core_top -0.3 1.5
paint_ring psc $core_left $core_bottom $core_right $core_top 0.3 1.2
paint_ring metal1 $core_left $core_bottom $core_right $core_top 0.15 1.3

# narrow Metal1 links to the unit rings; a wide ring touching them would break M1.e at the gate lines
for {set index 0} {$index < $units} {incr index} {
    set row [expr {$index / $columns}]
    set column [expr {$index % $columns}]
    set x [expr {$column * $pitch_x}]
    set y [expr {$row * $pitch_y}]
    if {$row == 0} {
        paint_box metal1 [expr {$x - 0.14}] [expr {$core_bottom - 0.2}] [expr {$x + 0.14}] [expr {$core_bottom + 0.2}]
    }
    if {$row == $rows - 1} {
        paint_box metal1 [expr {$x - 0.14}] [expr {$core_top - 0.2}] [expr {$x + 0.14}] [expr {$core_top + 0.2}]
    }
    if {$column == 0} {
        paint_box metal1 [expr {$core_left - 0.2}] [expr {$y - 0.14}] [expr {$core_left + 0.2}] [expr {$y + 0.14}]
    }
    if {$column == $columns - 1} {
        paint_box metal1 [expr {$core_right - 0.2}] [expr {$y - 0.14}] [expr {$core_right + 0.2}] [expr {$y + 0.14}]
    }
}

# ntap guard ring on VDD
paint_ring nwell $core_left $core_bottom $core_right $core_top 2.5 4.5
paint_ring nsd $core_left $core_bottom $core_right $core_top 2.9 4.1
paint_ring nsc $core_left $core_bottom $core_right $core_top 3.2 3.8
paint_ring metal1 $core_left $core_bottom $core_right $core_top 2.9 4.1

# ring ties: a via stack of their own up to each rail
foreach {bottom top} [list [expr {$core_bottom - 1.2}] [expr {$core_bottom - 0.2}] \
                          [expr {$core_top + 3.0}] [expr {$core_top + 4.0}]] {
    foreach via {via1 via2 via3 via4} {
        paint_box $via [expr {$core_left + 2.0}] $bottom [expr {$core_right - 2.0}] $top
    }
}

# pins
set middle [expr {($cell_left + $cell_right) / 2.0}]
port_label VDD metal6 [expr {$middle - 1}] [expr {$cell_top - 2}] [expr {$middle + 1}] [expr {$cell_top - 1}] 1
port_label GATE metal2 $cell_left [expr {$gate_y - 0.5}] [expr {$cell_left + 1}] [expr {$gate_y + 0.5}] 2
port_label VSS metal6 [expr {$middle - 1}] [expr {$cell_bottom + 1}] [expr {$middle + 1}] [expr {$cell_bottom + 2}] 3

file mkdir build/gds
select top cell
gds write build/gds/fc_bigfet_array.gds
quit -noprompt
