* peak detector
.subckt peakdet inp inn vb out vdd vss ib en

* input coupling
XCP inp gp cap_cmim w=6.3u l=6.3u  $ 60 fF, passes 0.85 of the tone to the gate
XCN inn gn cap_cmim w=6.3u l=6.3u  $ 60 fF, passes 0.85 of the tone to the gate

* gate bias from vb
XRP gp vb vss rhigh w=0.5u l=6.8u  $ 20 kohm, 1.3 ns gate time constant clears common-mode steps
XRN gn vb vss rhigh w=0.5u l=6.8u  $ 20 kohm, 1.3 ns gate time constant clears common-mode steps

* Short the gates together while en is low, so that a tone present then is not stored as
* offset. The gates sit near 0.35 V, where an nmos switch is fully on.
XI1 enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ minimum logic
XI2 enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u  $ minimum logic
XMS gp enb gn vss sg13_lv_nmos w=8u l=0.13u ng=2 as=1.2p ad=1.6p ps=9.2u pd=8.8u  $ about 150 ohm, leaves 1 % of the lift while en is low

* full-wave followers
* Each pmos sits in its own n-well tied to the hold node, so body effect costs no lift and
* the pmos matching coefficient sets the offset.
XM1 vss gp hold hold sg13_lv_pmos w=8u l=0.13u ng=4 as=2p ad=1.6p ps=14u pd=9.6u  $ 2.5 uA in weak inversion, so the shift tracks kT/q and not the current
XM2 vss gn hold hold sg13_lv_pmos w=8u l=0.13u ng=4 as=2p ad=1.6p ps=14u pd=9.6u  $ 2.5 uA in weak inversion, so the shift tracks kT/q and not the current

* source current
XM3 ib ib vss vss sg13_lv_nmos w=8u l=2u ng=2 as=2.4p ad=1.6p ps=17.2u pd=8.8u  $ 20 uA diode, 16 um2 for mirror accuracy
XM4 pdiode ib vss vss sg13_lv_nmos w=4u l=4u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u  $ 5 uA, a quarter of the diode, 16 um2
XM5 pdiode pdiode vdd vdd sg13_lv_pmos w=8u l=2u ng=2 as=2.4p ad=1.6p ps=17.2u pd=8.8u  $ 5 uA diode, 16 um2 for mirror accuracy
XM6 hold pdiode vdd vdd sg13_lv_pmos w=8u l=2u ng=2 as=2.4p ad=1.6p ps=17.2u pd=8.8u  $ 5 uA into the followers, copy of the diode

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
CWE enb vss 2f
.ends
