# Layout procedures shared by the drawn blocks

# open an empty cell in its own build folder, because Magic would read an old .mag
proc begin {cell} {
    global root cells
    set folder [file join $root build layout $cell]
    file mkdir $folder
    cd $folder
    foreach old [glob -nocomplain *.mag *.gds] {
        file delete $old
    }
    load $cell -silent
    units microns
    drc off
    set cells {}
}

# write the cell, and the rhigh bodies that need nSD in the GDS
proc finish {cell} {
    global rhigh_bodies
    select top cell
    save $cell
    gds write ${cell}_magic.gds
    set file [open rhigh.txt w]
    foreach body $rhigh_bodies {
        puts $file $body
    }
    close $file
    puts "wrote ${cell}_magic.gds"
    quit -noprompt
}

# move x past a placed box, by the device gap unless told
proc advance {box {space ""}} {
    global x gap
    if {$space eq ""} {
        set space $gap
    }
    set x [expr {[lindex $box 2] + $space}]
}

# snap a length in um to the 5 nm grid
proc snap {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    set left [snap [expr {min($x1, $x2)}]]
    set right [snap [expr {max($x1, $x2)}]]
    set bottom [snap [expr {min($y1, $y2)}]]
    set top [snap [expr {max($y1, $y2)}]]
    box values $left $bottom $right $top
    paint $layer
}

# square of a layer centred on a point
proc square {layer x y half} {
    set x [snap $x]
    set y [snap $y]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# place a generated device with its lower left corner at x, y
proc place {name device x y args} {
    global cells
    box [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    magic::gencell sg13g2::$device $name {*}$args
    select cell $name
    move to [snap $x]um [snap $y]um
    select cell $name
    lassign [box values] left bottom right top
    select clear
    dict set cells $name [list $left $bottom $right $top]
    return [list $left $bottom $right $top]
}

proc centre {name} {
    global cells
    lassign [dict get $cells $name] left bottom right top
    return [list [expr {($left + $right) / 2.0}] [expr {($bottom + $top) / 2.0}]]
}

# Terminals are collected as a net and a Metal3 point, and routed to their
# tracks once every track is known.
set taps {}
proc tap {net x y} {
    global taps
    lappend taps [list $net [snap $x] [snap $y]]
}

# Generator offsets: finger pitch beyond l, and guard ring centre line inside
# the cell outline. Slots are the Metal3 columns beside each device.
set pitch_offset 0.38
set ring_inset 0.46
set slot_near 0.45
set slot_far 1.25
set gap 3.4
set drop 0.19
set narrow_width 1.02

# guard ring tapped on its west side and led out to the far west slot
proc ring {left bottom net} {
    global ring_inset slot_far drop
    set ring_x [snap [expr {$left + $ring_inset}]]
    set ring_y [snap [expr {$bottom + $ring_inset + 0.3}]]
    set slot [snap [expr {$left - $slot_far}]]
    set via_x [snap [expr {$ring_x - 0.35}]]
    rect metal1 [expr {$ring_x - 0.6}] [expr {$ring_y - 0.15}] $ring_x [expr {$ring_y + 0.15}]
    square via1 $via_x $ring_y 0.1
    rect metal2 [expr {$slot - $drop}] [expr {$ring_y - 0.15}] [expr {$via_x + 0.15}] [expr {$ring_y + 0.15}]
    square via2 $slot $ring_y 0.1
    tap $net $slot $ring_y
}

# MOS with drain strap on metal2, source strap on metal3 and gate strap on metal2

# gate strap of a multi-finger device: metal1 above and below, vias up to a metal2 strap to its slot
proc gate_strap {first last pitch nf yc gate_y gate_slot drop} {
    set gate_bottom [snap [expr {2.0 * $yc - $gate_y}]]
    foreach row [list $gate_y $gate_bottom] {
        rect metal1 [expr {$first + $pitch / 2.0 - 0.3}] [expr {$row - 0.105}] \
            [expr {$last - $pitch / 2.0 + 0.3}] [expr {$row + 0.105}]
    }
    for {set k 0} {$k < $nf} {incr k} {
        set xg [expr {$first + ($k + 0.5) * $pitch}]
        rect via1 [expr {$xg - 0.1}] [expr {$gate_y - 0.1}] [expr {$xg + 0.1}] [expr {$gate_y + 0.1}]
    }
    rect metal2 [expr {$first + $pitch / 2.0 - 0.15}] [expr {$gate_y - 0.105}] \
        [expr {$gate_slot + $drop}] [expr {$gate_y + 0.105}]
}
proc mos {name model x y w l nf drain gate source body {drain_side top} {drain_exit left}} {
    global pitch_offset ring_inset slot_near slot_far drop narrow_width
    set narrow [expr {$nf > 1 && $w < $narrow_width}]
    if {$narrow} {
        set options [list viagate 0 viasrc 0 viadrn 0]
    } elseif {$nf > 1} {
        set cvw [expr {$w - 0.15}]
        set reach [expr {min(($cvw - 0.58) / 2.0, 0.6)}]
        set percent [expr {max(int(floor(100.0 * $reach / $cvw)), 1)}]
        if {$drain_side eq "top"} {
            set options [list viagate 0 viasrc +$percent viadrn -$percent]
        } else {
            set options [list viagate 0 viasrc -$percent viadrn +$percent]
        }
    } else {
        set options {}
    }
    lassign [place $name $model $x $y w $w l $l nf $nf guard 1 {*}$options] left bottom right top
    lassign [centre $name] cx cy
    set pitch [expr {$l + $pitch_offset}]
    set cx [snap $cx]
    set yc [snap $cy]
    set gate_y [snap [expr {$yc + $w / 2.0 + 0.22}]]
    set first [expr {$cx - $nf * $pitch / 2.0}]
    set last [expr {$cx + $nf * $pitch / 2.0}]
    set left_slot [expr {$left - $slot_near}]
    set right_slot [expr {$right + $slot_near}]
    set gate_slot [expr {$right + $slot_far}]
    if {$drain_exit eq "left"} {
        set drain_slot $left_slot
        set source_slot $right_slot
    } else {
        set drain_slot $right_slot
        set source_slot $left_slot
    }

    if {$narrow} {
        # Fingers under 1.02 um leave no room for the generator's via regions, so
        # the drain vias sit at the top ends and the source vias at the bottom ends
        # of the contact stripes, each under a minimum-width Metal2 strap.
        set stripe [expr {($w - 0.14) / 2.0}]
        set drain_y [snap [expr {$yc + $stripe - 0.145}]]
        set source_y [snap [expr {$yc - $stripe + 0.145}]]
        if {$drain_side ne "top"} {
            lassign [list $source_y $drain_y] drain_y source_y
        }
        for {set k 0} {$k <= $nf} {incr k} {
            set xk [expr {$first + $k * $pitch}]
            square via1 $xk [expr {$k % 2 ? $source_y : $drain_y}] 0.1
        }
        rect metal2 [expr {min($drain_slot, $first - 0.15)}] [expr {$drain_y - 0.1}] \
            [expr {max($drain_slot, $last + 0.15)}] [expr {$drain_y + 0.1}]
        rect metal2 [expr {min($source_slot - $drop, $first + $pitch - 0.15)}] [expr {$source_y - 0.1}] \
            [expr {max($source_slot + $drop, $last - $pitch + 0.15)}] [expr {$source_y + 0.1}]
        square via2 $source_slot $source_y 0.1

        # gate strap as for wide fingers
        gate_strap $first $last $pitch $nf $yc $gate_y $gate_slot $drop
    } elseif {$nf > 1} {
        # via regions of the generator
        set cvw [expr {$w - 0.15}]
        set height [expr {max($cvw * $percent / 100.0, 0.19)}]
        set upper_top [expr {$yc + ($cvw - 0.19) / 2.0 + 0.045}]
        set upper_bottom [expr {$upper_top - $height - 0.09}]
        set lower_bottom [expr {$yc - ($cvw - 0.19) / 2.0 - 0.045}]
        set lower_top [expr {$lower_bottom + $height + 0.09}]
        if {$drain_side eq "top"} {
            lassign [list $upper_bottom $upper_top $lower_bottom $lower_top] drain_bottom drain_top source_bottom source_top
        } else {
            lassign [list $lower_bottom $lower_top $upper_bottom $upper_top] drain_bottom drain_top source_bottom source_top
        }

        # drain strap out to its slot
        rect metal2 [expr {min($drain_slot, $first)}] $drain_bottom [expr {max($drain_slot, $last)}] $drain_top
        set drain_y [expr {($drain_bottom + $drain_top) / 2.0}]

        # source strap on metal3 out to its slot
        for {set k 1} {$k <= $nf} {incr k 2} {
            set xs [expr {$first + $k * $pitch}]
            rect metal2 [expr {$xs - 0.25}] $source_bottom [expr {$xs + 0.25}] $source_top
            rect via2 [expr {$xs - 0.1}] [expr {$source_bottom + 0.04}] [expr {$xs + 0.1}] [expr {$source_top - 0.04}]
        }
        if {$drain_exit eq "left"} {
            rect metal3 [expr {$first + $pitch - 0.15}] $source_bottom [expr {$source_slot + $drop}] $source_top
        } else {
            rect metal3 [expr {$source_slot - $drop}] $source_bottom [expr {$last - $pitch + 0.15}] $source_top
        }
        set source_y [expr {($source_bottom + $source_top) / 2.0}]

        # gate strap on metal1 with vias up to a metal2 strap
        gate_strap $first $last $pitch $nf $yc $gate_y $gate_slot $drop
    } else {
        set xd $first
        set xs $last
        # drain jog to the left
        set drain_y $yc
        rect metal2 [expr {$left_slot - $drop}] [expr {$yc - 0.14}] [expr {$xd + 0.1}] [expr {$yc + 0.14}]
        # source up to metal3 and out to the right
        set source_y $yc
        # a wider, lower pad on narrow fingers keeps its distance from the gate strap above
        if {$w < 0.9} {
            rect metal2 [expr {$xs - 0.19}] [expr {$yc - 0.2}] [expr {$xs + 0.19}] [expr {$yc + 0.2}]
        } else {
            rect metal2 [expr {$xs - 0.15}] [expr {$yc - 0.25}] [expr {$xs + 0.15}] [expr {$yc + 0.25}]
        }
        square via2 $xs $yc 0.1
        rect metal3 [expr {$xs - 0.2}] [expr {$yc - 0.15}] [expr {$source_slot + $drop}] [expr {$yc + 0.15}]
        # widen the lower gate pad to the minimum metal2 area
        set gate_bottom [snap [expr {2.0 * $yc - $gate_y}]]
        rect metal2 [expr {$cx - 0.15}] [expr {$gate_bottom - 0.45}] [expr {$cx + 0.15}] [expr {$gate_bottom + 0.04}]
        # gate over the top of the ring and across to its slot
        set over [expr {$top + 0.5}]
        rect metal2 [expr {$cx - 0.15}] [expr {$gate_y - 0.1}] [expr {$cx + 0.15}] [expr {$over + 0.15}]
        rect metal2 [expr {$cx - 0.15}] [expr {$over - 0.15}] [expr {$gate_slot + $drop}] [expr {$over + 0.15}]
        set gate_y $over
    }

    # slot vias down to metal3
    square via2 $drain_slot $drain_y 0.1
    rect metal2 [expr {$drain_slot - $drop}] [expr {$drain_y - 0.14}] [expr {$drain_slot + $drop}] [expr {$drain_y + 0.14}]
    square via2 $gate_slot $gate_y 0.1
    tap $drain $drain_slot $drain_y
    tap $source $source_slot $source_y
    tap $gate $gate_slot $gate_y

    ring $left $bottom $body
    return [list $left $bottom $right $top]
}

# poly resistor standing upright, top and bottom heads on metal2
set rhigh_bodies {}
proc resistor {name model x y w l top_net bottom_net} {
    global ring_inset slot_near rhigh_bodies
    lassign [place $name $model $x $y w $w l $l bar 0] left bottom right top
    if {$model eq "rhigh"} {
        lappend rhigh_bodies [list $left $bottom $right $top]
    }
    lassign [centre $name] cx cy
    set head_top [expr {$top - 1.17}]
    set head_bottom [expr {$bottom + 1.17}]
    foreach head [list $head_top $head_bottom] {
        square metal2 $cx $head 0.2
        square via2 $cx $head 0.1
    }
    if {$top_net eq "vdd"} {
        tap $top_net $cx $head_top
    } else {
        # lead the top head round the side
        set slot [expr {$right + $slot_near}]
        rect metal3 [expr {$cx - 0.15}] [expr {$head_top - 0.15}] [expr {$slot + 0.2}] [expr {$head_top + 0.15}]
        tap $top_net $slot $head_top
    }
    tap $bottom_net $cx $head_bottom

    ring $left $bottom vss
    return [list $left $bottom $right $top]
}

# MIM array: top plates joined on TopMetal1 above, bottom plates on Metal5 below
set risers {}
proc capacitor {name x y w nx ny top_net bottom_net riser_x {riser_width 1.64}} {
    global risers
    lassign [place $name cap_cmim $x $y w $w l $w nx $nx ny $ny] left bottom right top
    lassign [centre $name] cx cy
    set period [expr {$w + 1.8}]
    if {$nx * $ny > 1} {
        set columns {}
        for {set i 0} {$i < $nx} {incr i} {
            lappend columns [expr {$cx + ($i - ($nx - 1) / 2.0) * $period}]
        }
        set cell_top [expr {$cy + $ny * $period / 2.0}]
        set cell_bottom [expr {$cy - $ny * $period / 2.0}]
        foreach column $columns {
            rect metal6 [expr {$column - 0.82}] [expr {$cell_top - 0.2}] [expr {$column + 0.82}] [expr {$cell_top + 0.8}]
            rect metal5 [expr {$column - 0.5}] [expr {$cell_bottom - 0.8}] [expr {$column + 0.5}] [expr {$cell_bottom + 0.1}]
        }
        set bar_top [expr {$cell_top + 0.6}]
        rect metal6 [expr {[lindex $columns 0] - 0.82}] $bar_top [expr {[lindex $columns end] + 0.82}] [expr {$bar_top + 1.64}]
        set bar_bottom [expr {$cell_bottom - 0.6}]
        rect metal5 [expr {[lindex $columns 0] - 0.5}] [expr {$bar_bottom - 1.0}] [expr {[lindex $columns end] + 0.5}] $bar_bottom
        set top_start [expr {$bar_top + 1.0}]
    } else {
        # a single unit is reached on its own plates
        set bar_bottom [expr {$cy - $w / 2.0 + 0.4}]
        set top_start $cy
    }
    lappend risers [list metal6 $top_net $riser_x $top_start $riser_width]
    if {$bottom_net ne ""} {
        set west [expr {$left - 3.0}]
        rect metal5 $west [expr {$bar_bottom - 1.0}] $cx $bar_bottom
        lappend risers [list metal5 $bottom_net [expr {$west + 1.0}] [expr {$bar_bottom - 1.0}] 2.0]
    }
    return [list $left $bottom $right $top]
}

# channel of Metal4 tracks upward from y, each a net and a width
proc channel {tracks y {spacing 1.0}} {
    set track_y [dict create]
    set track_width [dict create]
    foreach {net width} $tracks {
        dict set track_y $net [expr {$y + $width / 2.0}]
        dict set track_width $net $width
        set y [expr {$y + $width + $spacing}]
    }
    return [list $track_y $track_width $y]
}

# drops from the taps to their tracks on Metal3
proc drops {taps track_y track_width} {
    global drop
    set span [dict create]
    foreach entry $taps {
        lassign $entry net tx ty
        set ty_track [dict get $track_y $net]
        set half [expr {[dict get $track_width $net] / 2.0}]
        if {$ty_track < $ty} {
            rect metal3 [expr {$tx - $drop}] [expr {$ty + 0.25}] [expr {$tx + $drop}] [expr {$ty_track - $half}]
        } else {
            rect metal3 [expr {$tx - $drop}] [expr {$ty - 0.25}] [expr {$tx + $drop}] [expr {$ty_track + $half}]
        }
        set half [expr {$half - 0.1}]
        rect via3 [expr {$tx - $drop + 0.05}] [expr {$ty_track - $half}] [expr {$tx + $drop - 0.05}] [expr {$ty_track + $half}]
        dict lappend span $net $tx
    }
    return $span
}

# risers from the capacitors to their tracks, added to the span of each net
proc rise {risers track_y track_width span} {
    foreach entry $risers {
        lassign $entry layer net rx ry rwidth
        set ty_track [dict get $track_y $net]
        set half [expr {[dict get $track_width $net] / 2.0}]
        if {$layer eq "metal6"} {
            rect metal6 [expr {$rx - $rwidth / 2.0}] $ry [expr {$rx + $rwidth / 2.0}] [expr {$ty_track + 0.82}]
            square via5 $rx $ty_track 0.5
            square via4 $rx $ty_track [expr {min(0.3, $half - 0.1)}]
        } else {
            rect metal5 [expr {$rx - $rwidth / 2.0}] $ry [expr {$rx + $rwidth / 2.0}] [expr {$ty_track + $half}]
            rect via4 [expr {$rx - $rwidth / 2.0 + 0.1}] [expr {$ty_track - $half + 0.1}] \
                [expr {$rx + $rwidth / 2.0 - 0.1}] [expr {$ty_track + $half - 0.1}]
        }
        dict lappend span $net $rx
    }
    return $span
}

# tracks on Metal4, each as long as its taps need, those of full_nets from x = 0
proc tracks {span track_y track_width full_nets} {
    set track_start [dict create]
    dict for {net xs} $span {
        set ty_track [dict get $track_y $net]
        set half [expr {[dict get $track_width $net] / 2.0}]
        set low [expr {[tcl::mathfunc::min {*}$xs] - 1.0}]
        set high [expr {[tcl::mathfunc::max {*}$xs] + 1.0}]
        if {$net in $full_nets} {
            set low 0.0
        }
        rect metal4 $low [expr {$ty_track - $half}] $high [expr {$ty_track + $half}]
        dict set track_start $net $low
    }
    return $track_start
}

# port label on the west end of a track
proc port_label {net index y width start} {
    set half [expr {$width / 2.0}]
    box values [snap $start] [snap [expr {$y - $half}]] [snap [expr {$start + 1.0}]] [snap [expr {$y + $half}]]
    label $net c metal4
    port make $index
}
