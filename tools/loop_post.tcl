# loop gain figures from a deck's records

source [file join [file dirname [info script]] bench.tcl]

# loop gain lists of each label, read from the log
proc loop_post {log labels} {
    set file [open $log]
    set lines [split [read $file] \n]
    close $file
    set found {}
    foreach line $lines {
        # ngspice quotes an echo line that it prints whole
        set line [string trim $line "\" "]
        set tag [lindex $line 0]
        if {$tag ni {loop_frequency loop_magnitude loop_phase}} { continue }
        set label [lindex $line 1]
        if {$label ni $labels} { error "record for an unknown loop '[string range $line 0 60]'" }
        dict set data $label $tag [lrange $line 2 end]
        if {$label ni $found} { lappend found $label }
    }
    if {[lsort $found] ne [lsort $labels]} { error "loop gain records for '$found', '$labels' expected" }

    # worst margin and lowest crossover over the loops
    set margins {}
    set crossovers {}
    foreach label $labels {
        foreach tag {loop_frequency loop_magnitude loop_phase} {
            if {![dict exists $data $label $tag]} { error "no $tag record for loop $label" }
        }
        lassign [measure::phase_margin [dict get $data $label loop_frequency] \
            [dict get $data $label loop_magnitude] [dict get $data $label loop_phase]] crossover margin
        puts "loop $label: crossover [format %.3g [expr {$crossover / 1e6}]] MHz, phase margin [format %.1f $margin] deg"
        lappend margins $margin
        lappend crossovers [expr {$crossover / 1e6}]
    }
    bench::figure phase_margin_deg [measure::worst_min $margins]
    bench::figure crossover_mhz [measure::worst_min $crossovers]
}

if {[llength $argv] == 2} {
    lassign $argv labels log
} elseif {[llength $argv] == 1 && [info exists ::env(SIGNOFF_DIR)]} {
    set labels [lindex $argv 0]
    set log [file join $::env(SIGNOFF_DIR) run.log]
} else {
    puts stderr "usage: tclsh tools/loop_post.tcl label,label,... \[run.log\]"
    exit 2
}
if {[catch {loop_post $log [split $labels ,]} message]} {
    puts stderr "error: $message"
    exit 1
}
