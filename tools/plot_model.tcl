# imbalance histogram of the model's mismatch samples

source [file join [file dirname [info script]] plot_common.tcl]

if {[llength $argv] != 3} {
    puts stderr "usage: tclsh tools/plot_model.tcl SAMPLES_CSV RUN_NAME OUTPUT_FOLDER"
    exit 2
}
lassign $argv csv run output

# read the samples
set rows [plot::model_samples $csv]
set count [llength $rows]
set codes [lsort -integer -index 1 $rows]
puts "$count samples read from $csv, codes [lindex $codes 0 1] to [lindex $codes end 1]"

# write the two imbalances as columns
set data [file join $output model_plot.dat]
set out [open $data w]
foreach row $rows { puts $out [join [lrange $row 2 3]] }
close $out

# draw both histograms with the limits
set png [file join $output model_imbalance.png]
set width 0.025
set script [join [list [plot::terminal 640 400] \
    "set output '$png'" \
    "set title 'Imbalance after calibration, model, $count samples, $run' noenhanced" \
    "set xlabel 'imbalance (dB)'" "set ylabel 'samples'" \
    "set xrange \[0:1<*\]" "set yrange \[0:*\]" "set key top right" \
    "set style fill transparent solid 0.5 noborder" \
    "bin(x) = $width * (floor(x / $width) + 0.5)" \
    "set arrow 1 from 0.5, graph 0 to 0.5, graph 1 nohead dashtype 2" \
    "set arrow 2 from 0.8, graph 0 to 0.8, graph 1 nohead dashtype 3" \
    "set label 1 'limit at 2.45 GHz' at 0.5, graph 0.05 rotate left offset -1,0" \
    "set label 2 'limit, 2.4 to 2.5 GHz' at 0.8, graph 0.05 rotate left offset -1,0" \
    "set boxwidth $width" \
    "plot '$data' using (bin(\$1)):(1.0) smooth frequency with boxes title 'at 2.45 GHz', '' using (bin(\$2)):(1.0) smooth frequency with boxes title 'worst from 2.4 to 2.5 GHz'"] \n]
plot::draw $script [list $png]
file delete $data
