# reset test: outputs of the calibration logic after en falls, in Icarus

source [file join [file dirname [info script]] logic simulators.tcl]

logic::main {
    set folder [logic::folder]
    set test [logic::source_file benches/logic/husvec_cal_reset.sv]
    set rtl [logic::source_file rtl/husvec_cal.sv]

    logic::require iverilog vvp
    puts "icarus: compiling"
    logic::run icarus [file join $folder reset_compile.log] \
        iverilog -g2012 -o [file join $folder husvec_cal_reset.vvp] -s husvec_cal_reset $test $rtl
    puts "icarus: simulating"
    set text [logic::run icarus [file join $folder reset.log] vvp -n [file join $folder husvec_cal_reset.vvp]]
    logic::show icarus $text unknown_outputs
    puts "unknown_outputs = [logic::count icarus $text unknown_outputs]"
}
