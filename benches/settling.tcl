# settling bench: comparator input at a decision against its value with the code held 1 us

source [file join [file dirname [info script]] .. tools bench.tcl]

bench::main {
    set vdd $::env(SIGNOFF_VDD)
    set vctrl [expr {$vdd / 2.0}]
    set step 1
    if {[info exists ::env(HUSVEC_SETTLING_STEP)]} { set step $::env(HUSVEC_SETTLING_STEP) }
    if {![string is integer -strict $step] || $step < 1 || $step > 4} {
        error "settling step '$step' is not 1 to 4"
    }

    # trial codes of a search on the small-signal ratios
    set best [bench::code_search settling 0 $vctrl]
    set trials [measure::search_trials $best]
    set from [lindex $trials [expr {$step - 1}]]
    set to [lindex $trials $step]
    puts "search to code $best, trials $trials; step $step from code $from to code $to"

    # Start from the operating point at the earlier code with the tone from zero, step the code
    # at 100 ns, and read 93 ns later, where the search decides, and again 1 us after the step.
    set fixture [bench::fixture $from 0 0 $vctrl $bench::emf_cal 0]
    foreach bit {4 3 2 1 0} {
        set before [bench::level [expr {($from >> $bit) & 1}]]
        set after [bench::level [expr {($to >> $bit) & 1}]]
        regsub "Vd$bit d${bit}_src 0 \[^\n\]*" $fixture \
            "Vd$bit d${bit}_src 0 pwl(0 $before 100n $before 100.1n $after)" fixture
    }
    set control [list \
        "save v(xdut.deti) v(xdut.detq)" \
        "tran 20p 1101n" \
        "let difference = v(xdut.deti) - v(xdut.detq)" \
        "meas tran before avg difference from=98n to=100n" \
        "meas tran decision avg difference from=192n to=194n" \
        "meas tran held avg difference from=1099n to=1101n" \
        "echo settling \$&before \$&decision \$&held"]
    set deck [join [list [ngspice::head "settling after a code step" "method=trap"] $fixture \
        ".control" "set num_threads=1" {*}$control ".endc" ".end"] \n]
    lassign [lindex [ngspice::records [ngspice::run settling $deck] settling 3] 0] before decision held
    bench::figure from_code $from
    bench::figure to_code $to
    bench::figure before_mv [expr {1e3 * $before}]
    bench::figure decision_mv [expr {1e3 * $decision}]
    bench::figure held_mv [expr {1e3 * $held}]
    bench::figure error_mv [expr {1e3 * ($decision - $held)}]
}
