# p1db bench: input compression at the 45 degree state

source [file join [file dirname [info script]] .. tools bench.tcl]

bench::main {
    set vdd $::env(SIGNOFF_VDD)
    set vctrl [expr {$vdd / 2.0}]
    set code [bench::code_search p1db 0 $vctrl]
    puts "calibrated code $code"

    # Start each transient from the code search's operating point, which the default start
    # reaches only after gmin stepping.
    set nodesets [file join $::env(SIGNOFF_DIR) p1db_codes.nodeset]
    if {![file exists $nodesets]} { error "$nodesets is missing after the code search" }

    # one transient a drive level, ten periods after 2 ns, the tone starting at zero as in the
    # core bench. Trapezoidal integration at a 4 ps step: against gear at 2 ps each gain read about
    # 0.01 dB lower and P1dB moved from -19.11 to -19.13 dBm at tt, in half the time.
    set step 4e-12
    set start 2e-9
    set stop [expr {$start + 10 / $bench::freq}]
    set pairs {}
    foreach pin {-30 -26 -24 -22 -20 -17 -14 -10} {
        set emf [expr {2.0 * sqrt(2.0 * $bench::rs * 1e-3 * 10 ** ($pin / 10.0))}]
        set data [file join $::env(SIGNOFF_DIR) p1db_$pin.txt]
        set deck [join [list [ngspice::head "p1db at $pin dBm" "method=trap reltol=1e-4" $nodesets] \
            [bench::fixture $code 1 0 $vctrl $emf 0] \
            ".control" "set num_threads=1" "tran $step $stop $start" \
            "linearize v(out_p) v(out_n)" "let out = v(out_p) - v(out_n)" \
            "wrdata $data out" ".endc" ".end"] \n]
        ngspice::run p1db_$pin $deck
        set samples {}
        set file [open $data]
        foreach line [split [string trim [read $file]] \n] {
            if {[llength $line] != 2} { error "garbled line in $data: '$line'" }
            lappend samples [lindex $line 1]
        }
        close $file
        lassign [measure::tone $samples $step $bench::freq] o_re o_im
        set gain [expr {20.0 * log10([measure::magnitude $o_re $o_im] / ($emf / 2.0))}]
        puts "input $pin dBm: gain [format %.2f $gain] dB"
        lappend pairs $pin [expr {$pin + $gain}]
    }
    bench::figure p1db_in_dbm [measure::p1db_dbm $pairs]
}
