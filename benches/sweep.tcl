# sweep bench: output phase and gain over quadrants and phase control

source [file join [file dirname [info script]] .. tools bench.tcl]

# AC records at the listed quadrant and control points
proc sweep_points {name code points nodesets} {
    set vdd $::env(SIGNOFF_VDD)
    set control [list [bench::set_code $code 1 $vdd]]
    foreach {quad vctrl} $points {
        lappend control [bench::set_phase $quad $vctrl $vdd] [bench::ac_record point "$quad $vctrl"]
    }
    set deck [join [list [ngspice::head "sweep $name" "method=gear reltol=1e-4" $nodesets] [bench::fixture $code 1 0 0 0] \
        ".control" "set num_threads=1" {*}$control ".endc" ".end"] \n]
    return [ngspice::records [ngspice::run sweep_$name $deck] point 10]
}

bench::main {
    set vdd $::env(SIGNOFF_VDD)
    set code [bench::code_search sweep 0 [expr {$vdd / 2.0}]]
    puts "calibrated code $code"

    # start on a grid of 33 points a quadrant
    set points {}
    foreach quad {0 1 3 2} {
        for {set k 0} {$k <= 32} {incr k} {
            lappend points $quad [expr {$vdd * $k / 32.0}]
        }
    }
    set nodesets [ngspice::nodesets sweep [bench::fixture $code 1 0 [expr {$vdd / 2.0}] 0]]
    set records [sweep_points grid $code $points $nodesets]

    # bisect every step over 1 degree down to 0.1 mV of vctrl
    set rounds 0
    while {$rounds < 16} {
        set points {}
        foreach quad {0 1 3 2} {
            set curve {}
            foreach row $records {
                lassign $row q vctrl i_re i_im q_re q_im o_re o_im
                if {int($q) == $quad} {
                    lappend curve $vctrl [lindex [bench::insertion $o_re $o_im] 1]
                }
            }
            foreach vctrl [measure::refine_points $curve 1.0 1e-4] {
                lappend points $quad $vctrl
            }
        }
        if {[llength $points] == 0} { break }
        incr rounds
        puts "refinement round $rounds: [expr {[llength $points] / 2}] points"
        lappend records {*}[sweep_points round$rounds $code $points $nodesets]
    }
    if {$rounds == 16} { error "refinement did not finish in 16 rounds" }

    # gap, gain and match
    set phases {}
    set gains {}
    foreach row $records {
        lassign $row q vctrl i_re i_im q_re q_im o_re o_im s_re s_im
        lassign [bench::insertion $o_re $o_im] gain phase
        lappend phases $phase
        lappend gains $gain
        if {int($q) == 0 && abs($vctrl - $vdd / 2.0) < 1e-9} {
            set s11 [bench::s11_db $s_re $s_im]
        }
    }
    bench::figure gap_deg [measure::phase_gap_deg $phases]
    bench::figure gain_min_db [measure::worst_min $gains]
    bench::figure gain_max_db [measure::worst_max $gains]
    bench::figure s11_db $s11
    bench::figure points [llength $records]
    bench::figure cal_code $code
}
