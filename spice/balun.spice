* CG-CS active balun

.subckt balun rf_in bp bn vdd vss ib

* input coupling
XCIN x rf_in cap_cmim w=120u l=90u $ 16 pF in twelve 30 um units, bottom plate on the pad side; its series reactance, 4 ohm, takes the least from the match that the wide CS gate loads

* common-gate path
XM1 bp g1 x vss sg13_lv_nmos w=80u l=0.13u ng=40 as=15.8p ad=15.2p ps=99.8u pd=95.2u $ gm+gmb near 20 mS at 2 mA for the 50 ohm match, wide for a high gm/I so that its load can grow
XR1 vdd bp vss rppd w=10u l=5.5u $ 150 ohm, output 0.3 V below vdd at 2 mA; more gain ahead of the integrator and summer
XM3 x ibf vss vss sg13_lv_nmos w=80u l=0.5u ng=40 as=15.8p ad=15.2p ps=99.8u pd=95.2u $ 2 mA sink, 20 times the ib diode
XRF ib ibf vss rhigh w=0.5u l=6.8u $ 20 kohm, with XCF filters the mirror noise that the sink would put on the input node
XCF ibf vss cap_cmim w=18.3u l=18.3u $ 500 fF, 10 ns gate filter

* common-source path
XCCS x g2 cap_cmim w=51.6u l=51.6u $ 4.0 pF, small loss against the wide CS gate and its Miller load; bottom plate on the gate side, off the input node
XM2 bn g2 vss vss sg13_lv_nmos w=190u l=0.13u ng=80 as=36.81p ad=36.1p ps=225.75u pd=220.4u $ twice the CG current and gm into half its load: equal gains, half the CS and load noise
XR2 vdd bn vss rppd w=20u l=5.5u $ 75 ohm, half the CG load at twice its current, same output level
XR3 gr g2 vss rppd w=0.5u l=4u $ 2 kohm, settles g2 with XCCS in 10 ns at start-up; 2.5 % of the input node's conductance

* phase trim
* bp needs no delay of its own: the CS device's Cgd lead on bn is taken off the trim on bn.
XCB bn vss cap_cmim w=12.1u l=12.1u $ 220 fF, gives the halved CS load the pole of the CG load with the later blocks on both, less the CS Cgd lead and the phase lead of XR3, trimmed on the extracted balun

* gate bias of the CG device
XR4 vdd g1 vss rhigh w=0.5u l=1.7u $ 5 kohm supply filter, 10 ns with XCG so that the CG gate follows the supply ramp
XCG g1 vss cap_cmim w=36.5u l=36.5u $ 2 pF RF ground for the CG gate

* bias diode
XM4 ib ib vss vss sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ takes the 100 uA reference

* replica of the CG path at 1/40
XM5 dcg g1 xr vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ one finger of XM1
XM6 xr ib vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ one finger of XM3, 50 uA
XR5 vdd dcg vss rppd w=1u l=22.8u $ 6 kohm, 40 times the load

* replica of the CS path at 1/80
XM7 dcs gr vss vss sg13_lv_nmos w=2.375u l=0.13u ng=1 as=0.8075p ad=0.8075p ps=5.43u pd=5.43u $ one finger of XM2
XR6 vdd dcs vss rppd w=1u l=22.8u $ 6 kohm, 80 times the load, so the CS path carries twice the CG current

* replica servo amplifier
* The amplifier holds the CS replica drain at the CG replica drain, so both paths carry one current.
* Mirrored outputs let the CS gate reach 0.5 V at the fast corner, below the input pair's tail.
* At start-up dcs sits at vdd until the CS gate rises, which lifts the pair's sources. Wide loads
* keep their drains above the sources even then, so the whole tail current reaches the output.
XM8 tail ib vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 50 uA tail, slews gr and g2 near 8 V/us at start-up
XM9 pa dcg tail vss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ 8 um2 for low offset
XM10 pb dcs tail vss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ 8 um2 for low offset
XM11 pa pa vdd vdd sg13_lv_pmos w=16u l=1u ng=2 as=4.16p ad=2.08p ps=25.04u pd=12.52u $ diode load, wide for a low Vsg
XM12 pb pb vdd vdd sg13_lv_pmos w=16u l=1u ng=2 as=4.16p ad=2.08p ps=25.04u pd=12.52u $ diode load, wide for a low Vsg
XM13 gr pb vdd vdd sg13_lv_pmos w=16u l=1u ng=2 as=4.16p ad=2.08p ps=25.04u pd=12.52u $ unity mirror to the output
XM14 nc pa vdd vdd sg13_lv_pmos w=16u l=1u ng=2 as=4.16p ad=2.08p ps=25.04u pd=12.52u $ unity mirror to the nmos diode
XM15 nc nc vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ long channel, diode near the CS gate voltage
XM16 gr nc vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ long channel for output resistance
XCC gr vss cap_cmim w=36.5u l=36.5u $ 2 pF dominant pole of the servo loop

.ends
