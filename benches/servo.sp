balun replica servo stability
.param cbreak=1e-18

* supply and reference
Vdd vdd 0 {vdd}
Iref vdd ibias 50u
Xbias vdd 0 ibias ib_balun ib_sum ib_deti ib_detq ib_cmp ib_int bias

* receiving diodes of the other blocks
Vsum ib_sum 0 0.6
Vdeti ib_deti 0 0.6
Vdetq ib_detq 0 0.6
Vcmp ib_cmp 0 0.6
Vint ib_int 0 0.6

* quiet 50 ohm source
Rs rf_in 0 50

Xbal rf_in bp bn vdd 0 ib_balun balun

* integrator, summer and detector inputs
Cbp bp 0 250f
Cbn bn 0 250f

* Inject at the dominant-pole node. A huge capacitor grounds the sensed replica drain for
* AC only, which breaks the loop and keeps the closed-loop operating point.
Iinj 0 xbal.gr dc 0 ac 1
Cbreak xbal.dcs 0 {cbreak}

.control
set num_threads=1
op
let gate_cs = v(xbal.gr)
let drain_cg = v(xbal.dcg)
let drain_cs = v(xbal.dcs)
echo "servo operating point: gate $&gate_cs V, replica drains $&drain_cg V and $&drain_cs V"

* closed loop
ac dec 40 1e3 1e10
let zcl = v(xbal.gr)
set closed = $curplot

* broken loop
alterparam cbreak = 1
reset
ac dec 40 1e3 1e10
let zol = v(xbal.gr)
let loop = zol/{$closed}.zcl - 1
let loop_mag = abs(loop)
let loop_ph = 180/pi*cph(loop)
let frequency_hz = real(frequency)
echo "loop_frequency servo $&frequency_hz"
echo "loop_magnitude servo $&loop_mag"
echo "loop_phase servo $&loop_ph"
.endc
.end
