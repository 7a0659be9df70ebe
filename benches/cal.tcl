# cal bench: whole-circuit calibration with the logic, then AC at the returned code

source [file join [file dirname [info script]] .. tools bench.tcl]

# stimulus of each case: supply, enable and LO gate as PWL points, the calibration that is
# judged (its en edge and done edge count), the end of the transient, and optionally the time
# at which the drift before en is read (290 ns unless given)
# normal:  en and the LO rise at 100 ns. The transient starts from the operating point with en
#          low, which holds the stored offset already, so a short en-low time serves.
# restart: after the first done, the LO stops and en falls for the minimum en-low time of
#          300 ns, then both come back and the second calibration is judged.
# ramp:    the supply ramps from zero in 100 ns with every bias cell starting from zero, and
#          en and the LO rise at the minimum time of 600 ns after the supply is valid, or
#          HUSVEC_EN_DELAY ns after it.
# lo_early:   the LO starts 20 ns before en.
# lo_late:    the LO starts 100 ns after en.
# lo_restart: as restart, but the LO keeps running while en is low.
set cal_cases {
    normal  {supply {0 1} enable {0 0 100n 0 100.1n 1} lo {0 0 100n 0 100.1n 1} edge 1 stop 810 settle 90}
    restart {supply {0 1} enable {0 0 100n 0 100.1n 1 800n 1 800.1n 0 1100n 0 1100.1n 1}
             lo {0 0 100n 0 100.1n 1 800n 1 800.1n 0 1100n 0 1100.1n 1} edge 2 stop 1850 settle 90}
    ramp    {supply {0 0 100n 1} enable {0 0 700n 0 700.1n 1} lo {0 0 700n 0 700.1n 1} edge 1 stop 1450}
    lo_early   {supply {0 1} enable {0 0 300n 0 300.1n 1} lo {0 0 280n 0 280.1n 1} edge 1 stop 1050 settle 270}
    lo_late    {supply {0 1} enable {0 0 300n 0 300.1n 1} lo {0 0 400n 0 400.1n 1} edge 1 stop 1050}
    lo_restart {supply {0 1} enable {0 0 100n 0 100.1n 1 800n 1 800.1n 0 1100n 0 1100.1n 1}
                lo {0 0 100n 0 100.1n 1} edge 2 stop 1850 settle 90}
}

# PWL points with levels scaled by a factor
proc pwl_points {points scale} {
    set scaled {}
    foreach {time level} $points { lappend scaled $time [expr {$level * $scale}] }
    return "pwl([join $scaled])"
}

# macro with the logic in d_cosim, started with en low and no tone
proc cal_circuit {vvp stimulus vdd clock_delay} {
    # The MSB's drive is inverted to match the inverted MSB of the d_cosim wrapper.
    set lines [list \
        ".model husvec_logic d_cosim simulation=\"ivlng\" sim_args=\[\"$vvp\"\] delay=10p" \
        ".model husvec_sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p" \
        ".model husvec_drive_4 dac_bridge out_low={vdd} out_high=0 out_undef={vdd} t_rise=100p t_fall=100p"]
    foreach drive {3 2 1 0 done} {
        lappend lines ".model husvec_drive_$drive dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=100p t_fall=100p"
    }
    lappend lines \
        "Xdut rf_in out_p out_n vdd 0 ibias clk en quad1 quad0 vctrl done code4 code3 code2 code1 code0 husvec" \
        "Vdd vdd 0 [pwl_points [dict get $stimulus supply] $vdd]" \
        "Vref vref 0 [pwl_points [dict get $stimulus supply] $vdd]" "Iref vref ibias 50u" "Rref vref ibias 10meg" \
        "Cout_p out_p 0 100f" "Cout_n out_n 0 100f" "Cdone done 0 10f"
    foreach bit {4 3 2 1 0} { lappend lines "Ccode$bit code$bit 0 10f" }
    lappend lines \
        "Vclk clk_src 0 pulse(0 {vdd} $clock_delay 100p 100p 49.9n 100n)" "Rclk clk_src clk 50" \
        "Ven en_src 0 [pwl_points [dict get $stimulus enable] $vdd]" "Ren en_src en 50" \
        "Vgate lo_gate 0 [pwl_points [dict get $stimulus lo] 1]" \
        "Brf rf_src 0 v = v(lo_gate) * $bench::emf_cal * sin(2 * pi * $bench::freq * time)" \
        "Rs rf_src rf_in $bench::rs" \
        "Vquad1 quad1_src 0 0" "Rquad1 quad1_src quad1 100" \
        "Vquad0 quad0_src 0 0" "Rquad0 quad0_src quad0 100" \
        "Vctrl vctrl_src 0 {vdd/2}" "Rctrl vctrl_src vctrl 1k"
    return [join $lines \n]
}

# transient trace thinned to rows at least one step apart
proc thin_trace {raw path step} {
    set file [open $raw]
    set header [string trim [gets $file]]
    if {[lindex $header 0] ne "time"} { error "no vector names in $raw" }
    set out [open $path w]
    puts $out "# cal transient, thinned to one row each [expr {$step * 1e9}] ns"
    puts $out "# [join $header]"
    set next 0.0
    set kept 0
    while {[gets $file line] >= 0} {
        if {[llength $line] != [llength $header]} { error "row '$line' of $raw has [llength $line] values" }
        set time [lindex $line 0]
        if {$time < $next} { continue }
        puts $out [join $line]
        incr kept
        set next [expr {$time + $step}]
    }
    close $file
    close $out
    if {$kept == 0} { error "no rows in $raw" }
    puts "wrote $kept trace rows to $path"
}

# The transient runs at the header's reltol of 1e-4. A reltol of 1e-3, or a trtol of 7 in place
# of the 1 that ngspice sets for XSPICE devices, moves Q against I by about 0.13 dB.
# Trapezoidal integration: against a reference at reltol 1e-5, gear at 1e-4 read the tone's Q/I
# 0.019 dB low and the detector difference 0.10 mV low, trapezoidal 0.006 dB and 0.03 mV, in 23 %
# fewer Newton iterations; the slow corner's calibration then returns the code next to the
# small-signal one, where gear returned two codes more.
# At the ss process the tone's balance lies close to a code boundary, where the detector
# difference at a decision is within the error of reltol 1e-4: there the slow corner returned
# code 24 at 1e-4 and 23 at 3e-5 and at 1e-5, so the ss runs take 3e-5 at about 1.5 times the
# time points. At tt and fast, 1e-5 returns the codes of 1e-4.
set cal_options "method=trap"
if {[info exists ::env(SIGNOFF_PROCESS)] && $::env(SIGNOFF_PROCESS) eq "ss"} { append cal_options " reltol=3e-5" }

# Let the step grow to 1 ns before en, where no tone sets it and the 20 ps print step would.
set cal_max_step 1n

bench::main {
    set vdd $::env(SIGNOFF_VDD)
    set case normal
    if {[info exists ::env(HUSVEC_CAL_CASE)]} { set case $::env(HUSVEC_CAL_CASE) }
    if {![dict exists $::cal_cases $case]} { error "unknown cal case '$case'" }

    # The clock period is a whole number of LO periods, so every decision sees one RF phase.
    # HUSVEC_CLOCK_PHASE moves the clock by a fraction of an LO period.
    set clock_phase 0
    if {[info exists ::env(HUSVEC_CLOCK_PHASE)]} { set clock_phase $::env(HUSVEC_CLOCK_PHASE) }
    if {![string is double -strict $clock_phase] || $clock_phase < 0 || $clock_phase >= 1} {
        error "clock phase '$clock_phase' is not a fraction of an LO period"
    }
    set clock_delay [expr {$clock_phase / $bench::freq}]
    puts "clock delayed by $clock_phase of an LO period"
    set stimulus [dict get $::cal_cases $case]
    if {$case eq "ramp" && [info exists ::env(HUSVEC_EN_DELAY)]} {
        set delay $::env(HUSVEC_EN_DELAY)
        if {![string is double -strict $delay] || $delay < 0 || $delay > 2000} {
            error "en delay '$delay' is not 0 to 2000 ns"
        }
        set rise [expr {100 + $delay}]
        foreach signal {enable lo} { dict set stimulus $signal [list 0 0 ${rise}n 0 [expr {$rise + 0.1}]n 1] }
        dict set stimulus stop [expr {$rise + 750}]
        puts "en and the LO rise $delay ns after the supply is valid"
    }
    set edge [dict get $stimulus edge]
    set stop [dict get $stimulus stop]
    set settle 290
    if {[dict exists $stimulus settle]} { set settle [dict get $stimulus settle] }
    puts "cal case $case"
    set root [file normalize [file join [file dirname [info script]] ..]]
    set vvp [file join $root build cosim husvec_cal.vvp]
    if {![file exists $vvp]} { error "$vvp is missing; run make first" }

    # The logic can run only once in an ngspice process, so the small-signal analysis runs on a
    # second circuit of the same blocks with the code held by sources. Both circuits are parsed
    # with the same seed, so they carry the same mismatch draw, which the operating points prove.
    set hold [file join $::env(SIGNOFF_DIR) cal_hold.cir]
    set out [open $hold w]
    puts $out [join [list [ngspice::head "cal hold circuit"] [bench::fixture 16 0 0 [expr {$vdd / 2.0}] 0] ".end"] \n]
    close $out

    set raw_trace [file join $::env(SIGNOFF_DIR) cal_trace_raw.txt]
    set control [list \
        "save v(xdut.xcore.qp) v(xdut.xcore.qn) v(xdut.xcore.bp) v(xdut.xcore.bn) v(xdut.xcore.deti) v(xdut.xcore.detq) v(xdut.cmp) v(en) v(done) v(code4) v(code3) v(code2) v(code1) v(code0) i(vdd)" \
        "tran 20p ${stop}n 0 $::cal_max_step[expr {$case eq "ramp" ? " uic" : ""}]" \
        "let trace_det = v(xdut.xcore.deti) - v(xdut.xcore.detq)" \
        "set wr_singlescale" "set wr_vecnames" \
        "wrdata $raw_trace trace_det v(xdut.cmp) v(done) v(code4) v(code3) v(code2) v(code1) v(code0)" \
        "let cm = (v(xdut.xcore.qp) + v(xdut.xcore.qn)) / 2" \
        "let start_i = v(xdut.xcore.bp)\[0\] - v(xdut.xcore.bn)\[0\]" \
        "let start_q = v(xdut.xcore.qp)\[0\] - v(xdut.xcore.qn)\[0\]" \
        "let start_det = v(xdut.xcore.deti)\[0\] - v(xdut.xcore.detq)\[0\]" \
        "let start_cm = cm\[0\]" \
        "let start_supply = -i(vdd)\[0\]" \
        "meas tran settled_cm find cm at=${settle}e-9" \
        "meas tran start_cmp find v(xdut.cmp) at=1e-9" \
        "echo start \$&start_i \$&start_q \$&start_det \$&start_cm \$&start_supply \$&settled_cm \$&start_cmp" \
        "meas tran t_en when v(en)=[expr {$vdd / 2}] rise=$edge" \
        "meas tran t_done when v(done)=[expr {$vdd / 2}] rise=$edge" \
        "meas tran supply_a avg i(vdd) from=[expr {$stop - 30}]e-9 to=${stop}e-9" \
        "meas tran t_step when v(code3)=[expr {$vdd / 2}] rise=1" \
        "let t_before = t_step - 10e-9" \
        "let t_after = t_step + 50e-9" \
        "meas tran cm_before avg cm from=\$&t_before to=\$&t_step" \
        "meas tran cm_max max cm from=\$&t_step to=\$&t_after" \
        "meas tran cm_min min cm from=\$&t_step to=\$&t_after"]
    foreach bit {4 3 2 1 0} {
        lappend control \
            "meas tran code${bit}_v find v(code$bit) at=[expr {$stop - 10}]e-9" \
            "let level = (code${bit}_v gt [expr {$vdd / 2}]) * $vdd" \
            "set level$bit = \"\$&level\""
    }
    # tone over 40 whole periods that end 1 ns before the stop
    set tone_to [expr {$stop * 1e-9 - 1e-9}]
    set tone_from [expr {$tone_to - 40.0 / $bench::freq}]
    lappend control \
        "let omega_t = 2 * pi * $bench::freq * time" \
        "let idiff = v(xdut.xcore.bp) - v(xdut.xcore.bn)" \
        "let qdiff = v(xdut.xcore.qp) - v(xdut.xcore.qn)"
    foreach side {i q} {
        foreach {part function} {re cos im sin} {
            lappend control "let product = ${side}diff * ${function}(omega_t)" \
                "meas tran tone_${side}_$part integ product from=$tone_from to=$tone_to"
        }
    }
    lappend control "echo tone \$&tone_i_re \$&tone_i_im \$&tone_q_re \$&tone_q_im"
    lappend control \
        "echo result \$&t_en \$&t_done \$&supply_a \$&cm_before \$&cm_max \$&cm_min \$level4 \$level3 \$level2 \$level1 \$level0" \
        "source $hold" \
        "op" \
        "let i_dc = v(xdut.bp) - v(xdut.bn)" \
        "let q_dc = v(xdut.qp) - v(xdut.qn)" \
        "let det_dc = v(xdut.deti) - v(xdut.detq)" \
        "echo hold \$&i_dc \$&q_dc \$&det_dc"

    # hold the returned code with the half-LSB cell on, as after done
    foreach bit {4 3 2 1 0} { lappend control "alter vd$bit dc = \$level$bit" }
    lappend control "alter vhalf dc = $vdd"
    foreach fraction {0 0.5 1} {
        lappend control [bench::set_phase 0 [expr {$fraction * $vdd}] $vdd] [bench::ac_record basis $fraction]
    }
    foreach quad {0 1 3 2} {
        lappend control [bench::set_phase $quad [expr {$vdd / 2.0}] $vdd] [bench::ac_record output $quad]
    }

    # the search on the small-signal ratios with the half-LSB cell off, for the code that the
    # calibration should return
    lappend control [bench::set_phase 0 [expr {$vdd / 2.0}] $vdd] "alter vhalf dc = 0" [bench::search_control $vdd]
    set deck [join [list [ngspice::head "cal whole-circuit calibration" $::cal_options] \
        [cal_circuit $vvp $stimulus $vdd $clock_delay] \
        ".control" "set num_threads=1" {*}$control ".endc" ".end"] \n]
    set output [ngspice::run cal $deck]
    thin_trace $raw_trace [file join $::env(SIGNOFF_DIR) cal_trace.txt] 0.5e-9
    file delete $raw_trace

    # operating point: sane, settled, and the same mismatch draw in both circuits
    lassign [lindex [ngspice::records $output start 7] 0] start_i start_q start_det start_cm start_supply settled_cm start_cmp
    lassign [lindex [ngspice::records $output hold 3] 0] hold_i hold_q hold_det
    set failures 0
    set checks [list \
            "common mode of Q at [format %.3f $start_cm] V" [expr {$start_cm > $vdd - 0.8 && $start_cm < $vdd - 0.1}] \
            "supply current [format %.2f [expr {1e3 * $start_supply}]] mA" [expr {$start_supply > 5e-3}] \
            "drift of [format %.2f [expr {1e3 * abs($settled_cm - $start_cm)}]] mV before en" [expr {abs($settled_cm - $start_cm) < 5e-3}] \
            "comparator output at [format %.3f $start_cmp] V" [expr {abs($start_cmp - $vdd / 2) > 0.3 * $vdd}] \
            "same draw on I" [expr {abs($hold_i - $start_i) < 1e-4}] \
            "same draw on Q" [expr {abs($hold_q - $start_q) < 1e-4}] \
            "same draw on the detectors" [expr {abs($hold_det - $start_det) < 1e-4}]]
    # A start from zero supply has no operating point to check, and runs without mismatch.
    if {$case eq "ramp"} {
        if {[info exists ::env(SIGNOFF_SEED)] && $::env(SIGNOFF_SEED) ne ""} { error "the ramp case runs without mismatch" }
        puts "operating point checks skipped: the supply starts from zero"
        set checks {}
    }
    foreach {name ok} $checks {
        if {!$ok} {
            puts "operating point check failed: $name"
            incr failures
        }
    }
    if {$failures} { error "$failures operating point checks failed" }
    bench::figure op_q_offset_mv [expr {1e3 * $start_q}]

    # calibration time, power, code and common-mode step
    set result [lindex [ngspice::records $output result 11] 0]
    lassign $result t_en t_done supply cm_before cm_max cm_min
    set levels [lrange $result 6 end]
    set code [measure::code_from_levels $levels $vdd]
    bench::figure time_ns [expr {1e9 * ($t_done - $t_en)}]
    bench::figure power_mw [expr {-1e3 * $supply * $vdd}]
    bench::figure cal_code $code

    # returned code against the search on the small-signal ratios of the same circuit
    lassign [bench::search_result $output $vdd] best pairs
    puts "codes: returned $code, small-signal search $best, tried [join [dict keys $pairs]]"
    bench::figure best_code $best
    bench::figure code_error [expr {$code - $best}]
    bench::figure q_cm_step_mv [expr {1e3 * max(abs($cm_max - $cm_before), abs($cm_min - $cm_before))}]

    # small-signal imbalance and quadrature over the phase control range
    set imbalances {}
    set quadratures {}
    foreach row [ngspice::records $output basis 9] {
        lassign $row fraction i_re i_im q_re q_im
        lappend imbalances [measure::imbalance_db $i_re $i_im $q_re $q_im]
        lappend quadratures [measure::quadrature_error_deg $i_re $i_im $q_re $q_im]
    }
    if {[llength $imbalances] != 3} { error "[llength $imbalances] basis records, 3 expected" }
    bench::figure imbalance_db [measure::worst_max $imbalances]

    # tone against small signal at the returned code, quad 00 and vctrl at vdd/2
    lassign [lindex [ngspice::records $output tone 4] 0] i_re i_im q_re q_im
    set tone_ratio [measure::ratio_db $i_re $i_im $q_re $q_im]
    lassign [lindex [ngspice::records $output basis 9] 1] fraction i_re i_im q_re q_im
    if {$fraction != 0.5} { error "basis record at vctrl fraction $fraction, 0.5 expected" }
    bench::figure tone_ratio_db $tone_ratio
    bench::figure tone_minus_ac_db [expr {$tone_ratio - [measure::ratio_db $i_re $i_im $q_re $q_im]}]
    bench::figure quadrature_error_deg [measure::worst_max $quadratures]

    # output in the four quadrants at the middle of vctrl
    set rows [ngspice::records $output output 9]
    if {[llength $rows] != 4} { error "[llength $rows] output records, 4 expected" }
    foreach row $rows {
        lassign $row quad i_re i_im q_re q_im o_re o_im
        lassign [bench::insertion $o_re $o_im] gain phase
        bench::figure gain_quad[expr {int($quad)}]_db $gain
        bench::figure phase_quad[expr {int($quad)}]_deg $phase
    }
}
