# sweep plots: phase against vctrl and gain over phase

source [file join [file dirname [info script]] plot_common.tcl]

if {[llength $argv] != 3} {
    puts stderr "usage: tclsh tools/plots.tcl SWEEP_RUN_FOLDER RUN_NAME OUTPUT_FOLDER"
    exit 2
}
lassign $argv folder run output

# read the points of every sweep round
set points [lsort -real -index 1 [plot::sweep_points $folder]]
puts "[llength $points] sweep points read from $folder"

# check the lowest gain against the bench's own figure
set lowest [lindex [lsort -real -index 2 $points] 0 2]
set logged [plot::logged_figure $folder gain_min_db]
if {abs($lowest - $logged) > 1e-3} { error "lowest gain $lowest dB, the bench reported $logged dB" }

# phase relative to quad 00 at its lowest vctrl
set reference [lindex [lsearch -inline -index 0 $points 0] 3]
set data [file join $output sweep_plot.dat]
set out [open $data w]
foreach quad {0 1 3 2} {
    puts $out "# quad $quad"
    foreach point [lsearch -all -inline -index 0 $points $quad] {
        lassign $point q vctrl gain phase
        puts $out "$vctrl [expr {fmod($phase - $reference + 720.0, 360.0)}] $gain"
    }
    puts $out "\n"
}
close $out

# draw both plots
set phase_png [file join $output phase_vs_vctrl.png]
set gain_png [file join $output gain_vs_phase.png]
set script [join [list [plot::terminal 640 400] \
    "set key outside right" \
    "set output '$phase_png'" \
    "set title 'Output phase at 2.45 GHz, $run' noenhanced" \
    "set xlabel 'vctrl (V)'" "set ylabel 'phase from quad 00 at vctrl 0 (deg)'" \
    "set yrange \[0:360\]" "set ytics 45" \
    "plot '$data' index 0 using 1:2 with lines title 'quad 00', '' index 1 using 1:2 with lines title 'quad 01', '' index 2 using 1:2 with lines title 'quad 11', '' index 3 using 1:2 with lines title 'quad 10'" \
    "set output '$gain_png'" \
    "set title 'Insertion gain over phase at 2.45 GHz, $run' noenhanced" \
    "set xlabel 'phase from quad 00 at vctrl 0 (deg)'" "set ylabel 'insertion gain (dB)'" \
    "set xrange \[0:360\]" "set xtics 45" "set autoscale y" "set ytics auto" "unset key" \
    "plot '$data' using 2:3 with points pointtype 7 pointsize 0.4"] \n]
plot::draw $script [list $phase_png $gain_png]
file delete $data
