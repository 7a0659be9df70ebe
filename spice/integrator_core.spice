* gm-C integrator core
.subckt integrator_core gate_ip gate_in qp qn d4_buf d3_buf d2_buf d1_buf d0_buf half_buf d4_bar d3_bar d2_bar d1_bar d0_bar half_bar bias_load cmfb gate_rep vdd vss

* input pair segments
* The pair has no tail source. Each segment has its own source switch and takes its current from
* the gate level that the replica sets, so the density and overdrive stay the same at every code
* and Gm follows the number of active units.
XM1_fixed drain_ip gate_ip src_fixed vss sg13_lv_nmos w=50.84u l=0.13u ng=56 ad=7.628p as=8.172p pd=69.46u ps=74.42u $ 37.8 units at 30 uA/um, the constant-gm density
XM2_fixed drain_in gate_in src_fixed vss sg13_lv_nmos w=50.84u l=0.13u ng=56 ad=7.628p as=8.172p pd=69.46u ps=74.42u $ 37.8 units at 30 uA/um, the constant-gm density
XM1_d4 drain_ip gate_ip src_d4 vss sg13_lv_nmos w=21.64u l=0.13u ng=22 ad=3.542p as=3.542p pd=32.26u ps=32.26u $ 16 units at 30 uA/um, the constant-gm density
XM2_d4 drain_in gate_in src_d4 vss sg13_lv_nmos w=21.64u l=0.13u ng=22 ad=3.542p as=3.542p pd=32.26u ps=32.26u $ 16 units at 30 uA/um, the constant-gm density
XM1_d3 drain_ip gate_ip src_d3 vss sg13_lv_nmos w=10.8u l=0.13u ng=12 ad=1.62p as=2.16p pd=15.12u ps=20.16u $ 8 units at 30 uA/um, the constant-gm density
XM2_d3 drain_in gate_in src_d3 vss sg13_lv_nmos w=10.8u l=0.13u ng=12 ad=1.62p as=2.16p pd=15.12u ps=20.16u $ 8 units at 30 uA/um, the constant-gm density
XM1_d2 drain_ip gate_ip src_d2 vss sg13_lv_nmos w=5.4u l=0.13u ng=6 ad=1.08p as=1.08p pd=10.08u ps=10.08u $ 4 units at 30 uA/um, the constant-gm density
XM2_d2 drain_in gate_in src_d2 vss sg13_lv_nmos w=5.4u l=0.13u ng=6 ad=1.08p as=1.08p pd=10.08u ps=10.08u $ 4 units at 30 uA/um, the constant-gm density
XM1_d1 drain_ip gate_ip src_d1 vss sg13_lv_nmos w=2.688u l=0.13u ng=4 ad=0.4032p as=0.8064p pd=4.128u ps=8.256u $ 2 units at 30 uA/um, the constant-gm density
XM2_d1 drain_in gate_in src_d1 vss sg13_lv_nmos w=2.688u l=0.13u ng=4 ad=0.4032p as=0.8064p pd=4.128u ps=8.256u $ 2 units at 30 uA/um, the constant-gm density
XM1_d0 drain_ip gate_ip src_d0 vss sg13_lv_nmos w=1.344u l=0.13u ng=2 ad=0.4032p as=0.4032p pd=4.128u ps=4.128u $ 1 unit of 1.344 um at 30 uA/um, the constant-gm density
XM2_d0 drain_in gate_in src_d0 vss sg13_lv_nmos w=1.344u l=0.13u ng=2 ad=0.4032p as=0.4032p pd=4.128u ps=4.128u $ 1 unit of 1.344 um at 30 uA/um, the constant-gm density
XM1_half drain_ip gate_ip src_half vss sg13_lv_nmos w=0.672u l=0.13u ng=2 ad=0.2016p as=0.2016p pd=2.784u ps=2.784u $ half a unit at 30 uA/um, the constant-gm density
XM2_half drain_in gate_in src_half vss sg13_lv_nmos w=0.672u l=0.13u ng=2 ad=0.2016p as=0.2016p pd=2.784u ps=2.784u $ half a unit at 30 uA/um, the constant-gm density

* loss cancellation
* A small device at the pair density is driven from the opposite output, so it takes back part
* of the output conductance. It tracks the unit gm, and the conductance left over stays positive
* at code 0 in the cold fast corner, where the losses are smallest.
XMxp drain_ip gx_ip src_fixed vss sg13_lv_nmos w=1.7u l=0.13u ng=2 ad=0.51p as=0.51p pd=4.6u ps=4.6u $ 1.26 units, about 0.37 mS
XMxn drain_in gx_in src_fixed vss sg13_lv_nmos w=1.7u l=0.13u ng=2 ad=0.51p as=0.51p pd=4.6u ps=4.6u $ 1.26 units, about 0.37 mS
XCgxp qp gx_ip cap_cmim w=8.16u l=8.16u $ 100 fF, passes 245 MHz and up
XCgxn qn gx_in cap_cmim w=8.16u l=8.16u $ 100 fF, passes 245 MHz and up
XRgxp gate_rep gx_ip vss rhigh w=0.5u l=11.76u $ 32k, corner near 50 MHz, above the offset loop
XRgxn gate_rep gx_in vss rhigh w=0.5u l=11.76u $ 32k, corner near 50 MHz, above the offset loop

* regulated cascode
XM3 qn casc_ip drain_ip vss sg13_lv_nmos w=80u l=0.13u ng=32 ad=12p as=13.5p pd=89.6u ps=100.8u $ low Vgs, so the stack fits under the output at 1.08 V
XM4 qp casc_in drain_in vss sg13_lv_nmos w=80u l=0.13u ng=32 ad=12p as=13.5p pd=89.6u ps=100.8u $ low Vgs, so the stack fits under the output at 1.08 V
XCxip drain_in casc_ip cap_cmim w=11.5u l=11.5u m=4 $ 800 fF, several times the cascode Cgs and the 90 fF of drawn wiring on the gate, four units of the 23 um square
XCxin drain_ip casc_in cap_cmim w=11.5u l=11.5u m=4 $ 800 fF, several times the cascode Cgs and the 90 fF of drawn wiring on the gate, four units of the 23 um square
XRcip vdd casc_ip vss rhigh w=0.5u l=18.38u $ 50k, with XRcdp 0.08 vdd below vdd
XRcin vdd casc_in vss rhigh w=0.5u l=18.38u $ 50k, with XRcdn 0.08 vdd below vdd
XRcdp casc_ip vss vss rhigh w=0.5u l=220u $ 600k, shares the stack between input and cascode; keeps the gate's pole under the common-mode loop's crossover
XRcdn casc_in vss vss rhigh w=0.5u l=220u $ 600k, shares the stack between input and cascode; keeps the gate's pole under the common-mode loop's crossover

* integrating capacitors
* The series resistor adds a conductance that rises with frequency as the lag of the cascode
* pole does, so the two cancel across the band. The drawn wiring on the cascode sources (about
* 150 fF) adds lag, so the capacitor of the phase-lead network is most of the explicit capacitance and the resistor sits
* near 1/(omega C), where its conductance is largest.
XCqp lead_qp vss cap_cmim w=13.5u l=13.5u m=2 $ 560 fF, the rest of the node is wiring, devices and load, two units of the 19 um square
XCqn lead_qn vss cap_cmim w=13.5u l=13.5u m=2 $ 560 fF, the rest of the node is wiring, devices and load, two units of the 19 um square
XRzp qp lead_qp vss rppd w=4u l=2.5u $ 200 ohm with its heads, lead for the cascode lag
XRzn qn lead_qn vss rppd w=4u l=2.5u $ 200 ohm with its heads, lead for the cascode lag

* segment switches
* The fixed segment passes an always-on switch so that it sees the same drop as the code switches.
XMs_fixed src_fixed vdd vss vss sg13_lv_nmos w=181.6u l=0.13u ng=82 ad=27.9p as=27.9p pd=214u ps=214u $ 20 mV drop, matched by the replica switch
XMs_d4 src_d4 d4_buf vss vss sg13_lv_nmos w=76.8u l=0.13u ng=32 ad=11.52p as=12.96p pd=88.32u ps=99.36u $ 20 mV drop, matched by the replica switch
XMs_d3 src_d3 d3_buf vss vss sg13_lv_nmos w=38.4u l=0.13u ng=16 ad=5.76p as=7.2p pd=44.16u ps=55.2u $ 20 mV drop, matched by the replica switch
XMs_d2 src_d2 d2_buf vss vss sg13_lv_nmos w=19.2u l=0.13u ng=8 ad=2.88p as=4.32p pd=22.08u ps=33.12u $ 20 mV drop, matched by the replica switch
XMs_d1 src_d1 d1_buf vss vss sg13_lv_nmos w=9.6u l=0.13u ng=4 ad=1.44p as=2.88p pd=11.04u ps=22.08u $ 20 mV drop, matched by the replica switch
XMs_d0 src_d0 d0_buf vss vss sg13_lv_nmos w=4.8u l=0.13u ng=2 ad=1.44p as=1.44p pd=11.04u ps=11.04u $ 20 mV drop, matched by the replica switch
XMs_half src_half half_buf vss vss sg13_lv_nmos w=2.4u l=0.13u ng=2 ad=0.72p as=0.72p pd=6.24u ps=6.24u $ 20 mV drop, matched by the replica switch

* pmos loads
* The switches sit on the source side, so the drain capacitance on the outputs does not change
* with the code. The fixed cells pass an always-on switch to see the same drop.
XMwf_qp qp_fixed vss vdd vdd sg13_lv_pmos w=114.84u l=0.13u ng=58 ad=17.82p as=17.82p pd=136.8u ps=136.8u $ same drop as the code switches
XMlf_qp qp bias_load qp_fixed vdd sg13_lv_pmos w=222.32u l=0.75u ng=56 ad=33.348p as=35.73p pd=239.12u ps=256.2u $ 23 units at 3.5 uA/um, saturated with 0.35 V at slow
XMlt_qp qp cmfb vdd vdd sg13_lv_pmos w=173.8u l=0.75u ng=44 ad=26.07p as=28.44p pd=187u ps=204u $ 18 units under common-mode control
XMw_qp_d4 qp_d4 d4_bar vdd vdd sg13_lv_pmos w=96u l=0.13u ng=40 ad=14.4p as=15.84p pd=110.4u ps=121.44u $ 20 mV drop
XMl_qp_d4 qp bias_load qp_d4 vdd sg13_lv_pmos w=185.28u l=0.75u ng=40 ad=27.8p as=30.58p pd=199.68u ps=219.6u $ same current as the segment
XMw_qp_d3 qp_d3 d3_bar vdd vdd sg13_lv_pmos w=48u l=0.13u ng=20 ad=7.2p as=8.64p pd=55.2u ps=66.24u $ 20 mV drop
XMl_qp_d3 qp bias_load qp_d3 vdd sg13_lv_pmos w=92.64u l=0.75u ng=20 ad=13.896p as=16.676p pd=99.84u ps=119.8u $ same current as the segment
XMw_qp_d2 qp_d2 d2_bar vdd vdd sg13_lv_pmos w=24u l=0.13u ng=10 ad=4.32p as=4.32p pd=33.12u ps=33.12u $ 20 mV drop
XMl_qp_d2 qp bias_load qp_d2 vdd sg13_lv_pmos w=46.32u l=0.75u ng=10 ad=8.338p as=8.338p pd=59.9u ps=59.9u $ same current as the segment
XMw_qp_d1 qp_d1 d1_bar vdd vdd sg13_lv_pmos w=12.024u l=0.13u ng=6 ad=2.404p as=2.404p pd=18.912u ps=18.912u $ 20 mV drop
XMl_qp_d1 qp bias_load qp_d1 vdd sg13_lv_pmos w=23.18u l=0.75u ng=6 ad=4.636p as=4.636p pd=33.8u ps=33.8u $ same current as the segment
XMw_qp_d0 qp_d0 d0_bar vdd vdd sg13_lv_pmos w=6u l=0.13u ng=4 ad=0.9p as=1.8p pd=7.44u ps=14.88u $ 20 mV drop
XMl_qp_d0 qp bias_load qp_d0 vdd sg13_lv_pmos w=11.568u l=0.75u ng=4 ad=1.7352p as=3.47p pd=13.008u ps=26.02u $ same current as the segment
XMw_qp_half qp_half half_bar vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 ad=0.9p as=0.9p pd=7.44u ps=7.44u $ 20 mV drop
XMl_qp_half qp bias_load qp_half vdd sg13_lv_pmos w=5.784u l=0.75u ng=2 ad=1.7352p as=1.7352p pd=13.008u ps=13.008u $ same current as the segment
XMwf_qn qn_fixed vss vdd vdd sg13_lv_pmos w=114.84u l=0.13u ng=58 ad=17.82p as=17.82p pd=136.8u ps=136.8u $ same drop as the code switches
XMlf_qn qn bias_load qn_fixed vdd sg13_lv_pmos w=222.32u l=0.75u ng=56 ad=33.348p as=35.73p pd=239.12u ps=256.2u $ 23 units at 3.5 uA/um, saturated with 0.35 V at slow
XMlt_qn qn cmfb vdd vdd sg13_lv_pmos w=173.8u l=0.75u ng=44 ad=26.07p as=28.44p pd=187u ps=204u $ 18 units under common-mode control
XMw_qn_d4 qn_d4 d4_bar vdd vdd sg13_lv_pmos w=96u l=0.13u ng=40 ad=14.4p as=15.84p pd=110.4u ps=121.44u $ 20 mV drop
XMl_qn_d4 qn bias_load qn_d4 vdd sg13_lv_pmos w=185.28u l=0.75u ng=40 ad=27.8p as=30.58p pd=199.68u ps=219.6u $ same current as the segment
XMw_qn_d3 qn_d3 d3_bar vdd vdd sg13_lv_pmos w=48u l=0.13u ng=20 ad=7.2p as=8.64p pd=55.2u ps=66.24u $ 20 mV drop
XMl_qn_d3 qn bias_load qn_d3 vdd sg13_lv_pmos w=92.64u l=0.75u ng=20 ad=13.896p as=16.676p pd=99.84u ps=119.8u $ same current as the segment
XMw_qn_d2 qn_d2 d2_bar vdd vdd sg13_lv_pmos w=24u l=0.13u ng=10 ad=4.32p as=4.32p pd=33.12u ps=33.12u $ 20 mV drop
XMl_qn_d2 qn bias_load qn_d2 vdd sg13_lv_pmos w=46.32u l=0.75u ng=10 ad=8.338p as=8.338p pd=59.9u ps=59.9u $ same current as the segment
XMw_qn_d1 qn_d1 d1_bar vdd vdd sg13_lv_pmos w=12.024u l=0.13u ng=6 ad=2.404p as=2.404p pd=18.912u ps=18.912u $ 20 mV drop
XMl_qn_d1 qn bias_load qn_d1 vdd sg13_lv_pmos w=23.18u l=0.75u ng=6 ad=4.636p as=4.636p pd=33.8u ps=33.8u $ same current as the segment
XMw_qn_d0 qn_d0 d0_bar vdd vdd sg13_lv_pmos w=6u l=0.13u ng=4 ad=0.9p as=1.8p pd=7.44u ps=14.88u $ 20 mV drop
XMl_qn_d0 qn bias_load qn_d0 vdd sg13_lv_pmos w=11.568u l=0.75u ng=4 ad=1.7352p as=3.47p pd=13.008u ps=26.02u $ same current as the segment
XMw_qn_half qn_half half_bar vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 ad=0.9p as=0.9p pd=7.44u ps=7.44u $ 20 mV drop
XMl_qn_half qn bias_load qn_half vdd sg13_lv_pmos w=5.784u l=0.75u ng=2 ad=1.7352p as=1.7352p pd=13.008u ps=13.008u $ same current as the segment

.ends integrator_core
