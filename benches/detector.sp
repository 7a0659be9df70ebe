detector and comparator testbench

* supply, reference and bias block
Vdd vdd 0 {vdd}
Vref vref 0 {vdd}
Iref vref ibias 50u
Xbias vdd 0 ibias ib_balun ib_sum ibi ibq ibc ib_int bias

* receiving diodes of the other blocks
Vbalun ib_balun 0 0.6
Vsum ib_sum 0 0.6
Vint ib_int 0 0.6

* Drive both sides from a voltage source through 120 ohm. The Q tone lags by 90 degrees,
* and its level is set in dB against I by dbfix plus the search node trial.
Vampi ampi 0 pwl(0 0 200n 0 201n 60m)
Vdbq dbfix 0 pwl(0 0 200n 0 201n -0.2 370n -0.2 371n 0.2 470n 0.2 471n -0.05 570n -0.05 571n 0.05
+ 670n 0.05 671n 0)
Bampq ampq 0 v=v(ampi)*pow(10, (v(dbfix)+v(trial))/20)
Vcmi cmi 0 {vdd-0.3}
Vcmq cmq 0 {vdd-0.4}
Bip sip cmi v=v(ampi)*sin(2*pi*2.45e9*time)
Bin sin cmi v=-v(ampi)*sin(2*pi*2.45e9*time)
Bqp sqp cmq v=-v(ampq)*cos(2*pi*2.45e9*time)
Bqn sqn cmq v=v(ampq)*cos(2*pi*2.45e9*time)
Rip sip bp 120
Rin sin bn 120
Rqp sqp qp 120
Rqn sqn qn 120

* clock and enable with 100 ps edges
* The comparator decides on the falling edges at 365 ns and every 100 ns after.
Vclk clks 0 pulse(0 {vdd} 15n 100p 100p 49.9n 100n)
Rclk clks clk 50
Ven ens 0 pwl(0 0 200n 0 200.1n {vdd})
Ren ens en 50

* detectors and comparator
Xdeti bp bn vdet outi vdd 0 ibi peakdet
Xdetq qp qn vdet outq vdd 0 ibq peakdet
Xcmp outi outq clk en out clk_cal vdet vdd 0 ibc comparator
Cout out 0 10f
Ccal clk_cal 0 10f

* Step the Q level by half the last step after each read, as the binary search does.
* Every window follows a falling edge, while out holds the last decision.
Vwin win 0 pulse(0 1 770n 0.2n 0.2n 2n 100n)
Bstep 0 trial i=v(win)*(v(out) > v(vdd)/2 ? 1 : -1)*0.4*pow(0.5, floor((time-760n)/100n))*1p/2.2n
Ctrial trial 0 1p
Rtrial trial 0 1T

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(out) v(outi) v(outq) v(trial) v(vdd) v(vdet) i(vdd)
op
echo "progress: operating point done"
let vdet_v = v(vdet)
let outi_v = v(outi)
let outq_v = v(outq)
print vdet_v outi_v outq_v
tran 20p 1275n 0 20p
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

* threshold from the search
meas tran threshold_db find v(trial) at=1274n
print threshold_db

* supply current while en is high
meas tran supply_a avg i(vdd) from=300n to=1200n
let supply_ua = -supply_a*1e6
print supply_ua
.endc
.end
