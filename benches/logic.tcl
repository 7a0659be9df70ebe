# logic bench: the calibration search in Icarus and in Verilator

source [file join [file dirname [info script]] logic simulators.tcl]

logic::main {
    set folder [logic::folder]
    set bench [logic::source_file benches/logic/husvec_cal_tb.sv]
    set rtl [logic::source_file rtl/husvec_cal.sv]

    # Icarus
    logic::require iverilog vvp
    puts "icarus: compiling"
    logic::run icarus [file join $folder icarus_compile.log] \
        iverilog -g2012 -o [file join $folder husvec_cal_tb.vvp] -s husvec_cal_tb $bench $rtl
    puts "icarus: simulating"
    set text [logic::run icarus [file join $folder icarus.log] vvp -n [file join $folder husvec_cal_tb.vvp]]
    logic::show icarus $text failures
    set icarus [logic::count icarus $text failures]

    # Verilator
    # The bench runs for a fraction of a second, so its C++ is built unoptimised and the model
    # in one file, which halves the build. Flops start from random values of a fixed seed.
    logic::require verilator make c++
    set options {--binary --timing --x-initial unique -j 1 --threads 1}
    lappend options -MAKEFLAGS "VM_PARALLEL_BUILDS=0 OPT_FAST=-O0 OPT_SLOW=-O0 OPT_GLOBAL=-O0"

    # The bench waits #0 in places. Verilator 5.046 gave #0 its standard meaning behind a flag
    # that older releases reject.
    set version [lindex [exec verilator --version] 1]
    puts "verilator: version $version"
    if {[package vcompare $version 5.046] >= 0} { lappend options --sched-zero-delay }

    set model [file join $folder verilator]
    file delete -force $model
    puts "verilator: building"
    logic::run verilator [file join $folder verilator_build.log] \
        verilator {*}$options --Mdir $model --top-module husvec_cal_tb -o husvec_cal_tb $bench $rtl
    puts "verilator: simulating"
    set text [logic::run verilator [file join $folder verilator.log] \
        [file join $model husvec_cal_tb] +verilator+seed+1 +verilator+rand+reset+2]
    logic::show verilator $text failures
    set verilator [logic::count verilator $text failures]

    puts "failed checks: $icarus in Icarus, $verilator in Verilator"
    puts "failures = [expr {$icarus + $verilator}]"
}
