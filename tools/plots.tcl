# datasheet plots from the sweep bench's records

source [file join [file dirname [info script]] bench.tcl]

if {[llength $argv] != 3} {
    puts stderr "usage: tclsh tools/plots.tcl SWEEP_RUN_FOLDER RUN_NAME OUTPUT_FOLDER"
    exit 2
}
lassign $argv folder run output

# collect the AC records of every sweep round
set records {}
foreach log [lsort [glob -nocomplain [file join $folder sweep_*.log]]] {
    if {[string match *sweep_codes.log $log]} { continue }
    set file [open $log]
    lappend records {*}[ngspice::records [read $file] point 10]
    close $file
}
if {[llength $records] == 0} { error "no sweep records in $folder" }
puts "[llength $records] sweep points read from $folder"

# phase against vctrl by quadrant, relative to quad 00 at vctrl 0, and gain against phase
set reference {}
foreach row [lsort -real -index 1 $records] {
    lassign $row quad vctrl i_re i_im q_re q_im o_re o_im
    if {int($quad) == 0 && $reference eq {}} { set reference [lindex [bench::insertion $o_re $o_im] 1] }
}
set data [file join $output plots.dat]
set out [open $data w]
foreach quad {0 1 3 2} {
    puts $out "# quad $quad"
    foreach row [lsort -real -index 1 $records] {
        lassign $row q vctrl i_re i_im q_re q_im o_re o_im
        if {int($q) != $quad} { continue }
        lassign [bench::insertion $o_re $o_im] gain phase
        set relative [expr {fmod($phase - $reference + 720.0, 360.0)}]
        puts $out "$vctrl $relative $gain"
    }
    puts $out "\n"
}
close $out

# draw both plots
set script [join [list \
    "set terminal pngcairo size 640,400 font ',10'" \
    "set grid" \
    "set key outside right" \
    "set output '[file join $output phase_vs_vctrl.png]'" \
    "set title 'Output phase at 2.45 GHz, $run'" \
    "set xlabel 'vctrl (V)'" "set ylabel 'phase from quad 00 at vctrl 0 (deg)'" \
    "set yrange \[0:360\]" "set ytics 45" \
    "plot '$data' index 0 using 1:2 with lines title 'quad 00', '' index 1 using 1:2 with lines title 'quad 01', '' index 2 using 1:2 with lines title 'quad 11', '' index 3 using 1:2 with lines title 'quad 10'" \
    "set output '[file join $output gain_vs_phase.png]'" \
    "set title 'Insertion gain over phase at 2.45 GHz, $run'" \
    "set xlabel 'phase from quad 00 at vctrl 0 (deg)'" "set ylabel 'insertion gain (dB)'" \
    "set xrange \[0:360\]" "set xtics 45" "set autoscale y" "set ytics auto" \
    "plot '$data' using 2:3 with points pointtype 7 pointsize 0.4 title 'all quadrants'"] \n]
exec gnuplot << $script
file delete $data
puts "wrote [file join $output phase_vs_vctrl.png] and [file join $output gain_vs_phase.png]"
