source [file join [file dirname [info script]] common.tcl]

# the generator draws the device off the origin; its own bounding box gives the move that centres it
proc place_device {instance x y generator args} {
    load fc_trigger
    box values 0 0 0 0
    magic::gencell $generator $instance {*}$args
    load [instance list celldef $instance]
    select top cell
    set own [box values]
    load fc_trigger
    select cell $instance
    move to [snap [expr {[lindex $own 0] + $x}]]um [snap [expr {[lindex $own 1] + $y}]]um
    select clear
}

# Via2 cuts one by one on the 0.2 um Metal2 strips of one half of the device
proc strip_cuts {first pitch strips side} {
    foreach strip $strips {
        set x [expr {$first + $pitch * $strip}]
        for {set cut 0} {$cut < 6} {incr cut} {
            set y [expr {$side * (0.27 + 0.41 * $cut)}]
            paint_box via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        }
    }
}

# cell outline, whose height is C1's bottom plate
set cell_left -4.5
set cell_top 7.3
set rail_bottom [expr {$cell_top - 3.0}]

# capacitor's lower left corner, Metal5 bottom plate 38.2 um square
set cap_x 5.0
set cap_y [expr {$cell_top - 38.2}]
set cell_right [expr {$cap_x + 38.2}]

# GATE stack, from the device's centre line down
set gate_top -0.12
set gate_bottom [expr {$gate_top - 5.94}]

load fc_trigger

place_device M1 0 0 sg13g2::sg13_lv_pmos w 6 l 0.13 nf 8 guard 1 conn_gates 1 doports 0

# cap_cmim without guard, which would make it a cap_rfcmim
# the generator stops at 30 um a side by default, well inside the kit's largest MIM (MIM.g)
load fc_trigger
box values 0 0 0 0
magic::gencell sg13g2::cap_cmim C1 w 37 l 37 wmax 40 lmax 40 doports 0
load fc_trigger
select cell C1
move to [snap $cap_x]um [snap $cap_y]um
select clear

# drains onto GATE below the centre line, sources onto VDD above it
strip_cuts -2.04 0.51 {1 3 5 7} -1
strip_cuts -2.04 0.51 {0 2 4 6 8} 1
paint_box metal3 -2.3 $gate_bottom 2.3 $gate_top
paint_box metal3 -2.3 0.12 4.1 [expr {$cell_top - 0.2}]
paint_box metal3 3.0 -1.5 4.1 0.12

# ntap ring tied to the VDD strap through Metal1 widened on the right, Via1 and Via2
paint_box metal1 2.4 -1.5 3.9 1.5
paint_box via1 3.0 -1.3 3.8 1.3
paint_box via2 3.0 -1.3 3.8 1.3

# ptap ring round the well, left for the macro assembly to tie to VSS
paint_ring psd -3.51 -4.55 4.4 4.55 0 0.8
paint_ring psc -3.51 -4.55 4.4 4.55 0.2 0.6
paint_ring metal1 -3.51 -4.55 4.4 4.55 0.15 0.65

# VDD rail on Metal5 along the top edge, joining the bottom plate
paint_box metal5 $cell_left $rail_bottom $cell_right $cell_top
paint_box metal4 -2.3 [expr {$rail_bottom + 0.2}] 4.1 [expr {$cell_top - 0.2}]
paint_box via3 -2.1 [expr {$rail_bottom + 0.4}] 3.9 [expr {$cell_top - 0.4}]
paint_box via4 -2.1 [expr {$rail_bottom + 0.4}] 3.9 [expr {$cell_top - 0.4}]

# GATE up to TopMetal1 over the device, across the top plate and on to the right edge
paint_box metal4 -2.3 $gate_bottom 2.3 $gate_top
paint_box via3 -2.1 [expr {$gate_bottom + 0.2}] 2.1 [expr {$gate_top - 0.2}]
paint_box via4 -2.1 [expr {$gate_bottom + 0.2}] 2.1 [expr {$gate_top - 0.2}]
paint_box metal5 -2.3 $gate_bottom 2.3 $gate_top
paint_box via5 -1.9 [expr {$gate_bottom + 0.4}] 1.9 [expr {$gate_top - 0.4}]
paint_box metal6 -2.3 $gate_bottom [expr {$cap_x + 1.5}] $gate_top
paint_box metal6 [expr {$cap_x + 36.9}] $gate_bottom $cell_right $gate_top

# DET from the gate line to the left edge
set det_y 3.22
paint_box metal2 $cell_left [expr {$det_y - 0.1}] -2.04 [expr {$det_y + 0.1}]
paint_box metal2 $cell_left [expr {$det_y - 0.3}] [expr {$cell_left + 1.0}] [expr {$det_y + 0.3}]

# pins
port_label VDD metal5 [expr {$cell_right - 2}] $rail_bottom $cell_right $cell_top 1
port_label DET metal2 $cell_left [expr {$det_y - 0.3}] [expr {$cell_left + 1}] [expr {$det_y + 0.3}] 2
port_label GATE metal6 [expr {$cell_right - 1.5}] $gate_bottom $cell_right $gate_top 3

file mkdir build/gds
select top cell
gds write build/gds/fc_trigger.gds
quit -noprompt
