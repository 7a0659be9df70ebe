# model samples into one table

source [file join [file dirname [info script]] measure.tcl]

namespace eval samples {
    variable figures {cal_code imbalance_db imbalance_band_db}
}

# figures of one sample from its command log
proc samples::read_log {path} {
    variable figures
    if {![file exists $path]} { error "$path is missing" }
    set file [open $path]
    set text [read $file]
    close $file
    set values {}
    foreach name $figures {
        if {![regexp -line "^$name = (\\S+)\$" $text -> value]} { error "no $name in $path" }
        dict set values $name [measure::number $name $value]
    }
    return $values
}

# rows of sample, code and both imbalances from the sample folders of a model run
proc samples::collect {folder} {
    set rows {}
    foreach sample [glob -nocomplain -directory $folder -type d *_sample_*] {
        if {![regexp {_sample_(\d+)$} $sample -> number]} { continue }
        set values [read_log [file join $sample command.log]]
        lappend rows [list $number [expr {int([dict get $values cal_code])}] \
            [dict get $values imbalance_db] [dict get $values imbalance_band_db]]
    }
    if {[llength $rows] == 0} { error "no sample folders in $folder" }
    return [lsort -integer -index 0 $rows]
}

if {[info exists argv0] && [file tail $argv0] eq "model_samples.tcl"} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh tools/model_samples.tcl MODEL_RUN_FOLDER OUTPUT_CSV"
        exit 2
    }
    lassign $argv folder output
    set rows [samples::collect $folder]
    set out [open $output w]
    puts $out "sample,code,imbalance_db,imbalance_band_db"
    foreach row $rows { puts $out [join $row ,] }
    close $out
    set worst [lindex [lsort -real -index 2 $rows] end]
    set band [lindex [lsort -real -index 3 $rows] end]
    puts "[llength $rows] samples written to $output"
    puts "worst imbalance [format %.3f [lindex $worst 2]] dB (sample [lindex $worst 0], code [lindex $worst 1])"
    puts "worst band imbalance [format %.3f [lindex $band 3]] dB (sample [lindex $band 0])"
}
