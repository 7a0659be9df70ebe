* peak detector
.subckt peakdet inp inn vb out vdd vss ib en

* input coupling
XCP inp gp cap_cmim w=7.07u l=7.07u  $ 75 fF, passes 0.72 of the tone to the gate past the mute's off capacitance
XCN inn gn cap_cmim w=7.07u l=7.07u  $ 75 fF, passes 0.72 of the tone to the gate past the mute's off capacitance

* gate bias from vb
* The gates pass the slope of the input common mode as tau dV/dt, which after a code step
* reads as a Q amplitude error for as long as the integrator's output common mode settles.
XRP gp vb vss rhigh w=2u l=3.68u  $ 2.5 kohm, 0.2 ns with the coupling capacitor, 3 % of the tone lost; wide, because its mismatch moves the gain
XRN gn vb vss rhigh w=2u l=3.68u  $ 2.5 kohm, 0.2 ns with the coupling capacitor, 3 % of the tone lost; wide, because its mismatch moves the gain

* input mute
* Short the two gates while en is low, so that a tone present then is not stored with the
* offset. The n-well sits at vb, the gates' own level, because body effect to vdd would
* raise the on-resistance by half again at slow.
XMS gp en gn vb sg13_lv_pmos w=32u l=0.13u ng=4 as=8p ad=6.4p ps=50u pd=33.6u  $ 170 ohm at tt and 300 ohm at slow, 0.2 and 0.4 of the coupling reactance, 19 fF when off

* full-wave followers
XM1 vdd gp hold vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2p ad=1.6p ps=14u pd=9.6u  $ 5 uA near weak inversion, so the shift tracks kT/q and not the current
XM2 vdd gn hold vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2p ad=1.6p ps=14u pd=9.6u  $ 5 uA near weak inversion, so the shift tracks kT/q and not the current

* tail mirror
XM3 ib ib vss vss sg13_lv_nmos w=8u l=1u ng=2 as=2.4p ad=1.6p ps=17.2u pd=8.8u  $ 20 uA diode, long for mirror accuracy
XM4 hold ib vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u  $ 10 uA tail, half the diode

* hold capacitor
XCH hold vss cap_cmim w=5.8u l=5.8u  $ 50 fF, small so the follower sets a fast pole

* output filter
XRF hold out vss rppd w=1u l=15u  $ 4 kohm, 6 ns with the follower output resistance
XCF out vss cap_cmim w=18.3u l=18.3u  $ 500 fF, 6 ns filter and low kT/C

* estimated wire loads
CWP inp vss 10f
CWN inn vss 10f
CWGP gp vss 2f
CWGN gn vss 2f
CWH hold vss 3f
CWO out vss 5f
.ends
