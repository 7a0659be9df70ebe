* peak detector
.subckt peakdet inp inn vb out vdd vss ib

* input coupling
XCP inp gp cap_cmim w=6.3u l=6.3u  $ 60 fF, passes 0.9 of the tone to the gate
XCN inn gn cap_cmim w=6.3u l=6.3u  $ 60 fF, passes 0.9 of the tone to the gate

* gate bias from vb
* The gates pass the slope of the input common mode as tau dV/dt, which after a code step
* reads as a Q amplitude error for as long as the integrator's output common mode settles.
XRP gp vb vss rhigh w=0.5u l=1.84u  $ 5 kohm, 0.3 ns gate time constant, 2 % of the tone lost
XRN gn vb vss rhigh w=0.5u l=1.84u  $ 5 kohm, 0.3 ns gate time constant, 2 % of the tone lost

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
