# calibration transient: code, detector difference and comparator

source [file join [file dirname [info script]] plot_common.tcl]

if {[llength $argv] != 3} {
    puts stderr "usage: tclsh tools/plot_cal.tcl CAL_RUN_FOLDER RUN_NAME OUTPUT_FOLDER"
    exit 2
}
lassign $argv folder run output

# read the trace and the bench's own result
set rows [plot::cal_trace [file join $folder cal_trace.txt]]
set vdd [plot::corner_setting $folder vdd]
set returned [plot::logged_figure $folder cal_code]
puts "[llength $rows] trace rows read from $folder"

# Weight each code pin by its level, so a bit in transit shows as a ramp between two codes.
set data [file join $output cal_plot.dat]
set out [open $data w]
foreach row $rows {
    lassign $row time det cmp done
    set code 0.0
    foreach level [lrange $row 4 end] { set code [expr {2 * $code + $level / $vdd}] }
    puts $out [format "%.4f %.4f %.4f %.4f %.4f" [expr {1e9 * $time}] $code [expr {1e3 * $det}] [expr {$cmp / $vdd}] [expr {$done / $vdd + 1.5}]]
}
close $out

# check the last code against the bench's figure
if {abs($code - $returned) > 0.1} { error "trace ends at code [format %.2f $code], the bench returned $returned" }

# draw three panels on one time axis
set png [file join $output cal_trace.png]
set script [join [list [plot::terminal 640 480] \
    "set output '$png'" \
    "set multiplot layout 3,1 title 'Calibration at 2.45 GHz, $run' noenhanced" \
    "set lmargin 10" "set rmargin 3" "unset key" "set format x ''" "set autoscale xfix" \
    "set tmargin 1" "set bmargin 0.5" \
    "set ylabel 'code'" "set yrange \[0:32\]" "set ytics 8" \
    "plot '$data' using 1:2 with lines linewidth 1.5" \
    "set ylabel 'deti - detq (mV)'" "set autoscale y" "set ytics auto" \
    "plot '$data' using 1:3 with lines" \
    "set format x '%g'" "set xlabel 'time (ns)'" "set bmargin 3" \
    "set ylabel 'logic'" "set yrange \[-0.3:2.8\]" "set ytics ('cmp' 0.5, 'done' 2)" \
    "plot '$data' using 1:4 with lines, '' using 1:5 with lines" \
    "unset multiplot"] \n]
plot::draw $script [list $png]
file delete $data
