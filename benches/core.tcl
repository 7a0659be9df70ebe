# core bench: basis vectors and calibration range

source [file join [file dirname [info script]] .. tools bench.tcl]

bench::main {
    set vdd $::env(SIGNOFF_VDD)
    set vctrl [expr {$vdd / 2.0}]

    # sweep the code
    set pairs [bench::code_sweep core 0 $vctrl]
    set best [measure::best_code $pairs]
    set code [measure::search_code $pairs]
    puts "codes: best $best, search result $code"

    # record the calibrated state, code 31 at a tenth of the band, and the tone
    set periods 10
    set start 30e-9
    # Trapezoidal integration at a 4 ps step: against gear at 2 ps the compression read 0.002 dB
    # lower and the tone 0.05 % lower at tt, in half the time.
    set step 4e-12
    set stop [expr {$start + $periods / $bench::freq}]
    set control [list \
        [bench::set_code $code 1 $vdd] [bench::ac_record cal $code] \
        [bench::set_code 31 0 $vdd] \
        "ac lin 1 [expr {$bench::freq / 10}] [expr {$bench::freq / 10}]" \
        "let i_re = real(v(xdut.bp) - v(xdut.bn))" "let i_im = imag(v(xdut.bp) - v(xdut.bn))" \
        "let q_re = real(v(xdut.qp) - v(xdut.qn))" "let q_im = imag(v(xdut.qp) - v(xdut.qn))" \
        "echo low 31 \$&i_re \$&i_im \$&q_re \$&q_im" \
        [bench::set_code $code 1 $vdd] \
        "tran $step $stop $start" \
        "linearize v(xdut.bp) v(xdut.bn) v(xdut.qp) v(xdut.qn)" \
        "let idiff = v(xdut.bp) - v(xdut.bn)" "let qdiff = v(xdut.qp) - v(xdut.qn)" \
        "wrdata $::env(SIGNOFF_DIR)/core_tone.txt idiff qdiff"]
    # The tone starts at zero. The transient's operating point takes each source at time zero, so a
    # tone that starts at its peak leaves the peak stored on the input coupling capacitors.
    set fixture [bench::fixture $code 1 0 $vctrl $bench::emf_cal 0]
    set deck [join [list [ngspice::head "core calibrated state" "method=trap reltol=1e-4"] $fixture \
        ".control" "set num_threads=1" {*}$control ".endc" ".end"] \n]
    set output [ngspice::run core_state $deck]

    lassign [lindex [ngspice::records $output cal 9] 0] label i_re i_im q_re q_im
    set small_ratio [measure::ratio_db $i_re $i_im $q_re $q_im]
    bench::figure quadrature_error_deg [measure::quadrature_error_deg $i_re $i_im $q_re $q_im]
    bench::figure imbalance_small_db [measure::imbalance_db $i_re $i_im $q_re $q_im]
    lassign [lindex [ngspice::records $output low 5] 0] label i_re i_im q_re q_im
    bench::figure gm_ro_31 [measure::gm_ro $i_re $i_im $q_re $q_im]

    # compare the tone's Q/I ratio with the small-signal one
    set idata {}
    set qdata {}
    set file [open [file join $::env(SIGNOFF_DIR) core_tone.txt]]
    foreach line [split [string trim [read $file]] \n] {
        if {[llength $line] != 4} { error "garbled line in core_tone.txt: '$line'" }
        lappend idata [lindex $line 1]
        lappend qdata [lindex $line 3]
    }
    close $file
    lassign [measure::tone $idata $step $bench::freq] i_re i_im
    lassign [measure::tone $qdata $step $bench::freq] q_re q_im
    bench::figure compression_db [expr {$small_ratio - [measure::ratio_db $i_re $i_im $q_re $q_im]}]
    bench::figure tone_i_mv [expr {1000.0 * [measure::magnitude $i_re $i_im] / 2.0}]
    bench::figure best_code $best
    bench::figure cal_code $code
    bench::figure ratio_code0_db [dict get $pairs 0]
    bench::figure ratio_code31_db [dict get $pairs 31]
}
