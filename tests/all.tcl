# measurement tests

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tools bench.tcl]

set passed 0
set failed 0

proc report {name ok detail} {
    if {$ok} {
        incr ::passed
        puts "ok    $name"
    } else {
        incr ::failed
        puts "FAIL  $name: $detail"
    }
}

# a value within a tolerance
proc near {name script expected tolerance} {
    if {[catch {uplevel 1 $script} value]} {
        report $name 0 "raised '$value'"
    } else {
        report $name [expr {abs($value - $expected) <= $tolerance}] "got $value, expected $expected"
    }
}

# a script that must raise an error
proc fails {name script} {
    set status [catch {uplevel 1 $script} value]
    report $name [expr {$status == 1}] "returned '$value' instead of failing"
}

set pi [expr {acos(-1.0)}]

puts "ratio and imbalance"
near "Q twice I is +6.02 dB" {measure::ratio_db 1 0 0 2} 6.0206 1e-3
near "Q half of I is -6.02 dB" {measure::ratio_db 0 1 -0.5 0} -6.0206 1e-3
near "imbalance has no sign" {measure::imbalance_db 0 1 -0.5 0} 6.0206 1e-3
near "0.5 dB apart" {measure::imbalance_db 1 0 0 [expr {10 ** (0.5 / 20)}]} 0.5 1e-6
fails "zero I amplitude" {measure::imbalance_db 0 0 1 0}
fails "garbled real part" {measure::imbalance_db 1x 0 1 0}
fails "missing value" {measure::imbalance_db 1 0 1 {}}

puts "quadrature"
near "Q leading by 90 degrees" {measure::quadrature_error_deg 1 0 0 1} 0.0 1e-9
near "Q leading by 80 degrees" {measure::quadrature_error_deg 2 0 [expr {cos(80 * $pi / 180)}] [expr {sin(80 * $pi / 180)}]} 10.0 1e-9
near "Q leading by 97 degrees" {measure::quadrature_error_deg 0 1 [expr {-sin(97 * $pi / 180)}] [expr {cos(97 * $pi / 180)}]} 7.0 1e-9
near "Q lagging is a sign error" {measure::quadrature_error_deg 1 0 0 -1} 180.0 1e-9
fails "garbled quadrature input" {measure::quadrature_error_deg 1 0 nan 1}

puts "code choice"
near "best code in rising order" {measure::best_code {4 -0.9 5 0.3 6 1.1}} 5 0
near "best code in falling order" {measure::best_code {6 1.1 5 0.3 4 -0.9}} 5 0
near "best code below zero" {measure::best_code {4 0.9 5 -0.2 6 -1.1}} 5 0
near "best code tie takes the lower" {measure::best_code {8 0.2 7 -0.2}} 7 0
fails "best code of nothing" {measure::best_code {}}
fails "best code with an odd list" {measure::best_code {1 0.2 3}}
set ramp {}
for {set code 0} {$code < 32} {incr code} { lappend ramp $code [expr {0.1 * ($code - 12.6)}] }
near "search stops below the crossing" {measure::search_code $ramp} 12 0
set falling {}
for {set code 31} {$code >= 0} {incr code -1} { lappend falling $code [expr {0.1 * ($code - 12.6)}] }
near "search in any list order" {measure::search_code $falling} 12 0
set low {}
for {set code 0} {$code < 32} {incr code} { lappend low $code -1.0 }
near "search at the top of the range" {measure::search_code $low} 31 0
set high {}
for {set code 0} {$code < 32} {incr code} { lappend high $code 1.0 }
near "search at the bottom of the range" {measure::search_code $high} 0 0
fails "search with a code missing" {measure::search_code [lrange $ramp 0 end-2]}
set replay {{16 0.34} {8 -0.46} {4 -0.06} {2 0.14} {1 0.04}}
near "replayed search to 12" {lindex [measure::search_replay $replay] 0} 12 0
near "replayed search tries 16 8 12 14 13" {expr {[dict keys [lindex [measure::search_replay $replay] 1]] eq {16 8 12 14 13}}} 1 0
near "replayed search to 31" {lindex [measure::search_replay {{16 -1} {8 -1} {4 -1} {2 -1} {1 -1}}] 0} 31 0
near "replayed search to 0" {lindex [measure::search_replay {{16 1} {8 1} {4 1} {2 1} {1 1}}] 0} 0 0
near "replayed search with ratios of the other sign" {lindex [measure::search_replay {{16 -0.34} {8 0.46} {4 0.06} {2 -0.14} {1 -0.04}}] 0} 19 0
fails "replayed search with bits out of order" {measure::search_replay {{8 -0.46} {16 0.34} {4 -0.06} {2 0.14} {1 0.04}}}
fails "replayed search with a record missing" {measure::search_replay [lrange $replay 0 3]}
fails "replayed search with a garbled ratio" {measure::search_replay {{16 0.34} {8 x} {4 -0.06} {2 0.14} {1 0.04}}}
near "search trials to 12" {expr {[measure::search_trials 12] eq {16 8 12 14 13}}} 1 0
near "search trials to 19" {expr {[measure::search_trials 19] eq {16 24 20 18 19}}} 1 0
near "search trials to 0" {expr {[measure::search_trials 0] eq {16 8 4 2 1}}} 1 0
near "search trials to 31" {expr {[measure::search_trials 31] eq {16 24 28 30 31}}} 1 0
fails "search trials past the range" {measure::search_trials 32}
fails "search trials of a garbled code" {measure::search_trials 1x}

puts "phase gap"
near "four quadrants" {measure::phase_gap_deg {0 90 180 270}} 90.0 1e-9
near "gap across zero" {measure::phase_gap_deg {-20 20 100 200 300}} 100.0 1e-9
near "gap in any order" {measure::phase_gap_deg {300 -20 200 20 100}} 100.0 1e-9
near "two close phases" {measure::phase_gap_deg {10 350}} 340.0 1e-9
set dense {}
for {set k 0} {$k < 720} {incr k} { lappend dense [expr {0.5 * $k - 180.0}] }
near "half-degree steps" {measure::phase_gap_deg $dense} 0.5 1e-9
fails "one phase" {measure::phase_gap_deg {10}}
fails "garbled phase" {measure::phase_gap_deg {10 abc}}

puts "refinement"
near "one step over the limit" {llength [measure::refine_points {0 0 0.1 0.5 0.2 3 0.3 3.5} 1.0 1e-4]} 1 0
near "its midpoint" {measure::refine_points {0 0 0.1 0.5 0.2 3 0.3 3.5} 1.0 1e-4} 0.15 1e-12
near "midpoint in any order" {measure::refine_points {0.3 3.5 0.1 0.5 0.2 3 0 0} 1.0 1e-4} 0.15 1e-12
near "step across 180 degrees is small" {llength [measure::refine_points {0 179.5 0.1 -179.8} 1.0 1e-4]} 0 0
near "resolution reached" {llength [measure::refine_points {0.1 0 0.10005 5} 1.0 1e-4]} 0 0
fails "refinement of one point" {measure::refine_points {0 0} 1.0 1e-4}

puts "noise figure"
proc source_noise {temp_c} { expr {sqrt(4 * 1.380649e-23 * ($temp_c + 273.15) * 50)} }
near "source noise alone is 0 dB at 27 C" {measure::noise_figure_db [source_noise 27] 27 50} 0.0 1e-6
near "source noise alone is 0 dB at 85 C" {measure::noise_figure_db [source_noise 85] 85 50} 0.0 1e-6
near "twice the noise power at 290 K is 3 dB" {measure::noise_figure_db [expr {sqrt(2) * [source_noise 16.85]}] 16.85 50} 3.0103 1e-3
near "hot run refers the excess to 290 K" {measure::noise_figure_db [expr {sqrt(2) * [source_noise 85]}] 85 50} [expr {10 * log10(1 + 358.15 / 290.0)}] 1e-3
near "cold run refers the excess to 290 K" {measure::noise_figure_db [expr {sqrt(2) * [source_noise -20]}] -20 50} [expr {10 * log10(1 + 253.15 / 290.0)}] 1e-3
fails "noise below the source's own" {measure::noise_figure_db [expr {0.9 * [source_noise 27]}] 27 50}
fails "negative noise" {measure::noise_figure_db -1e-9 27 50}
fails "garbled noise" {measure::noise_figure_db {} 27 50}

puts "noise contributors"
set summary {onoise_rs 2.0 onoise_m1 3.0 onoise_m1_thermal 2.9 onoise_m1_flicker 0.5 onoise_r2 1.0}
set names {}
foreach entry [measure::noise_contributors $summary 5.0 3] { lappend names [lindex $entry 0] }
report "largest first, parts of a device left out" [expr {$names eq {onoise_m1 onoise_rs onoise_r2}}] "got $names"
near "share of the total power" {lindex [measure::noise_contributors $summary 5.0 1] 0 1} 36.0 1e-9
set first [lindex [measure::noise_contributors {onoise_r2 1.0 onoise_m1 3.0 onoise_rs 2.0} 5.0 1] 0 0]
report "order of the summary does not matter" [expr {$first eq "onoise_m1"}] "got $first"
fails "garbled density" {measure::noise_contributors {onoise_m1 x} 5.0 1}
fails "odd summary" {measure::noise_contributors {onoise_m1} 5.0 1}
fails "zero total" {measure::noise_contributors {onoise_m1 1.0} 0 1}

puts "compression"
set curve {-30 -25 -20 -15 -15 -10.5 -10 -6 -5 -2}
near "1 dB point on a sample" {measure::p1db_dbm $curve} -10.0 1e-9
near "1 dB point in any order" {measure::p1db_dbm [lreverse [lreverse $curve]]} -10.0 1e-9
set shuffled {-10 -6 -30 -25 -5 -2 -20 -15 -15 -10.5}
near "1 dB point from shuffled pairs" {measure::p1db_dbm $shuffled} -10.0 1e-9
near "1 dB point between samples" {measure::p1db_dbm {-30 -25 -20 -15 -10 -5.5 0 3}} [expr {-10.0 + 10.0 / 3.0}] 1e-9
fails "no compression" {measure::p1db_dbm {-30 -25 -20 -15}}
fails "garbled power" {measure::p1db_dbm {-30 -25 -20 x}}

puts "tone"
set samples {}
for {set k 0} {$k < 1000} {incr k} { lappend samples [expr {0.3 * cos(2 * $pi * 2.45e9 * $k * 2e-12 + 0.5) + 0.1}] }
lassign [measure::tone $samples 2e-12 2.45e9] re im
near "tone amplitude" {expr {hypot($re, $im)}} 0.3 1e-3
near "tone phase" {expr {atan2($im, $re)}} 0.5 1e-3
fails "tone shorter than a period" {measure::tone {0 1 0} 2e-12 2.45e9}
fails "garbled sample" {measure::tone [lreplace $samples 5 5 x] 2e-12 2.45e9}

puts "integrator figure"
# T = -40 / (1 + j 4)
set denominator [expr {1.0 + 16.0}]
near "Gm Ro from T" {measure::gm_ro 1 0 [expr {-40.0 / $denominator}] [expr {160.0 / $denominator}]} 40.0 1e-9
near "Gm Ro of an ideal integrator" {measure::gm_ro 1 0 0 1} 1e9 0
fails "Gm Ro with no Q" {measure::gm_ro 1 0 0 0}

puts "worst values"
near "smallest, rising" {measure::worst_min {45 52 61}} 45 0
near "smallest, falling" {measure::worst_min {61 52 45}} 45 0
near "largest, rising" {measure::worst_max {0.1 0.3 0.2}} 0.3 0
near "largest, falling" {measure::worst_max {0.3 0.2 0.1}} 0.3 0
fails "worst of nothing" {measure::worst_min {}}
fails "worst of a garbled value" {measure::worst_max {0.1 -}}

puts "ngspice records"
near "records read" {llength [ngspice::records "x\nbasis 0 1 2\nbasis 1 3 4\n" basis 3]} 2 0
fails "record with a value missing" {ngspice::records "basis 0 1\n" basis 3}
fails "record with a garbled value" {ngspice::records "basis 0 1 2a\n" basis 3}
fails "no record" {ngspice::records "nothing here\n" basis 3}
set recovered "Doing analysis at TEMP = 27\nWarning: singular matrix:  check node a\nNote: Starting true gmin stepping\nNote: Transient op finished successfully\nDoing analysis at TEMP = 27\n"
report "a singular matrix that the same analysis recovers from is forgiven" [expr {[ngspice::problem $recovered] eq ""}] "got [ngspice::problem $recovered]"
set gmin "Warning: singular matrix:  check node a\nNote: Dynamic gmin stepping completed\n"
report "a singular matrix recovered by gmin stepping is forgiven" [expr {[ngspice::problem $gmin] eq ""}] "got [ngspice::problem $gmin]"
set lost "Doing analysis at TEMP = 27\nWarning: singular matrix:  check node a\nWarning: source stepping failed\nDoing analysis at TEMP = 27\nNote: Dynamic gmin stepping completed\n"
report "a singular matrix that its own analysis does not recover from fails, whatever follows" [string match "*singular matrix*" [ngspice::problem $lost]] "got [ngspice::problem $lost]"
set last "Doing analysis at TEMP = 27\nWarning: singular matrix:  check node b\n"
report "a singular matrix at the end of the log fails" [string match "*node b*" [ngspice::problem $last]] "got [ngspice::problem $last]"
set step "Warning: singular matrix:  check node a\nNote: Dynamic gmin stepping completed\nError: timestep too small\n"
report "an error after a recovered operating point still fails" [string match "*timestep too small*" [ngspice::problem $step]] "got [ngspice::problem $step]"

puts "code levels"
near "code 20 from its bits" {measure::code_from_levels {1.2 0 1.2 0 0} 1.2} 20 0
near "code 1 is the last bit" {measure::code_from_levels {0 0 0 0 1.08} 1.08} 1 0
near "code 16 is the first bit" {measure::code_from_levels {1.32 0 0 0 0} 1.32} 16 0
fails "level at mid-supply" {measure::code_from_levels {1.2 0.6 0 0 0} 1.2}
fails "garbled level" {measure::code_from_levels {1.2 x 0 0 0} 1.2}
fails "no levels" {measure::code_from_levels {} 1.2}

puts "loop stability"
# L = 100 / ((1 + j f / 1 MHz) (1 + j f / 200 MHz)) crosses unity at 91.0 MHz with 66.16 degrees
proc two_pole_loop {gain pole2} {
    lassign {} freqs mags phases
    for {set k 0} {$k <= 200} {incr k} {
        set f [expr {1e5 * 10 ** ($k / 40.0)}]
        set x [expr {$f / 1e6}]
        set y [expr {$f / $pole2}]
        lappend freqs $f
        lappend mags [expr {$gain / sqrt((1 + $x * $x) * (1 + $y * $y))}]
        lappend phases [expr {-(atan($x) + atan($y)) * 180.0 / acos(-1.0)}]
    }
    return [list $freqs $mags $phases]
}
lassign [two_pole_loop 100.0 2e8] freqs mags phases
near "crossover of a two-pole loop" {lindex [measure::phase_margin $freqs $mags $phases] 0} 91.0e6 0.2e6
near "margin of a two-pole loop" {lindex [measure::phase_margin $freqs $mags $phases] 1} 66.16 0.05
lassign [two_pole_loop 100.0 2e7] freqs mags phases
near "margin with the second pole lower" {lindex [measure::phase_margin $freqs $mags $phases] 1} 26.54 0.1
fails "loop that never crosses" {measure::phase_margin {1 2 3} {0.5 0.4 0.3} {0 -10 -20}}
fails "loop lists of unequal length" {measure::phase_margin {1 2 3} {2 1 0.5} {0 -10}}
fails "garbled loop magnitude" {measure::phase_margin {1 2 3} {2 x 0.5} {0 -10 -20}}

# write a loop log with the given labels, each with the two-pole loop of its second pole
proc loop_log {name codes} {
    set path [file join $::scratch $name]
    set out [open $path w]
    foreach {code pole2} $codes {
        lassign [two_pole_loop 100.0 $pole2] freqs mags phases
        puts $out "\"loop_frequency $code $freqs\""
        puts $out "loop_magnitude $code $mags"
        puts $out "loop_phase $code $phases"
    }
    close $out
    return $path
}

# run the loop post-processing on a log and return its figures
proc post_figures {labels log} {
    set output [exec tclsh [file join $::root tools loop_post.tcl] $labels $log 2>@1]
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> key value]} { dict set figures $key $value }
    }
    return $figures
}
set scratch [file join $root build tests]
file mkdir $scratch
set log [loop_log worst_last.log {0 2e8 16 1e8 31 2e7}]
near "worst margin listed last" {dict get [post_figures 0,16,31 $log] phase_margin_deg} 26.54 0.1
set log [loop_log worst_first.log {0 2e7 16 1e8 31 2e8}]
near "worst margin listed first" {dict get [post_figures 0,16,31 $log] phase_margin_deg} 26.54 0.1
fails "code missing from the log" {post_figures 0,16,31 [loop_log short.log {0 2e8 16 1e8}]}
near "a named loop" {dict get [post_figures servo [loop_log named.log {servo 2e7}]] phase_margin_deg} 26.54 0.1
set garbled [file join $scratch garbled.log]
set out [open $garbled w]
puts $out "loop_frequency x 1 2 3"
close $out
fails "unknown loop in the log" {post_figures 0,16,31 $garbled}
fails "no log" {post_figures 0,16,31 [file join $scratch missing.log]}

puts "finger merge"
source [file join $root tools merge_fingers.tcl]
set netlist {
    ".subckt cell a b c vss"
    "X0 a b c vss sg13_lv_nmos ad=0.2p pd=1.6u as=0.2p ps=1.6u w=1u l=0.13u pre_layout=0"
    "X1 c b a vss sg13_lv_nmos ad=0.2p pd=1.6u as=0.2p ps=1.6u w=1u l=0.13u pre_layout=0"
    "X2 a c b vss sg13_lv_nmos w=1u l=0.13u"
    "X3 a b c vss sg13_lv_nmos w=2u l=0.5u"
    "C0 a vss 1f"
    ".ends cell"
}
set merged [fingers::merge $netlist]
set devices [lsearch -all -inline $merged XF*]
report "swapped drain and source merge, other gate or length stay" [expr {[llength $devices] == 3}] "got $devices"
set first [lindex $devices 0]
near "widths add" {regexp {w=(\S+)} $first -> w; set w} 2e-6 1e-12
near "finger count" {regexp {ng=(\S+)} $first -> ng; set ng} 2 0
near "areas add" {regexp {ad=(\S+)} $first -> ad; set ad} 0.4e-12 1e-18
report "other lines kept in place" [expr {[lindex $merged 0] eq ".subckt cell a b c vss" && [lindex $merged end] eq ".ends cell" && "C0 a vss 1f" in $merged}] "got $merged"
fails "garbled parameter" {fingers::merge {"X0 a b c vss sg13_lv_nmos w=1u l"}}
fails "no length" {fingers::merge {"X0 a b c vss sg13_lv_nmos w=1u"}}
fails "garbled number" {fingers::merge {"X0 a b c vss sg13_lv_nmos w=1x l=0.13u"}}
lassign [fingers::drop_floating {
    "X0 a b c vss sg13_lv_nmos w=1u l=0.13u"
    "C1 a island 2f"
    "C2 island b 3f"
    "C3 a b 0.5f"
    "C4 a vss 1f"
    "Rfloat0 island 0 1e15"
}] kept dropped
report "a net with capacitors only is dropped, wired nets stay" [expr {$kept eq {{X0 a b c vss sg13_lv_nmos w=1u l=0.13u} {C3 a b 0.5f} {C4 a vss 1f}}}] "got $kept"
near "dropped capacitance" {set dropped} 5e-15 1e-20
set chain [fingers::join_series {
    ".subckt cell top bottom tap"
    "X1 top n1 vss rhigh l=10u w=0.5u"
    "X2 n2 n1 vss rhigh l=10u w=0.5u"
    "X3 n2 bottom vss rhigh l=5u w=0.5u"
    "C1 n1 vss 2f"
    "X4 bottom tap vss rhigh l=5u w=1u"
    "X5 tap m vss rppd l=2u w=4u"
    "X6 m gate vss vss sg13_lv_nmos w=1u l=0.13u"
    "X7 m vss vss rppd l=2u w=4u"
    ".ends cell"
}]
set resistors [lsearch -all -inline -regexp $chain {rhigh|rppd}]
report "three segments in series join into one of 25 um, other widths and nets with a device stay" [expr {[llength $resistors] == 4 && [lindex $resistors 0] eq "X1 top bottom vss rhigh l=25u w=0.5u"}] "got $chain"
set on_ends 0.0
foreach line [lsearch -all -inline $chain C*] {
    lassign $line name a b value
    if {$a in {top bottom} && $b eq "vss"} { set on_ends [expr {$on_ends + $value}] }
}
near "a capacitor on an inner net moves to the ends, its value kept" {set on_ends} 2e-15 1e-20
report "the inner nets are gone" [expr {[lsearch -regexp $chain {\mn[12]\M}] < 0}] "got $chain"
fails "garbled capacitor" {fingers::drop_floating {"X0 a b c vss sg13_lv_nmos w=1u l=0.13u" "C1 a"}}
fails "missing netlist" {exec tclsh [file join $root tools merge_fingers.tcl] [file join $scratch missing.spice] [file join $scratch out.spice]}

puts "plot readers"
source [file join $root tools plot_common.tcl]

# write a scratch file from a list of lines
proc scratch_file {name lines} {
    set path [file join $::scratch $name]
    set out [open $path w]
    puts $out [join $lines \n]
    close $out
    return $path
}

# write a run folder with a corner header, a command log and one more file
proc scratch_run {name header log file lines} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    set out [open [file join $folder header.spice] w]
    puts $out [join $header \n]
    close $out
    set out [open [file join $folder command.log] w]
    puts $out [join $log \n]
    close $out
    set out [open [file join $folder $file] w]
    puts $out [join $lines \n]
    close $out
    return $folder
}

set header {"* tt" ".option seed=1" ".temp 16.85" ".param vdd=1.2"}
set folder [scratch_run plot_run $header {"running x" "nf_db = 3.0103" "points = 2" "cal_code = 13"} noise_states.log {}]
near "temperature from the corner header" {plot::corner_setting $folder temp} 16.85 0
near "supply from the corner header" {plot::corner_setting $folder vdd} 1.2 0
near "figure from the command log" {plot::logged_figure $folder cal_code} 13 0
fails "figure missing from the command log" {plot::logged_figure $folder gain_min_db}
fails "no header" {plot::corner_setting [file join $scratch missing] temp}

# twelve states, the worst at twice the source's noise power
set states {}
foreach quad {0 1 3 2} {
    foreach vctrl {0.3 0.6 0.9} {
        set factor [expr {$quad == 3 && $vctrl == 0.9 ? sqrt(2) : 1.2}]
        lappend states "state $quad $vctrl [expr {$factor * [source_noise 16.85]}]"
    }
}
scratch_file plot_run/noise_states.log $states
near "worst of twelve noise states" {lindex [lsort -real -index 2 [plot::noise_states $folder]] end 2} 3.0103 1e-3
near "the worst state keeps its quadrant" {lindex [lsort -real -index 2 [plot::noise_states $folder]] end 0} 3 0
near "a state below the worst" {lindex [lsort -real -index 2 [plot::noise_states $folder]] 0 2} [expr {10 * log10(1.44)}] 1e-3
scratch_file plot_run/noise_states.log [lrange $states 0 10]
fails "eleven noise states" {plot::noise_states $folder}
scratch_file plot_run/noise_states.log [lreplace $states 3 3 "state 1 0.9 2.6e-09x"]
fails "garbled noise state" {plot::noise_states $folder}
scratch_file plot_run/noise_states.log [lreplace $states 8 8 "state 3 0.9 [expr {1.2 * [source_noise 16.85]}]"]
fails "worst noise figure unlike the bench's" {plot::noise_states $folder}

# two sweep points, 6.02 dB at 0 degrees and 0 dB at 90 degrees
scratch_file plot_run/sweep_grid.log {"point 0 0.0 1 0 0 1 1.0 0 0 0" "point 0 1.2 1 0 0 1 0 0.5 0 0"}
near "sweep gain" {lindex [plot::sweep_points $folder] 0 2} 6.0206 1e-3
near "sweep phase" {lindex [plot::sweep_points $folder] 1 3} 90.0 1e-9
scratch_file plot_run/sweep_round1.log {"point 1 0.6 1 0 0 1 1.0 0 0 0"}
fails "more sweep points than the bench counted" {plot::sweep_points $folder}
file delete [file join $folder sweep_round1.log]
scratch_file plot_run/sweep_grid.log {"point 5 0.0 1 0 0 1 1.0 0 0 0" "point 0 1.2 1 0 0 1 0 0.5 0 0"}
fails "unknown quadrant" {plot::sweep_points $folder}
fails "no sweep logs" {plot::sweep_points [file join $scratch missing]}

# calibration trace
set names "# time trace_det v(xdut.cmp) v(done) v(code4) v(code3) v(code2) v(code1) v(code0)"
set trace [scratch_file trace.txt [list "# cal transient" $names "0 0.001 0 0 1.2 0 0 0 0" "5e-10 0.002 1.2 0 0 1.2 1.2 0 1.2"]]
near "trace rows" {llength [plot::cal_trace $trace]} 2 0
near "trace detector difference" {lindex [plot::cal_trace $trace] 1 1} 0.002 0
fails "trace row cut short" {plot::cal_trace [scratch_file trace.txt [list $names "0 0.001 0 0 1.2 0 0 0"]]}
fails "garbled trace value" {plot::cal_trace [scratch_file trace.txt [list $names "0 0.001 0 0 1.2 0 0 0 x"]]}
fails "trace without column names" {plot::cal_trace [scratch_file trace.txt [list "0 0.001 0 0 1.2 0 0 0 0" "1e-9 0.001 0 0 1.2 0 0 0 0"]]}
fails "empty trace" {plot::cal_trace [scratch_file trace.txt {}]}

# model samples
set columns "sample,code,imbalance_db,imbalance_band_db"
set samples [scratch_file samples.csv [list $columns "1,12,0.21,0.35" "2,13,0.05,0.4"]]
near "sample count" {llength [plot::model_samples $samples]} 2 0
near "band imbalance of the second sample" {lindex [plot::model_samples $samples] 1 3} 0.4 0
fails "code out of range" {plot::model_samples [scratch_file samples.csv [list $columns "1,32,0.2,0.3"]]}
fails "garbled imbalance" {plot::model_samples [scratch_file samples.csv [list $columns "1,12,0.2x,0.3"]]}
fails "sample line cut short" {plot::model_samples [scratch_file samples.csv [list $columns "1,12,0.2"]]}
fails "negative imbalance" {plot::model_samples [scratch_file samples.csv [list $columns "1,12,-0.2,0.3"]]}
fails "other columns" {plot::model_samples [scratch_file samples.csv [list "sample,imbalance_db" "1,0.2"]]}
fails "no samples" {plot::model_samples [scratch_file samples.csv [list $columns]]}
fails "no samples file" {plot::model_samples [file join $scratch missing.csv]}
fails "plot of garbled samples" {exec tclsh [file join $root tools plot_model.tcl] [scratch_file samples.csv [list $columns "1,12,0.2"]] test $scratch}
report "no image from garbled samples" [expr {![file exists [file join $scratch model_imbalance.png]]}] "an image was drawn"
fails "plot of a missing trace" {exec tclsh [file join $root tools plot_cal.tcl] [file join $scratch missing] test $scratch}


puts "model fits"
source [file join $root tools model.tcl]
source [file join $root tools model_samples.tcl]
set omega [expr {2.0 * $pi * 2.45e9}]
set denominator [expr {2e-4 ** 2 + ($omega * 1e-12) ** 2}]
set q [list [expr {-10e-3 * 2e-4 / $denominator}] [expr {10e-3 * $omega * 1e-12 / $denominator}]]
near "integrator Gm" {lindex [model::integrator_point {1 0} $q $omega 1e-12] 0} 10e-3 1e-9
near "integrator go" {lindex [model::integrator_point {1 0} $q $omega 1e-12] 1} 2e-4 1e-9
near "integrator Gm with I turned" {lindex [model::integrator_point {0 1} [model::cmul $q {0 1}] $omega 1e-12] 0} 10e-3 1e-9
fails "I and Q swapped" {model::integrator_point $q {1 0} $omega 1e-12}
fails "garbled Q" {model::integrator_point {1 0} {x 1} $omega 1e-12}
near "detector exponent" {model::power_law 10e-3 [expr {10e-3 * 10 ** (1.8 / 20)}] 1.0} 1.8 1e-9
near "detector exponent, levels swapped" {model::power_law [expr {10e-3 * 10 ** (1.8 / 20)}] 10e-3 1.0} -1.8 1e-9
fails "negative lift" {model::power_law -1e-3 2e-3 1.0}
fails "missing lift" {model::power_law {} 2e-3 1.0}
near "tanh fundamental at a tenth of v_sat" {model::tanh_gain 0.1 1.0} [expr {1.0 - 0.01 / 4}] 1e-5
set compression [expr {-20.0 * log10([model::tanh_gain 0.1 0.2])}]
near "v_sat from its compression" {model::saturation 0.1 $compression} 0.2 1e-5
near "no compression" {model::saturation 0.1 0.0} 100.0 1e-9
fails "garbled compression" {model::saturation 0.1 abc}
set a {0.8 -0.1}
set b {0.3 0.5}
set i2 {1 0.1}
set q2 {0.2 1.5}
set out1 [model::cmul $a {1 0}]
set out1 [list [expr {[lindex $out1 0] + [lindex [model::cmul $b {0 1}] 0]}] [expr {[lindex $out1 1] + [lindex [model::cmul $b {0 1}] 1]}]]
set out2 [list [expr {[lindex [model::cmul $a $i2] 0] + [lindex [model::cmul $b $q2] 0]}] [expr {[lindex [model::cmul $a $i2] 1] + [lindex [model::cmul $b $q2] 1]}]]
near "summer I path" {lindex [model::summer_paths {1 0} {0 1} $out1 $i2 $q2 $out2] 0 1} -0.1 1e-9
near "summer Q path" {lindex [model::summer_paths {1 0} {0 1} $out1 $i2 $q2 $out2] 1 0} 0.3 1e-9
fails "summer codes that give one equation" {model::summer_paths {1 0} {0 1} $out1 {1 0} {0 1} $out1}
set points {}
foreach v {0 0.42 0.6 0.78 1.2} {
    lassign [model::weights [expr {0.5 * (1.0 + tanh(($v - 0.6) / 0.15))}] 2.0] wi wq
    lappend points [list $v [list [expr {0.8 * $wi}] 0] [list 0 [expr {0.82 * $wq}]]]
}
near "summer middle" {dict get [model::summer_fit $points] sum_mid} 0.6 1e-3
near "summer slope" {dict get [model::summer_fit $points] sum_slope} 0.15 1e-3
near "summer sharpness" {dict get [model::summer_fit $points] sum_sharp} 2.0 0.02
near "summer Q gain" {dict get [model::summer_fit $points] gain_q} 0.82 1e-3
fails "summer with four points" {model::summer_fit [lrange $points 0 3]}
set reversed {}
foreach point $points { lassign $point v a b; lappend reversed [list $v $b $a] }
fails "summer weights that fall with vctrl" {model::summer_fit $reversed}
near "noise repeats with its seed" {expr {[lindex [model::gaussian 7 3 1.0] 2] - [lindex [model::gaussian 7 3 1.0] 2]}} 0.0 0
set draws [model::gaussian 11 4000 2e-4]
set power 0.0
foreach value $draws { set power [expr {$power + $value * $value}] }
near "noise sigma" {expr {sqrt($power / 4000)}} 2e-4 1e-5

puts "model samples"
foreach {name code centre band} {2 14 0.31 0.52 10 12 0.08 0.21} {
    file mkdir [file join $scratch model_run tt_sample_$name]
    scratch_file model_run/tt_sample_$name/command.log [list "running model_circuit" "cal_code = $code" "imbalance_db = $centre" "imbalance_band_db = $band"]
}
near "samples in number order" {lindex [samples::collect [file join $scratch model_run]] 1 0} 10 0
near "code of sample 2" {lindex [samples::collect [file join $scratch model_run]] 0 1} 14 0
near "band imbalance of sample 10" {lindex [samples::collect [file join $scratch model_run]] 1 3} 0.21 0
scratch_file model_run/tt_sample_10/command.log {"cal_code = 12" "imbalance_db = 0.08"}
fails "sample without its band figure" {samples::collect [file join $scratch model_run]}
scratch_file model_run/tt_sample_10/command.log {"cal_code = 12" "imbalance_db = 0.0x8" "imbalance_band_db = 0.2"}
fails "garbled sample figure" {samples::collect [file join $scratch model_run]}
fails "no sample folders" {samples::collect [file join $scratch missing]}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
