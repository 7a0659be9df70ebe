# husvec measurements

namespace eval measure {
    variable boltzmann 1.380649e-23
}

# check numeric arguments
proc measure::number {name value} {
    if {![string is double -strict $value] || [catch {expr {double($value)}} number]
            || $number != $number || abs($number) > 1e300} {
        error "$name is not a finite number: '$value'"
    }
    return $number
}

proc measure::magnitude {re im} {
    return [expr {hypot([number re $re], [number im $im])}]
}

# wrap an angle into (-180, 180]
proc measure::wrap_deg {angle} {
    set angle [expr {fmod([number angle $angle], 360.0)}]
    if {$angle > 180.0} { set angle [expr {$angle - 360.0}] }
    if {$angle <= -180.0} { set angle [expr {$angle + 360.0}] }
    return $angle
}

# Q over I in dB, signed
proc measure::ratio_db {i_re i_im q_re q_im} {
    set i [magnitude $i_re $i_im]
    set q [magnitude $q_re $q_im]
    if {$i <= 0.0 || $q <= 0.0} {
        error "amplitude is zero (I $i, Q $q)"
    }
    return [expr {20.0 * log10($q / $i)}]
}

proc measure::imbalance_db {i_re i_im q_re q_im} {
    return [expr {abs([ratio_db $i_re $i_im $q_re $q_im])}]
}

# phase of Q relative to I, degrees
proc measure::phase_deg {i_re i_im q_re q_im} {
    set i_re [number i_re $i_re]; set i_im [number i_im $i_im]
    set q_re [number q_re $q_re]; set q_im [number q_im $q_im]
    if {hypot($i_re, $i_im) == 0.0} { error "I amplitude is zero" }
    set re [expr {$q_re * $i_re + $q_im * $i_im}]
    set im [expr {$q_im * $i_re - $q_re * $i_im}]
    return [expr {atan2($im, $re) * 180.0 / acos(-1.0)}]
}

# distance of the Q-to-I phase from +90 degrees
proc measure::quadrature_error_deg {i_re i_im q_re q_im} {
    return [expr {abs([wrap_deg [expr {[phase_deg $i_re $i_im $q_re $q_im] - 90.0}]])}]
}

# code whose Q/I ratio lies nearest 0 dB; pairs of code and ratio in dB
proc measure::best_code {pairs} {
    if {[llength $pairs] == 0 || [llength $pairs] % 2} {
        error "best_code needs code and ratio pairs, got '$pairs'"
    }
    set best {}
    foreach {code ratio} $pairs {
        if {![string is integer -strict $code]} { error "code is not an integer: '$code'" }
        set distance [expr {abs([number ratio $ratio])}]
        if {$best eq {} || $distance < $best_distance || ($distance == $best_distance && $code < $best)} {
            set best $code
            set best_distance $distance
        }
    }
    return $best
}

# largest empty arc between phases on the circle, degrees
proc measure::phase_gap_deg {phases} {
    if {[llength $phases] < 2} { error "phase_gap_deg needs two phases or more" }
    set folded {}
    foreach phase $phases {
        set phase [expr {fmod([number phase $phase], 360.0)}]
        if {$phase < 0.0} { set phase [expr {$phase + 360.0}] }
        lappend folded $phase
    }
    set folded [lsort -real $folded]
    set gap [expr {[lindex $folded 0] + 360.0 - [lindex $folded end]}]
    for {set k 1} {$k < [llength $folded]} {incr k} {
        set step [expr {[lindex $folded $k] - [lindex $folded [expr {$k - 1}]]}]
        if {$step > $gap} { set gap $step }
    }
    return $gap
}

# midpoints of sweep intervals whose phase step exceeds the limit
# points: flat list of control value and phase, in sweep order
proc measure::refine_points {points step_limit_deg resolution} {
    if {[llength $points] < 4 || [llength $points] % 2} {
        error "refine_points needs two value and phase pairs or more"
    }
    set step_limit_deg [number step_limit_deg $step_limit_deg]
    set resolution [number resolution $resolution]
    set sorted [lsort -real -index 0 -stride 2 $points]
    set midpoints {}
    foreach {x1 p1} [lrange $sorted 0 end-2] {x2 p2} [lrange $sorted 2 end] {
        if {$x2 eq {}} { break }
        set step [expr {abs([wrap_deg [expr {[number phase $p2] - [number phase $p1]}]])}]
        if {$step > $step_limit_deg && ($x2 - $x1) > $resolution} {
            lappend midpoints [expr {0.5 * ($x1 + $x2)}]
        }
    }
    return $midpoints
}

# noise figure from the input-referred noise density of a source of resistance rs, with the
# source at 290 K; the simulated source noise is at the simulation temperature
proc measure::noise_figure_db {input_noise temp_c rs} {
    variable boltzmann
    set input_noise [number input_noise $input_noise]
    set kelvin [expr {[number temp_c $temp_c] + 273.15}]
    set rs [number rs $rs]
    if {$input_noise <= 0.0 || $kelvin <= 0.0 || $rs <= 0.0} {
        error "noise_figure_db needs positive noise, temperature and resistance"
    }
    set excess [expr {$input_noise * $input_noise - 4.0 * $boltzmann * $kelvin * $rs}]
    if {$excess < 0.0} { error "input noise $input_noise is below the source's own noise" }
    return [expr {10.0 * log10(1.0 + $excess / (4.0 * $boltzmann * 290.0 * $rs))}]
}

# input power where the gain has fallen 1 dB below that of the lowest drive
# pairs: input and output power in dBm
proc measure::p1db_dbm {pairs} {
    if {[llength $pairs] < 4 || [llength $pairs] % 2} {
        error "p1db_dbm needs two input and output pairs or more"
    }
    set sorted [lsort -real -index 0 -stride 2 $pairs]
    set small [expr {[number pout [lindex $sorted 1]] - [number pin [lindex $sorted 0]]}]
    set previous {}
    foreach {pin pout} $sorted {
        set drop [expr {$small - ([number pout $pout] - [number pin $pin])}]
        if {$drop >= 1.0} {
            if {$previous eq {}} { return $pin }
            lassign $previous pin0 drop0
            return [expr {$pin0 + (1.0 - $drop0) * ($pin - $pin0) / ($drop - $drop0)}]
        }
        set previous [list $pin $drop]
    }
    error "gain never fell by 1 dB up to [lindex $sorted end-1] dBm"
}

# smallest and largest of a list
proc measure::worst_min {values} {
    if {[llength $values] == 0} { error "worst_min of an empty list" }
    set worst {}
    foreach value $values {
        set value [number value $value]
        if {$worst eq {} || $value < $worst} { set worst $value }
    }
    return $worst
}

proc measure::worst_max {values} {
    if {[llength $values] == 0} { error "worst_max of an empty list" }
    set worst {}
    foreach value $values {
        set value [number value $value]
        if {$worst eq {} || $value > $worst} { set worst $value }
    }
    return $worst
}

# code that the binary search returns: the largest code whose Q/I ratio is below 0 dB
proc measure::search_code {pairs} {
    if {[llength $pairs] == 0 || [llength $pairs] % 2} {
        error "search_code needs code and ratio pairs, got '$pairs'"
    }
    array set ratio $pairs
    for {set code 0} {$code < 32} {incr code} {
        if {![info exists ratio($code)]} { error "no ratio for code $code" }
        measure::number ratio $ratio($code)
    }
    set code 0
    for {set bit 16} {$bit >= 1} {set bit [expr {$bit / 2}]} {
        if {$ratio([expr {$code | $bit}]) < 0.0} { set code [expr {$code | $bit}] }
    }
    return $code
}

# result of a binary search that a deck ran on the small-signal ratios, replayed from its
# records: bit weights from 16 down to 1 in the order tried, each with the Q/I ratio in dB at
# the code tried; a bit stays set where Q is below I. Returns the code and the tried codes with
# their ratios.
proc measure::search_replay {records} {
    set weights {16 8 4 2 1}
    if {[llength $records] != 5} { error "search_replay needs 5 records, got [llength $records]" }
    set code 0
    set pairs {}
    foreach record $records weight $weights {
        if {[llength $record] != 2} { error "search record '$record' is not a bit and a ratio" }
        lassign $record bit ratio
        if {![string is integer -strict $bit] || $bit != $weight} {
            error "search record for bit '$bit' where bit $weight was due"
        }
        set ratio [number ratio $ratio]
        set trial [expr {$code | $bit}]
        lappend pairs $trial $ratio
        if {$ratio < 0.0} { set code $trial }
    }
    return [list $code $pairs]
}

# codes that a binary search tries on its way to a result, from 16 down to the result
proc measure::search_trials {result} {
    if {![string is integer -strict $result] || $result < 0 || $result > 31} {
        error "search result '$result' is not a code from 0 to 31"
    }
    set trials {}
    set code 0
    for {set bit 16} {$bit >= 1} {set bit [expr {$bit / 2}]} {
        lappend trials [expr {$code | $bit}]
        set code [expr {$code | ($result & $bit)}]
    }
    return $trials
}

# amplitude and phase of one tone in uniformly sampled data over whole periods
proc measure::tone {samples step freq} {
    set step [number step $step]
    set freq [number freq $freq]
    set periods [expr {int([llength $samples] * $step * $freq + 1e-6)}]
    if {$periods < 1} { error "tone needs one whole period of samples or more" }
    set count [expr {int(round($periods / ($step * $freq)))}]
    if {$count > [llength $samples]} { set count [llength $samples] }
    set re 0.0
    set im 0.0
    set omega [expr {2.0 * acos(-1.0) * $freq * $step}]
    for {set k 0} {$k < $count} {incr k} {
        set value [number sample [lindex $samples $k]]
        set re [expr {$re + $value * cos($omega * $k)}]
        set im [expr {$im - $value * sin($omega * $k)}]
    }
    return [list [expr {2.0 * $re / $count}] [expr {2.0 * $im / $count}]]
}

# Gm Ro of an integrator T = -Gm Ro / (1 + j w Ro C), from I and Q at a frequency where T is that
proc measure::gm_ro {i_re i_im q_re q_im} {
    set q2 [expr {[number q_re $q_re] ** 2 + [number q_im $q_im] ** 2}]
    if {$q2 == 0.0} { error "Q amplitude is zero" }
    set real_part [expr {([number i_re $i_re] * $q_re + [number i_im $i_im] * $q_im) / $q2}]
    if {$real_part == 0.0} { return 1e9 }
    return [expr {1.0 / abs($real_part)}]
}

# code from the levels of its bits, most significant first
proc measure::code_from_levels {levels vdd} {
    if {[llength $levels] == 0} { error "code_from_levels needs one level or more" }
    set vdd [number vdd $vdd]
    set code 0
    foreach level $levels {
        set level [number level $level]
        if {abs($level - $vdd / 2.0) < 0.2 * $vdd} { error "level $level V is neither low nor high" }
        set code [expr {2 * $code + ($level > $vdd / 2.0)}]
    }
    return $code
}

# crossover frequency and phase margin of a loop gain given as frequency, magnitude and phase
# in degrees; the last crossing of unity from above counts
proc measure::phase_margin {freqs mags phases} {
    set count [llength $freqs]
    if {$count < 2 || [llength $mags] != $count || [llength $phases] != $count} {
        error "phase_margin needs equal lists of two points or more"
    }
    set crossing {}
    for {set k 1} {$k < $count} {incr k} {
        set m0 [number magnitude [lindex $mags [expr {$k - 1}]]]
        set m1 [number magnitude [lindex $mags $k]]
        if {$m0 <= 0.0 || $m1 <= 0.0} { error "magnitude is not positive" }
        if {$m0 >= 1.0 && $m1 < 1.0} { set crossing $k }
    }
    if {$crossing eq {}} { error "the loop gain never falls through unity" }
    set k $crossing
    set f0 [number frequency [lindex $freqs [expr {$k - 1}]]]
    set f1 [number frequency [lindex $freqs $k]]
    set l0 [expr {log10([lindex $mags [expr {$k - 1}]])}]
    set l1 [expr {log10([lindex $mags $k])}]
    set share [expr {$l0 / ($l0 - $l1)}]
    set crossover [expr {10 ** (log10($f0) + $share * (log10($f1) - log10($f0)))}]
    set p0 [number phase [lindex $phases [expr {$k - 1}]]]
    set p1 [number phase [lindex $phases $k]]
    set phase [expr {$p0 + $share * ([wrap_deg [expr {$p1 - $p0}]])}]
    # margin from -180 degrees, with the phase taken in (-360, 0]
    set phase [expr {fmod($phase, 360.0)}]
    if {$phase > 0.0} { set phase [expr {$phase - 360.0}] }
    return [list $crossover [expr {180.0 + $phase}]]
}

# largest noise contributors: device totals from ngspice's noise summary as name and density
# pairs (V/sqrt(Hz)); a name that extends another by '_' is a part of it and is left out
proc measure::noise_contributors {pairs total count} {
    if {[llength $pairs] == 0 || [llength $pairs] % 2} {
        error "noise_contributors needs name and density pairs"
    }
    set total [number total $total]
    if {$total <= 0.0} { error "total noise is not positive" }
    set names [dict keys $pairs]
    set shares {}
    foreach {name density} $pairs {
        set power [expr {[number $name $density] ** 2}]
        set part 0
        foreach other $names {
            if {$other ne $name && [string first "${other}_" $name] == 0} { set part 1; break }
        }
        if {!$part} { lappend shares [list $name [expr {100.0 * $power / $total ** 2}]] }
    }
    return [lrange [lsort -real -decreasing -index 1 $shares] 0 [expr {$count - 1}]]
}
