# noise bench: noise figure at twelve phase states

source [file join [file dirname [info script]] .. tools bench.tcl]

bench::main {
    set vdd $::env(SIGNOFF_VDD)
    set code [bench::code_search noise 0 [expr {$vdd / 2.0}]]
    puts "calibrated code $code"

    # three states a quadrant, near each basis vector and in the middle
    # The phase moves little near the ends of vctrl, so a quarter and three quarters of vdd lie
    # within a few degrees of the basis vectors.
    set control [list [bench::set_code $code 1 $vdd]]
    foreach quad {0 1 3 2} {
        foreach fraction {0.25 0.5 0.75} {
            set vctrl [expr {$fraction * $vdd}]
            lappend control [bench::set_phase $quad $vctrl $vdd] \
                "noise v(out_p, out_n) vrf lin 1 $bench::freq $bench::freq" \
                "let density = inoise_spectrum" \
                "echo state $quad $vctrl \$&density"
        }
    }
    set nodesets [ngspice::nodesets noise [bench::fixture $code 1 0 [expr {$vdd / 2.0}] 0]]
    set deck [join [list [ngspice::head "noise at twelve states" "method=gear reltol=1e-4" $nodesets] [bench::fixture $code 1 0 0 0] \
        ".control" "set num_threads=1" {*}$control ".endc" ".end"] \n]
    set figures {}
    set worst {}
    foreach row [ngspice::records [ngspice::run noise_states $deck] state 3] {
        lassign $row quad vctrl density
        set figure [measure::noise_figure_db $density $::env(SIGNOFF_TEMP) $bench::rs]
        lappend figures $figure
        if {$worst eq {} || $figure > [lindex $worst 2]} { set worst [list $quad $vctrl $figure] }
    }
    if {[llength $figures] != 12} { error "[llength $figures] noise records, 12 expected" }

    # largest contributors at the worst state
    lassign $worst quad vctrl
    set summary [file join $::env(SIGNOFF_DIR) noise_summary.txt]
    set control [list [bench::set_code $code 1 $vdd] [bench::set_phase [expr {int($quad)}] $vctrl $vdd] \
        "noise v(out_p, out_n) vrf lin 1 $bench::freq $bench::freq 1" "setplot noise1" "print all > $summary"]
    set deck [join [list [ngspice::head "noise contributors" "method=gear reltol=1e-4" $nodesets] [bench::fixture $code 1 0 0 0] \
        ".control" "set num_threads=1" {*}$control ".endc" ".end"] \n]
    ngspice::run noise_summary $deck
    set pairs {}
    set file [open $summary]
    foreach line [split [read $file] \n] {
        if {![regexp {^(onoise_\S+) = (\S+)$} [string trim $line] -> name value]} { continue }
        # the source resistor is the reference, not a contributor
        if {$name eq "onoise_spectrum"} {
            set total $value
        } elseif {![regexp {^onoise_rs(_|$)} $name]} {
            lappend pairs $name $value
        }
    }
    close $file
    if {![info exists total]} { error "no output noise total in $summary" }
    puts "worst state: quad $quad, vctrl $vctrl V"
    foreach entry [measure::noise_contributors $pairs $total 3] {
        puts [format "contributor %s: %.1f %% of the output noise power" [regsub {^onoise_(n\.xdut\.)?} [lindex $entry 0] {}] [lindex $entry 1]]
    }
    bench::figure nf_db [measure::worst_max $figures]
    bench::figure nf_best_db [measure::worst_min $figures]
    bench::figure cal_code $code
}
