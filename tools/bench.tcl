# shared pieces of the husvec command benches

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tools measure.tcl]
source [file join $root tools ngspice.tcl]

namespace eval bench {
    variable freq 2.45e9
    variable rs 50.0
    # -20 dBm available from 50 ohm: 31.6 mV peak at a matched input, twice that open
    variable emf_cal 0.0632
}

# logic level of one bit
proc bench::level {bit} {
    return [expr {$bit ? "{vdd}" : "0"}]
}

# whole circuit without the logic, code and controls from sources
# The reference has 10 Mohm of output resistance, which also gives ibias a path while a
# transient operating point ramps the sources; without it one state of a slow mismatch sample
# failed its operating point.
# Hold en high, as after a calibration, because the detector inputs are muted while en is low.
# The clock is held high, which keeps the latch in reset.
proc bench::fixture {code half quad vctrl emf {phase 0}} {
    variable freq
    variable rs
    set lines {
        "Xdut rf_in out_p out_n vdd 0 ibias clk en quad1 quad0 vctrl cmp clk_cal d4 d3 d2 d1 d0 half husvec_core"
        "Vdd vdd 0 {vdd}"
        "Vref vref 0 {vdd}"
        "Iref vref ibias 50u"
        "Rref vref ibias 10meg"
        "Cout_p out_p 0 100f"
        "Cout_n out_n 0 100f"
        "Vclk clk_src 0 {vdd}"
        "Rclk clk_src clk 50"
        "Ven en_src 0 {vdd}"
        "Ren en_src en 50"
    }
    lappend lines "Vrf rf_src 0 dc 0 ac 1 sin(0 $emf $freq 0 0 $phase)" "Rs rf_src rf_in $rs"
    lappend lines "Vctrl vctrl_src 0 $vctrl" "Rctrl vctrl_src vctrl 1k"
    foreach bit {4 3 2 1 0} {
        lappend lines "Vd$bit d${bit}_src 0 [level [expr {($code >> $bit) & 1}]]" "Rd$bit d${bit}_src d$bit 100"
    }
    lappend lines "Vhalf half_src 0 [level $half]" "Rhalf half_src half 100"
    lappend lines "Vquad1 quad1_src 0 [level [expr {($quad >> 1) & 1}]]" "Rquad1 quad1_src quad1 100"
    lappend lines "Vquad0 quad0_src 0 [level [expr {$quad & 1}]]" "Rquad0 quad0_src quad0 100"
    return [join $lines \n]
}

# control lines that set the code and the half-LSB cell
proc bench::set_code {code half vdd} {
    set lines {}
    foreach bit {4 3 2 1 0} {
        lappend lines "alter vd$bit dc = [expr {(($code >> $bit) & 1) * $vdd}]"
    }
    lappend lines "alter vhalf dc = [expr {$half * $vdd}]"
    return [join $lines \n]
}

# control lines that set the quadrant and the phase control voltage
proc bench::set_phase {quad vctrl vdd} {
    return [join [list \
        "alter vquad1 dc = [expr {(($quad >> 1) & 1) * $vdd}]" \
        "alter vquad0 dc = [expr {($quad & 1) * $vdd}]" \
        "alter vctrl dc = $vctrl"] \n]
}

# control lines that print I, Q and the output of one AC point as a record
proc bench::ac_record {tag label} {
    variable freq
    return [join [list \
        "ac lin 1 $freq $freq" \
        "let i_re = real(v(xdut.bp) - v(xdut.bn))" \
        "let i_im = imag(v(xdut.bp) - v(xdut.bn))" \
        "let q_re = real(v(xdut.qp) - v(xdut.qn))" \
        "let q_im = imag(v(xdut.qp) - v(xdut.qn))" \
        "let o_re = real(v(out_p) - v(out_n))" \
        "let o_im = imag(v(out_p) - v(out_n))" \
        "let s_re = real(2 * v(rf_in) - 1)" \
        "let s_im = imag(2 * v(rf_in) - 1)" \
        "echo $tag $label \$&i_re \$&i_im \$&q_re \$&q_im \$&o_re \$&o_im \$&s_re \$&s_im"] \n]
}

# AC over the 32 codes with the half-LSB cell off; returns code and Q/I ratio pairs
proc bench::code_sweep {name quad vctrl} {
    set vdd $::env(SIGNOFF_VDD)
    set control {}
    for {set code 0} {$code < 32} {incr code} {
        lappend control [set_code $code 0 $vdd] [ac_record code $code]
    }
    set circuit [fixture 16 0 $quad $vctrl 0]
    set nodesets [ngspice::nodesets ${name}_codes $circuit]
    set deck [join [list [ngspice::head "$name code sweep" "method=gear reltol=1e-4" $nodesets] $circuit \
        ".control" "set num_threads=1" {*}$control ".endc" ".end"] \n]
    set pairs {}
    foreach row [ngspice::records [ngspice::run ${name}_codes $deck] code 9] {
        lassign $row code i_re i_im q_re q_im
        lappend pairs [expr {int($code)}] [measure::ratio_db $i_re $i_im $q_re $q_im]
    }
    return $pairs
}

# control lines of a binary search on the small-signal Q/I ratio, at the half-LSB and phase
# setting already made: from code 0 each bit from the MSB down is set, an AC record is taken, and
# the bit is cleared again where Q is not below I, as the logic does. The code sources are then
# echoed, so that the replay of the records can be checked against them.
proc bench::search_control {vdd} {
    set lines {}
    foreach bit {4 3 2 1 0} { lappend lines "alter vd$bit dc = 0" }
    foreach bit {4 3 2 1 0} {
        lappend lines "alter vd$bit dc = $vdd" [ac_record search [expr {1 << $bit}]] \
            "if q_re * q_re + q_im * q_im ge i_re * i_re + i_im * i_im" "alter vd$bit dc = 0" "end"
    }
    foreach bit {4 3 2 1 0} { lappend lines "let searched$bit = @vd$bit\[dc\]" }
    lappend lines "echo searched \$&searched4 \$&searched3 \$&searched2 \$&searched1 \$&searched0"
    return [join $lines \n]
}

# code and tried code and ratio pairs of the search that search_control ran
proc bench::search_result {output vdd} {
    set records {}
    foreach row [ngspice::records $output search 9] {
        lassign $row bit i_re i_im q_re q_im
        lappend records [list [expr {int($bit)}] [measure::ratio_db $i_re $i_im $q_re $q_im]]
    }
    lassign [measure::search_replay $records] code pairs
    set levels [lindex [ngspice::records $output searched 5] 0]
    set held [measure::code_from_levels $levels $vdd]
    if {$held != $code} { error "the deck's search held code $held where its records give $code" }
    return [list $code $pairs]
}

# binary search over the codes by AC, with the half-LSB cell off, as the logic runs it; returns
# the code. Five AC analyses in place of the 32 of code_sweep, with the same result, since the
# search reads only the codes that it tries.
proc bench::code_search {name quad vctrl} {
    set vdd $::env(SIGNOFF_VDD)
    set circuit [fixture 16 0 $quad $vctrl 0]
    set nodesets [ngspice::nodesets ${name}_codes $circuit]
    set deck [join [list [ngspice::head "$name code search" "method=gear reltol=1e-4" $nodesets] $circuit \
        ".control" "set num_threads=1" [search_control $vdd] ".endc" ".end"] \n]
    lassign [search_result [ngspice::run ${name}_codes $deck] $vdd] code pairs
    puts "code search: tried [join [dict keys $pairs]], result $code"
    return $code
}

# insertion gain in dB and phase in degrees of the output, from an AC record
proc bench::insertion {o_re o_im} {
    variable rs
    # the source gives 1 V open circuit, so 0.5 V is incident on a matched input
    set gain [expr {20.0 * log10([measure::magnitude $o_re $o_im] / 0.5)}]
    return [list $gain [expr {atan2($o_im, $o_re) * 180.0 / acos(-1.0)}]]
}

proc bench::s11_db {s_re s_im} {
    return [expr {20.0 * log10([measure::magnitude $s_re $s_im])}]
}

proc bench::figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

proc bench::main {body} {
    ngspice::init $::env(SIGNOFF_DIR)
    if {[catch {uplevel #0 $body} message]} {
        puts stderr "error: $message"
        exit 1
    }
}
