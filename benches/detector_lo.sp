detector and comparator testbench with the LO running while the offset is stored

.include $ROOT/benches/detector_circuit.sp

* Run the tone from time zero with Q 1.5 dB above I, about the rest code's distance from balance
* at fast, through the 300 ns en-low time. Q returns to the level of I as en rises.
.param search=365n
Vampi ampi 0 pwl(0 0 1n 60m)
Vdbq dbfix 0 pwl(0 1.5 300n 1.5 300.1n 0)
Ven ens 0 pwl(0 0 300n 0 300.1n {vdd})

* Trapezoidal integration with a 40 ps largest step: at tt it gives the same threshold to 1e-6 dB
* and the same decisions as gear at 10 and 20 ps, in 36 % fewer Newton iterations than gear at
* 20 ps; gear at 40 ps lost a decision and moved the threshold by 0.15 dB.
.options method=trap reltol=1e-4
.control
set num_threads=1
save v(out) v(trial)
tran 40p 875n 0 40p
echo "progress: transient done"

* threshold from the search
meas tran threshold_db find v(trial) at=874n
print threshold_db
.endc
.end
