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

# Turns a placed device a quarter to the left about its channel centre x y, so that the
# generator's right contact ends on top and its gate contact on the left.
proc turn_left {name x y} {
    load fc_gate_driver
    select cell $name
    lassign [box values] left - - top
    rotate 270
    select cell $name
    move to [snap [expr {$x + $y - $top}]]um [snap [expr {$y + $left - $x}]]um
    select clear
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

# rhigh standing upright without a guard ring of its own, body centred on x y
proc place_resistor {name l x y} {
    load fc_gate_driver
    box values 0 0 0 0
    magic::gencell sg13g2::rhigh $name w 0.5 l $l bar 0 guard 0 doports 0
    load [instance list celldef $name]
    select top cell
    lassign [box values] own_left own_bottom
    load fc_gate_driver
    select cell $name
    move to [snap [expr {$x + $own_left}]]um [snap [expr {$y + $own_bottom}]]um
    select clear
}

# One rhigh folded into two legs that hang from their end vias at x y and x + pitch y, with the
# generator's end geometry. It is drawn by hand because Magic extracts the generator's snake
# as one device with both ends on one net. Magic reads l as the body's area over its width, so
# the legs are sized for that. The cell's name starts with rhigh, so the GDS gets the
# resistor layers that Magic leaves out. Returns the length of a leg.
proc place_folded {name l pitch x y} {
    set leg [expr {($l - $pitch + 0.5) / 2.0}]
    load rhigh_fold
    foreach left [list 0 $pitch] {
        paint_box xres [expr {$left - 0.25}] [expr {-0.24 - $leg}] [expr {$left + 0.25}] -0.24
        paint_box poly [expr {$left - 0.25}] -0.24 [expr {$left + 0.25}] 0.19
        paint_box pc [expr {$left - 0.18}] -0.04 [expr {$left + 0.18}] 0.12
        paint_box metal1 [expr {$left - 0.23}] -0.145 [expr {$left + 0.23}] 0.145
        via_at via1 $left 0
        paint_box metal2 [expr {$left - 0.18}] -0.3 [expr {$left + 0.18}] 0.3
    }
    paint_box xres -0.25 [expr {-0.24 - $leg}] [expr {$pitch + 0.25}] [expr {0.26 - $leg}]
    load fc_gate_driver
    box values 0 0 0 0
    getcell rhigh_fold child 0 0 parent [snap $x]um [snap $y]um
    identify $name
    select clear
    return $leg
}

# rppd bars side by side, standing, with their poly's upper left corner on x y. Returns the poly
# length and the distance of the end contacts from the poly ends.
proc place_bars {name count l x y} {
    load fc_gate_driver
    box values 0 0 0 0
    magic::gencell sg13g2::rppd $name w 0.5 l $l nx $count bar 0 vias 0 guard 0 doports 0
    load [instance list celldef $name]
    select top cell
    lassign [box values] own_left own_bottom
    box values -200um -200um 200um 200um
    select area poly
    lassign [select bbox] poly_left poly_bottom poly_right poly_top
    select clear
    select area polycont
    set contact_bottom [lindex [select bbox] 1]
    select clear
    load fc_gate_driver
    select cell $name
    move to [snap [expr {$x - $poly_left + $own_left}]]um [snap [expr {$y - $poly_top + $own_bottom}]]um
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
    M25              2    0.13 PD   VSS  KICK {}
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
# KICK takes the lowest middle track, so that the gate stub of M25 ends well below that of the
# PMOS dummy standing over it
set middle_nets {KICK RELB DET SENSE GATE ARM KBN KB PD HOLD TIMER TIMERB}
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
set spine_nets {GATE KB KBN TIMER ARM PD HOLD SENSE TIMERB KICK}
foreach net $spine_nets index [lsearch -all $spine_nets *] {
    set spine($net) [expr {$spine_left + 0.8 * $index}]
}
set spine_right [expr {$spine([lindex $spine_nets end]) + 0.2}]

# The cell is as tall as M15, which stands right of the spines in a ptap ring of its own with
# its HOLD end at the top edge and its gate contact on the left.
set cell_left [expr {$nx1 - 0.8}]
set cell_top [expr {$py2 + 1.9}]
set vdd_rail_bottom [expr {$cell_top - 3.0}]

# ring 1 um right of the spines and flush with the top edge, drain contact 50.22 um above the channel centre
set long_x [expr {$spine_right + 1.0 + 1.96}]
set long_y [expr {$cell_top - 1.65 - 50.22}]
lassign [place_device M15 sg13_lv_nmos $long_x $long_y w 0.15 l 100 topc 1 botc 0 viadrn 0 gate_to_polycont 0.28] long_offset long_gate_height
turn_left M15 $long_x $long_y
set long_ring [expr {$long_offset + 0.85}]
set m15_left [expr {$long_x - 1.16}]
set m15_right [expr {$long_x + 0.96}]
set m15_bottom [expr {$long_y - $long_ring}]
paint_ring psd $m15_left $m15_bottom $m15_right [expr {$long_y + $long_ring}] 0 0.8
paint_ring psc $m15_left $m15_bottom $m15_right [expr {$long_y + $long_ring}] 0.2 0.6
paint_ring metal1 $m15_left $m15_bottom $m15_right [expr {$long_y + $long_ring}] 0.15 0.65
set cell_bottom [expr {$m15_bottom - 0.8}]
set vss_rail_top [expr {$cell_bottom + 3.0}]

# source end onto the ring, gate onto the VDD rail, and the drain onto a HOLD line above the top
# tracks; the drain's pads from the generator are below M1.d and M2.d, so they are grown
paint_box metal1 [expr {$long_x - 0.1}] [expr {$m15_bottom - 0.4}] [expr {$long_x + 0.1}] [expr {$long_y - $long_offset + 0.12}]
set hold_y [expr {$long_y + $long_offset}]
paint_box metal1 $long_x [expr {$hold_y - 0.13}] [expr {$long_x + 0.45}] [expr {$hold_y + 0.13}]
paint_box metal2 [expr {$long_x - 0.05}] [expr {$hold_y - 0.15}] [expr {$long_x + 0.5}] [expr {$hold_y + 0.15}]
via_at via2 [expr {$long_x + 0.25}] $hold_y
paint_box metal3 [expr {$spine(HOLD) - 0.15}] [expr {$hold_y - 0.15}] [expr {$long_x + 0.4}] [expr {$hold_y + 0.15}]
lappend tie(HOLD) $hold_y
set long_gate [expr {$long_x - $long_gate_height}]
set gate_top [expr {$hold_y - 0.72}]
via_at via2 $long_gate $gate_top
paint_box metal3 [expr {$long_gate - 0.2}] [expr {$gate_top - 0.2}] [expr {$long_gate + 0.2}] [expr {$gate_top + 0.2}]
via_at via3 $long_gate $gate_top
paint_box metal4 [expr {$long_gate - 0.2}] [expr {$gate_top - 0.2}] [expr {$long_gate + 0.2}] [expr {$gate_top + 0.2}]
via_at via4 $long_gate $gate_top

# R3 is drawn as twenty rppd bars of 87.5 um joined in series on Metal1, because Magic extracts the
# generator's bent rppd as one shorted device. The bars stand right of M15 in a ptap ring whose left
# side is the right side of the ring of M15, with their top contacts on the KBN track.
set bar_count 20
set bar_pitch 0.98
set ring_left [expr {$m15_right + 0.8}]
set bars_left [expr {$ring_left + 0.5}]
set bars_top [expr {$track(middle,KBN) + 0.15}]
lassign [place_bars R3 $bar_count 87.5 $bars_left $bars_top] bars_length bar_end
set ring_right [expr {$bars_left + $bar_count * $bar_pitch - 0.48 + 0.5}]
set ring_bottom [expr {$bars_top - $bars_length - 0.5}]
paint_ring psd $ring_left $ring_bottom $ring_right [expr {$bars_top + 0.5}] 0 0.8
paint_ring psc $ring_left $ring_bottom $ring_right [expr {$bars_top + 0.5}] 0.2 0.6
paint_ring metal1 $ring_left $ring_bottom $ring_right [expr {$bars_top + 0.5}] 0.15 0.65
# C4 reaches past the ring on the right, because the spines' tabs bar it on the left
set c4_extra 3.4
set cell_right [expr {$ring_right + 0.8 + $c4_extra}]

# links at alternate ends, so both free ends are on top
set top_contact [expr {$bars_top - $bar_end}]
set bottom_contact [expr {$bars_top - $bars_length + $bar_end}]
for {set bar 0} {$bar < $bar_count - 1} {incr bar} {
    set x [expr {$bars_left + 0.25 + $bar_pitch * $bar}]
    set y [expr {$bar % 2 ? $top_contact : $bottom_contact}]
    paint_box metal1 [expr {$x - 0.23}] [expr {$y - 0.13}] [expr {$x + $bar_pitch + 0.23}] [expr {$y + 0.13}]
}

# free ends: KBN straight onto its track, TIMER up a stub onto its own
set kbn_end [expr {$bars_left + 0.25}]
set timer_end [expr {$bars_left + 0.25 + $bar_pitch * ($bar_count - 1)}]
foreach x [list $kbn_end $timer_end] {
    paint_box metal1 [expr {$x - 0.23}] [expr {$top_contact - 0.13}] [expr {$x + 0.23}] [expr {$top_contact + 0.13}]
    paint_box metal2 [expr {$x - 0.2}] [expr {$top_contact - 0.2}] [expr {$x + 0.2}] [expr {$top_contact + 0.2}]
    via_at via1 $x $top_contact
}
via_at via2 $kbn_end $top_contact
lappend reach(middle,KBN) $kbn_end
stub $timer_end $top_contact $track(middle,TIMER) via2
lappend reach(middle,TIMER) $timer_end

# R23, R2 and R1 stand below the right end of the NMOS row with their end vias on top, in a ptap
# ring whose top side is the bottom side of the NMOS ring. R23 stands 3 um off R2, which keeps
# KICK's coupling to SENSE near 1 fF.
set res_top [expr {$ny1 - 0.8}]
set end_y [expr {$res_top - 0.69}]
set r1_x [expr {$nx2 - 0.75}]
set r2_x [expr {$r1_x - 1.5}]
set r23_x [expr {$r2_x - 4.48}]
set leg [place_folded R23 150 0.98 $r23_x $end_y]
place_resistor R2 50 $r2_x [expr {$end_y - 0.24 - 25}]
place_resistor R1 24.5 $r1_x [expr {$end_y - 0.24 - 12.25}]
set res_left [expr {$r23_x - 0.75}]
set res_bottom [expr {$end_y - 0.24 - $leg - 0.5}]
paint_ring psd $res_left $res_bottom $nx2 $res_top 0 0.8
paint_ring psc $res_left $res_bottom $nx2 $res_top 0.2 0.6
paint_ring metal1 $res_left $res_bottom $nx2 $res_top 0.15 0.65

# the generator's end pads are below the Metal2 minimum area (M2.d), so each is grown
set r2_bottom [expr {$end_y - 0.48 - 50}]
set r1_bottom [expr {$end_y - 0.48 - 24.5}]
foreach {x y} [list $r2_x $end_y $r2_x $r2_bottom $r1_x $end_y $r1_x $r1_bottom] {
    paint_box metal2 [expr {$x - 0.18}] [expr {$y - 0.3}] [expr {$x + 0.18}] [expr {$y + 0.3}]
}

# top ends down stubs onto lines of their own and on to the KICK, SENSE and GATE spines
foreach {net x line} [list KICK [expr {$r23_x + 0.98}] 0.6 GATE $r1_x 1.2 SENSE $r2_x 1.8] {
    set y [expr {$end_y - $line}]
    stub $x $end_y $y via2
    paint_box metal3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$spine($net) + 0.15}] [expr {$y + 0.15}]
    lappend tie($net) $y
}

# VSS ends onto the ring on Metal1, R2's VDD end across to the gate contact of M15
paint_box metal1 [expr {$res_left - 0.4}] [expr {$end_y - 0.1}] [expr {$r23_x + 0.13}] [expr {$end_y + 0.1}]
paint_box metal1 [expr {$r1_x - 0.13}] [expr {$r1_bottom - 0.1}] [expr {$nx2 + 0.4}] [expr {$r1_bottom + 0.1}]
via_at via2 $r2_x $r2_bottom
via_at via2 $long_gate $r2_bottom
paint_box metal3 [expr {$r2_x - 0.15}] [expr {$r2_bottom - 0.15}] [expr {$long_gate + 0.15}] [expr {$r2_bottom + 0.15}]

# C4 over R3 and M15 with its bottom plate in the VSS rail, and C1 hanging from the VDD rail.
# The kit's cap_cmim takes its top plate as the first terminal, so C5's bottom plate is KICK. It
# stands on a Metal5 island of its own above C4, 1.8 um clear of C4's plate, to keep KICK's
# capacitance to VSS small.
set c4_x [expr {$cell_right - $c4_extra - 23.2}]
place_cap C4 [expr {22 + $c4_extra}] 88 $c4_x $cell_bottom
set c5_x [expr {$cell_right - 9.2}]
set c5_y [expr {$cell_bottom + 91.0}]
place_cap C5 8 8 $c5_x $c5_y
set c1_x [expr {$c5_x - 7.5}]
place_cap C1 5.7 5.7 $c1_x [expr {$vdd_rail_bottom - 6.6}]

# C3 and C2 hang from the VSS band on the left, their bottom plates joined
set band_bottom [expr {$ny1 - 0.8}]
set c3_y [expr {$band_bottom - 18.9}]
set c2_y [expr {$c3_y - 12.8}]
place_cap C3 18 18 $cell_left $c3_y
place_cap C2 11.5 11.5 $cell_left $c2_y
paint_box metal5 $cell_left [expr {$c2_y + 12.7}] [expr {$cell_left + 12.7}] $c3_y

# KICK runs on from its spine above C4 and rises into C5; C5's top plate rises onto the VDD rail
set kick_y [expr {$track(middle,KBN) - 1.5}]
set kick_x [expr {$c5_x + 0.7}]
paint_box metal3 [expr {$spine(KICK) - 0.15}] [expr {$kick_y - 0.15}] [expr {$kick_x + 0.2}] [expr {$kick_y + 0.15}]
lappend tie(KICK) $kick_y
via_at via3 $kick_x $kick_y
paint_box metal4 [expr {$kick_x - 0.2}] [expr {$kick_y - 0.2}] [expr {$kick_x + 0.2}] [expr {$c5_y + 0.7}]
via_at via4 $kick_x [expr {$c5_y + 0.5}]
paint_box metal6 [expr {$c5_x + 0.8}] [expr {$c5_y + 8}] [expr {$c5_x + 8.4}] [expr {$cell_top - 0.2}]
paint_box via5 [expr {$c5_x + 1.5}] [expr {$vdd_rail_bottom + 0.4}] [expr {$c5_x + 7.7}] [expr {$cell_top - 0.4}]

# top plates reach their spines on TopMetal1 tabs
foreach {net edge tab} [list KB [expr {$c1_x + 1.5}] [expr {$vdd_rail_bottom - 5.6}] \
        TIMER [expr {$c4_x + 1.5}] [expr {$cell_bottom + 86.5}] \
        HOLD [expr {$cell_left + 17.7}] [expr {$c3_y + 9.0}] \
        SENSE [expr {$cell_left + 11.2}] [expr {$c2_y + 5.0}]] {
    set x $spine($net)
    paint_box metal6 [expr {min($x - 0.85, $edge)}] $tab [expr {max($x + 0.85, $edge)}] [expr {$tab + 1.7}]
    paint_box metal5 [expr {$x - 0.85}] [expr {$tab + 0.1}] [expr {$x + 0.85}] [expr {$tab + 1.5}]
    paint_box via5 [expr {$x - 0.31}] [expr {$tab + 0.7}] [expr {$x + 0.31}] [expr {$tab + 1.32}]
    via_at via4 $x [expr {$tab + 0.3}]
    lappend plate_tie($net) [expr {$tab + 0.3}]
}

# tracks, each from its leftmost cut to its spine or past it; GATE, DET and RELB also run to the left edge
foreach name [array names reach] {
    lassign [split $name ,] channel net
    set xs [lsort -real $reach($name)]
    set x1 [expr {[lindex $xs 0] - 0.15}]
    set x2 [expr {[lindex $xs end] + 0.15}]
    if {[info exists spine($net)]} {
        set x2 [expr {max($x2, $spine($net) + 0.15)}]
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

# rails on Metal5 and a VSS band under the NMOS ring that joins C4's bottom plate; each ring is
# tied to its own by a via stack
paint_box metal5 $cell_left $vdd_rail_bottom $cell_right $cell_top
paint_box metal5 $cell_left $cell_bottom $cell_right $vss_rail_top
paint_box metal5 $cell_left $band_bottom [expr {$c4_x + 0.3}] [expr {$ny1 + 0.2}]
foreach via {via1 via2 via3 via4} {
    paint_box $via [expr {$nx1 + 1.5}] [expr {$ptap_bottom - 0.2}] [expr {$nx2 - 1.0}] [expr {$ptap_bottom + 0.2}]
    paint_box $via [expr {$px1 + 1.0}] [expr {$ntap_top - 0.2}] [expr {$px2 - 1.0}] [expr {$ntap_top + 0.2}]
    foreach {x1 x2 y} [list $m15_left $m15_right $m15_bottom $ring_left $ring_right $ring_bottom $res_left $nx2 $res_bottom] {
        paint_box $via [expr {$x1 - 0.4}] [expr {$y - 0.6}] [expr {$x2 + 0.4}] [expr {$y - 0.2}]
    }
}

# inner nets are labelled, not made ports, so that the extraction keeps the names that testbenches probe
foreach {net channel} {KB middle KBN middle ARM middle PD middle HOLD middle SENSE middle TIMER middle TIMERB middle KICK middle SET bottom PDA top} {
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
