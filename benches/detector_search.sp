detector threshold testbench

.include $ROOT/benches/detector_circuit.sp

* Tone and enable from 200 ns with Q at the level of I, then the binary search from the falling
* edge at 365 ns: six decisions down to 0.0125 dB, read at 874 ns.
.param search=365n
Vampi ampi 0 pwl(0 0 200n 0 201n 60m)
Vdbq dbfix 0 0
Ven ens 0 pwl(0 0 200n 0 200.1n {vdd})

* trapezoidal integration with a 40 ps largest step, as in detector.sp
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
