# First stage and chopper layout

units microns
snap internal
drc off

# Shared helpers

# Round a length to the 5 nm grid
proc um {value} {
    return [format %.3fum [expr {round($value / 0.005) * 0.005}]]
}

# Paint a rectangle given by any two opposite corners
proc paint_box {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# Stack single cuts from metal level "from" up to level "to" at x y
# The metal below each cut runs on 0.05 um along y and the metal above it
# along x, for the line-end enclosure. A stack through Metal2 gets a pad
# there, because the cut's own Metal2 is under the area rule.
proc via {x y from to} {
    if {$from < 2 && $to > 2} {
        paint_box m2 [expr {$x - 0.15}] [expr {$y - 0.3}] [expr {$x + 0.15}] [expr {$y + 0.3}]
    }
    for {set level $from} {$level < $to} {incr level} {
        paint_box m$level [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
        paint_box m[expr {$level + 1}] [expr {$x - 0.15}] [expr {$y - 0.1}] \
            [expr {$x + 0.15}] [expr {$y + 0.1}]
        paint_box via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}

# Paint a straight run of the given width from x1 y1 to x2 y2, along x or y
proc wire {layer width x1 y1 x2 y2} {
    set half [expr {$width / 2.0}]
    if {$y1 == $y2} {
        paint_box $layer $x1 [expr {$y1 - $half}] $x2 [expr {$y1 + $half}]
    } else {
        paint_box $layer [expr {$x1 - $half}] $y1 [expr {$x1 + $half}] $y2
    }
}

# Paint a port's metal and label it
proc pin {name layer x1 y1 x2 y2} {
    paint_box $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# Draw a p or n tap strip with a contact bar 0.16 um wide and Metal1 0.3 um
# wide along its middle
proc tap {type x1 y1 x2 y2} {
    set width [expr {min(abs($x2 - $x1), abs($y2 - $y1))}]
    paint_box hv${type}sd $x1 $y1 $x2 $y2
    foreach {layer size} [list m1 0.3 hv${type}sc 0.16] {
        set inset [expr {($width - $size) / 2.0}]
        paint_box $layer [expr {min($x1, $x2) + $inset}] [expr {min($y1, $y2) + $inset}] \
            [expr {max($x1, $x2) - $inset}] [expr {max($y1, $y2) - $inset}]
    }
}

# Draw a tap ring of the given width on the centre line x1 y1 x2 y2
proc tap_ring {type x1 y1 x2 y2 width} {
    set half [expr {$width / 2.0}]
    foreach {ax ay bx by} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2  $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        tap $type [expr {$ax - $half}] [expr {$ay - $half}] [expr {$bx + $half}] [expr {$by + $half}]
    }
}

set device_cells {}

# Place a kit device with its active area centred on x y, in an optional
# transform (v, 90), and return the centres of its source and drain strips
# Each parameter set is generated once. The generator puts the cell origin
# 0.095 um off the active centre towards a gate contact on one side only.
# Strips are l + 0.38 um apart, so the active area is nf (l + 0.38) + 0.3 um
# wide.
proc device {name type x y params {transform ""}} {
    global device_cells
    set key [list $type $params]
    if {![dict exists $device_cells $key]} {
        dict set device_cells $key [magic::gencell_makecell sg13g2::$type {*}$params]
    }
    set contacts [dict merge {topc 1 botc 1} $params]
    set offset [expr {0.095 * ([dict get $contacts topc] - [dict get $contacts botc])}]
    if {$transform eq "v"} {
        set offset [expr {-$offset}]
    }
    set origin_y [expr {$y + $offset}]
    box values [um $x] [um $origin_y] [um $x] [um $origin_y]
    select cell [getcell [dict get $device_cells $key] child 0 0 {*}$transform]
    identify $name
    select clear
    if {![dict exists $params nf]} {
        return {}
    }
    set nf [dict get $params nf]
    set pitch [expr {[dict get $params l] + 0.38}]
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend strips [expr {$x + ($k - $nf / 2.0) * $pitch}]
    }
    return $strips
}

# Place devices side by side from x, gap apart, as pairs of name and
# finger count; return their strips by name and the row's right edge
proc device_row {type params x y gap devices} {
    set pitch [expr {[dict get $params l] + 0.38}]
    set strips {}
    foreach {name nf} $devices {
        set width [expr {$nf * $pitch + 0.3}]
        dict set strips $name [device $name $type [expr {$x + $width / 2.0}] $y \
            [dict merge $params [list nf $nf]]]
        set x [expr {$x + $width + $gap}]
    }
    return [list $strips [expr {$x - $gap}]]
}

# Add the rhigh layers that Magic leaves out: nSD (7/0) over the resistor's
# pSD, EXTBlock (111/0) over its pSD and SalBlock. Only a file that holds an
# rhigh body (128/0) is rewritten.
proc mark_rhigh {args} {
    set script {
import sys
import klayout.db as db
for path in sys.argv[1:]:
    layout = db.Layout()
    layout.read(path)
    body = layout.layer(128, 0)
    psd = layout.layer(14, 0)
    salblock = layout.layer(28, 0)
    nsd = layout.layer(7, 0)
    extblock = layout.layer(111, 0)
    marked = False
    for cell in layout.each_cell():
        if cell.shapes(body).is_empty():
            continue
        for shape in cell.shapes(psd).each():
            cell.shapes(nsd).insert(shape)
            cell.shapes(extblock).insert(shape)
        for shape in cell.shapes(salblock).each():
            cell.shapes(extblock).insert(shape)
        print(f"{path}: marked rhigh in {cell.name}")
        marked = True
    if marked:
        layout.write(path)
}
    puts [exec $::env(PYTHON_EXE) -c $script {*}$args]
}

# Input chopper

proc draw_chop_in {} {
    set nmos {w 3 l 0.5 nf 1 m 1 guard 0 topc 0 botc 1 viagate 100}
    set pmos {w 10 l 0.5 nf 1 m 1 guard 0 topc 1 botc 0 viagate 100}
    set pmos_y 8.6

    # Place both rows mirrored about x = 0, phase 1 outside, phase 2 inside
    # Each switch gives its NMOS and PMOS, its gate x, its phase and the nets
    # of its left and right strips. Gates are contacted on the side away from
    # the signal buses.
    set switches {xn1 xp1 -2.1 1 fb g1  xn3 xp3 -0.7 2 g1 inp
                  xn4 xp4 0.7 2 fb g2   xn2 xp2 2.1 1 g2 inp}
    set strips {}
    foreach {nmos_name pmos_name x phase left right} $switches {
        dict set strips $nmos_name [device $nmos_name sg13_hv_nmos $x 0 $nmos]
        device $pmos_name sg13_hv_pmos $x $pmos_y $pmos
    }

    # Draw the substrate tap below the NMOS row, the N-well and its tap above
    set tap_y [expr {$pmos_y + 5.55}]
    tap p -2.69 -2.35 2.69 -2.05
    paint_box nwell -3.31 [expr {$pmos_y - 5.62}] 3.31 [expr {$tap_y + 0.92}]
    tap n -2.69 $tap_y 2.69 [expr {$tap_y + 0.3}]

    # Run the signal buses on Metal3, g1 and g2 as short pieces
    set signal_y {inp 2.05 g1 2.56 g2 2.56 fb 3.07}
    foreach {net left right} {inp -2.69 2.69  g1 -1.81 -0.99  g2 0.99 1.81  fb -2.69 2.69} {
        set y [dict get $signal_y $net]
        wire m3 0.3 $left $y $right $y
    }

    # Join each NMOS and PMOS terminal pair on Metal2 and tap its signal bus
    # Every strap crosses all three buses, so both inputs see the same wire.
    foreach {nmos_name pmos_name x phase left right} $switches {
        foreach strip [dict get $strips $nmos_name] net [list $left $right] {
            wire m2 0.2 $strip 1.4 $strip [expr {$pmos_y - 4.9}]
            via $strip [dict get $signal_y $net] 2 3
        }
    }

    # Bring the NMOS gates down to ci1 and ci2 and the PMOS gates up to ci1b and ci2b
    set clock_y [dict create n1 -2.25 n2 -2.76 \
        p1 [expr {$pmos_y + 5.75}] p2 [expr {$pmos_y + 6.26}]]
    foreach {nmos_name pmos_name x phase left right} $switches {
        wire m2 0.28 $x -2.91 $x -1.6
        via $x [dict get $clock_y n$phase] 2 3
        wire m2 0.28 $x [expr {$pmos_y + 5.1}] $x [expr {$pmos_y + 6.41}]
        via $x [dict get $clock_y p$phase] 2 3
    }
    foreach y [dict values $clock_y] {
        wire m3 0.3 -2.3 $y 2.3 $y
    }

    # Label the ports, most at a bus end
    foreach {name x y} [list inp 2.54 2.05  fb -2.54 3.07  ci1 -2.15 -2.25  ci2 2.15 -2.76 \
            ci1b -2.15 [dict get $clock_y p1]  ci2b 2.15 [dict get $clock_y p2]] {
        pin $name m3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    }
    pin g1 m3 -1.81 2.41 -0.99 2.71
    pin g2 m3 0.99 2.41 1.81 2.71
    pin vss m1 -0.2 -2.35 0.2 -2.05
    pin vdd m1 -0.2 $tap_y 0.2 [expr {$tap_y + 0.3}]
}

# Output chopper

proc draw_chop_out {} {
    set nmos {w 4 l 0.5 nf 1 m 1 guard 0 topc 1 botc 0 viagate 0}

    # Place the row mirrored about x = 0, co1 switches outside with their
    # gate contacts above, co2 switches inside and flipped
    # Each switch gives its gate x, its transform and the nets of its left and
    # right strips.
    set switches {xm1 -2.1 {} c1 f1  xm3 -0.7 v f1 c2  xm4 0.7 v c1 f2  xm2 2.1 {} f2 c2}
    set strips {}
    foreach {name x transform left right} $switches {
        dict set strips $name [device $name sg13_hv_nmos $x 0 $nmos $transform]
    }

    # Draw the substrate tap ring
    tap_ring p -3.15 -2.7 3.15 2.7 0.3

    # Join the gates on Metal1 above and below the row
    wire m1 0.2 -2.33 2.24 2.33 2.24
    wire m1 0.2 -2.33 -2.24 2.33 -2.24

    # Run f1 and f2 as Metal3 pieces above, c1 and c2 as full-width buses below
    set cascode_y {c1 -2.15 c2 -2.66}
    wire m3 0.3 -1.81 2.15 -0.99 2.15
    wire m3 0.3 0.99 2.15 1.81 2.15
    foreach y [dict values $cascode_y] {
        wire m3 0.3 -2.69 $y 2.69 $y
    }

    # Strap each folding node up and each cascode node down to its net
    # Every cascode strap crosses both buses, so straight and crossed
    # switches see the same wire.
    foreach {name x transform left right} $switches {
        foreach strip [dict get $strips $name] net [list $left $right] {
            if {[dict exists $cascode_y $net]} {
                wire m2 0.2 $strip -2.81 $strip -1.9
                via $strip [dict get $cascode_y $net] 2 3
            } else {
                wire m2 0.2 $strip 1.9 $strip 2.3
                via $strip 2.15 2 3
            }
        }
    }

    # Label the ports
    pin f1 m3 -1.81 2.0 -0.99 2.3
    pin f2 m3 0.99 2.0 1.81 2.3
    pin c1 m3 -2.69 -2.3 -2.39 -2.0
    pin c2 m3 2.39 -2.81 2.69 -2.51
    pin co1 m1 -0.2 2.14 0.2 2.34
    pin co2 m1 -0.2 -2.34 0.2 -2.14
    pin vss m1 -3.3 -0.2 -3.0 0.2
}

# Input pair and tail

proc draw_fc_pair {} {
    set pair_w 20
    set pair_l 2
    set pair_nf 10
    set dummy_nf 2
    set tail_w 16
    set tail_l 4
    set cascode_l 1
    set tail_nf 8
    set gap 1.0

    # Leave source and drain on Metal1, so each column gets vias only where
    # it meets its own line
    set pmos {m 1 guard 0 conn_gates 1 viasrc 0 viadrn 0 viagate 100 doports 0}
    set pitch [expr {$pair_l + 0.38}]
    set unit_half [expr {$pair_nf * $pitch / 2.0 + 0.15}]
    set dummy_half [expr {$dummy_nf * $pitch / 2.0 + 0.15}]
    set row_half [expr {2 * $dummy_half + 4 * $unit_half + 2.5 * $gap}]
    set row_y [expr {$pair_w / 2.0 + 1.3}]
    set pair_top [expr {$row_y + $pair_w / 2.0}]
    set ring_x [expr {$row_half + 1.3}]
    set ring_y [expr {$pair_top + 1.3}]
    set well_x [expr {$row_half + 2.3}]

    # Place the pair rows ABBA over BAAB with a dummy at each end, A being xm1
    puts [format "fc_pair: placing pair, row half width %.2f um" $row_half]
    set units {}
    set dummies {}
    foreach {row y names} [list 0 $row_y {xm1_0 xm2_0 xm2_1 xm1_1} \
            1 [expr {-$row_y}] {xm2_2 xm1_2 xm1_3 xm2_3}] {
        set devices [list dummy_${row}_left $dummy_nf]
        foreach name $names {
            lappend devices $name $pair_nf
        }
        lappend devices dummy_${row}_right $dummy_nf
        set placed [lindex [device_row sg13_hv_pmos [concat w $pair_w l $pair_l $pmos] \
            [expr {-$row_half}] $y $gap $devices] 0]
        dict for {name strips} $placed {
            if {[string match dummy* $name]} {
                dict set dummies $name [list $y $strips]
            } else {
                dict set units $name [list $y $strips]
            }
        }
    }

    # Place the tail block, cascode above
    set tail_pitch [expr {$tail_l + 0.38}]
    set tail_half [expr {$tail_nf * $tail_pitch / 2.0 + 0.15}]
    set tail_x [expr {$well_x + 4.0 + $tail_half + 2.3}]
    set tail_y [expr {$tail_w / 2.0 + 1.3}]
    set tail_top [expr {$tail_y + $tail_w / 2.0}]
    puts [format "fc_pair: placing tail at x = %.2f um" $tail_x]
    set cascode [device xtailc sg13_hv_pmos $tail_x $tail_y \
        [concat w $tail_w l $cascode_l nf $tail_nf $pmos]]
    set tail [device xtail sg13_hv_pmos $tail_x [expr {-$tail_y}] \
        [concat w $tail_w l $tail_l nf $tail_nf $pmos]]
    set tail_ring [expr {$tail_half + 1.3}]

    # Tie the pair's N-well to tail and the tail block's to vdd, each with a
    # tap ring and a strip between its rows
    foreach {x half_x half_y} [list 0 $row_half $pair_top  $tail_x $tail_half $tail_top] {
        tap_ring n [expr {$x - $half_x - 1.3}] [expr {-$half_y - 1.3}] \
            [expr {$x + $half_x + 1.3}] [expr {$half_y + 1.3}] 0.6
        tap n [expr {$x - $half_x - 1.6}] -0.3 [expr {$x + $half_x + 1.6}] 0.3
        paint_box nwell [expr {$x - $half_x - 2.3}] [expr {-$half_y - 2.3}] \
            [expr {$x + $half_x + 2.3}] [expr {$half_y + 2.3}]
    }

    # Set trunk positions, f1 and g1 left, f2 and g2 right, tail beyond them
    set drain_trunk [expr {$well_x + 0.8}]
    set gate_trunk [expr {$well_x + 2.0}]
    set tail_trunk [expr {$well_x + 3.2}]
    set line_left [expr {-$gate_trunk - 0.3}]
    set line_step [expr {$pair_w / 4.0}]

    # Run f1, tail and f2 lines across each row on Metal3 and drop every column onto its own
    foreach y [list $row_y [expr {-$row_y}]] {
        foreach {line trunk} [list [expr {$y + $line_step}] $gate_trunk \
                [expr {$y - $line_step}] $gate_trunk  $y $tail_trunk] {
            wire m3 0.6 $line_left $line [expr {$trunk + 0.3}] $line
        }
        via [expr {-$ring_x}] $y 1 3
        via $ring_x $y 1 3
        via [expr {-$drain_trunk}] [expr {$y + $line_step}] 2 3
        via $drain_trunk [expr {$y - $line_step}] 2 3
        via $tail_trunk $y 2 3
    }
    dict for {name placed} $units {
        lassign $placed y strips
        set drain_y [expr {[string match xm1* $name] ? $y + $line_step : $y - $line_step}]
        set k 0
        foreach column $strips {
            via $column [expr {$k % 2 ? $y : $drain_y}] 1 3
            incr k
        }
    }
    dict for {name placed} $dummies {
        lassign $placed y strips
        foreach column $strips {
            via $column $y 1 3
        }
    }

    # Run two gate lines outside each row, row 0 above and row 1 below
    # Every gate stub reaches the outer line, so g1 and g2 see the same crossings.
    set gate_inner [expr {$ring_y + 1.3}]
    set gate_outer [expr {$gate_inner + 1.2}]
    set strip_y [expr {$pair_w / 2.0 + 0.22}]
    foreach side {1 -1} inner_device {xm1 xm2} {
        set inner_y [expr {$side * $gate_inner}]
        set outer_y [expr {$side * $gate_outer}]
        foreach line [list $inner_y $outer_y] {
            wire m3 0.6 $line_left $line [expr {$gate_trunk + 0.3}] $line
        }
        set g1_y [expr {$inner_device eq "xm1" ? $inner_y : $outer_y}]
        set g2_y [expr {$inner_device eq "xm1" ? $outer_y : $inner_y}]
        via [expr {-$gate_trunk}] $g1_y 2 3
        via $gate_trunk $g2_y 2 3
    }
    dict for {name placed} $units {
        lassign $placed y strips
        set side [expr {$y > 0 ? 1 : -1}]
        set inner_device [expr {$side > 0 ? "xm1" : "xm2"}]
        set x [expr {([lindex $strips 0] + [lindex $strips end]) / 2.0}]
        set via_y [expr {$side * ([string match ${inner_device}* $name] ? $gate_inner : $gate_outer)}]
        wire m2 $pitch $x [expr {$y + $side * $strip_y}] $x [expr {$side * ($gate_outer + 0.3)}]
        via $x $via_y 2 3
    }

    # Tie the dummy gates to the tap ring
    dict for {name placed} $dummies {
        lassign $placed y strips
        set side [expr {$y > 0 ? 1 : -1}]
        set x [expr {([lindex $strips 0] + [lindex $strips end]) / 2.0}]
        wire m1 0.6 $x [expr {$y + $side * $strip_y}] $x [expr {$side * $ring_y}]
    }

    # Run the tail block's lines and drop its columns onto them
    set tail_s_trunk [expr {$tail_x + $tail_half + 2.9}]
    set step [expr {$tail_w / 4.0}]
    set tail_line [expr {$tail_y + $step}]
    set upper_s [expr {$tail_y - $step}]
    set lower_s [expr {-$tail_y + $step}]
    set vdd_line [expr {-$tail_y - $step}]
    set left [expr {$tail_x - $tail_ring - 0.3}]
    set right [expr {$tail_s_trunk + 0.3}]
    wire m3 0.6 [expr {$tail_trunk - 0.3}] $tail_line $right $tail_line
    foreach line [list $upper_s $lower_s $vdd_line] {
        wire m3 0.6 $left $line $right $line
    }
    for {set k 0} {$k <= $tail_nf} {incr k} {
        via [lindex $cascode $k] [expr {$k % 2 ? $upper_s : $tail_line}] 1 3
        via [lindex $tail $k] [expr {$k % 2 ? $vdd_line : $lower_s}] 1 3
    }
    via $tail_trunk $tail_line 2 3
    via $tail_s_trunk $upper_s 2 3
    via $tail_s_trunk $lower_s 2 3
    via [expr {$tail_x - $tail_ring}] $vdd_line 1 3
    via [expr {$tail_x + $tail_ring}] $vdd_line 1 3

    # Draw the tail_s and tail trunks on Metal2
    wire m2 0.6 $tail_s_trunk [expr {$lower_s - 0.3}] $tail_s_trunk [expr {$upper_s + 0.3}]
    wire m2 0.6 $tail_trunk [expr {min(-$row_y, $tail_line) - 0.3}] \
        $tail_trunk [expr {max($row_y, $tail_line) + 0.3}]

    # Label the ports, the pair's on their trunks
    set top [expr {$gate_outer + 0.3}]
    set gate_strip [expr {$tail_w / 2.0 + 0.22}]
    pin g1 m2 [expr {-$gate_trunk - 0.3}] -$top [expr {-$gate_trunk + 0.3}] $top
    pin g2 m2 [expr {$gate_trunk - 0.3}] -$top [expr {$gate_trunk + 0.3}] $top
    pin f1 m2 [expr {-$drain_trunk - 0.3}] [expr {-$row_y + $line_step - 0.3}] \
        [expr {-$drain_trunk + 0.3}] [expr {$row_y + $line_step + 0.3}]
    pin f2 m2 [expr {$drain_trunk - 0.3}] [expr {-$row_y - $line_step - 0.3}] \
        [expr {$drain_trunk + 0.3}] [expr {$row_y - $line_step + 0.3}]
    pin vbp m2 [expr {$tail_x - $tail_pitch / 2}] -$top \
        [expr {$tail_x + $tail_pitch / 2}] [expr {-$tail_y - $gate_strip}]
    pin vbpc m2 [expr {$tail_x - ($cascode_l + 0.38) / 2}] [expr {$tail_y + $gate_strip}] \
        [expr {$tail_x + ($cascode_l + 0.38) / 2}] $top
    pin vdd m3 $left [expr {$vdd_line - 0.3}] $right [expr {$vdd_line + 0.3}]
}

# Folding sinks

proc draw_fc_sink {} {
    set nmos {w 4 l 8 guard 0 topc 1 botc 0 doports 0}

    # Place the row with its active area centred on y = 2.18: a dummy, five
    # AB pairs sharing a source, a dummy
    set devices {dummy_left 1}
    for {set i 0} {$i < 5} {incr i} {
        lappend devices pair$i 2
    }
    lappend devices dummy_right 1
    lassign [device_row sg13_hv_nmos $nmos 0 2.18 0.6 $devices] strips row_right
    set dummies [concat [dict get $strips dummy_left] [dict get $strips dummy_right]]
    set pairs [dict values [dict remove $strips dummy_left dummy_right]]

    # Draw the substrate ring
    set ring_left -0.9
    set ring_right [expr {$row_right + 0.9}]
    tap_ring p $ring_left -0.9 $ring_right 5.45 0.5

    # Tie off the dummies and join the gates on Metal1
    foreach name {dummy_left dummy_right} {
        set dummy [dict get $strips $name]
        paint_box m1 [expr {[lindex $dummy 0] - 0.15}] 3.9 [expr {[lindex $dummy end] + 0.15}] 4.505
    }
    set gate_left [expr {[lindex $pairs 0 0] + 0.25}]
    set gate_right [expr {[lindex $pairs end end] - 0.25}]
    wire m1 0.21 $gate_left 4.4 $gate_right 4.4

    # Run the buses on Metal3 over the row, f2 low, vss in the middle, f1 high
    set f2_y 0.9
    set vss_y 2.18
    set f1_y 3.46
    set bus_left [expr {[lindex $pairs 0 0] - 0.15}]
    set bus_right [expr {[lindex $pairs end end] + 0.15}]
    wire m3 0.6 $bus_left $f1_y $bus_right $f1_y
    wire m3 0.6 $bus_left $f2_y $bus_right $f2_y
    wire m3 0.6 [expr {$ring_left - 0.15}] $vss_y [expr {$ring_right + 0.15}] $vss_y

    # Drop each strip onto its bus and tie the vss bus to the ring at both ends
    foreach pair $pairs {
        lassign $pair drain_a source drain_b
        via $drain_a $f1_y 2 3
        via $source $vss_y 2 3
        via $drain_b $f2_y 2 3
    }
    foreach strip $dummies {
        via $strip $vss_y 2 3
    }
    via $ring_left $vss_y 1 3
    via $ring_right $vss_y 1 3

    # Label the ports
    set mid [expr {($bus_left + $bus_right) / 2.0}]
    foreach {name layer y} [list f1 m3 $f1_y f2 m3 $f2_y vbn m1 4.4 vss m3 $vss_y] {
        pin $name $layer [expr {$mid - 0.1}] [expr {$y - 0.1}] [expr {$mid + 0.1}] [expr {$y + 0.1}]
    }
}

# Cascodes and mirror load

proc draw_fc_load {} {
    set options {guard 0 topc 1 botc 0 doports 0}
    set mirror [concat w 9 l 22 $options]

    # Mirror buses sit this far above a row's active area
    set bus {s2 1.6 vdd 4.5 s1 7.4}
    set nmos_y -7.97
    set res_y [expr {$nmos_y + 2.0}]
    set lines {s1 -1.1 s2 -1.9 d1 -2.7}
    set d1_line [dict get $lines d1]

    # Place the mirror in two rows, each a dummy, two pairs sharing a source
    # and a dummy, pairs AB AB over BA BA
    set rows {}
    foreach {row y} {0 0 1 10.7} {
        lassign [device_row sg13_hv_pmos $mirror 0 [expr {$y + 4.5}] 0.6 \
            [list dummy_${row}_left 1 pair_${row}_0 2 pair_${row}_1 2 dummy_${row}_right 1]] \
            strips row_right
        set dummies [list [dict get $strips dummy_${row}_left] [dict get $strips dummy_${row}_right]]
        set pairs [list [dict get $strips pair_${row}_0] [dict get $strips pair_${row}_1]]
        lappend rows [list $y $pairs $dummies]
    }

    # Place the PMOS cascodes right of the mirror, the NMOS cascodes below the
    # well and the resistor between them, its end contacts l + 0.48 um apart
    lassign [device_row sg13_hv_pmos [concat w 16 l 1 $options] [expr {$row_right + 1.5}] 8.0 1.0 \
        {xp1c 2 xp2c 2}] cascodes cascode_right
    set cascode1 [dict get $cascodes xp1c]
    set cascode2 [dict get $cascodes xp2c]
    set y_line [expr {$cascode_right + 0.8}]
    set xn [lindex [device_row sg13_hv_nmos [concat w 4 l 1 $options] 118 $res_y 1.0 {xn1 1 xn2 1}] 0]
    set xn1 [dict get $xn xn1]
    set xn2 [dict get $xn xn2]
    set res_right [expr {$d1_line + 118.48}]
    device xrb rhigh [expr {($d1_line + $res_right) / 2.0}] $res_y \
        {w 2 l 118 bar 0 guard 0 doports 0} 90

    # Draw the well, its vdd ring and the vss ring around the whole cell
    set nring_left -3.9
    set nring_right [expr {$y_line + 1.2}]
    set nring_bottom -1.2
    set nring_top 21.9
    paint_box nwell [expr {$nring_left - 0.87}] [expr {$nring_bottom - 0.87}] \
        [expr {$nring_right + 0.87}] [expr {$nring_top + 0.87}]
    tap_ring n $nring_left $nring_bottom $nring_right $nring_top 0.5
    set pring_left [expr {$nring_left - 2.4}]
    set pring_right [expr {$nring_right + 2.4}]
    set pring_bottom [expr {$nmos_y - 1.5}]
    tap_ring p $pring_left $pring_bottom $pring_right [expr {$nring_top + 2.4}] 0.5

    # Run the mirror buses on Metal3 over each row and drop the strips and gates onto them
    set cascode2_end [expr {[lindex $cascode2 end] + 0.15}]
    foreach entry $rows {
        lassign $entry y pairs dummies
        set s2_y [expr {$y + [dict get $bus s2]}]
        set vdd_y [expr {$y + [dict get $bus vdd]}]
        set s1_y [expr {$y + [dict get $bus s1]}]
        set d1_y [expr {$y + 9.22}]
        set right [expr {$y == 0 ? $cascode2_end : $row_right - 0.1}]
        foreach {net width line} [list s2 0.8 $s2_y s1 0.8 $s1_y d1 0.29 $d1_y] {
            wire m3 $width [expr {[dict get $lines $net] - 0.2}] $line $right $line
        }
        wire m3 0.8 [expr {$nring_left - 0.15}] $vdd_y $row_right $vdd_y
        via $nring_left $vdd_y 1 3

        foreach strips $pairs {
            lassign $strips drain_left source drain_right
            via $drain_left [expr {$y == 0 ? $s1_y : $s2_y}] 2 3
            via $drain_right [expr {$y == 0 ? $s2_y : $s1_y}] 2 3
            via $source $vdd_y 2 3
            foreach left [lrange $strips 0 end-1] right [lrange $strips 1 end] {
                via [expr {($left + $right) / 2.0}] $d1_y 2 3
            }
        }

        # Tie each dummy's gate to its strips and both to vdd
        foreach strips $dummies {
            paint_box m1 [expr {[lindex $strips 0] - 0.15}] [expr {$y + 8.7}] \
                [expr {[lindex $strips end] + 0.15}] [expr {$d1_y + 0.105}]
            foreach strip $strips {
                via $strip $vdd_y 2 3
            }
        }

        # Tie the bus ends to the vertical lines
        foreach {net bus_y} [list s1 $s1_y s2 $s2_y d1 $d1_y] {
            via [dict get $lines $net] $bus_y 2 3
        }
    }

    # Join the rows on Metal2 left of the mirror
    set top_y [lindex $rows 1 0]
    set s1_y [dict get $bus s1]
    set s2_y [dict get $bus s2]
    foreach {net low high} [list s1 $s1_y [expr {$top_y + $s1_y}] \
            s2 $s2_y [expr {$top_y + $s2_y}] d1 $res_y [expr {$top_y + 9.22}]] {
        set x [dict get $lines $net]
        wire m2 0.4 $x [expr {$low - 0.2}] $x [expr {$high + 0.2}]
    }

    # Connect the PMOS cascodes
    lassign $cascode1 drain_left source drain_right
    via $drain_left 9.22 2 3
    via $drain_right 9.22 2 3
    via $source $s1_y 2 3
    lassign $cascode2 drain_left source drain_right
    via $source $s2_y 2 3
    set outp_y 12.6
    wire m3 0.8 [expr {$drain_left - 0.2}] $outp_y [expr {$drain_right + 0.2}] $outp_y
    via $drain_left $outp_y 2 3
    via $drain_right $outp_y 2 3

    # Take the cascode gates down to the NMOS cascode and the resistor
    set gate_y 16.22
    wire m1 0.21 [expr {[lindex $cascode1 0] + 0.25}] $gate_y [expr {$y_line + 0.2}] $gate_y
    wire m1 0.4 [expr {$y_line - 0.2}] $gate_y [expr {$y_line + 0.2}] $gate_y
    via $y_line $gate_y 1 2
    wire m2 0.4 $y_line [expr {$res_y - 0.2}] $y_line [expr {$gate_y + 0.2}]
    wire m3 0.8 [expr {$res_right - 0.2}] $res_y [expr {$y_line + 0.2}] $res_y
    via $res_right $res_y 2 3
    via [lindex $xn1 0] $res_y 2 3
    via $y_line $res_y 2 3

    # Join the NMOS cascode gates on Metal1
    set nmos_gate_y [expr {$nmos_y + 4.22}]
    wire m1 0.21 [expr {[lindex $xn1 0] + 0.25}] $nmos_gate_y [expr {[lindex $xn2 end] - 0.25}] $nmos_gate_y

    # Label the ports on top-cell metal
    set mid_x [expr {($pring_left + $pring_right) / 2.0}]
    foreach {name layer x y} [list \
            c1 m2 [lindex $xn1 1] [expr {$nmos_y + 1.0}] \
            c2 m2 [lindex $xn2 1] [expr {$nmos_y + 1.0}] \
            outn m2 [lindex $xn2 0] [expr {$nmos_y + 1.0}] \
            vbnc m1 [expr {([lindex $xn1 1] + [lindex $xn2 0]) / 2.0}] $nmos_gate_y \
            outp m3 [lindex $cascode2 1] $outp_y \
            vdd m1 $mid_x $nring_top \
            vss m1 $mid_x $pring_bottom] {
        pin $name $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}

# Draw each leaf as its own top cell and write its GDS
set leaves {chop_in chop_out fc_pair fc_sink fc_load}
if {[catch {
    file mkdir build/gds
    foreach leaf $leaves {
        puts "$leaf: drawing"
        load $leaf -silent
        box values 0 0 0 0
        draw_$leaf
        select top cell
        puts "$leaf: [box width] x [box height] um"
        gds write build/gds/$leaf.gds
        puts "$leaf: wrote build/gds/$leaf.gds"
    }
    mark_rhigh {*}[lmap leaf $leaves {string cat build/gds/$leaf.gds}]
} message]} {
    puts stderr "core.tcl: $message"
    exit 1
}
quit -noprompt
