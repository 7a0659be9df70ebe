# model bench: calibration imbalance on the Verilog-A model

source [file join [file dirname [info script]] .. tools model.tcl]

bench::main {
    puts "init dir [expr {[info exists ::env(SPICE_USERINIT_DIR)] ? $::env(SPICE_USERINIT_DIR) : {none}}]"
    set parameters [model::characterise model]
    model::save model $parameters
    dict for {key value} $parameters { bench::figure $key $value }
    bench::figure offset_uv [expr {1e6 * [dict get $parameters offset]}]
    bench::figure noise_uv [expr {1e6 * [dict get $parameters noise_rms]}]

    # calibrate the model, then read I and Q over the band at the returned code
    lassign [model::calibrate model $parameters] code time
    bench::figure cal_code $code
    bench::figure time_ns [expr {1e9 * $time}]
    set imbalances {}
    set centre {}
    foreach row [model::small_signal model $parameters $code] {
        lassign $row freq i_re i_im q_re q_im
        set imbalance [measure::imbalance_db $i_re $i_im $q_re $q_im]
        lappend imbalances $imbalance
        if {abs($freq - $bench::freq) < 1.0} { set centre $imbalance }
    }
    if {$centre eq {}} { error "no model AC point at $bench::freq Hz" }
    bench::figure imbalance_db $centre
    bench::figure imbalance_band_db [measure::worst_max $imbalances]
}
