# Integrator core layout

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root layout common.tcl]

begin integrator_core

set x 0.0

# rhigh in upright segments joined head to head, both ends at the top heads
proc chain {name count x y l top_net end_net} {
    global ring_inset slot_near rhigh_bodies
    set heads {}
    for {set k 1} {$k <= $count} {incr k} {
        lassign [place ${name}_$k rhigh $x $y w 0.5 l $l bar 0] left bottom right top
        lappend rhigh_bodies [list $left $bottom $right $top]
        lassign [centre ${name}_$k] cx cy
        lappend heads [list $cx [expr {$top - 1.17}] [expr {$bottom + 1.17}]]
        if {$k == 1} {
            set first_left $left
            ring $left $bottom vss
        }
        set x [expr {$right - 2.0 * $ring_inset}]
    }

    # links between neighbours, alternately at the bottom and top heads
    for {set k 0} {$k < $count - 1} {incr k} {
        lassign [lindex $heads $k] xa top_a bottom_a
        lassign [lindex $heads [expr {$k + 1}]] xb
        set head [expr {$k % 2 ? $top_a : $bottom_a}]
        rect metal2 [expr {$xa - 0.2}] [expr {$head - 0.2}] [expr {$xb + 0.2}] [expr {$head + 0.2}]
    }

    # ends led out to the slots on either side
    lassign [lindex $heads 0] xa head
    square metal2 $xa $head 0.2
    square via2 $xa $head 0.1
    set slot [expr {$first_left - $slot_near}]
    rect metal3 [expr {$slot - 0.2}] [expr {$head - 0.15}] [expr {$xa + 0.15}] [expr {$head + 0.15}]
    tap $top_net $slot $head
    lassign [lindex $heads end] xb head
    square metal2 $xb $head 0.2
    square via2 $xb $head 0.1
    set slot [expr {$right + $slot_near}]
    rect metal3 [expr {$xb - 0.15}] [expr {$head - 0.15}] [expr {$slot + 0.2}] [expr {$head + 0.15}]
    tap $end_net $slot $head
    return [list $first_left $bottom $right $top]
}

# Row layout: each row is a list of devices from the west edge to the centre, and
# the east half is its mirror image with the device names of the other side.
proc mirror {entry} {
    set swapped [string map {
        _ip @IN _in @IP qp @QN qn @QP XM1_ @M2 XM2_ @M1 xp @XN xn @XP XM4 @M4 XM3 @M3
        cip @CIN cin @CIP cdp @CDN cdn @CDP zp @ZN zn @ZP
    } $entry]
    return [string map {
        @IN _in @IP _ip @QN qn @QP qp @M2 XM2_ @M1 XM1_ @XN xn @XP xp @M4 XM3 @M3 XM4
        @CIN cin @CIP cip @CDN cdn @CDP cdp @ZN zn @ZP zp
    } $swapped]
}

# capacitor units along the bottom, common centroid for each pair
set capacitor_units {
    XCgxp 8.16 qp gx_ip
    XCqp_1 13.5 lead_qp vss
    XCqn_1 13.5 lead_qn vss
    XCxip_1 11.5 drain_in casc_ip
    XCxin_1 11.5 drain_ip casc_in
    XCxin_2 11.5 drain_ip casc_in
    XCxip_2 11.5 drain_in casc_ip
    XCxip_3 11.5 drain_in casc_ip
    XCxin_3 11.5 drain_ip casc_in
    XCxin_4 11.5 drain_ip casc_in
    XCxip_4 11.5 drain_in casc_ip
    XCqn_2 13.5 lead_qn vss
    XCqp_2 13.5 lead_qp vss
    XCgxn 8.16 qn gx_in
}
set cap_y 4.0
set x 72.0
set cap_top 0.0
foreach {name w top_net bottom_net} $capacitor_units {
    set y [expr {$cap_y + (10.0 - $w) / 2.0}]
    set box [capacitor $name [expr {$x + 3.0}] $y $w 1 1 $top_net $bottom_net 0.0]
    lassign [centre $name] cx
    lset risers end-1 2 $cx
    set cap_top [expr {max($cap_top, [lindex $box 3])}]
    advance $box 2.0
}
puts "placed [expr {[llength $capacitor_units] / 4}] capacitor units"

# row 1: cascodes, resistors, and the input pair in common centroid
set row1 {
    {chain XRcdn 8 27.5 casc_in vss}
    {resistor XRcin rhigh 0.5 18.38 casc_in vdd}
    {resistor XRgxp rhigh 0.5 11.76 gate_rep gx_ip}
    {resistor XRzp rppd 4.0 2.5 lead_qp qp}
    {mos XM4 sg13_lv_nmos 2.5 0.13 32 qp casc_in drain_in vss}
    {mos XMdummy_w sg13_lv_nmos 0.905 0.13 2 vss vss vss vss}
    {mos XM1_fixed_a sg13_lv_nmos 0.905 0.13 28 drain_ip gate_ip src_fixed vss}
    {mos XM2_fixed_a sg13_lv_nmos 0.905 0.13 28 drain_in gate_in src_fixed vss}
    {mos XM1_d4_a sg13_lv_nmos 0.985 0.13 11 drain_ip gate_ip src_d4 vss}
    {mos XM2_d4_a sg13_lv_nmos 0.985 0.13 11 drain_in gate_in src_d4 vss}
    {mos XM1_d3_a sg13_lv_nmos 0.9 0.13 6 drain_ip gate_ip src_d3 vss}
    {mos XM2_d3_a sg13_lv_nmos 0.9 0.13 6 drain_in gate_in src_d3 vss}
    {mos XM1_d2_a sg13_lv_nmos 0.9 0.13 3 drain_ip gate_ip src_d2 vss}
    {mos XM2_d2_a sg13_lv_nmos 0.9 0.13 3 drain_in gate_in src_d2 vss}
    {mos XM1_d1_a sg13_lv_nmos 0.67 0.13 1 drain_ip gate_ip src_d1 vss}
    {mos XM2_d1_a sg13_lv_nmos 0.67 0.13 1 drain_in gate_in src_d1 vss}
    {mos XM1_d1_b sg13_lv_nmos 0.67 0.13 1 drain_ip gate_ip src_d1 vss}
    {mos XM2_d1_b sg13_lv_nmos 0.67 0.13 1 drain_in gate_in src_d1 vss}
    {mos XM1_d0_a sg13_lv_nmos 0.67 0.13 1 drain_ip gate_ip src_d0 vss}
    {mos XM2_d0_a sg13_lv_nmos 0.67 0.13 1 drain_in gate_in src_d0 vss}
    {mos XM1_half sg13_lv_nmos 0.67 0.13 1 drain_ip gate_ip src_half vss}
    {mos XMxp_a sg13_lv_nmos 0.85 0.13 1 drain_ip gx_ip src_fixed vss}
    {mos XMxn_a sg13_lv_nmos 0.85 0.13 1 drain_in gx_in src_fixed vss}
}

# row 2: pmos switches of each side, nmos segment switches in the middle
set row2 {
    {mos XMw_qp_half sg13_lv_pmos 1.5 0.13 2 qp_half half_bar vdd vdd}
    {mos XMw_qp_d0 sg13_lv_pmos 1.5 0.13 4 qp_d0 d0_bar vdd vdd}
    {mos XMw_qp_d1 sg13_lv_pmos 2.005 0.13 6 qp_d1 d1_bar vdd vdd}
    {mos XMw_qp_d2 sg13_lv_pmos 2.4 0.13 10 qp_d2 d2_bar vdd vdd}
    {mos XMw_qp_d3 sg13_lv_pmos 2.4 0.13 20 qp_d3 d3_bar vdd vdd}
    {mos XMw_qp_d4 sg13_lv_pmos 2.4 0.13 40 qp_d4 d4_bar vdd vdd}
    {mos XMwf_qp sg13_lv_pmos 1.98 0.13 58 qp_fixed vss vdd vdd}
}
set row2_middle {
    {mos XMs_half sg13_lv_nmos 1.2 0.13 2 src_half half_buf vss vss}
    {mos XMs_d0 sg13_lv_nmos 2.4 0.13 2 src_d0 d0_buf vss vss}
    {mos XMs_d1 sg13_lv_nmos 2.4 0.13 4 src_d1 d1_buf vss vss}
    {mos XMs_d2 sg13_lv_nmos 2.4 0.13 8 src_d2 d2_buf vss vss}
    {mos XMs_fixed sg13_lv_nmos 2.215 0.13 82 src_fixed vdd vss vss}
    {mos XMs_d3 sg13_lv_nmos 2.4 0.13 16 src_d3 d3_buf vss vss}
    {mos XMs_d4 sg13_lv_nmos 2.4 0.13 32 src_d4 d4_buf vss vss}
}

# row 3: pmos loads of each side
set row3 {
    {mos XMl_qp_half sg13_lv_pmos 2.89 0.75 2 qp bias_load qp_half vdd}
    {mos XMl_qp_d0 sg13_lv_pmos 2.89 0.75 4 qp bias_load qp_d0 vdd}
    {mos XMl_qp_d1 sg13_lv_pmos 3.865 0.75 6 qp bias_load qp_d1 vdd}
    {mos XMl_qp_d2 sg13_lv_pmos 4.63 0.75 10 qp bias_load qp_d2 vdd}
    {mos XMl_qp_d3 sg13_lv_pmos 4.63 0.75 20 qp bias_load qp_d3 vdd}
    {mos XMl_qp_d4 sg13_lv_pmos 4.63 0.75 40 qp bias_load qp_d4 vdd}
    {mos XMlf_qp sg13_lv_pmos 3.97 0.75 56 qp bias_load qp_fixed vdd}
    {mos XMlt_qp sg13_lv_pmos 3.95 0.75 44 qp cmfb vdd vdd}
}

# name the two halves of split devices apart
proc east_half {entry} {
    set mirrored [mirror $entry]
    set name [lindex $mirrored 1]
    if {[regexp {_([ab])$} $name -> half]} {
        set name [string range $name 0 end-1][string map {a d b c} $half]
    } elseif {$name eq "XMdummy_w"} {
        set name XMdummy_e
    }
    return [lreplace $mirrored 1 1 $name]
}

proc draw {entry y} {
    global x
    set kind [lindex $entry 0]
    set name [lindex $entry 1]
    switch $kind {
        chain {
            lassign [lrange $entry 2 end] count l top_net end_net
            return [chain $name $count $x $y $l $top_net $end_net]
        }
        resistor {
            lassign [lrange $entry 2 end] model w l top_net bottom_net
            return [resistor $name $model $x $y $w $l $top_net $bottom_net]
        }
        mos {
            # Drain straps run along the lower edge, away from the upper gate strap, to keep layout Cgd low.
            set exit [expr {[string match *_qn* $name] || $name eq "XM3" ? "right" : "left"}]
            return [mos $name [lindex $entry 2] $x $y {*}[lrange $entry 3 end] bottom $exit]
        }
    }
}

# place one row with its channel of tracks below, and return its taps
proc row {west middle east y} {
    global x taps cells
    set taps {}
    set x 2.0
    foreach entry $west {
        advance [draw $entry $y]
    }
    foreach entry $middle {
        advance [draw $entry $y]
    }
    foreach entry $east {
        advance [draw $entry $y]
    }
    return $taps
}

proc row_top {names} {
    global cells
    set top 0.0
    foreach name $names {
        dict for {cell box} $cells {
            if {$cell eq $name || [string match ${name}_* $cell]} {
                set top [expr {max($top, [lindex $box 3])}]
            }
        }
    }
    return $top
}

proc names {entries} {
    set result {}
    foreach entry $entries {
        lappend result [lindex $entry 1]
    }
    return $result
}

proc east_of {entries} {
    set result {}
    foreach entry [lreverse $entries] {
        lappend result [east_half $entry]
    }
    return $result
}

# Tracks of a row's nets, supplies first, and the signal nets last, nearest
# the devices and spaced from the rest: the fringe capacitance of their long
# drops adds a pole at the cascode sources and moves the calibration code.
proc channel_nets {nets} {
    set signals {gate_ip gate_in drain_ip drain_in qp qn}
    set tracks {vss 2.0 vdd 2.0}
    foreach net [lsort -unique $nets] {
        if {$net ni $signals && $net ni {vss vdd}} {
            lappend tracks $net 0.6
        }
    }
    set index 0
    foreach net $signals {
        if {$net in $nets} {
            lappend tracks spacer_$index 0.6 $net 0.6
            incr index
        }
    }
    return $tracks
}

# rows from the bottom up, each above the channel of its tracks
set row_entries [list \
    [list $row1 {} [east_of $row1]] \
    [list $row2 $row2_middle [east_of $row2]] \
    [list $row3 {} [east_of $row3]]]
set capacitor_nets {}
foreach entry $risers {
    lappend capacitor_nets [lindex $entry 1]
}
set y [expr {$cap_top + 4.0}]
set channels {}
set index 0
foreach entry $row_entries {
    lassign $entry west middle east
    # size the channel from the row's nets
    set extra [expr {$index == 0 ? $capacitor_nets : {}}]
    set row_nets {vss vdd}
    foreach item [concat $west $middle $east] {
        if {[lindex $item 0] eq "mos"} {
            lappend row_nets {*}[lrange $item 6 9]
        } elseif {[lindex $item 0] eq "chain"} {
            lappend row_nets {*}[lrange $item 4 5]
        } else {
            lappend row_nets {*}[lrange $item 5 6]
        }
    }
    set tracks [channel_nets [concat $row_nets $extra]]
    lassign [channel $tracks $y 0.8] track_y track_width y
    set device_y [expr {$y + 3.0}]
    set row_taps [row $west $middle $east $device_y]
    set row_width $x
    set y [expr {[row_top [names [concat $west $middle $east]]] + 3.0}]
    lappend channels [list $row_taps $track_y $track_width]
    puts "row [expr {$index + 1}]: [llength $row_taps] taps, [expr {[llength $tracks] / 2}] tracks, [format %.1f $row_width] um wide"
    incr index
}

# drops from the devices to the tracks of their rows, risers into the first row
set spans {}
set index 0
foreach channel $channels {
    lassign $channel row_taps track_y track_width
    set span [drops $row_taps $track_y $track_width]
    if {$index == 0} {
        set span [rise $risers $track_y $track_width $span]
    }
    lappend spans $span
    incr index
}

# Metal5 columns join the tracks of a net across the rows. Each column stands
# at the middle of its net's taps, moved aside from the capacitor risers and
# from the other columns.
set taken {}
foreach entry $risers {
    lassign $entry layer net rx
    lappend taken [list [expr {$rx - 1.6}] [expr {$rx + 1.6}]]
}
proc free_column {target} {
    global taken
    for {set step 0} {$step < 400} {incr step} {
        set offset [expr {($step % 2 ? 1 : -1) * (($step + 1) / 2) * 0.5}]
        set candidate [expr {$target + $offset}]
        set clear 1
        foreach interval $taken {
            lassign $interval low high
            if {$candidate + 1.3 > $low && $candidate - 1.3 < $high} {
                set clear 0
                break
            }
        }
        if {$clear && $candidate > 1.0} {
            lappend taken [list [expr {$candidate - 0.5}] [expr {$candidate + 0.5}]]
            return $candidate
        }
    }
    error "no free column near $target"
}

set nets {}
foreach span $spans {
    lappend nets {*}[dict keys $span]
}
set columns 0
foreach net [lsort -unique $nets] {
    set rows {}
    set xs {}
    set index 0
    foreach span $spans {
        if {[dict exists $span $net]} {
            lappend rows $index
            lappend xs {*}[dict get $span $net]
        }
        incr index
    }
    if {[llength $rows] < 2} {
        continue
    }
    set xs [lsort -real $xs]
    set column [snap [free_column [lindex $xs [expr {[llength $xs] / 2}]]]]
    set low 1e9
    set high -1e9
    foreach index $rows {
        lassign [lindex $channels $index] row_taps track_y track_width
        set ty [dict get $track_y $net]
        set half [expr {[dict get $track_width $net] / 2.0}]
        square via4 $column $ty [expr {min(0.3, $half - 0.1)}]
        set low [expr {min($low, $ty - $half)}]
        set high [expr {max($high, $ty + $half)}]
        set span [lindex $spans $index]
        dict lappend span $net $column
        lset spans $index $span
    }
    rect metal5 [expr {$column - 0.5}] $low [expr {$column + 0.5}] $high
    puts "column $net at $column from [format %.2f $low] to [format %.2f $high]"
    incr columns
}
puts "joined $columns nets across rows"

# tracks on Metal4
set starts {}
set index 0
foreach channel $channels {
    lassign $channel row_taps track_y track_width
    lappend starts [tracks [lindex $spans $index] $track_y $track_width {vdd vss}]
    incr index
}

# ports on the tracks of the lowest row that holds them
set ports {gate_ip gate_in qp qn d4_buf d3_buf d2_buf d1_buf d0_buf half_buf d4_bar d3_bar d2_bar d1_bar d0_bar half_bar bias_load cmfb gate_rep vdd vss}
set index 1
foreach net $ports {
    set found 0
    foreach channel $channels start $starts {
        lassign $channel row_taps track_y track_width
        if {[dict exists $start $net]} {
            port_label $net $index [dict get $track_y $net] [dict get $track_width $net] [dict get $start $net]
            set found 1
            break
        }
    }
    if {!$found} {
        error "port $net has no track"
    }
    incr index
}

# write the cell
select top cell
lassign [box values] left bottom right top
puts "integrator_core: [format %.1f [expr {$right - $left}]] x [format %.1f [expr {$top - $bottom}]] um"
finish integrator_core
