# Balun layout

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root layout common.tcl]

begin balun

# capacitors along the bottom
set cap_y 4.0
# four columns of three, because a unit is at most 30 um a side
set cin_unit 30.0
set cin_columns 4
lassign [capacitor XCIN 4.0 $cap_y $cin_unit $cin_columns 3 x "" 75.0 3.0] left bottom right top
set cap_top $top
# rf_in leaves on the bottom plate bar at the west edge
set first_column [expr {($left + $right) / 2.0 - ($cin_columns - 1) / 2.0 * ($cin_unit + 1.8)}]
rect metal5 0 [expr {$cap_y - 3.6}] [expr {$first_column + 0.5}] [expr {$cap_y - 0.6}]
box 0um [snap [expr {$cap_y - 3.6}]]um 1um [snap [expr {$cap_y - 0.6}]]um
label rf_in c metal5
port make 1

set next [expr {$right + 5.0}]
lassign [capacitor XCB $next [expr {$cap_y + 2.0}] 12.1 1 1 bn vss [expr {$next + 7.0}]] left bottom right top
set next [expr {$right + 5.0}]
lassign [capacitor XCCS $next $cap_y 25.8 2 2 x g2 [expr {$next + 29.0}]] left bottom right top
set next [expr {$right + 5.0}]
lassign [capacitor XCG $next $cap_y 18.25 2 2 g1 vss [expr {$next + 20.0}]] left bottom right top
set next [expr {$right + 5.0}]
lassign [capacitor XCC $next $cap_y 18.25 2 2 gr vss [expr {$next + 20.0}]] left bottom right top
set next [expr {$right + 5.0}]
lassign [capacitor XCF $next $cap_y 18.3 1 1 ibf vss [expr {$next + 9.75}]] left bottom right top

# routing channel
set tracks {
    x 3.0 g2 1.0 g1 1.0 gr 1.0 vss 2.0 ib 1.0 ibf 0.8 nc 0.8 pb 0.8 pa 0.8 tail 0.8
    xr 0.8 dcs 0.8 dcg 0.8 bn 2.0 bp 2.0
}
lassign [channel $tracks [expr {$cap_top + 5.0}]] track_y track_width y
set device_y [expr {$y + 3.0}]

# devices, left to right: bias diode and sink, CG load and device, CS device and load, servo
set x 2.0
advance [mos XM4 sg13_lv_nmos $x $device_y 2 0.5 2 ib ib vss vss]
advance [mos XM6 sg13_lv_nmos $x $device_y 2 0.5 1 xr ib vss vss]
advance [resistor XRF rhigh $x $device_y 0.5 6.8 ib ibf]
advance [mos XM3 sg13_lv_nmos $x $device_y 2 0.5 40 x ibf vss vss]
advance [resistor XR5 rppd $x $device_y 1 22.8 vdd dcg]
advance [resistor XR1 rppd $x $device_y 10 5.5 vdd bp]
advance [mos XM5 sg13_lv_nmos $x $device_y 2 0.13 1 dcg g1 xr vss]
advance [mos XM1 sg13_lv_nmos $x $device_y 2 0.13 40 bp g1 x vss]
# The CS drain strap runs on the far side from the upper gate strap to keep
# layout Cgd low, because its Miller charge shifts the phase of bn.
advance [mos XM2 sg13_lv_nmos $x $device_y 2.375 0.13 80 bn g2 vss vss bottom right]
advance [mos XM7 sg13_lv_nmos $x $device_y 2.375 0.13 1 dcs gr vss vss]
advance [resistor XR2 rppd $x $device_y 20 5.5 vdd bn]
advance [resistor XR6 rppd $x $device_y 1 22.8 vdd dcs]
advance [resistor XR3 rppd $x $device_y 0.5 4 gr g2]
advance [resistor XR4 rhigh $x $device_y 0.5 1.7 vdd g1]
advance [mos XM8 sg13_lv_nmos $x $device_y 2 0.5 1 tail ib vss vss]
advance [mos XM9 sg13_lv_nmos $x $device_y 4 1 2 pa dcg tail vss]
advance [mos XM10 sg13_lv_nmos $x $device_y 4 1 2 pb dcs tail vss]
advance [mos XM11 sg13_lv_pmos $x $device_y 8 1 2 pa pa vdd vdd]
advance [mos XM12 sg13_lv_pmos $x $device_y 8 1 2 pb pb vdd vdd]
advance [mos XM13 sg13_lv_pmos $x $device_y 8 1 2 gr pb vdd vdd]
advance [mos XM14 sg13_lv_pmos $x $device_y 8 1 2 nc pa vdd vdd]
advance [mos XM15 sg13_lv_nmos $x $device_y 2 2 1 nc nc vss vss]
advance [mos XM16 sg13_lv_nmos $x $device_y 2 2 1 gr nc vss vss]
set width $x
dict for {name box} $cells {
    puts "placed $name at $box"
}

# supply rail above the devices
set device_top 0.0
dict for {name box} $cells {
    if {[string match XM* $name] || [string match XR* $name]} {
        set device_top [expr {max($device_top, [lindex $box 3])}]
    }
}
set rail_y [expr {$device_top + 3.0}]
dict set track_y vdd $rail_y
dict set track_width vdd 3.0

# drops, risers and tracks
set span [drops $taps $track_y $track_width]
set span [rise $risers $track_y $track_width $span]
set track_start [tracks $span $track_y $track_width {vdd vss ib}]

# ports at the west ends of their tracks, the outputs kept short
set index 2
foreach net {bp bn vdd vss ib} {
    port_label $net $index [dict get $track_y $net] [dict get $track_width $net] [dict get $track_start $net]
    incr index
}

# write the cell
select top cell
puts "balun: [format %.1f [expr {$width}]] x [format %.1f [expr {$rail_y + 1.5}]] um"
finish balun
