integrator core quadrature at 2.45 GHz

* supply, reference and the bias block as a schematic
.include ../spice/bias.spice
.include ../spice/integrator_control.spice
Vdd vdd 0 {vdd}
Vref vref 0 {vdd}
Iref vref ibias 50u
Xbias vdd 0 ibias ib_balun ib_sum ib_deti ib_detq ib_cmp ib_int bias

* receiving diodes of the other blocks
Vbalun ib_balun 0 0.6
Vsum ib_sum 0 0.6
Vdeti ib_deti 0 0.6
Vdetq ib_detq 0 0.6
Vcmp ib_cmp 0 0.6

* differential drive through the balun's output resistance
Vip src_p 0 dc 0 ac 0.5
Vin src_n 0 dc 0 ac 0.5 180
Rip src_p ip 120
Rin src_n in 120

* code bits, all low until the control section sets them
.param bit4 = 0 bit3 = 0 bit2 = 0 bit1 = 0 bit0 = 0
Vd4 d4_src 0 {bit4 * vdd}
Vd3 d3_src 0 {bit3 * vdd}
Vd2 d2_src 0 {bit2 * vdd}
Vd1 d1_src 0 {bit1 * vdd}
Vd0 d0_src 0 {bit0 * vdd}
Vhalf half_src 0 0
Rd4 d4_src d4 100
Rd3 d3_src d3 100
Rd2 d2_src d2 100
Rd1 d1_src d1 100
Rd0 d0_src d0 100
Rhalf half_src half 100

Xcontrol ip in gate_ip gate_in qp qn d4 d3 d2 d1 d0 half d4_buf d3_buf d2_buf d1_buf d0_buf half_buf
+ d4_bar d3_bar d2_bar d1_bar d0_bar half_bar bias_load cmfb gate_rep vdd 0 ib_int integrator_control
Xdut gate_ip gate_in qp qn d4_buf d3_buf d2_buf d1_buf d0_buf half_buf d4_bar d3_bar d2_bar d1_bar
+ d0_bar half_bar bias_load cmfb gate_rep vdd 0 integrator_core

* summer and detector inputs on each output, 145 fF and 10 fF
XCsp qp 0 cap_cmim w=9.78u l=9.78u
XCsn qn 0 cap_cmim w=9.78u l=9.78u
XCdp qp 0 cap_cmim w=2.53u l=2.53u
XCdn qn 0 cap_cmim w=2.53u l=2.53u

.control
set num_threads=1
op
echo "progress: operating point done"
let qp_dc = v(qp)
let qn_dc = v(qn)
print qp_dc qn_dc

* code 16: Q against the differential input at 2.45 GHz
alterparam bit4 = 1
reset
ac lin 1 2.45e9 2.45e9
let ratio = (v(qp) - v(qn)) / (v(ip) - v(in))
let phase_deg = real(ph(ratio)) * 180 / pi
let phase_error_deg = abs(abs(phase_deg) - 90)
let gain_16 = abs(ratio)
echo "phase_deg = $&phase_deg"
echo "phase_error_deg = $&phase_error_deg"
echo "gain_16 = $&gain_16"
echo "progress: code 16 done"

* code 31: Gm·Ro from the real part of the gain at a tenth of the band
alterparam bit3 = 1
alterparam bit2 = 1
alterparam bit1 = 1
alterparam bit0 = 1
reset
ac lin 1 245e6 245e6
let inverse = (v(ip) - v(in)) / (v(qp) - v(qn))
let gm_ro_31 = 1 / abs(real(inverse))
echo "gm_ro_31 = $&gm_ro_31"
.endc
.end
