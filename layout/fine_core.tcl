# Fine array core layout

# Lengths are in um. doc/layout.rst describes the floorplan.

set rows 8
set columns 16
set units 127
set output [expr {[info exists env(FINE_CORE_GDS)] ? $env(FINE_CORE_GDS) : "build/gds/fine_core.gds"}]

# unit cell pitch and the eight thb tracks of a column
set pitch_x 4.2
set pitch_y 8.45
set track_pitch 0.42
proc track_x {r} { return [expr {0.3 + $::track_pitch * $r}] }

# rows inside a unit cell
set y_nmos 0.9
set y_pmos 2.5
set y_vdd 3.25
set y_jog 4.8
set y_an 5.95
set y_ap 7.45
set x_inv1 1.4
set x_inv2 2.9
set x_thd 3.66
set x_free 3.87

# First inverter of an active unit: two fingers each side, with the drain
# between them, and its gates joined in poly to one input contact at the left
set x_drive 1.2
set y_drive_n 0.98
set y_drive_p 2.3
set y_second_p 2.35
set x_input [expr {$x_drive - 0.95}]
set y_input 1.27

# The A devices sit under the free column between track bundles, so their
# gates rise straight to the pair-node lines, clear of the thb tracks.
set x_a $x_free

# Lengths of the thd balance wires under the pairp and pairn lines, by row
# for column 0, the inner columns and column 15. They were fitted to the
# extraction (python3 -m whittlestep.pair_coupling) so that every unit's
# thd pull matches its thb pull, which depends on its track and its place
# at the edge of the array.
set balance_p {
    {1.582 1.297 1.328} {1.246 1.155 1.181} {1.254 1.164 1.185} {1.272 1.185 1.203}
    {1.284 1.198 1.211} {1.250 1.155 1.164} {1.625 1.177 1.181} {1.315 1.315 1.319}
}
set balance_n {
    {0.599 0.652 0.652} {0.384 0.387 0.387} {0.370 0.370 0.402} {0.364 0.358 0.390}
    {0.349 0.341 0.373} {0.332 0.320 0.352} {0.358 0.305 0.305} {0.437 0.437 0.634}
}
proc balance_length {table r c} {
    set place [expr {$c == 0 ? 0 : ($c == $::columns - 1 ? 2 : 1)}]
    return [lindex [set ::$table] $r $place]
}

# Half width of the Metal3 strip over each pairn line, and the place of its vdd ties
set shield_half 0.5
set x_tie 2.1

# B block row pitch
set b_pitch 0.85

# Common-centroid order. Grid positions are sorted by their distance from
# the array centre, and each position is followed by its point mirror, so
# that codes 0 to 2m-1 always have their centroid at the centre. Code k
# takes position order(k); the last position (code 127) is the dummy.
proc centroid_order {} {
    global rows columns pitch_x pitch_y
    set positions {}
    for {set r 0} {$r < $rows / 2} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            set dx [expr {($c - ($columns - 1) / 2.0) * $pitch_x}]
            set dy [expr {($r - ($rows - 1) / 2.0) * $pitch_y}]
            set angle [expr {atan2($dy, $dx)}]
            lappend positions [list [expr {round(hypot($dx, $dy) * 1000)}] $angle $r $c]
        }
    }
    set order {}
    foreach p [lsort -command compare_position $positions] {
        set r [lindex $p 2]
        set c [lindex $p 3]
        lappend order [list $r $c] [list [expr {$rows - 1 - $r}] [expr {$columns - 1 - $c}]]
    }
    return $order
}
proc compare_position {a b} {
    set d [expr {[lindex $a 0] - [lindex $b 0]}]
    if {$d != 0} { return $d }
    return [expr {[lindex $a 1] < [lindex $b 1] ? -1 : ([lindex $a 1] > [lindex $b 1] ? 1 : 0)}]
}

# paint helpers
proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}
proc cut {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}
proc contact {layer x y} {
    rect $layer [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
}
proc port_label {name layer x y index} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    label $name FreeSans 0.1um 0 0 0 c $layer
    port make $index
}
proc place {def x y} {
    box 0 0 0 0
    getcell $def child 0 [format %.3fum $::centre($def)] parent [format %.3fum $x] [format %.3fum $y]
}

# tap strip of diffusion with contacts along x
proc tap_strip {diffusion contact x1 x2 y} {
    rect $diffusion $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    for {set x [expr {$x1 + 0.15}]} {$x + 0.15 <= $x2 + 1e-6} {set x [expr {$x + 0.5}]} {
        contact $contact [expr {$x + 0.08}] $y
    }
}

# Generate the devices
# A device with one gate contact is not centred on its channel, so each
# generated cell is written out and its channel centre read back, and
# devices are placed by that centre.
proc generate {args} {
    set before [cellname list allcells]
    eval magic::gencell $args
    foreach cell [cellname list allcells] {
        if {[lsearch -exact $before $cell] < 0} {
            writeall force $cell
            set file [open $cell.mag]
            set text [read $file]
            close $file
            if {![regexp {<< [np]mos >>\nrect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $text -> x1 y1 x2 y2]} {
                error "no channel in $cell"
            }
            set ::centre($cell) [expr {($y1 + $y2) * 0.0025}]
            return $cell
        }
    }
    error "no cell generated for $args"
}
set common {l 0.13 nf 1 guard 0 viasrc 0 viadrn 0}
set nmos [eval generate sg13g2::sg13_lv_nmos n0 w 0.15 $common viagate 0 topc 1 botc 0]
set pmos [eval generate sg13g2::sg13_lv_pmos p0 w 0.3 $common viagate 0 topc 0 botc 1]

# Drivers of the active units. The first inverter drives about 45 fF of thb
# track, most of it to the neighbouring tracks, so it is wide enough to
# settle a code change and its neighbours' glitch within a fraction of a
# 5.8 GHz period. The second inverter drives only thd.
set drive_common {l 0.13 nf 2 guard 0 viasrc 0 viadrn 0 viagate 0 topc 0 botc 0}
set drive_nmos [eval generate sg13g2::sg13_lv_nmos n5 w 0.6 $drive_common]
set drive_pmos [eval generate sg13g2::sg13_lv_pmos p5 w 0.7 $drive_common]
set second_nmos [eval generate sg13g2::sg13_lv_nmos n6 w 0.3 $common viagate 0 topc 1 botc 0]
set second_pmos [eval generate sg13g2::sg13_lv_pmos p6 w 0.6 $common viagate 0 topc 0 botc 1]

# varactor pair devices, A and B alike
set varactor_width 0.35
set pmos_up [eval generate sg13g2::sg13_lv_pmos p1 w $varactor_width $common viagate 100 topc 1 botc 0]
set pmos_down [eval generate sg13g2::sg13_lv_pmos p2 w $varactor_width $common viagate 100 topc 0 botc 1]
set pmos_up_plain [eval generate sg13g2::sg13_lv_pmos p3 w $varactor_width $common viagate 0 topc 1 botc 0]
set pmos_down_plain [eval generate sg13g2::sg13_lv_pmos p4 w $varactor_width $common viagate 0 topc 0 botc 1]

load fine_core
select top cell
delete

set order [centroid_order]
for {set k 0} {$k < 128} {incr k} {
    set code_at([join [lindex $order $k] ,]) $k
}

# Print the code map, top row first
for {set r [expr {$rows - 1}]} {$r >= 0} {incr r -1} {
    set line {}
    for {set c 0} {$c < $columns} {incr c} {
        set k $code_at($r,$c)
        lappend line [expr {$k < $units ? [format %3d $k] : "  d"}]
    }
    puts "fine_core: row $r: [join $line]"
}

# grid origin of unit cells and the pair-node straps outside them
set left 4.0
set bottom 10.0
proc unit_x {c} { return [expr {$::left + ($c + 1) * $::pitch_x}] }
proc unit_y {r} { return [expr {$::bottom + ($r + 1) * $::pitch_y}] }
set array_left [unit_x -1]
set array_right [expr {[unit_x $columns] + $pitch_x}]
set array_top [unit_y $rows]
set array_top [expr {$array_top + $pitch_y}]
set array_bottom [unit_y -1]
set vss_left [expr {$array_left - 2.8}]
set vdd_left [expr {$array_left - 1.8}]
set pairp_x [expr {$array_left - 0.8}]
set pairn_x [expr {$array_right + 0.8}]
set vdd_right [expr {$array_right + 1.8}]
set vss_right [expr {$array_right + 2.8}]

# B blocks: row -1 of the pairp block and row 8 of the pairn block face the array
set top_block [expr {$array_top + 2.0}]
set bottom_block [expr {$array_bottom - 0.9 - ($rows + 1) * $b_pitch}]
proc b_row_y {block r} { return [expr {$block + ($r + 1) * $::b_pitch}] }

# Draw one unit cell's devices and local wiring
proc unit_devices {x y {a_down pmos_down} {a_up pmos_up}} {
    global $a_up $a_down y_vdd y_jog y_an y_ap x_a
    place [set $a_down] [expr {$x + $x_a}] [expr {$y + $y_an}]
    place [set $a_up] [expr {$x + $x_a}] [expr {$y + $y_ap}]

    # well of the A devices and its tap
    rect nwell [expr {$x + $x_a - 0.75}] [expr {$y + $y_an - 0.5}] [expr {$x + $x_a + 0.75}] [expr {$y + $y_ap + 0.5}]
    rect nsd [expr {$x + $x_a - 0.405}] [expr {$y + $y_an + 0.6}] [expr {$x + $x_a + 0.405}] [expr {$y + $y_an + 0.9}]
    contact nsc [expr {$x + $x_a - 0.2}] [expr {$y + $y_an + 0.75}]
    contact nsc [expr {$x + $x_a + 0.2}] [expr {$y + $y_an + 0.75}]
    rect metal1 [expr {$x + $x_a - 0.405}] [expr {$y + $y_an + 0.6}] [expr {$x + $x_a + 0.405}] [expr {$y + $y_an + 0.9}]

    # A sources and drains with the well tap, and the jog to the Metal2 riser
    foreach side {-1 1} {
        set x1 [expr {$x + $x_a + $side * 0.105}]
        set x2 [expr {$x + $x_a + $side * 0.405}]
        rect metal1 [expr {min($x1, $x2)}] [expr {$y + $y_an - 0.08}] [expr {max($x1, $x2)}] [expr {$y + $y_ap + 0.08}]
    }
    rect metal1 [expr {$x + $x_a - 0.65}] [expr {$y + $y_an - 0.08}] [expr {$x + $x_a - 0.105}] [expr {$y + $y_an + 0.08}]
    rect metal1 [expr {$x + $x_a - 0.65}] [expr {$y + $y_an - 0.18}] [expr {$x + $x_a - 0.38}] [expr {$y + $y_an + 0.08}]
    rect metal1 [expr {$x + $x_a - 0.65}] [expr {$y + $y_jog - 0.15}] [expr {$x + $x_a - 0.45}] [expr {$y + $y_an + 0.08}]
    rect metal1 [expr {$x + $x_a - 0.65}] [expr {$y + $y_jog - 0.15}] [expr {$x + $::x_thd + 0.15}] [expr {$y + $y_jog + 0.15}]
    cut via1 [expr {$x + $::x_thd}] [expr {$y + $y_jog}]
}

# Active unit: th -> thb -> thd, thb tapped onto track r
proc unit_active {x y r c} {
    global y_nmos y_pmos y_vdd y_jog y_an y_ap x_inv2 x_a x_thd x_free
    global drive_nmos drive_pmos second_nmos second_pmos x_drive y_drive_n y_drive_p y_second_p x_input y_input
    unit_devices $x $y
    place $drive_nmos [expr {$x + $x_drive}] [expr {$y + $y_drive_n}]
    place $drive_pmos [expr {$x + $x_drive}] [expr {$y + $y_drive_p}]
    place $second_nmos [expr {$x + $x_inv2}] [expr {$y + $y_nmos}]
    place $second_pmos [expr {$x + $x_inv2}] [expr {$y + $y_second_p}]

    # first inverter: both fingers in poly from the NMOS to the PMOS, a bar
    # below the thb band to the input contact
    foreach side {-1 1} {
        set xg [expr {$x + $x_drive + $side * 0.255}]
        rect poly [expr {$xg - 0.065}] [expr {$y + $y_drive_n}] [expr {$xg + 0.065}] [expr {$y + $y_drive_p}]
    }
    rect poly [expr {$x + $x_input - 0.15}] [expr {$y + 1.36}] [expr {$x + $x_drive + 0.32}] [expr {$y + 1.5}]
    rect poly [expr {$x + $x_input - 0.15}] [expr {$y + $y_input - 0.15}] [expr {$x + $x_input + 0.15}] [expr {$y + $y_input + 0.15}]
    contact polycont [expr {$x + $x_input}] [expr {$y + $y_input}]
    rect metal1 [expr {$x + $x_input - 0.23}] [expr {$y + $y_input - 0.13}] [expr {$x + $x_input + 0.13}] [expr {$y + $y_input + 0.13}]

    # first inverter: outer fingers to the rails, the shared drain up across the thb band
    foreach side {-1 1} {
        set x1 [expr {$x + $x_drive + $side * 0.38}]
        set x2 [expr {$x + $x_drive + $side * 0.64}]
        rect metal1 [expr {min($x1, $x2)}] [expr {$y + 0.3}] [expr {max($x1, $x2)}] [expr {$y + $y_drive_n}]
        rect metal1 [expr {min($x1, $x2)}] [expr {$y + $y_drive_p}] [expr {max($x1, $x2)}] [expr {$y + $y_vdd - 0.15}]
    }
    rect metal1 [expr {$x + $x_drive - 0.13}] [expr {$y + $y_drive_n}] [expr {$x + $x_drive + 0.13}] [expr {$y + $y_drive_p}]

    # second inverter: gates in poly, sources to the rails
    rect poly [expr {$x + $x_inv2 - 0.065}] [expr {$y + $y_nmos + 0.5}] \
        [expr {$x + $x_inv2 + 0.065}] [expr {$y + $y_second_p - 0.5}]
    rect metal1 [expr {$x + $x_inv2 - 0.435}] [expr {$y + 0.3}] [expr {$x + $x_inv2 - 0.135}] [expr {$y + $y_nmos}]
    rect metal1 [expr {$x + $x_inv2 - 0.405}] [expr {$y + $y_second_p}] [expr {$x + $x_inv2 - 0.105}] [expr {$y + $y_vdd - 0.15}]

    # thb band from the first drain to the second gates
    rect metal1 [expr {$x + 0.15}] [expr {$y + 1.59}] [expr {$x + 3.45}] [expr {$y + 1.81}]
    rect metal1 [expr {$x + $x_inv2 - 0.215}] [expr {$y + $y_nmos + 0.265}] [expr {$x + $x_inv2 + 0.215}] [expr {$y + $y_second_p - 0.44}]

    # thb onto its track
    set xt [expr {$x + [track_x $r]}]
    cut via1 $xt [expr {$y + 1.7}]
    rect metal2 [expr {$xt - 0.1}] [expr {$y + 1.33}] [expr {$xt + 0.1}] [expr {$y + 2.07}]
    cut via2 $xt [expr {$y + 1.7}]
    rect metal3 [expr {$xt - 0.1}] [expr {$y + 1.33}] [expr {$xt + 0.1}] [expr {$y + 2.07}]
    cut via3 $xt [expr {$y + 1.7}]

    # thd: second drains up the Metal2 riser to the A well
    foreach yd [list $y_nmos $y_second_p] {
        set x1 [expr {$x + $x_inv2 + ($yd == $y_nmos ? 0.135 : 0.105)}]
        rect metal1 $x1 [expr {$y + $yd - 0.08}] [expr {$x + $x_thd + 0.15}] [expr {$y + $yd + 0.08}]
        rect metal1 [expr {$x + $x_thd - 0.15}] [expr {$y + $yd - 0.15}] [expr {$x + $x_thd + 0.15}] [expr {$y + $yd + 0.15}]
        cut via1 [expr {$x + $x_thd}] [expr {$y + $yd}]
    }
    rect metal2 [expr {$x + $x_thd - 0.1}] [expr {$y + $y_nmos - 0.15}] [expr {$x + $x_thd + 0.1}] [expr {$y + $y_jog + 0.15}]

    # Balance the thb tracks' pull on each pair node with a thd wire beside
    # its line, so that a code change leaves the pair node where it was.
    # The wires widen away from the line where they are short, to keep
    # the least Metal2 area.
    rect metal1 [expr {$x + $x_a - 0.75}] [expr {$y + $y_jog}] [expr {$x + $x_a - 0.40}] [expr {$y + $y_ap + 0.06}]
    # A wire shorter than 0.305 um would not enclose its via.
    set end [expr {$x_a - 0.57}]
    foreach {yb length} [list [expr {$y_an - 0.78}] [balance_length balance_n $r $c] \
                             [expr {$y_ap - 0.04}] [balance_length balance_p $r $c]] {
        set width [expr {max(0.2, 0.15 / $length)}]
        rect metal1 [expr {$x + $x_a - 0.87}] [expr {$y + $yb - 0.12}] [expr {$x + $x_a - 0.40}] [expr {$y + $yb + 0.12}]
        rect metal2 [expr {$x + $end - $length}] [expr {$y + $yb + 0.1 - $width}] [expr {$x + $end}] [expr {$y + $yb + 0.1}]
        cut via1 [expr {$x + $x_a - 0.72}] [expr {$y + $yb}]
    }

}

# Dummy unit: every device shorted to a supply
proc unit_dummy {x y} {
    global nmos pmos y_nmos y_pmos y_vdd y_jog y_an y_ap x_inv1 x_inv2 x_a x_thd
    unit_devices $x $y pmos_down_plain pmos_up_plain
    foreach xg [list $x_inv1 $x_inv2] {
        place $nmos [expr {$x + $xg}] [expr {$y + $y_nmos}]
        place $pmos [expr {$x + $xg}] [expr {$y + $y_pmos}]
    }
    foreach xg [list $x_inv1 $x_inv2] {
        rect metal1 [expr {$x + $xg - 0.435}] [expr {$y + 0.3}] [expr {$x + $xg + 0.435}] [expr {$y + $y_nmos + 0.475}]
        rect metal1 [expr {$x + $xg - 0.405}] [expr {$y + $y_pmos - 0.475}] [expr {$x + $xg + 0.405}] [expr {$y + $y_vdd - 0.15}]
    }
    rect metal1 [expr {$x + $x_a - 0.65}] [expr {$y + $y_an - 0.475}] [expr {$x + $x_a + 0.405}] [expr {$y + $y_an + 0.105}]
    rect metal1 [expr {$x + $x_a - 0.405}] [expr {$y + $y_ap - 0.105}] [expr {$x + $x_a + 0.405}] [expr {$y + $y_ap + 0.475}]

    # tie the A well to vdd through the riser
    cut via1 [expr {$x + $x_thd}] [expr {$y + $y_vdd}]
    rect metal2 [expr {$x + $x_thd - 0.1}] [expr {$y + $y_vdd - 0.15}] [expr {$x + $x_thd + 0.1}] [expr {$y + $y_jog + 0.15}]
}

# Place the units
for {set r -1} {$r <= $rows} {incr r} {
    set y [unit_y $r]
    for {set c -1} {$c <= $columns} {incr c} {
        set x [unit_x $c]
        if {[info exists code_at($r,$c)] && $code_at($r,$c) < $units} {
            unit_active $x $y $r $c
            set input($code_at($r,$c)) [list [expr {$x + $x_input}] [expr {$y + $y_input}]]
        } else {
            unit_dummy $x $y
        }
    }

    # rails, taps and the driver well along the row
    rect metal1 [expr {$vss_left - 0.25}] $y [expr {$vss_right + 0.25}] [expr {$y + 0.3}]
    rect metal1 [expr {$vdd_left - 0.25}] [expr {$y + $y_vdd - 0.15}] [expr {$vdd_right + 0.25}] [expr {$y + $y_vdd + 0.15}]
    tap_strip psd psc [expr {$array_left + 0.1}] [expr {$array_right - 0.1}] [expr {$y + 0.15}]
    tap_strip nsd nsc [expr {$array_left + 0.1}] [expr {$array_right - 0.1}] [expr {$y + $y_vdd}]
    rect nwell [expr {$array_left - 0.3}] [expr {$y + 1.62}] [expr {$array_right + 0.3}] [expr {$y + $y_vdd + 0.4}]
    foreach xs [list $vss_left $vss_right] {
        cut via1 $xs [expr {$y + 0.15}]
    }
    foreach xs [list $vdd_left $vdd_right] {
        cut via1 $xs [expr {$y + $y_vdd}]
    }

    # pair-node lines of the active rows
    if {$r >= 0 && $r < $rows} {
        set yn [expr {$y + $y_an - 0.37}]
        set yp [expr {$y + $y_ap + 0.37}]
        rect metal2 [expr {$pairp_x - 0.2}] [expr {$yp - 0.1}] [expr {[unit_x $columns] + 0.3}] [expr {$yp + 0.1}]
        rect metal2 [expr {[unit_x 0] - 0.3}] [expr {$yn - 0.1}] [expr {$pairn_x + 0.2}] [expr {$yn + 0.1}]
        foreach {xs ys} [list $pairp_x $yp $pairn_x $yn] {
            rect metal2 [expr {$xs - 0.2}] [expr {$ys - 0.2}] [expr {$xs + 0.2}] [expr {$ys + 0.2}]
            cut via2 $xs $ys
        }

        # Cover each pairn line with a Metal3 strip on vdd, tied down in
        # every column, so that pairn carries as much wiring as pairp, whose
        # line runs beside the next row's vss rail.
        rect metal3 [expr {[unit_x 0] - 0.6}] [expr {$yn - $shield_half}] [expr {[unit_x $columns] + 0.6}] [expr {$yn + $shield_half}]
        for {set c 0} {$c < $columns} {incr c} {
            set xs [expr {[unit_x $c] + $x_tie}]
            rect metal3 [expr {$xs - 0.15}] [expr {$y + $y_vdd - 0.15}] [expr {$xs + 0.15}] $yn
            rect metal2 [expr {$xs - 0.2}] [expr {$y + $y_vdd - 0.2}] [expr {$xs + 0.2}] [expr {$y + $y_vdd + 0.2}]
            cut via1 $xs [expr {$y + $y_vdd}]
            cut via2 $xs [expr {$y + $y_vdd}]
        }
    }
}

# supply straps
foreach xs [list $vss_left $vdd_left $vdd_right $vss_right] {
    rect metal2 [expr {$xs - 0.2}] [expr {$array_bottom - 0.1}] [expr {$xs + 0.2}] [expr {$array_top - $pitch_y + $y_vdd + 0.3}]
}

# B blocks: a device per grid position, thb devices under their own track
proc b_block {block strap_x y_outer side facing} {
    global rows columns pmos_up pmos_up_plain b_pitch code_at units x_free
    set x_first [expr {[unit_x 0] + [track_x 0] - 1.36}]
    set x_last [expr {[unit_x [expr {$columns - 1}]] + [track_x 7] + 1.36}]
    set y_low [b_row_y $block -1]
    set y_high [b_row_y $block $rows]

    # The pair node runs down the gap between track bundles. Each device
    # reaches the gap on the side where the tracks of its bundle end short of
    # its row, so no pair-node wire of an active row passes under a track.
    # The dummy row that faces the array lies under every track, and its
    # wire spans the whole bundle, so each track crosses it exactly once.
    set gaps {}
    for {set c -1} {$c < $columns} {incr c} {
        lappend gaps [expr {[unit_x $c] + $x_free}]
    }

    for {set r -1} {$r <= $rows} {incr r} {
        set y [b_row_y $block $r]
        # dummy rows sit off the tracks of their neighbours, whose gate
        # poly would otherwise reach their gate heads
        set offset [expr {$r < 0 ? 4 : ($r >= $rows ? 3 : $r)}]
        set devices {}
        for {set c 0} {$c < $columns} {incr c} {
            set x [expr {[unit_x $c] + [track_x $offset]}]
            set active [expr {[info exists code_at($r,$c)] && $code_at($r,$c) < $units}]
            set gap [lindex $gaps [expr {$side eq "left" ? $c : $c + 1}]]
            if {$r == $facing} {
                set gap [list [lindex $gaps $c] [lindex $gaps [expr {$c + 1}]]]
            } elseif {$r < 0 || $r >= $rows} {
                set gap [lindex $gaps [expr {$offset < 4 ? $c : $c + 1}]]
            }
            lappend devices [list $x $active $gap]
        }
        lappend devices [list $x_first 0 [lindex $gaps 0]] [list $x_last 0 [lindex $gaps end]]
        foreach device $devices {
            lassign $device x active gap
            if {$active} {
                place $pmos_up $x $y
                rect metal2 [expr {$x - 0.19}] [expr {$y + 0.18}] [expr {$x + 0.19}] [expr {$y + 0.56}]
            } else {
                place $pmos_up_plain $x $y
                rect metal1 [expr {$x - 0.385}] [expr {$y - 0.14}] [expr {$x + 0.215}] [expr {$y + 0.475}]
            }
            set ends [concat $x $gap]
            rect metal1 [expr {min($x - 0.385, [tcl::mathfunc::min {*}$ends] - 0.1)}] [expr {$y - 0.14}] \
                [expr {max($x + 0.385, [tcl::mathfunc::max {*}$ends] + 0.1)}] [expr {$y + 0.08}]
            if {[llength $gap] > 1} { continue }

            # fill the notch between an outer device's contact strip and the gap run beside it
            foreach near $gaps {
                if {abs($near - $x) < 0.7} {
                    rect metal1 [expr {min($x + 0.3 * ($near > $x ? 1 : -1), $near)}] [expr {$y - 0.14}] \
                        [expr {max($x + 0.3 * ($near > $x ? 1 : -1), $near)}] [expr {$y + 0.105}]
                }
            }
        }

        # well taps in the gaps, on rows whose devices keep clear of them
        if {$offset >= 1 && $offset <= 5} {
            foreach gap [lrange $gaps 1 end-1] {
                rect nsd [expr {$gap - 0.15}] [expr {$y - 0.21}] [expr {$gap + 0.15}] [expr {$y + 0.21}]
                contact nsc $gap $y
            }
        }
    }
    rect nwell [expr {$x_first - 0.75}] [expr {$y_low - 0.46}] [expr {$x_last + 0.75}] [expr {$y_high + 0.46}]
    set width [expr {$x_last - $x_first + 1.5}]
    set height [expr {$y_high - $y_low + 0.92}]
    puts [format "fine_core: B well at y %.2f, %.2f x %.2f um, %.1f um2, perimeter %.1f um" \
        $y_low $width $height [expr {$width * $height}] [expr {2 * ($width + $height)}]]

    # gap runs, the outer bar that joins them, and its stack onto the strap
    foreach gap $gaps {
        rect metal1 [expr {$gap - 0.1}] [expr {min($y_outer, $y_low - 0.3)}] \
            [expr {$gap + 0.1}] [expr {max($y_outer, $y_high + 0.3)}]
    }
    rect metal1 [expr {min($strap_x, [lindex $gaps 0]) - 0.2}] [expr {$y_outer - 0.15}] \
        [expr {max($strap_x, [lindex $gaps end]) + 0.2}] [expr {$y_outer + 0.15}]
    cut via1 $strap_x $y_outer
    rect metal2 [expr {$strap_x - 0.2}] [expr {$y_outer - 0.2}] [expr {$strap_x + 0.2}] [expr {$y_outer + 0.2}]
    cut via2 $strap_x $y_outer
}
set top_outer [expr {[b_row_y $top_block $rows] + 0.81}]
set bottom_outer [expr {[b_row_y $bottom_block -1] - 0.5}]
b_block $top_block $pairp_x $top_outer left -1
b_block $bottom_block $pairn_x $bottom_outer right $rows

# pair-node straps from each block across the array
rect metal3 [expr {$pairp_x - 0.2}] [expr {[unit_y 0] + $y_ap}] [expr {$pairp_x + 0.2}] [expr {$top_outer + 0.2}]
rect metal3 [expr {$pairn_x - 0.2}] [expr {$bottom_outer - 0.2}] [expr {$pairn_x + 0.2}] [expr {[unit_y [expr {$rows - 1}]] + $y_an}]

# thb tracks: pairn block row r to pairp block row r
for {set r 0} {$r < $rows} {incr r} {
    for {set c 0} {$c < $columns} {incr c} {
        if {!([info exists code_at($r,$c)] && $code_at($r,$c) < $units)} { continue }
        set x [expr {[unit_x $c] + [track_x $r]}]
        set y1 [expr {[b_row_y $bottom_block $r] + 0.37}]
        set y2 [expr {[b_row_y $top_block $r] + 0.37}]
        foreach yv [list $y1 $y2] {
            cut via2 $x $yv
            rect metal3 [expr {$x - 0.1}] [expr {$yv - 0.37}] [expr {$x + 0.1}] [expr {$yv + 0.37}]
            cut via3 $x $yv
        }
        rect metal4 [expr {$x - 0.1}] [expr {$y1 - 0.15}] [expr {$x + 0.1}] [expr {$y2 + 0.15}]
    }
}

# Label the ports, supplies first
port_label vdd metal2 $vdd_left [expr {[unit_y 3] + $y_vdd}] 1
port_label vss metal2 $vss_left [expr {[unit_y 3] + 0.15}] 2
port_label pairp metal3 $pairp_x [expr {[unit_y 3] + $y_ap + 0.37}] 3
port_label pairn metal3 $pairn_x [expr {[unit_y 3] + $y_an - 0.37}] 4
for {set k 0} {$k < $units} {incr k} {
    port_label th$k metal1 {*}$input($k) [expr {$k + 5}]
}

select top cell
puts "fine_core: [feedback count] feedback entries"
if {[feedback count] > 0} { puts "first: [lindex [feedback find 1] end]" }
puts "fine_core: [box values] um"
file mkdir [file dirname $output]
gds write $output
puts "fine_core: wrote $output"
quit -noprompt
