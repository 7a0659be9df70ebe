whole analog circuit start-up
.param tramp=100n

* supply ramp, and the reference that follows it
Vdd vdd 0 pwl(0 0 {tramp} {vdd})
Iref vdd ibias pwl(0 0 {tramp} 50u)
Cref ibias 0 200f

* input terminated, no tone
Rs rf_in 0 50

* en and clk low, quad 00, vctrl 0
Ven en 0 0
Vclk clk 0 0
Vquad1 quad1_src 0 0
Rquad1 quad1_src quad1 100
Vquad0 quad0_src 0 0
Rquad0 quad0_src quad0 100
Vctrl vctrl_src 0 0
Rctrl vctrl_src vctrl 1k

* code 16 from the ramping supply
Rd4 vdd d4 100
Vd3 d3 0 0
Vd2 d2 0 0
Vd1 d1 0 0
Vd0 d0 0 0
Vhalf half 0 0

* analog circuit, whose parent cells are in the top level
.include $ROOT/spice/husvec.spice
Xdut rf_in out_p out_n vdd 0 ibias clk en quad1 quad0 vctrl cmp clk_cal d4 d3 d2 d1 d0 half husvec_core

* next stages
Cout_p out_p 0 100f
Cout_n out_n 0 100f
Ccmp cmp 0 10f
Cclk_cal clk_cal 0 10f

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(xdut.qp) v(xdut.qn) v(xdut.bp) v(xdut.bn) v(vdd)
echo "ramping the supply from zero"
tran 0.5n 2u 0 1n uic

* find the last time the output common mode was off by more than 10 mV
let vcm = (v(xdut.qp)+v(xdut.qn))/2
let final = vcm[length(vcm)-1]
let off = abs(vcm - final) gt 0.01
let settle = vecmax(time*off)
let settle_ns = settle*1e9
let vcm_final = final
echo "final output common mode $&vcm_final V"

* the same from the time the supply is within 1 % of its final value
let supply = v(vdd)
let valid_level = 0.99*supply[length(supply)-1]
meas tran supply_valid when v(vdd)=$&valid_level rise=1
let after_supply_ns = (settle - supply_valid)*1e9

* The time counts only from a working end state: the output common mode still within 2 mV over
* the last 500 ns, and the balun's servo holding bn within 30 mV of bp.
meas tran vcm_late find vcm at=1.5u
let tail_drift_mv = abs(vcm_late - final)*1e3
let balance = v(xdut.bn) - v(xdut.bp)
let balun_offset_mv = balance[length(balance)-1]*1e3
print tail_drift_mv
print balun_offset_mv
if tail_drift_mv < 2 & abs(balun_offset_mv) < 30
  print settle_ns
  print after_supply_ns
else
  echo "start-up check failed: no settled operating point"
end
.endc
.end
