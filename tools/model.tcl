# husvec model: block benches, parameter fits and model runs

source [file join [file dirname [info script]] bench.tcl]

namespace eval model {
    # differential tone at each detector input while the detectors are characterised
    variable reference_amplitude 0.12
    # first step and count of the comparator threshold search
    variable search_step 2e-3
    variable search_decisions 8
    # integrating capacitance that Gm and go are read against; only Gm/C sets Q/I
    variable c_int 1e-12
    # codes that hold the summer's I and Q paths apart, and the vctrl points of its weight fit
    variable summer_codes {0 31}
    variable summer_points {0 0.35 0.5 0.65 1}
    variable band {2.4e9 2.5e9 11}
}

# complex arithmetic on {re im} pairs
proc model::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc model::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    if {$d == 0.0} { error "division by a zero complex number" }
    return [list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]]
}

proc model::csub {a b} {
    return [list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]]
}

proc model::cabs {a} { return [measure::magnitude {*}$a] }

proc model::carg {a} { return [expr {atan2([lindex $a 1], [lindex $a 0])}] }

# Gm and go of the integrator at one code, from I and Q at angular frequency omega:
# Q = -Gm I / (go + j omega C)
proc model::integrator_point {i q omega c} {
    foreach value [concat $i $q] { measure::number "I or Q" $value }
    set y [cdiv $i $q]
    set y [list [expr {-[lindex $y 0]}] [expr {-[lindex $y 1]}]]
    if {[lindex $y 1] <= 0.0} { error "Q does not lead I: -I/Q is $y" }
    set gm [expr {$omega * $c / [lindex $y 1]}]
    return [list $gm [expr {$gm * [lindex $y 0]}]]
}

# exponent of a detector's lift against amplitude, from lifts at two levels ratio_db apart
proc model::power_law {lift1 lift2 ratio_db} {
    set lift1 [measure::number lift1 $lift1]
    set lift2 [measure::number lift2 $lift2]
    if {$lift1 <= 0.0 || $lift2 <= 0.0} { error "detector lifts must be positive: $lift1 $lift2" }
    return [expr {log($lift2 / $lift1) / log(10 ** ($ratio_db / 20.0))}]
}

# fundamental of v_sat tanh(a sin(x) / v_sat) over a
proc model::tanh_gain {amplitude v_sat} {
    set points 256
    set sum 0.0
    for {set k 0} {$k < $points} {incr k} {
        set x [expr {2.0 * acos(-1.0) * ($k + 0.5) / $points}]
        set sum [expr {$sum + $v_sat * tanh($amplitude * sin($x) / $v_sat) * sin($x)}]
    }
    return [expr {2.0 * $sum / $points / $amplitude}]
}

# v_sat that compresses a tone of the given amplitude by compression_db; a compression under
# 0.001 dB is read as none, and v_sat is then set far above the tone
proc model::saturation {amplitude compression_db} {
    set amplitude [measure::number amplitude $amplitude]
    set compression_db [measure::number compression $compression_db]
    if {$amplitude <= 0.0} { error "tone amplitude must be positive" }
    if {$compression_db < 0.001} { return [expr {1000.0 * $amplitude}] }
    if {$compression_db > 6.0} { error "compression of $compression_db dB is outside the tanh fit" }
    set target [expr {10 ** (-$compression_db / 20.0)}]
    set low [expr {0.05 * $amplitude}]
    set high [expr {1000.0 * $amplitude}]
    for {set k 0} {$k < 80} {incr k} {
        set middle [expr {sqrt($low * $high)}]
        if {[tanh_gain $amplitude $middle] < $target} { set low $middle } else { set high $middle }
    }
    return [expr {sqrt($low * $high)}]
}

proc model::atanh {x} {
    if {abs($x) >= 1.0} { error "atanh of $x" }
    return [expr {0.5 * log((1.0 + $x) / (1.0 - $x))}]
}

# weights of the summer's quads for a steering share s and sharpness k
proc model::weights {share sharp} {
    set norm [expr {tanh($sharp)}]
    return [list [expr {tanh($sharp * (1.0 - $share)) / $norm}] [expr {tanh($sharp * $share) / $norm}]]
}

# steering share of one vctrl point for a sharpness, from its smaller weight, and the miss of
# the other weight
proc model::steering_point {weight_i weight_q sharp} {
    if {$weight_i <= 0.0 || $weight_q <= 0.0} { error "weights $weight_i and $weight_q must be positive" }
    set norm [expr {tanh($sharp)}]
    if {$weight_q < $weight_i} {
        set share [expr {[atanh [expr {min($weight_q * $norm, 0.999999)}]] / $sharp}]
        set miss [expr {[lindex [weights $share $sharp] 0] - $weight_i}]
    } else {
        set share [expr {1.0 - [atanh [expr {min($weight_i * $norm, 0.999999)}]] / $sharp}]
        set miss [expr {[lindex [weights $share $sharp] 1] - $weight_q}]
    }
    return [list $share $miss]
}

# squared miss of the weights at vctrl points for a sharpness
proc model::steering_cost {points gain_i gain_q sharp} {
    set cost 0.0
    foreach point $points {
        lassign $point v a b
        set miss [lindex [steering_point [expr {[cabs $a] / $gain_i}] [expr {[cabs $b] / $gain_q}] $sharp] 1]
        set cost [expr {$cost + $miss * $miss}]
    }
    return $cost
}

# summer parameters from its I and Q path coefficients at vctrl points
# points: vctrl, I coefficient {re im} and Q coefficient {re im}, the first at vctrl 0, the
# last at vctrl vdd and three or more between
proc model::summer_fit {points} {
    if {[llength $points] < 5} { error "summer_fit needs five vctrl points or more, got [llength $points]" }
    lassign [lindex $points 0] v_low a_low b_low
    lassign [lindex $points end] v_high a_high b_high
    if {[cabs $a_low] < 10.0 * [cabs $b_low] || [cabs $b_high] < 10.0 * [cabs $a_high]} {
        error "the I path does not lead at the low end of vctrl and the Q path at the high end"
    }
    set inner [lrange $points 1 end-1]
    set gain_i [cabs $a_low]
    set gain_q [cabs $b_high]
    set mid 0.0
    set slope 0.0
    set sharp 1.0
    # refine the end gains, because neither weight reaches exactly 1 at the ends
    for {set pass 0} {$pass < 4} {incr pass} {
        # sharpness with the least squared miss, by a scan and then a golden-section search
        set best {}
        for {set k 0} {$k <= 60} {incr k} {
            set cost [steering_cost $inner $gain_i $gain_q [expr {0.2 * 50.0 ** ($k / 60.0)}]]
            if {$best eq {} || $cost < [lindex $best 1]} { set best [list $k $cost] }
        }
        set low [expr {log(0.2 * 50.0 ** (([lindex $best 0] - 1) / 60.0))}]
        set high [expr {log(0.2 * 50.0 ** (([lindex $best 0] + 1) / 60.0))}]
        set golden [expr {(sqrt(5.0) - 1.0) / 2.0}]
        for {set k 0} {$k < 40} {incr k} {
            set left [expr {$high - $golden * ($high - $low)}]
            set right [expr {$low + $golden * ($high - $low)}]
            if {[steering_cost $inner $gain_i $gain_q [expr {exp($left)}]] < [steering_cost $inner $gain_i $gain_q [expr {exp($right)}]]} {
                set high $right
            } else {
                set low $left
            }
        }
        set sharp [expr {exp(($low + $high) / 2.0)}]

        # steering shares, then a straight line through atanh(2s - 1) against vctrl
        lassign {0.0 0.0 0.0 0.0} sv st svv svt
        set count 0
        foreach point $inner {
            lassign $point v a b
            set share [lindex [steering_point [expr {[cabs $a] / $gain_i}] [expr {[cabs $b] / $gain_q}] $sharp] 0]
            set share [expr {min(max($share, 1e-6), 1.0 - 1e-6)}]
            set t [atanh [expr {2.0 * $share - 1.0}]]
            set sv [expr {$sv + $v}]
            set st [expr {$st + $t}]
            set svv [expr {$svv + $v * $v}]
            set svt [expr {$svt + $v * $t}]
            incr count
        }
        set denominator [expr {$count * $svv - $sv * $sv}]
        set gradient [expr {($count * $svt - $sv * $st) / $denominator}]
        if {$gradient <= 0.0} { error "the Q share does not rise with vctrl" }
        set slope [expr {1.0 / $gradient}]
        set mid [expr {($sv - $st * $slope) / $count}]
        set share_low [expr {0.5 * (1.0 + tanh(($v_low - $mid) / $slope))}]
        set share_high [expr {0.5 * (1.0 + tanh(($v_high - $mid) / $slope))}]
        set gain_i [expr {[cabs $a_low] / [lindex [weights $share_low $sharp] 0]}]
        set gain_q [expr {[cabs $b_high] / [lindex [weights $share_high $sharp] 1]}]
    }
    return [dict create sum_mid $mid sum_slope $slope sum_sharp $sharp \
        gain_i $gain_i phase_i [carg $a_low] gain_q $gain_q phase_q [carg $b_high]]
}

# I and Q path coefficients from the output at two codes: out = a I + b Q
proc model::summer_paths {i1 q1 out1 i2 q2 out2} {
    set det [csub [cmul $i1 $q2] [cmul $i2 $q1]]
    set a [cdiv [csub [cmul $out1 $q2] [cmul $out2 $q1]] $det]
    set b [cdiv [csub [cmul $i1 $out2] [cmul $i2 $out1]] $det]
    return [list $a $b]
}

# Gaussian samples with a fixed seed, by the Box-Muller method
proc model::gaussian {seed count sigma} {
    expr {srand($seed)}
    set values {}
    while {[llength $values] < $count} {
        set u1 [expr {1.0 - rand()}]
        set u2 [expr {rand()}]
        set r [expr {sqrt(-2.0 * log($u1)) * $sigma}]
        lappend values [expr {$r * cos(2.0 * acos(-1.0) * $u2)}] [expr {$r * sin(2.0 * acos(-1.0) * $u2)}]
    }
    return [lrange $values 0 [expr {$count - 1}]]
}

# seed of the comparator noise for a corner and sample
proc model::noise_seed {} {
    set seed 1
    if {[info exists ::env(SIGNOFF_SEED)] && $::env(SIGNOFF_SEED) ne ""} { set seed [expr {$::env(SIGNOFF_SEED) + 1}] }
    set corner [expr {[info exists ::env(SIGNOFF_CORNER)] ? $::env(SIGNOFF_CORNER) : "tt"}]
    foreach char [split $corner ""] { set seed [expr {($seed * 31 + [scan $char %c]) % 2147483647}] }
    return $seed
}

# echo lines of one AC record per frequency point: tag, label, then re and im of each expression
proc model::ac_echo {tag label points expressions} {
    set lines {}
    set index 0
    foreach expression $expressions {
        lappend lines "let e$index = $expression"
        incr index
    }
    for {set k 0} {$k < $points} {incr k} {
        set values {}
        for {set index 0} {$index < [llength $expressions]} {incr index} {
            lappend lines "let r$index = real(e$index\[$k\])" "let x$index = imag(e$index\[$k\])"
            lappend values "\$&r$index \$&x$index"
        }
        lappend lines "let f_point = real(frequency\[$k\])"
        lappend lines "echo $tag $label \$&f_point [join $values]"
    }
    return $lines
}

# whole circuit: integrator codes, half-LSB cell, balun and summer paths, small signal
proc model::circuit_bench {name} {
    variable summer_codes
    variable summer_points
    set vdd $::env(SIGNOFF_VDD)
    set expressions {"v(xdut.bp) - v(xdut.bn)" "v(xdut.qp) - v(xdut.qn)" "v(out_p) - v(out_n)"
        "v(xdut.bp)" "v(xdut.bn)"}
    set control {}
    set runs {}
    foreach code {0 1 2 4 8 16} { lappend runs [list $code 0 0.5] }
    lappend runs {0 1 0.5}
    foreach fraction $summer_points {
        foreach code $summer_codes { lappend runs [list $code 0 $fraction] }
    }
    foreach run $runs {
        lassign $run code half fraction
        lappend control [bench::set_code $code $half $vdd] [bench::set_phase 0 [expr {$fraction * $vdd}] $vdd] \
            "ac lin 3 2.4e9 2.5e9" {*}[ac_echo point "$code $half $fraction" 3 $expressions]
    }
    set circuit [bench::fixture 16 0 0 [expr {$vdd / 2.0}] 0]
    set nodesets [ngspice::nodesets ${name}_circuit $circuit]
    set deck [join [list [ngspice::head "$name block bench, whole circuit" "method=gear reltol=1e-4" $nodesets] \
        $circuit ".control" "set num_threads=1" {*}$control ".endc" ".end"] \n]
    set records {}
    foreach row [ngspice::records [ngspice::run ${name}_circuit $deck] point 14] {
        set values [lassign $row code half fraction freq]
        lappend records [list [expr {int($code)}] [expr {int($half)}] $fraction $freq {*}$values]
    }
    if {[llength $records] != 3 * [llength $runs]} { error "[llength $records] circuit records, [expr {3 * [llength $runs]}] expected" }
    return $records
}

# record of one code, half-LSB state, vctrl fraction and frequency
proc model::record {records code half fraction freq} {
    foreach row $records {
        lassign $row c h v f
        if {$c == $code && $h == $half && abs($v - $fraction) < 1e-9 && abs($f - $freq) < 1.0} { return $row }
    }
    error "no record for code $code, half $half, vctrl fraction $fraction at $freq Hz"
}

# integrator, balun and summer parameters from the whole-circuit records
proc model::circuit_parameters {records} {
    variable c_int
    variable summer_codes
    variable summer_points
    set freq $bench::freq
    set omega [expr {2.0 * acos(-1.0) * $freq}]
    set parameters [dict create c_int $c_int]

    # integrator segments
    foreach {key code half} {base 0 0 4 16 0 3 8 0 2 4 0 1 2 0 0 1 0 half 0 1} {
        set row [record $records $code $half 0.5 $freq]
        lassign [integrator_point [lrange $row 4 5] [lrange $row 6 7] $omega $c_int] gm($key) go($key)
    }
    dict set parameters gm_base $gm(base)
    foreach key {4 3 2 1 0 half} { dict set parameters gm_$key [expr {$gm($key) - $gm(base)}] }
    set row [record $records 16 0 0.5 $freq]
    lassign [integrator_point [lrange $row 4 5] [lrange $row 6 7] $omega $c_int] gm16 go16
    # A DC path keeps the model's operating point defined where the cascode's lead network
    # turns go negative.
    dict set parameters go [expr {max($go16, $gm16 / 1000.0)}]

    # balun from the 1 V source
    set row [record $records 16 0 0.5 $freq]
    set bp [lrange $row 10 11]
    set bn [lrange $row 12 13]
    dict set parameters gain_p [expr {2.0 * [cabs $bp]}]
    dict set parameters phase_p [carg $bp]
    dict set parameters gain_n [expr {2.0 * [cabs $bn]}]
    dict set parameters phase_n [carg [list [expr {-[lindex $bn 0]}] [expr {-[lindex $bn 1]}]]]

    # summer paths at each vctrl point
    set vdd $::env(SIGNOFF_VDD)
    set points {}
    lassign $summer_codes code1 code2
    foreach fraction $summer_points {
        set row1 [record $records $code1 0 $fraction $freq]
        set row2 [record $records $code2 0 $fraction $freq]
        lappend points [list [expr {$fraction * $vdd}] \
            {*}[summer_paths [lrange $row1 4 5] [lrange $row1 6 7] [lrange $row1 8 9] \
                [lrange $row2 4 5] [lrange $row2 6 7] [lrange $row2 8 9]]]
    }
    return [dict merge $parameters [summer_fit $points]]
}

# integrator alone: Q/I of a tone at the calibration level against a tone 20 dB lower
proc model::compression_bench {name amplitude} {
    set freq $bench::freq
    set step 20e-12
    set stop 8e-9
    set from [expr {$stop - 9.0 / $freq}]
    set lines {}
    lappend lines {*}{
        "Xbias vdd 0 ibias ib_balun ib_sum ib_deti ib_detq ib_cmp ib_int bias"
        "Vdd vdd 0 {vdd}"
        "Vref vref 0 {vdd}"
        "Iref vref ibias 50u"
        "Rref vref ibias 10meg"
        "Vbalun ib_balun 0 0.6"
        "Vsum ib_sum 0 0.6"
        "Vdeti ib_deti 0 0.6"
        "Vdetq ib_detq 0 0.6"
        "Vcmp ib_cmp 0 0.6"
        "Xint in ip qp qn d4 d3 d2 d1 d0 half vdd 0 ib_int integrator"
        "Vd4 d4 0 {vdd}"
        "Vd3 d3 0 0"
        "Vd2 d2 0 0"
        "Vd1 d1 0 0"
        "Vd0 d0 0 0"
        "Vhalf half 0 {vdd}"
        "Vcm cm 0 {vdd - 0.3}"
        "Rp sp ip 60"
        "Rn sn in 60"
        "Cqp qp 0 200f"
        "Cqn qn 0 200f"
    }
    # The integrator takes the balun's bn on its ip input, as in the top level. Each tone starts
    # at zero, so that the operating point holds no part of it, and the start-up that follows
    # scales with the level and cancels in the difference.
    lappend lines "Vp sp cm dc 0 sin(0 0 $freq 0 0 0)" "Vn sn cm dc 0 sin(0 0 $freq 0 0 180)"
    set control {}
    foreach {label level} [list 1 [expr {$amplitude / 20.0}] 2 [expr {$amplitude / 2.0}]] {
        lappend control "alter @vp\[sin\] = \[ 0 $level $freq 0 0 0 \]" \
            "alter @vn\[sin\] = \[ 0 $level $freq 0 0 180 \]" "tran $step $stop" \
            "linearize v(ip) v(in) v(qp) v(qn)" \
            "let i_wave = v(ip) - v(in)" "let q_wave = v(qp) - v(qn)"
        foreach side {i q} {
            foreach {part function} {re cos im sin} {
                lappend control "let product = ${side}_wave * ${function}(2 * pi * $freq * time)" \
                    "meas tran ${side}_$part integ product from=$from to=$stop"
            }
        }
        lappend control "echo tone $label \$&i_re \$&i_im \$&q_re \$&q_im"
    }
    set deck [join [list [ngspice::head "$name block bench, integrator compression"] {*}$lines \
        ".control" "set num_threads=1" {*}$control ".endc" ".end"] \n]
    set output [ngspice::run ${name}_compression $deck]
    set ratios {}
    foreach row [ngspice::records $output tone 5] {
        lassign $row label i_re i_im q_re q_im
        dict set ratios [expr {int($label)}] [measure::ratio_db $i_re $i_im $q_re $q_im]
    }
    # tone 1 is 20 dB below tone 2, which is at the calibration level
    foreach label {1 2} {
        if {![dict exists $ratios $label]} { error "no record of tone $label" }
    }
    return [expr {[dict get $ratios 1] - [dict get $ratios 2]}]
}

# detectors as the top level wires them: node amplitude, and lift at the reference level and 1 dB above
# En is held high, as during a calibration, because the detector inputs are muted while it is low.
proc model::detector_bench {name} {
    variable reference_amplitude
    set freq $bench::freq
    set half_amplitude [expr {$reference_amplitude / 2.0}]
    set extra [expr {$half_amplitude * (10 ** (1.0 / 20.0) - 1.0)}]
    # The step starts after a whole number of periods, in phase with the reference tone.
    set step_at [expr {100.0 / $freq}]
    set stop [expr {200.0 / $freq}]
    set window [expr {10.0 / $freq}]
    set lines [list \
        "Xbias vdd 0 ibias ib_balun ib_sum ibi ibq ibc ib_int bias" \
        "Vdd vdd 0 {vdd}" "Vref vref 0 {vdd}" "Iref vref ibias 50u" "Rref vref ibias 10meg" \
        "Vbalun ib_balun 0 0.6" "Vsum ib_sum 0 0.6" "Vint ib_int 0 0.6" \
        "Vcmi cmi 0 {vdd-0.3}" "Vcmq cmq 0 {vdd-0.4}" \
        "Vip sip1 cmi dc 0 ac 1 0 sin(0 $half_amplitude $freq 0 0 0)" \
        "Vin sin1 cmi dc 0 ac 1 180 sin(0 $half_amplitude $freq 0 0 180)" \
        "Vqp sqp1 cmq dc 0 ac 1 -90 sin(0 $half_amplitude $freq 0 0 -90)" \
        "Vqn sqn1 cmq dc 0 ac 1 90 sin(0 $half_amplitude $freq 0 0 90)" \
        "Vip2 sip sip1 sin(0 $extra $freq $step_at 0 0)" \
        "Vin2 sin sin1 sin(0 $extra $freq $step_at 0 180)" \
        "Vqp2 sqp sqp1 sin(0 $extra $freq $step_at 0 -90)" \
        "Vqn2 sqn sqn1 sin(0 $extra $freq $step_at 0 90)" \
        "Rip sip bp 120" "Rin sin bn 120" "Rqp sqp qp 120" "Rqn sqn qn 120" \
        "Vclk clk 0 {vdd}" "Ven en 0 {vdd}" \
        "Xsense bp bn qp qn clk en out clk_cal outi outq vdd 0 ibi ibq ibc sense" \
        "Cout out 0 10f"]
    set control [list \
        "ac lin 1 $freq $freq" \
        "let i_node = abs(v(bp) - v(bn))" "let q_node = abs(v(qp) - v(qn))" \
        "echo node \$&i_node \$&q_node" \
        "tran 40p $stop 0 40p" \
        "meas tran i_zero find v(outi) at=0" "meas tran q_zero find v(outq) at=0"]
    foreach {label to} [list reference $step_at raised $stop] {
        set from [expr {$to - $window}]
        lappend control \
            "meas tran i_$label avg v(outi) from=$from to=$to" \
            "meas tran q_$label avg v(outq) from=$from to=$to"
    }
    lappend control "echo lift \$&i_zero \$&q_zero \$&i_reference \$&q_reference \$&i_raised \$&q_raised"
    # Trapezoidal integration at 40 ps, as in the detector benches: against gear at 20 ps both
    # lifts read 0.4 % higher alike, in two thirds of the time.
    set deck [join [list [ngspice::head "$name block bench, detectors" "method=trap reltol=1e-4"] {*}$lines \
        ".control" "set num_threads=1" {*}$control ".endc" ".end"] \n]
    set output [ngspice::run ${name}_detectors $deck]
    lassign [lindex [ngspice::records $output node 2] 0] i_node q_node
    lassign [lindex [ngspice::records $output lift 6] 0] i_zero q_zero i_reference q_reference i_raised q_raised
    set lift_i [expr {$i_reference - $i_zero}]
    set lift_q [expr {$q_reference - $q_zero}]
    # Each lift is taken back to the reference amplitude at the node by its own power law.
    set power_i [power_law $lift_i [expr {$i_raised - $i_zero}] 1.0]
    set power_q [power_law $lift_q [expr {$q_raised - $q_zero}] 1.0]
    set node_i [expr {$i_node * $half_amplitude}]
    set node_q [expr {$q_node * $half_amplitude}]
    set ms_ref [expr {$reference_amplitude ** 2 / 2.0}]
    set lift_i [expr {$lift_i * ($reference_amplitude / $node_i) ** $power_i}]
    set lift_q [expr {$lift_q * ($reference_amplitude / $node_q) ** $power_q}]
    return [dict create ms_ref $ms_ref lift_i $lift_i power_i $power_i lift_q $lift_q power_q $power_q]
}

# comparator threshold after offset storage, searched with a source in series with the Q
# detector, and the input-referred noise of the detectors and preamplifier while en is low
proc model::threshold_bench {name} {
    variable search_step
    variable search_decisions
    set first 370e-9
    set stop [expr {$first + $search_decisions * 100e-9 + 20e-9}]
    set lines [list \
        "Xbias vdd 0 ibias ib_balun ib_sum ibi ibq ibc ib_int bias" \
        "Vdd vdd 0 {vdd}" "Vref vref 0 {vdd}" "Iref vref ibias 50u" "Rref vref ibias 10meg" \
        "Vbalun ib_balun 0 0.6" "Vsum ib_sum 0 0.6" "Vint ib_int 0 0.6" \
        "Vcmi cmi 0 {vdd-0.3}" "Vcmq cmq 0 {vdd-0.4}" \
        "Rip cmi bp 120" "Rin cmi bn 120" "Rqp cmq qp 120" "Rqn cmq qn 120" \
        "Vclk clks 0 pulse(0 {vdd} 0 100p 100p 49.9n 100n)" "Rclk clks clk 50" \
        "Ven ens 0 pwl(0 0 200n 0 200.1n {vdd})" "Ren ens en 50" \
        "Xdeti bp bn vdet outi vdd 0 ibi en peakdet" \
        "Xdetq qp qn vdet outq vdd 0 ibq en peakdet" \
        "Vtrip shifted outq dc 0 ac 1" \
        "Btrip inn shifted v = v(trial)" \
        "Xcmp outi inn clk en out clk_cal vdet vdd 0 ibc comparator" \
        "Cout out 0 10f" "Ccal clk_cal 0 10f" \
        "Vwin win 0 pulse(0 1 [expr {$first - 10e-9}] 0.2n 0.2n 2n 100n)" \
        "Bstep 0 trial i = v(win) * (v(out) > v(vdd) / 2 ? 1 : -1) * $search_step * pow(0.5, floor((time - [expr {$first - 20e-9}]) / 100n)) * 1p / 2.2n" \
        "Ctrial trial 0 1p" "Rtrial trial 0 1T"]
    set control [list \
        "ac lin 1 1e6 1e6" \
        "let preamp_gain = abs(v(xcmp.ap) - v(xcmp.an))" \
        "echo gain \$&preamp_gain" \
        "noise v(xcmp.ap, xcmp.an) vtrip dec 10 1e6 1e10" \
        "setplot noise2" \
        "let noise_v = onoise_total" \
        "echo noise \$&noise_v" \
        "tran 0.5n $stop" \
        "meas tran threshold find v(trial) at=[expr {$stop - 5e-9}]" \
        "echo searched \$&threshold"]
    # Trapezoidal integration: against gear the threshold moved by 1 uV, in four fifths of the time.
    set deck [join [list [ngspice::head "$name block bench, comparator threshold" "method=trap reltol=1e-4"] {*}$lines \
        ".control" "set num_threads=1" {*}$control ".endc" ".end"] \n]
    set output [ngspice::run ${name}_threshold $deck]
    # The preamplifier's output noise over its own bandwidth, referred back through its gain,
    # stands for the noise of one decision. Noise below 1 MHz is taken as stored with the offset.
    set gain [lindex [ngspice::records $output gain 1] 0 0]
    if {$gain < 1.0} { error "preamplifier gain of $gain while en is low" }
    set noise [expr {[lindex [ngspice::records $output noise 1] 0 0] / $gain}]
    set threshold [lindex [ngspice::records $output searched 1] 0 0]
    if {abs($threshold) > 1.9 * $search_step} { error "comparator threshold [expr {$threshold * 1e3}] mV is at the end of the search range" }
    # The comparator decides high when outi - outq - trial exceeds its residual, so the series
    # source at the threshold is the offset that the model adds to deti - detq.
    return [dict create offset $threshold noise_rms $noise]
}

# every model parameter of the current corner and sample
proc model::characterise {name} {
    set vdd $::env(SIGNOFF_VDD)
    set records [circuit_bench $name]
    set parameters [circuit_parameters $records]
    set row [record $records 16 0 0.5 $bench::freq]
    set tone_i [expr {[cabs [lrange $row 4 5]] * $bench::emf_cal}]
    set compression [compression_bench $name $tone_i]
    dict set parameters compression_db $compression
    dict set parameters v_sat [saturation $tone_i $compression]
    set parameters [dict merge $parameters [detector_bench $name] [threshold_bench $name]]
    return $parameters
}

# .model line of the Verilog-A model
proc model::model_line {parameters} {
    set names {c_int gm_base gm_4 gm_3 gm_2 gm_1 gm_0 gm_half go v_sat gain_p phase_p gain_n phase_n
        sum_mid sum_slope sum_sharp gain_i phase_i gain_q phase_q ms_ref lift_i power_i lift_q power_q offset}
    set values {}
    foreach key $names { lappend values "$key=[format %.8g [dict get $parameters $key]]" }
    return ".model husvec_va husvec_model [join $values]"
}

# model instance and its fixed inputs, for a deck whose code comes from nodes d4 to d0 and half
proc model::instance {parameters} {
    return [join [list [model_line $parameters] \
        "Nmodel rf_in bp bn qp qn out_p out_n deti detq cmp_in noise vctrl quad1 quad0 d4 d3 d2 d1 d0 half vdd 0 husvec_va" \
        "Vdd vdd 0 $::env(SIGNOFF_VDD)" "Rs rf_src rf_in $bench::rs" \
        "Vquad1 quad1 0 0" "Vquad0 quad0 0 0" "Vctrl vctrl 0 [expr {$::env(SIGNOFF_VDD) / 2.0}]"] \n]
}

proc model::osdi_line {} {
    set root [file normalize [file join [file dirname [info script]] ..]]
    set osdi [file join $root build model husvec.osdi]
    if {![file exists $osdi]} { error "$osdi is missing; run make first" }
    return "pre_osdi $osdi"
}

# calibration on the model with the logic in d_cosim; returns the code and the time to done
proc model::calibrate {name parameters} {
    set vdd $::env(SIGNOFF_VDD)
    set root [file normalize [file join [file dirname [info script]] ..]]
    set vvp [file join $root build cosim husvec_cal.vvp]
    if {![file exists $vvp]} { error "$vvp is missing; run make first" }
    set stop 850
    # one noise value a clock period, read by the decision at its falling edge
    set sigma [dict get $parameters noise_rms]
    set points {}
    set period 0
    foreach value [gaussian [noise_seed] [expr {$stop / 100 + 1}] $sigma] {
        lappend points "[expr {$period * 100}]n" [format %.4g $value] "[expr {$period * 100 + 99.9}]n" [format %.4g $value]
        incr period
    }
    set lines [list [instance $parameters] \
        "Vnoise noise 0 pwl([join $points])" \
        ".model husvec_logic d_cosim simulation=\"ivlng\" sim_args=\[\"$vvp\"\] delay=10p" \
        ".model sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p" \
        ".model decision adc_bridge in_low=-1u in_high=1u rise_delay=10p fall_delay=10p" \
        ".model invert d_inverter rise_delay=10p fall_delay=10p" \
        ".model latch d_dff clk_delay=10p set_delay=10p reset_delay=10p ic=0 rise_delay=10p fall_delay=10p" \
        ".model drive_low dac_bridge out_low={vdd} out_high=0 out_undef={vdd} t_rise=100p t_fall=100p" \
        ".model drive dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=100p t_fall=100p" \
        "Vclk clk 0 pulse(0 {vdd} 0 100p 100p 49.9n 100n)" \
        "Vcal clk_cal 0 pulse(0 {vdd} 7n 100p 100p 49.9n 100n)" \
        "Ven en 0 pwl(0 0 100n 0 100.1n {vdd})" \
        "Vgate lo_gate 0 pwl(0 0 100n 0 100.1n 1)" \
        "Brf rf_src 0 v = v(lo_gate) * $bench::emf_cal * sin(2 * pi * $bench::freq * time)" \
        "adecide \[cmp_in\] \[cmp_raw\] decision" \
        "aclock \[clk en clk_cal\] \[clk_d en_d cal_d\] sense" \
        "ainvert clk_d clkn_d invert" \
        "alatch cmp_raw clkn_d null null cmp_d null latch" \
        "alogic \[cmp_d en_d cal_d\] \[done_d code4_d code3_d code2_d code1_d code0_d\] husvec_logic" \
        "adrive4 \[code4_d\] \[d4\] drive_low" \
        "adrive \[code3_d code2_d code1_d code0_d done_d\] \[d3 d2 d1 d0 half\] drive"]
    # A 5 ps step keeps the detectors within 1 % of their level; at 20 ps they read 8 % low.
    set control [list [osdi_line] "tran 5p ${stop}n" \
        "meas tran t_done when v(half)=[expr {$vdd / 2}] rise=1"]
    foreach bit {4 3 2 1 0} {
        lappend control "meas tran level$bit find v(d$bit) at=[expr {$stop - 10}]n"
    }
    lappend control "echo result \$&t_done \$&level4 \$&level3 \$&level2 \$&level1 \$&level0"
    set deck [join [list "$name model calibration" ".param vdd=$vdd" {*}$lines \
        ".control" "set num_threads=1" {*}$control ".endc" ".end"] \n]
    set output [ngspice::run ${name}_model_cal $deck]
    set levels [lassign [lindex [ngspice::records $output result 6] 0] t_done]
    return [list [measure::code_from_levels $levels $vdd] [expr {$t_done - 100e-9}]]
}

# small signal of the model at a code with the half-LSB cell on: frequency, I, Q and output rows
proc model::small_signal {name parameters code} {
    variable band
    set vdd $::env(SIGNOFF_VDD)
    set lines [list [instance $parameters] "Vrf rf_src 0 dc 0 ac 1" "Vnoise noise 0 0" "Vhalf half 0 $vdd"]
    foreach bit {4 3 2 1 0} { lappend lines "Vd$bit d$bit 0 [expr {(($code >> $bit) & 1) * $vdd}]" }
    lassign $band low high count
    set control [list [osdi_line] "ac lin $count $low $high" \
        {*}[ac_echo point $code $count {"v(bp) - v(bn)" "v(qp) - v(qn)" "v(out_p) - v(out_n)"}]]
    set deck [join [list "$name model small signal" {*}$lines ".control" "set num_threads=1" {*}$control ".endc" ".end"] \n]
    set rows {}
    foreach row [ngspice::records [ngspice::run ${name}_model_ac $deck] point 8] {
        lappend rows [lrange $row 1 end]
    }
    if {[llength $rows] != $count} { error "[llength $rows] model AC points, $count expected" }
    return $rows
}

# parameters into the run folder
proc model::save {name parameters} {
    set path [file join $::env(SIGNOFF_DIR) $name.parameters]
    set out [open $path w]
    puts $out "* measured model parameters, written by the $name bench"
    puts $out [model_line $parameters]
    foreach key {compression_db noise_rms} { puts $out "* $key = [dict get $parameters $key]" }
    close $out
}
