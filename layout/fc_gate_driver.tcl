source [file join [file dirname [info script]] common.tcl]

# The generator centres its drawing, gate contact included, on the cell origin. The device is moved
# so that its channel centre lands on x y instead; returns the diffusion contacts' offset from that
# centre and the gate contact's height above it.
proc place_device {name generator x y args} {
    load fc_gate_driver
    box values 0 0 0 0
    magic::gencell sg13g2::$generator $name {*}$args doports 0
    load [instance list celldef $name]
    select top cell
    set own [box values]
    box values -200um -200um 200um 200um
    select area [expr {[string match *pmos $generator] ? "pmos" : "nmos"}]
    lassign [select bbox] gate_left gate_bottom gate_right gate_top
    select clear
    select area ndiffc,pdiffc
    set contact_right [lindex [select bbox] 2]
    select clear
    select area polycont
    lassign [select bbox] - poly_bottom - poly_top
    select clear
    set centre_x [expr {($gate_left + $gate_right) / 2.0}]
    set centre_y [expr {($gate_bottom + $gate_top) / 2.0}]
    load fc_gate_driver
    select cell $name
    move to [snap [expr {[lindex $own 0] + $x - $centre_x}]]um [snap [expr {[lindex $own 1] + $y - $centre_y}]]um
    select clear
    return [list [expr {$contact_right - 0.08 - $centre_x}] [expr {($poly_bottom + $poly_top) / 2.0 - $centre_y}]]
}

# x y is the lower left corner of the bottom plate. The generator stops at 30 um a side unless its
# limits are raised.
proc place_cap {name width length x y} {
    load fc_gate_driver
    box values 0 0 0 0
    magic::gencell sg13g2::cap_cmim $name w $width l $length wmax 90 lmax 90 doports 0
    load fc_gate_driver
    select cell $name
    move to [snap $x]um [snap $y]um
    select clear
}

# rhigh laid horizontally, centred on x y
proc place_resistor {name l x y} {
    load fc_gate_driver
    box values 0 0 0 0
    magic::gencell sg13g2::rhigh $name w 0.5 l $l bar 0 doports 0
    load [instance list celldef $name]
    select top cell
    lassign [box values] own_left own_bottom
    load fc_gate_driver
    select cell $name
    rotate 90
    move to [snap [expr {$x + $own_bottom}]]um [snap [expr {$y + $own_left}]]um
    select clear
}

# rppd bars side by side, turned to lie horizontally with their poly's upper left corner on x y.
# Returns the poly length and the distance of the end contacts from the poly ends.
proc place_bars {name count l x y} {
    load fc_gate_driver
    box values 0 0 0 0
    magic::gencell sg13g2::rppd $name w 0.5 l $l nx $count bar 0 vias 0 guard 0 doports 0
    load [instance list celldef $name]
    select top cell
    lassign [box values] - own_bottom own_right
    box values -200um -200um 200um 200um
    select area poly
    lassign [select bbox] poly_left poly_bottom poly_right poly_top
    select clear
    select area polycont
    set contact_bottom [lindex [select bbox] 1]
    select clear
    load fc_gate_driver
    select cell $name
    rotate 90
    move to [snap [expr {$x - $poly_bottom + $own_bottom}]]um [snap [expr {$y - $own_right + $poly_left}]]um
    select clear
    return [list [expr {$poly_top - $poly_bottom}] [expr {$contact_bottom - $poly_bottom + 0.08}]]
}

proc via_at {layer x y} {
    paint_box $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# diffusion contact column from the device centre; dogboned devices under 0.3 um push it out
proc contact_offset {w l} {
    if {$w < 0.3} {
        return [expr {$l / 2.0 + 0.22}]
    }
    return [expr {$l / 2.0 + 0.19}]
}

# vertical Metal2 from y1 to a track at y2, with the cut at the track
proc stub {x y1 y2 via} {
    set step [expr {$y2 > $y1 ? 0.15 : -0.15}]
    paint_box metal2 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] [expr {$y2 + $step}]
    via_at $via $x $y2
}

load fc_gate_driver

# rows, left to right: name, W, L, left contact, right contact, gate, options
# narrow devices at L 0.13 um get their gate contact further out, because the generator's
# Via1 pads on gate and diffusion contacts otherwise sit closer than M2.b and V1.b allow
set nmos_row {
    nmos_dummy_left  0.15 2    VSS  VSS  VSS  {gate_to_polycont 0.28}
    M3               0.15 2    VSS  SET  GATE {gate_to_polycont 0.28}
    M8               0.3  0.13 SET  KB   ARM  {gate_to_polycont 0.35}
    M9               0.3  0.13 KB   SET  KBN  {gate_to_polycont 0.35}
    M11              0.3  0.13 VSS  KBN  KB   {gate_to_polycont 0.35}
    M13              0.5  0.13 VSS  ARM  DET  {gate_to_polycont 0.35}
    M16              0.3  1    VSS  HOLD PD   {}
    M20              0.3  0.13 VSS  PD   KBN  {gate_to_polycont 0.35}
    M19              2    0.13 VSS  PD   HOLD {}
    M21              0.3  0.13 VSS  HOLD ARM  {gate_to_polycont 0.35}
    M23              0.3  2    VSS  TIMERB TIMER {}
    M1               6    0.13 VSS  GATE PD   {}
    nmos_dummy_right 6    0.13 VSS  VSS  VSS  {}
}
set pmos_row {
    pmos_dummy_left  2    0.13 VDD  VDD  VDD   {}
    M2               2    0.13 VDD  KB   GATE  {}
    M4               6    0.25 VDD  GATE KB    {}
    M5               2    0.13 VDD  KB   RELB  {}
    M10              0.3  0.13 VDD  KBN  KB    {gate_to_polycont 0.35}
    M12              0.15 1    VDD  ARM  DET   {gate_to_polycont 0.28}
    M14              8    0.13 VDD  HOLD SENSE {}
    M17              0.3  0.13 VDD  PDA  HOLD  {gate_to_polycont 0.35}
    M18              0.3  0.13 PDA  PD   KBN   {gate_to_polycont 0.35}
    M22              0.5  0.13 VDD  TIMERB TIMER {gate_to_polycont 0.35}
    M24              2    0.13 VDD  KB   TIMERB {}
    pmos_dummy_right 0.3  0.13 VDD  VDD  VDD   {gate_to_polycont 0.35}
}

# row centre lines, ring edges and tracks; tracks may run over the devices on Metal3
set nmos_y 0.0
set pmos_y 13.9
set row_left 0.7
# the PMOS row is offset so that no PMOS gate stub meets an NMOS one in the channel
set pmos_left 1.45
set device_gap 0.7
set track_pitch 0.6
set bottom_nets {SET KB KBN ARM HOLD PD GATE}
set middle_nets {SENSE RELB DET GATE ARM KBN KB PD HOLD TIMER TIMERB}
set top_nets {KB GATE KBN ARM HOLD PDA PD}
foreach net $bottom_nets index [lsearch -all $bottom_nets *] {
    set track(bottom,$net) [expr {$nmos_y - 0.75 - $track_pitch * $index}]
}
foreach net $middle_nets index [lsearch -all $middle_nets *] {
    set track(middle,$net) [expr {5.0 + $track_pitch * $index}]
}
foreach net $top_nets index [lsearch -all $top_nets *] {
    set track(top,$net) [expr {$pmos_y + 0.75 + $track_pitch * $index}]
}
# TIMERB shares a track with SET below and PDA above, which have no spine and end left of the timer devices
set track(bottom,TIMERB) $track(bottom,SET)
set track(top,TIMERB) $track(top,PDA)

set ny1 -4.8
set ny2 3.9
set py1 9.0
set py2 [expr {$pmos_y + 4.8}]
set ptap_top [expr {$ny2 + 0.4}]
set ptap_bottom [expr {$ny1 - 0.4}]
set ntap_top [expr {$py2 + 0.4}]
set ntap_bottom [expr {$py1 - 0.4}]

# place a row and route its terminals: diffusion contacts away from the channel between
# the rows, gates into it; rail contacts go to their ring on Metal1 without Via1, whose
# lone Metal2 pad would fail M2.d (the generator calls the left contact the drain)
proc route_row {row kind left} {
    global nmos_y pmos_y device_gap track reach
    global ptap_top ptap_bottom ntap_top ntap_bottom
    if {$kind eq "nmos"} {
        set y $nmos_y
        set side -1
        set rail VSS
        set rail_ring $ptap_bottom
        set gate_ring $ptap_top
        set channel bottom
    } else {
        set y $pmos_y
        set side 1
        set rail VDD
        set rail_ring $ntap_top
        set gate_ring $ntap_bottom
        set channel top
    }
    foreach {name w l drain source gate options} $row {
        set offset [contact_offset $w $l]
        set x [expr {$left + $offset + 0.15}]
        set vias {}
        if {$drain eq $rail} {
            lappend vias viadrn 0
        }
        if {$source eq $rail} {
            lappend vias viasrc 0
        }
        if {$kind eq "nmos"} {
            set measured [place_device $name sg13_lv_nmos $x $y w $w l $l topc 1 botc 0 {*}$vias {*}$options]
        } else {
            set measured [place_device $name sg13_lv_pmos $x $y w $w l $l topc 0 botc 1 {*}$vias {*}$options]
        }
        set left [expr {$x + $offset + 0.15 + $device_gap}]
        lassign $measured offset gate_height

        foreach net [list $drain $source] contact [list [expr {$x - $offset}] [expr {$x + $offset}]] {
            if {$net eq $rail} {
                paint_box metal1 [expr {$contact - 0.13}] $y [expr {$contact + 0.13}] [expr {$rail_ring - 0.2 * $side}]
            } else {
                paint_box metal1 [expr {$contact - 0.13}] $y [expr {$contact + 0.13}] [expr {$y + 0.45 * $side}]
                stub $contact $y $track($channel,$net) via2
                lappend reach($channel,$net) $contact
            }
        }

        set pad [expr {$y + $gate_height}]
        if {$gate eq $rail} {
            stub $x $pad $gate_ring via1
        } else {
            stub $x $pad $track(middle,$gate) via2
            lappend reach(middle,$gate) $x
        }
    }
    return [expr {$left - $device_gap}]
}

set nmos_right [route_row $nmos_row nmos $row_left]
set pmos_right [route_row $pmos_row pmos $pmos_left]

# rings
set nx1 [expr {$row_left - 0.7}]
set nx2 [expr {$nmos_right + 0.7}]
set px1 [expr {$pmos_left - 0.7}]
set px2 [expr {$pmos_right + 0.7}]
paint_ring psd $nx1 $ny1 $nx2 $ny2 0 0.8
paint_ring psc $nx1 $ny1 $nx2 $ny2 0.2 0.6
paint_ring metal1 $nx1 $ny1 $nx2 $ny2 0.15 0.65
paint_box nwell [expr {$px1 - 1.3}] [expr {$py1 - 1.3}] [expr {$px2 + 1.3}] [expr {$py2 + 1.3}]
paint_ring nsd $px1 $py1 $px2 $py2 0 0.8
paint_ring nsc $px1 $py1 $px2 $py2 0.2 0.6
paint_ring metal1 $px1 $py1 $px2 $py2 0.15 0.65

# spines on Metal4, one a net, right of the rings
set spine_left [expr {$nx2 + 1.6}]
set spine_nets {GATE KB KBN TIMER ARM PD HOLD SENSE TIMERB}
foreach net $spine_nets index [lsearch -all $spine_nets *] {
    set spine($net) [expr {$spine_left + 0.8 * $index}]
}
set spine_right [expr {$spine([lindex $spine_nets end]) + 0.2}]

# long-channel NMOS along the bottom in a ptap ring whose top side is the NMOS ring's bottom side,
# HOLD end on the left under the NMOS row
set long_x [expr {$row_left - 0.4 + 50.22}]
set long_y [expr {$ny1 - 1.96}]
lassign [place_device M15 sg13_lv_nmos $long_x $long_y w 0.15 l 100 topc 1 botc 0 viasrc 0 gate_to_polycont 0.28] long_offset long_gate_height
set long_ring [expr {$long_offset + 0.85}]
set my1 [expr {$long_y - 0.96}]
paint_ring psd [expr {$long_x - $long_ring}] $my1 [expr {$long_x + $long_ring}] [expr {$ny1 - 0.8}] 0 0.8
paint_ring psc [expr {$long_x - $long_ring}] $my1 [expr {$long_x + $long_ring}] [expr {$ny1 - 0.8}] 0.2 0.6
paint_ring metal1 [expr {$long_x - $long_ring}] $my1 [expr {$long_x + $long_ring}] [expr {$ny1 - 0.8}] 0.15 0.65
set hold_x [expr {$long_x - $long_offset}]
paint_box metal1 [expr {$hold_x - 0.13}] [expr {$long_y - 0.45}] [expr {$hold_x + 0.13}] $long_y
stub $hold_x $long_y $track(bottom,HOLD) via2
lappend reach(bottom,HOLD) $hold_x
paint_box metal1 [expr {$long_x + $long_offset - 0.12}] [expr {$long_y - 0.1}] [expr {$long_x + $long_ring + 0.4}] [expr {$long_y + 0.1}]
# the stack leaves a gap where the KBN and TIMER spines pass down to R3
foreach via {via1 via2 via3 via4} {
    paint_box $via [expr {$long_x - 45}] [expr {$my1 - 0.6}] [expr {$spine(KBN) - 0.6}] [expr {$my1 - 0.2}]
    paint_box $via [expr {$spine(TIMER) + 0.6}] [expr {$my1 - 0.6}] [expr {$long_x + 45}] [expr {$my1 - 0.2}]
}

# R3 is drawn as twenty rppd bars of 87.5 um joined in series on Metal1, because Magic extracts the
# generator's bent rppd as one shorted device. The bars lie below M15 in a ptap ring whose top side
# is the bottom side of the ring of M15.
set bar_count 20
set bar_pitch 0.98
set bars_left [expr {$long_x - $long_ring + 0.5}]
set bars_top [expr {$my1 - 1.3}]
lassign [place_bars R3 $bar_count 87.5 $bars_left $bars_top] bars_length bar_end
set bars_bottom [expr {$bars_top - $bar_count * $bar_pitch + 0.48}]
set ring_left [expr {$bars_left - 0.5}]
set ring_right [expr {$bars_left + $bars_length + 0.5}]
set ring_bottom [expr {$bars_bottom - 0.5}]
paint_ring psd $ring_left $ring_bottom $ring_right [expr {$my1 - 0.8}] 0 0.8
paint_ring psc $ring_left $ring_bottom $ring_right [expr {$my1 - 0.8}] 0.2 0.6
paint_ring metal1 $ring_left $ring_bottom $ring_right [expr {$my1 - 0.8}] 0.15 0.65

# links at alternate ends, so both free ends are on the left
set left_contact [expr {$bars_left + $bar_end}]
set right_contact [expr {$bars_left + $bars_length - $bar_end}]
for {set bar 0} {$bar < $bar_count - 1} {incr bar} {
    set x [expr {$bar % 2 ? $left_contact : $right_contact}]
    set y [expr {$bars_top - 0.25 - $bar_pitch * $bar}]
    paint_box metal1 [expr {$x - 0.13}] [expr {$y - $bar_pitch - 0.23}] [expr {$x + 0.13}] [expr {$y + 0.23}]
}

# free ends onto the KBN and TIMER spines
foreach {net bar} [list KBN 0 TIMER [expr {$bar_count - 1}]] {
    set x $left_contact
    set y [expr {$bars_top - 0.25 - $bar_pitch * $bar}]
    paint_box metal1 [expr {$x - 0.13}] [expr {$y - 0.23}] [expr {$x + 0.13}] [expr {$y + 0.23}]
    paint_box metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    via_at via1 $x $y
    via_at via2 $x $y
    paint_box metal3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$spine($net) + 0.15}] [expr {$y + 0.15}]
    lappend tie($net) $y
}

# gate onto the VDD spine near the right end
set vdd_spine [expr {$long_x + 49.3}]
set long_gate [expr {$long_y + $long_gate_height}]
via_at via2 $vdd_spine $long_gate
paint_box metal3 [expr {$vdd_spine - 0.2}] [expr {$long_gate - 0.2}] [expr {$vdd_spine + 0.2}] [expr {$long_gate + 0.2}]
via_at via3 $vdd_spine $long_gate

# capacitors right of the spines: C2 and C3 with their bottom plates on the VSS rail, C1 on the VDD rail
set cell_left [expr {$long_x - $long_ring - 0.8}]
set cell_right [expr {$long_x + $long_ring + 0.8}]
set cell_bottom [expr {$ring_bottom - 0.8}]
set cell_top [expr {$py2 + 1.9}]
set vss_rail_top -4.6
set vdd_rail_bottom [expr {$cell_top - 3.0}]
set cap_left [expr {$spine_right + 1.5}]
set c2_x $cap_left
set c3_x [expr {$c2_x + 12.7 + 0.6}]
set c1_x [expr {$c3_x + 19.2 + 0.6}]
set cap_bottom [expr {$vss_rail_top - 0.3}]
place_cap C2 11.5 11.5 $c2_x $cap_bottom
place_cap C3 18 18 $c3_x $cap_bottom
place_cap C1 5.7 5.7 $c1_x [expr {$vdd_rail_bottom + 0.3 - 6.9}]

# C4 over R3, its bottom plate in the VSS rail and its top plate a TopMetal1 space below those of C2 and C3
set c4_width 88
set c4_length 22
set c4_x [expr {$long_x - $long_ring}]
set c4_y [expr {$cap_bottom - 0.1 - $c4_length - 1.2}]
place_cap C4 $c4_width $c4_length $c4_x $c4_y

# top plates reach their spines on TopMetal1 tabs, stacked apart by the TopMetal1 space. The tab of
# TIMER runs down over the VSS rail onto C4.
foreach {net plate tab} [list SENSE $c2_x 0.5 HOLD $c3_x 9.0 KB $c1_x [expr {$vdd_rail_bottom - 2.4}] TIMER {} [expr {$vss_rail_top + 0.3}]] {
    set x $spine($net)
    if {$net eq "TIMER"} {
        paint_box metal6 [expr {$x - 0.85}] [expr {$c4_y + $c4_length}] [expr {$x + 0.85}] [expr {$tab + 1.7}]
    } else {
        paint_box metal6 [expr {$x - 0.85}] $tab [expr {$plate + 1.5}] [expr {$tab + 1.7}]
    }
    paint_box metal5 [expr {$x - 0.85}] [expr {$tab + 0.1}] [expr {$x + 0.85}] [expr {$tab + 1.5}]
    paint_box via5 [expr {$x - 0.31}] [expr {$tab + 0.7}] [expr {$x + 0.31}] [expr {$tab + 1.32}]
    via_at via4 $x [expr {$tab + 0.3}]
    lappend plate_tie($net) [expr {$tab + 0.3}]
}

# rhigh resistors under the capacitors, laid horizontally; SENSE and GATE ends face the spines
set r2_y 1.0
set r1_y 3.4
set r2_x [expr {$cap_left + 26.45}]
set r1_x [expr {$cap_left + 13.7}]
place_resistor R2 50 $r2_x $r2_y
place_resistor R1 24.5 $r1_x $r1_y
# the generator's end pads are below the Metal2 minimum area (M2.d), so each is grown
foreach {x y} [list [expr {$r2_x - 25.24}] $r2_y [expr {$r2_x + 25.24}] $r2_y [expr {$r1_x - 12.49}] $r1_y [expr {$r1_x + 12.49}] $r1_y] {
    paint_box metal2 [expr {$x - 0.18}] [expr {$y - 0.3}] [expr {$x + 0.18}] [expr {$y + 0.3}]
}
foreach {net x y} [list SENSE [expr {$r2_x - 25.24}] $r2_y GATE [expr {$r1_x - 12.49}] $r1_y] {
    via_at via2 $x $y
    paint_box metal3 [expr {$spine($net) - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    lappend tie($net) $y
}
set vdd_end [expr {$r2_x + 25.24}]
via_at via2 $vdd_end $r2_y
paint_box metal3 [expr {$vdd_end - 0.15}] [expr {$r2_y - 0.15}] [expr {$vdd_spine + 0.15}] [expr {$r2_y + 0.15}]
via_at via3 $vdd_spine $r2_y
# R1's VSS end onto its guard ring, the guard rings onto each other and onto the ring of M15
paint_box metal1 [expr {$r1_x + 12.3}] [expr {$r1_y - 0.2}] [expr {$r1_x + 13.3}] [expr {$r1_y + 0.2}]
foreach x [list [expr {$cap_left + 5}] [expr {$cap_left + 20}]] {
    paint_box metal1 $x [expr {$r2_y + 0.8}] [expr {$x + 0.5}] [expr {$r1_y - 0.8}]
}
foreach x [list [expr {$cap_left + 5}] [expr {$cap_left + 30}] [expr {$cap_left + 50}]] {
    paint_box metal1 $x [expr {$ny1 - 0.8}] [expr {$x + 0.5}] [expr {$r2_y - 0.8}]
}

# VDD spine from the gate of M15 to the VDD rail
paint_box metal4 [expr {$vdd_spine - 0.2}] [expr {$long_gate - 0.2}] [expr {$vdd_spine + 0.2}] [expr {$cell_top - 0.9}]
via_at via4 $vdd_spine [expr {$cell_top - 1.1}]

# tracks, each from its leftmost cut to its spine; GATE, DET and RELB also run to the left edge
foreach name [array names reach] {
    lassign [split $name ,] channel net
    set xs [lsort -real $reach($name)]
    set x1 [expr {[lindex $xs 0] - 0.15}]
    set x2 [expr {[lindex $xs end] + 0.15}]
    if {[info exists spine($net)]} {
        set x2 [expr {$spine($net) + 0.15}]
        lappend tie($net) $track($name)
    }
    if {$channel eq "middle" && $net in {GATE DET RELB}} {
        set x1 $cell_left
    }
    paint_box metal3 $x1 [expr {$track($name) - 0.15}] $x2 [expr {$track($name) + 0.15}]
}
foreach net $spine_nets {
    set ys [lsort -real $tie($net)]
    set ends $ys
    if {[info exists plate_tie($net)]} {
        set ends [lsort -real [concat $ys $plate_tie($net)]]
    }
    set x $spine($net)
    paint_box metal4 [expr {$x - 0.2}] [expr {[lindex $ends 0] - 0.2}] [expr {$x + 0.2}] [expr {[lindex $ends end] + 0.2}]
    foreach y $ys {
        via_at via3 $x $y
    }
}

# rails on Metal5, each ring tied to its own by a via stack
paint_box metal5 $cell_left $cell_bottom $cell_right $vss_rail_top
paint_box metal5 $cell_left $vdd_rail_bottom $cell_right $cell_top
foreach via {via1 via2 via3 via4} {
    paint_box $via [expr {$nx1 + 1.5}] [expr {$ptap_bottom - 0.2}] [expr {$nx2 - 1.0}] [expr {$ptap_bottom + 0.2}]
    paint_box $via [expr {$px1 + 1.0}] [expr {$ntap_top - 0.2}] [expr {$px2 - 1.0}] [expr {$ntap_top + 0.2}]
}

# inner nets are labelled, not made ports, so that the extraction keeps the names that testbenches probe
foreach {net channel} {KB middle KBN middle ARM middle PD middle HOLD middle SENSE middle TIMER middle TIMERB middle SET bottom PDA top} {
    set x [lindex [lsort -real $reach($channel,$net)] 0]
    box values [snap $x]um [snap [expr {$track($channel,$net) - 0.15}]]um [snap [expr {$x + 0.3}]]um [snap [expr {$track($channel,$net) + 0.15}]]um
    label $net c metal3
}

# pins
port_label VDD metal5 $cell_left [expr {$cell_top - 1.5}] [expr {$cell_left + 1}] [expr {$cell_top - 0.5}] 1
foreach {net index} {DET 2 GATE 3 RELB 4} {
    set y $track(middle,$net)
    paint_box metal3 $cell_left [expr {$y - 0.15}] [expr {$cell_left + 1.0}] [expr {$y + 0.15}]
    port_label $net metal3 $cell_left [expr {$y - 0.15}] [expr {$cell_left + 0.5}] [expr {$y + 0.15}] $index
}
port_label VSS metal5 $cell_left [expr {$cell_bottom + 0.5}] [expr {$cell_left + 1}] [expr {$cell_bottom + 1.5}] 5

file mkdir build/gds
select top cell
gds write build/gds/fc_gate_driver.gds
quit -noprompt
