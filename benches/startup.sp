integrator and bias start-up
.param tramp=100n

* supply ramp and reference
Vdd vdd 0 pwl(0 0 {tramp} {vdd})
Vref vref 0 {vdd}
Iref vref ibias 50u
Xbias vdd 0 ibias ib_balun ib_sum ib_deti ib_detq ib_cmp ib_int bias

* receiving diodes of the other blocks
Vbalun ib_balun 0 0.6
Vsum ib_sum 0 0.6
Vdeti ib_deti 0 0.6
Vdetq ib_detq 0 0.6
Vcmp ib_cmp 0 0.6

* integrator current probe
Vint ib_int ib_probe 0

* balun stand-in at 0.75 vdd, 150 ohm on bp and 75 ohm on bn as its loads
Rbp1 vdd bp 200
Rbp2 bp 0 600
Rbn1 vdd bn 100
Rbn2 bn 0 300

* code 16 from the ramping supply
V4 d4 vdd 0
V3 d3 0 0
V2 d2 0 0
V1 d1 0 0
V0 d0 0 0
Vhalf half 0 0

* integrator, whose parent cell is in the top level
.include $ROOT/spice/husvec.spice
Xint bp bn qp qn d4 d3 d2 d1 d0 half vdd 0 ib_probe integrator

* summer and detector loads
Cqp qp 0 100f
Cqn qn 0 100f

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(qp) v(qn) v(vdd) i(vint)
echo "ramping the supply from zero"
tran 0.2n 1.5u 0 0.2n uic

* find the last time the output common mode was off by more than 10 mV
let vcm = (v(qp)+v(qn))/2
let final = vcm[length(vcm)-1]
let off = abs(vcm - final) gt 0.01
let settle = vecmax(time*off)
let settle_ns = settle*1e9
let ib_int_ua = i(vint)[length(time)-1]*1e6
let vcm_final = final
echo "final output common mode $&vcm_final V"
print settle_ns
print ib_int_ua
.endc
.end
