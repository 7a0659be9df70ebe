# noise figure over the phase states

source [file join [file dirname [info script]] plot_common.tcl]

if {[llength $argv] != 3} {
    puts stderr "usage: tclsh tools/plot_noise.tcl SPEC_FOLDER RUN_NAME OUTPUT_FOLDER"
    exit 2
}
lassign $argv spec run output

# The noise bench records no phase, so each state takes the phase of the sweep point at the
# same corner, quadrant and vctrl. Both benches run at the calibrated code of one code sweep.
set corners {}
set data [file join $output noise_plot.dat]
set out [open $data w]
foreach corner {tt slow fast} {
    set folder [file join $spec noise $corner]
    if {![file isdirectory $folder]} { continue }
    set states [plot::noise_states $folder]
    set sweep [file join $spec sweep $corner]
    set points [lsort -real -index 1 [plot::sweep_points $sweep]]
    set codes [list [plot::logged_figure $folder cal_code] [plot::logged_figure $sweep cal_code]]
    if {[lindex $codes 0] != [lindex $codes 1]} { error "noise and sweep benches at $corner ran at codes $codes" }
    set reference [lindex [lsearch -inline -index 0 $points 0] 3]

    # find the phase of each state
    puts $out "# $corner"
    foreach state [lsort -real -index 2 $states] {
        lassign $state quad vctrl figure
        set phase {}
        foreach point [lsearch -all -inline -index 0 $points [expr {int($quad)}]] {
            if {abs([lindex $point 1] - $vctrl) < 1e-6} { set phase [lindex $point 3] }
        }
        if {$phase eq {}} { error "no sweep point at quad $quad, vctrl $vctrl at $corner" }
        set phase [expr {fmod($phase - $reference + 720.0, 360.0)}]
        puts $out "$phase $figure $quad $vctrl"
        puts [format "%s: quad %d, vctrl %.3f V, phase %.1f deg, noise figure %.2f dB" $corner [expr {int($quad)}] $vctrl $phase $figure]
    }
    puts $out "\n"
    lappend corners $corner
}
close $out
if {[llength $corners] == 0} { error "no noise runs under [file join $spec noise]" }

# draw
set png [file join $output noise_figure.png]
set series {}
foreach corner $corners {
    lappend series "'$data' index [llength $series] using 1:2 with points pointtype 7 pointsize 1 title '$corner'"
}
set script [join [list [plot::terminal 640 400] \
    "set output '$png'" \
    "set title 'Noise figure at 2.45 GHz, noise bench, $run' noenhanced" \
    "set xlabel 'phase from quad 00 at vctrl 0 (deg), from the sweep bench'" "set ylabel 'noise figure (dB)'" \
    "set xrange \[0:360\]" "set xtics 45" "set offsets 0, 0, 0.3, 0.3" \
    "set key outside right" \
    "plot [join $series {, }], 11 with lines dashtype 2 linecolor 'black' title 'limit'"] \n]
plot::draw $script [list $png]
file delete $data
