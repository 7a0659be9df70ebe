# husvec_cal stock flow

# Time one corner, and check the layout, when openroad runs this file; print the figures for the run below.
if {[info commands ord::get_db] ne ""} {
  set results $env(HUSVEC_RESULTS)
  read_liberty $env(HUSVEC_LIB)
  read_db $results/6_final.odb
  read_spef $results/6_final.spef
  set ::clock_tree_built 1
  read_sdc $env(HUSVEC_SDC)

  # report slack and electrical limits
  puts "figure setup [worst_slack -max]"
  puts "figure hold [worst_slack -min]"

  # report the comparator's path alone, whose window is a few ns
  set cmp_paths [find_timing_paths -from [get_ports cmp] -path_delay max]
  if {[llength $cmp_paths] == 0} {
    puts "no timed path from cmp"
    exit 1
  }
  puts "figure cmp_setup [get_property [lindex $cmp_paths 0] slack]"
  report_check_types -max_slew -max_capacitance -max_fanout -violators
  set electrical [expr {[sta::max_slew_violation_count] + [sta::max_capacitance_violation_count]
    + [sta::max_fanout_violation_count]}]
  puts "figure electrical $electrical"
  if {!$env(HUSVEC_CHECKS)} exit

  # count unrouted nets
  set unrouted 0
  foreach net [[ord::get_db_block] getNets] {
    if {[$net getSigType] in {POWER GROUND}} continue
    if {[$net getITermCount] + [$net getBTermCount] < 2} continue
    if {[$net getWire] eq "NULL"} { incr unrouted }
  }
  puts "figure unrouted $unrouted"

  # check antennas and the final layout
  puts "figure antenna [check_antennas]"
  drt::check_drc -output_file $env(HUSVEC_RUN)/final_drc.rpt
  exit
}

fconfigure stdout -buffering line

# locate the flow and the run folder
set script [file normalize [info script]]
set root [file dirname [file dirname $script]]
set flow_home [expr {[info exists env(FLOW_HOME)] ? $env(FLOW_HOME) : "/opt/orfs/flow"}]
set platform $flow_home/platforms/ihp-sg13g2
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
  set run [file normalize $env(SIGNOFF_DIR)]
} else {
  set run $root/build/flow
}
set results $run/results/ihp-sg13g2/husvec_cal/base
set reports $run/reports/ihp-sg13g2/husvec_cal/base
set log $run/flow.log

proc fail {message} {
  puts "flow: $message"
  exit 1
}

proc tail {file count} {
  set channel [open $file]
  set lines [split [string trimright [read $channel]] \n]
  close $channel
  return [join [lrange $lines end-[expr {$count - 1}] end] \n]
}

proc count_matches {pattern file} {
  if {![file exists $file]} { fail "missing report $file" }
  set channel [open $file]
  set count [regexp -all -line -- $pattern [read $channel]]
  close $channel
  return $count
}

# fill the run folder
file mkdir $run
foreach folder {results logs reports objects} { file delete -force $run/$folder }
foreach file {config.mk husvec_cal.sdc post_cts.tcl make_tracks.tcl fastroute.tcl} {
  file copy -force $root/flow/$file $run/$file
}
file copy -force $root/rtl/husvec_cal.sv $run/husvec_cal.sv
puts "flow: run folder $run, log flow.log"

# run the stock flow
# Yosys's abc hangs under a long TMPDIR.
set env(TMPDIR) /tmp
cd $run
set started [clock seconds]
set stages {1 synthesis 2 floorplan 3 placement 4 "clock tree" 5 routing 6 "fill and final report"}
set make [open |[list make -f $flow_home/Makefile DESIGN_CONFIG=$run/config.mk WORK_HOME=$run NUM_CORES=1 \
    finish 2>@1]]
set channel [open $log w]
set shown 1
puts "flow: [dict get $stages 1]"
while {[gets $make line] >= 0} {
  puts $channel $line
  if {[regexp {^Running \S+, stage ([2-6])_} $line -> stage] && $stage ne $shown} {
    puts "flow: [dict get $stages $stage]"
    set shown $stage
  }
}
close $channel
if {[catch {close $make}]} {
  puts [tail $log 15]
  fail "the stock flow failed"
}
puts "flow: routed and finished in [expr {[clock seconds] - $started}] s"
foreach file {6_final.odb 6_final.spef 6_final.gds} {
  if {![file exists $results/$file]} { fail "missing $file" }
}

# run KLayout's DRC
# Leave out the density rules, which the fill of the whole macro settles.
puts "flow: KLayout DRC, the platform's minimal deck without density rules"
if {[catch {exec klayout -b -zz -rd in_gds=$results/6_final.gds -rd report_file=$run/klayout_drc.lyrdb \
    -rd densityRules=false -rd threads=1 -r $platform/drc/sg13g2_minimal.lydrc >& $run/klayout_drc.log}]} {
  puts [tail $run/klayout_drc.log 15]
  fail "KLayout DRC failed"
}
if {![regexp -line {^Number of DRC errors: (\d+)$} [tail $run/klayout_drc.log 5] -> klayout_drc]} {
  fail "no DRC count in klayout_drc.log"
}

# time each corner alone
# Both corners read the final report's OpenRCX extraction at nominal RC; the 5 % derate in the SDC
# covers cells and nets alike.
set env(HUSVEC_RESULTS) $results
set env(HUSVEC_SDC) $run/husvec_cal.sdc
set env(HUSVEC_RUN) $run
set figures {}
foreach {corner lib checks} [list \
    slow $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib 1 \
    fast $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib 0] {
  puts "flow: timing at $corner, 5 % derate"
  set env(HUSVEC_LIB) $lib
  set env(HUSVEC_CHECKS) $checks
  if {[catch {exec openroad -exit -no_init -no_splash $script 2>@1} output]} {
    puts $output
    fail "timing at $corner failed"
  }
  set channel [open $run/timing_$corner.log w]
  puts $channel $output
  close $channel
  foreach {- name value} [regexp -all -inline -line {^figure (\w+) (\S+)$} $output] {
    if {![string is double -strict $value] || abs($value) > 1e6} { fail "$name at $corner reads '$value'" }
    dict lappend figures $name $value
  }
}
foreach {name count} {setup 2 hold 2 cmp_setup 2 electrical 2 unrouted 1 antenna 1} {
  if {![dict exists $figures $name] || [llength [dict get $figures $name]] != $count} { fail "$name not read" }
}

# add up the violations
set route_drc [count_matches {^\s*violation type:} $reports/5_route_drc.rpt]
set final_drc [count_matches {^\s*violation type:} $run/final_drc.rpt]
set unrouted [dict get $figures unrouted]
set antenna [dict get $figures antenna]
set electrical [tcl::mathfunc::max {*}[dict get $figures electrical]]
puts "flow: router DRC $route_drc after routing and $final_drc on the final layout, KLayout DRC $klayout_drc"
puts "flow: antenna nets $antenna, unrouted nets $unrouted, slew, load and fanout limits $electrical"
set violations [expr {$route_drc + $final_drc + $klayout_drc + $unrouted + $antenna + $electrical}]

# report the figures
puts "setup_slack_ns = [format %.3f [tcl::mathfunc::min {*}[dict get $figures setup]]]"
puts "hold_slack_ns = [format %.3f [tcl::mathfunc::min {*}[dict get $figures hold]]]"
puts "cmp_setup_slack_ns = [format %.3f [tcl::mathfunc::min {*}[dict get $figures cmp_setup]]]"
puts "violations = $violations"
