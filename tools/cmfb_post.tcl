# cmfb bench figures from the loop gain records

source [file join [file dirname [info script]] bench.tcl]

# loop gain lists of each code, read from the log
proc cmfb_post {log} {
    set file [open $log]
    set lines [split [read $file] \n]
    close $file
    set codes {}
    foreach line $lines {
        # ngspice quotes an echo line that it prints whole
        set line [string trim $line "\" "]
        set tag [lindex $line 0]
        if {$tag ni {loop_frequency loop_magnitude loop_phase}} { continue }
        set code [lindex $line 1]
        if {![string is integer -strict $code]} { error "garbled record '[string range $line 0 60]'" }
        dict set data $code $tag [lrange $line 2 end]
        if {$code ni $codes} { lappend codes $code }
    }
    if {[lsort -integer $codes] ne {0 16 31}} { error "loop gain records for codes '$codes', 0 16 31 expected" }

    # worst margin and lowest crossover over the codes
    set margins {}
    set crossovers {}
    foreach code $codes {
        foreach tag {loop_frequency loop_magnitude loop_phase} {
            if {![dict exists $data $code $tag]} { error "no $tag record for code $code" }
        }
        lassign [measure::phase_margin [dict get $data $code loop_frequency] \
            [dict get $data $code loop_magnitude] [dict get $data $code loop_phase]] crossover margin
        puts "code $code: crossover [format %.1f [expr {$crossover / 1e6}]] MHz, phase margin [format %.1f $margin] deg"
        lappend margins $margin
        lappend crossovers [expr {$crossover / 1e6}]
    }
    bench::figure phase_margin_deg [measure::worst_min $margins]
    bench::figure crossover_mhz [measure::worst_min $crossovers]
}

if {[llength $argv] == 1} {
    set log [lindex $argv 0]
} elseif {[info exists ::env(SIGNOFF_DIR)]} {
    set log [file join $::env(SIGNOFF_DIR) run.log]
} else {
    puts stderr "usage: tclsh tools/cmfb_post.tcl \[run.log\]"
    exit 2
}
if {[catch {cmfb_post $log} message]} {
    puts stderr "error: $message"
    exit 1
}
