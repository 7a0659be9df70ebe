* bias currents
.subckt bias vdd vss ibias ib_balun ib_sum ib_deti ib_detq ib_cmp ib_int

* reference input
XMn0 ibias ibias vss vss sg13_lv_nmos w=10u l=1u ng=2 ad=1.5p as=3p pd=10.6u ps=21.2u $ 1 um length for output resistance
XMn1 bias_p ibias vss vss sg13_lv_nmos w=10u l=1u ng=2 ad=1.5p as=3p pd=10.6u ps=21.2u $ copies 50 uA into the pmos diode
XMp0 bias_p bias_p vdd vdd sg13_lv_pmos w=10u l=1u ng=2 ad=1.5p as=3p pd=10.6u ps=21.2u $ 50 uA, matched to the mirror outputs

* reference mirrors
XMpb ib_balun bias_p vdd vdd sg13_lv_pmos w=20u l=1u ng=4 ad=3p as=4.5p pd=21.2u ps=31.8u $ 100 uA, twice the diode
XMps ib_sum bias_p vdd vdd sg13_lv_pmos w=20u l=1u ng=4 ad=3p as=4.5p pd=21.2u ps=31.8u $ 100 uA, twice the diode
XMpi ib_deti bias_p vdd vdd sg13_lv_pmos w=4u l=1u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u $ 20 uA, two fifths of the diode
XMpq ib_detq bias_p vdd vdd sg13_lv_pmos w=4u l=1u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u $ 20 uA, two fifths of the diode
XMpc ib_cmp bias_p vdd vdd sg13_lv_pmos w=4u l=1u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u $ 20 uA, two fifths of the diode

* constant-gm core
* Both core devices run at the current density and channel length of the integrator input pair,
* so the gm that the loop sets against XRg carries over to the pair.
XMga gate_n gate_n vss vss sg13_lv_nmos w=16.6u l=0.13u ng=20 ad=2.49p as=2.739p pd=22.6u ps=24.86u $ 500 uA at the input pair density, 2.2 um2 for matching
XMgb drain_b gate_n source_b vss sg13_lv_nmos w=132.8u l=0.13u ng=160 ad=19.92p as=20.17p pd=180.8u ps=183.1u $ 8 times XMga, sets gm against XRg
XRg source_b vss vss rppd w=10u l=8.8u $ 229 ohm, 500 uA at typical
XMpa casc_g gate_p vdd vdd sg13_lv_pmos w=200u l=1u ng=40 ad=30p as=31.5p pd=212u ps=222.6u $ low Vsg for the XMgb drain at slow
XMpd gate_p gate_p vdd vdd sg13_lv_pmos w=200u l=1u ng=40 ad=30p as=31.5p pd=212u ps=222.6u $ low Vsg for the XMgb drain at slow
XMpo ib_int gate_p vdd vdd sg13_lv_pmos w=200u l=1u ng=40 ad=30p as=31.5p pd=212u ps=222.6u $ copies the core current

* core cascode
* XMgb has the pair's short channel, so its current followed its drain and the supply by 20 %
* from 1.08 to 1.32 V. The cascode holds its drain a fixed step above gate_n.
XRgc casc_g gate_n vss rppd w=10u l=10u $ 260 ohm, sets the cascode gate above gate_n
XMgc gate_p casc_g drain_b vss sg13_lv_nmos w=530u l=0.13u ng=160 ad=79.5p as=80.49p pd=578u ps=585.2u $ near weak inversion, keeps 0.1 V on itself at 1.08 V

* start-up
* The pull-up draws a few uA for as long as vdd is present. When the core is off, gate_n is low,
* the sense device is off and the kick device pulls gate_p down until the core conducts.
XMsu kick vss vdd vdd sg13_lv_pmos w=0.5u l=4u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u $ weak pull-up, a few uA
XMss kick gate_n vss vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u $ outruns the pull-up only near the working gate_n level
XMsk gate_p kick vss vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u $ kick current, off in normal operation

* estimated wire loads
Cw_ibias ibias vss 10f
Cw_bias_p bias_p vss 10f
Cw_gate_p gate_p vss 5f
Cw_gate_n gate_n vss 5f
Cw_casc_g casc_g vss 5f
Cw_drain_b drain_b vss 5f
Cw_ib_balun ib_balun vss 20f
Cw_ib_sum ib_sum vss 20f
Cw_ib_deti ib_deti vss 20f
Cw_ib_detq ib_detq vss 20f
Cw_ib_cmp ib_cmp vss 20f
Cw_ib_int ib_int vss 20f
.ends
