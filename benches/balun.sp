balun output balance at 2.45 GHz

* supply, reference and the bias block as a schematic
.include ../spice/bias.spice
Vdd vdd 0 {vdd}
Vref vref 0 {vdd}
Iref vref ibias 50u
Xbias vdd 0 ibias ib_balun ib_sum ib_deti ib_detq ib_cmp ib_int bias

* receiving diodes of the other blocks
Vsum ib_sum 0 0.6
Vdeti ib_deti 0 0.6
Vdetq ib_detq 0 0.6
Vcmp ib_cmp 0 0.6
Vint ib_int 0 0.6

* 50 ohm source
Vrf rf_src 0 dc 0 ac 1
Rs rf_src rf_in 50

Xdut rf_in bp bn vdd 0 ib_balun balun

* integrator inputs, 2 pF into about 250 fF of gate and drawn wiring: 220 fF a side at 2.45 GHz,
* as the whole circuit's extracted integrator presents at tt, slow and fast (216 to 232 fF)
XCip bp gate_ip cap_cmim w=36.5u l=36.5u
XCin bn gate_in cap_cmim w=36.5u l=36.5u
XCgp gate_ip 0 cap_cmim w=12.86u l=12.86u
XCgn gate_in 0 cap_cmim w=12.86u l=12.86u
XRgp gate_ip 0 0 rhigh w=0.5u l=7u
XRgn gate_in 0 0 rhigh w=0.5u l=7u

* summer inputs
XCsp bp 0 cap_cmim w=9.83u l=9.83u
XCsn bn 0 cap_cmim w=9.83u l=9.83u

* I detector, 60 fF into about 28 fF of gate and wiring: 19 fF a side, as in the whole circuit
XCdp bp det_p cap_cmim w=6.3u l=6.3u
XCdn bn det_n cap_cmim w=6.3u l=6.3u
XCep det_p 0 cap_cmim w=4.3u l=4.3u
XCen det_n 0 cap_cmim w=4.3u l=4.3u
XRdp det_p 0 0 rhigh w=0.5u l=7u
XRdn det_n 0 0 rhigh w=0.5u l=7u

.control
set num_threads=1
op
echo "progress: operating point done"
let bp_dc = v(bp)
let bn_dc = v(bn)
print bp_dc bn_dc
ac lin 1 2.45e9 2.45e9

* phase of bp against bn, and its distance from 180 degrees
let ratio = v(bp) / v(bn)
let phase_deg = real(ph(ratio)) * 180 / pi
let phase_error_deg = 180 - abs(phase_deg)
let amplitude_balance_db = real(db(ratio))
let gain_db = real(db((v(bp) - v(bn)) / 0.5))
echo "phase_error_deg = $&phase_error_deg"
echo "amplitude_balance_db = $&amplitude_balance_db"
echo "differential_gain_db = $&gain_db"
.endc
.end
