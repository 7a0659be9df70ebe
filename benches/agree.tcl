# agree bench: model against transistors at the 45 degree state

source [file join [file dirname [info script]] .. tools model.tcl]

bench::main {
    set vdd $::env(SIGNOFF_VDD)
    set parameters [model::characterise agree]
    model::save agree $parameters
    lassign [model::calibrate agree $parameters] code time
    bench::figure cal_code $code

    # model at the returned code
    set model_gain {}
    foreach row [model::small_signal agree $parameters $code] {
        lassign $row freq i_re i_im q_re q_im o_re o_im
        if {abs($freq - $bench::freq) < 1.0} { set model_gain [lindex [bench::insertion $o_re $o_im] 0] }
    }
    if {$model_gain eq {}} { error "no model AC point at $bench::freq Hz" }

    # transistors at the same code, quad 00 and vctrl at vdd/2
    set circuit [bench::fixture $code 1 0 [expr {$vdd / 2.0}] 0]
    set deck [join [list [ngspice::head "agree transistors at the 45 degree state"] $circuit \
        ".control" "set num_threads=1" [bench::ac_record state $code] ".endc" ".end"] \n]
    lassign [lindex [ngspice::records [ngspice::run agree_transistors $deck] state 9] 0] label i_re i_im q_re q_im o_re o_im
    set transistor_gain [lindex [bench::insertion $o_re $o_im] 0]
    bench::figure model_gain_db $model_gain
    bench::figure transistor_gain_db $transistor_gain
    bench::figure gain_error_db [expr {abs($model_gain - $transistor_gain)}]
}
