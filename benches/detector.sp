detector and comparator testbench

.include $ROOT/benches/detector_circuit.sp

* tone and enable from 200 ns, Q at -0.2, +0.2, -0.05 and +0.05 dB against I
* The threshold search has a deck of its own, detector_search.sp, so this deck sets its start
* past the end of the transient.
.param search=765n
Vampi ampi 0 pwl(0 0 200n 0 201n 60m)
Vdbq dbfix 0 pwl(0 0 200n 0 201n -0.2 370n -0.2 371n 0.2 470n 0.2 471n -0.05 570n -0.05 571n 0.05
+ 670n 0.05 671n 0)
Ven ens 0 pwl(0 0 200n 0 200.1n {vdd})

* Trapezoidal integration with a 40 ps largest step: at tt it gives the same threshold to 1e-6 dB
* and the same decisions as gear at 10 and 20 ps, in 36 % fewer Newton iterations than gear at
* 20 ps; gear at 40 ps lost a decision and moved the threshold by 0.15 dB.
.options method=trap reltol=1e-4
.control
set num_threads=1
save v(out) v(outi) v(outq) v(trial) v(vdd) v(vdet) i(vdd) v(clk) v(clk_cal)
op
echo "progress: operating point done"
let vdet_v = v(vdet)
let outi_v = v(outi)
let outq_v = v(outq)
print vdet_v outi_v outq_v
tran 40p 700n 0 40p
echo "progress: transient done"

* Read the slope on the difference of the detectors, because the shared vdet settles for about 100 ns
* after en rises and moves both outputs together.
let detdiff = v(outq)-v(outi)
meas tran difflow avg detdiff from=300n to=320n
meas tran diffhigh avg detdiff from=400n to=420n
let detector_gain_mv_per_db = (diffhigh-difflow)*1000/0.4
print detector_gain_mv_per_db

* read each check after its falling edge (out = 1 expected at -0.2 and -0.05 dB)
meas tran supply_v avg v(vdd) from=0 to=100n
meas tran decision1 find v(out) at=380n
meas tran decision2 find v(out) at=480n
meas tran decision3 find v(out) at=580n
meas tran decision4 find v(out) at=680n
let midlevel = supply_v/2
let decision_errors = (decision1 lt midlevel) + (decision2 gt midlevel) + (decision3 lt midlevel) + (decision4 gt midlevel)
print decision_errors

* decision timing against the falling clk edge of the last three checks
* Each of them flips out, so out crosses mid-supply once after the edge, and the logic clock
* clk_cal falls once after it. The first check finds out already high.
let delays = vector(3)
let cal_delays = vector(3)
let windows = vector(3)
let edge = 0
while edge < 3
  let from = 460e-9 + edge*100e-9
  meas tran t_clk when v(clk)=$&midlevel fall=1 from=$&from
  meas tran t_out when v(out)=$&midlevel cross=1 from=$&t_clk
  meas tran t_cal when v(clk_cal)=$&midlevel fall=1 from=$&t_clk
  let delays[edge] = t_out - t_clk
  let cal_delays[edge] = t_cal - t_clk
  let windows[edge] = t_cal - t_out
  let edge = edge + 1
end
let decision_ns = vecmax(delays)*1e9
let clk_cal_min_ns = vecmin(cal_delays)*1e9
let clk_cal_max_ns = vecmax(cal_delays)*1e9
let window_ns = vecmin(windows)*1e9
print decision_ns clk_cal_min_ns clk_cal_max_ns window_ns

* supply current while en is high
meas tran supply_a avg i(vdd) from=300n to=690n
let supply_ua = -supply_a*1e6
print supply_ua
.endc
.end
