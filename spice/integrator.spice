* gm-C integrator
.subckt integrator ip in qp qn d4 d3 d2 d1 d0 half vdd vss ib

* input coupling
XCip ip gate_ip cap_cmim w=25.82u l=25.82u $ 1 pF, 2 % loss into the gate capacitance
XCin in gate_in cap_cmim w=25.82u l=25.82u $ 1 pF, 2 % loss into the gate capacitance
XRbip ib gate_ip vss rhigh w=0.5u l=14.71u $ 40k, gate settles in tens of ns
XRbin ib gate_in vss rhigh w=0.5u l=14.71u $ 40k, gate settles in tens of ns

* offset feedback
* Each output returns to the gate of the device that drives it, which is negative feedback for
* differential DC only. The loop crosses over well below the output pole.
XRfip qn gate_ip vss rhigh w=0.5u l=102.94u $ 280k, feedback factor 1/8
XRfin qp gate_in vss rhigh w=0.5u l=102.94u $ 280k, feedback factor 1/8

* input pair segments
* The pair has no tail source. Each segment has its own source switch and takes its current from
* the gate level that the replica sets, so the density and overdrive stay the same at every code
* and Gm follows the number of active units.
XM1_fixed drain_ip gate_ip src_fixed vss sg13_lv_nmos w=25.42u l=0.13u ng=28 ad=3.814p as=4.086p pd=34.73u ps=37.21u $ 37.8 units at 30 uA/um, the constant-gm density
XM2_fixed drain_in gate_in src_fixed vss sg13_lv_nmos w=25.42u l=0.13u ng=28 ad=3.814p as=4.086p pd=34.73u ps=37.21u $ 37.8 units at 30 uA/um, the constant-gm density
XM1_d4 drain_ip gate_ip src_d4 vss sg13_lv_nmos w=10.82u l=0.13u ng=11 ad=1.771p as=1.771p pd=16.13u ps=16.13u $ 16 units at 30 uA/um, the constant-gm density
XM2_d4 drain_in gate_in src_d4 vss sg13_lv_nmos w=10.82u l=0.13u ng=11 ad=1.771p as=1.771p pd=16.13u ps=16.13u $ 16 units at 30 uA/um, the constant-gm density
XM1_d3 drain_ip gate_ip src_d3 vss sg13_lv_nmos w=5.4u l=0.13u ng=6 ad=0.81p as=1.08p pd=7.56u ps=10.08u $ 8 units at 30 uA/um, the constant-gm density
XM2_d3 drain_in gate_in src_d3 vss sg13_lv_nmos w=5.4u l=0.13u ng=6 ad=0.81p as=1.08p pd=7.56u ps=10.08u $ 8 units at 30 uA/um, the constant-gm density
XM1_d2 drain_ip gate_ip src_d2 vss sg13_lv_nmos w=2.7u l=0.13u ng=3 ad=0.54p as=0.54p pd=5.04u ps=5.04u $ 4 units at 30 uA/um, the constant-gm density
XM2_d2 drain_in gate_in src_d2 vss sg13_lv_nmos w=2.7u l=0.13u ng=3 ad=0.54p as=0.54p pd=5.04u ps=5.04u $ 4 units at 30 uA/um, the constant-gm density
XM1_d1 drain_ip gate_ip src_d1 vss sg13_lv_nmos w=1.344u l=0.13u ng=2 ad=0.2016p as=0.4032p pd=2.064u ps=4.128u $ 2 units at 30 uA/um, the constant-gm density
XM2_d1 drain_in gate_in src_d1 vss sg13_lv_nmos w=1.344u l=0.13u ng=2 ad=0.2016p as=0.4032p pd=2.064u ps=4.128u $ 2 units at 30 uA/um, the constant-gm density
XM1_d0 drain_ip gate_ip src_d0 vss sg13_lv_nmos w=0.672u l=0.13u ng=1 ad=0.2016p as=0.2016p pd=2.064u ps=2.064u $ 1 unit of 0.672 um at 30 uA/um, the constant-gm density
XM2_d0 drain_in gate_in src_d0 vss sg13_lv_nmos w=0.672u l=0.13u ng=1 ad=0.2016p as=0.2016p pd=2.064u ps=2.064u $ 1 unit of 0.672 um at 30 uA/um, the constant-gm density
XM1_half drain_ip gate_ip src_half vss sg13_lv_nmos w=0.336u l=0.13u ng=1 ad=0.1008p as=0.1008p pd=1.392u ps=1.392u $ half a unit at 30 uA/um, the constant-gm density
XM2_half drain_in gate_in src_half vss sg13_lv_nmos w=0.336u l=0.13u ng=1 ad=0.1008p as=0.1008p pd=1.392u ps=1.392u $ half a unit at 30 uA/um, the constant-gm density

* loss cancellation
* A small device at the pair density is driven from the opposite output, so it takes back part
* of the output conductance. It tracks the unit gm, and the conductance left over stays positive
* at code 0 in the cold fast corner, where the losses are smallest.
XMxp drain_ip gx_ip src_fixed vss sg13_lv_nmos w=0.82u l=0.13u ng=1 ad=0.246p as=0.246p pd=2.24u ps=2.24u $ 1.22 units, about 0.18 mS
XMxn drain_in gx_in src_fixed vss sg13_lv_nmos w=0.82u l=0.13u ng=1 ad=0.246p as=0.246p pd=2.24u ps=2.24u $ 1.22 units, about 0.18 mS
XCgxp qp gx_ip cap_cmim w=5.77u l=5.77u $ 50 fF, passes 245 MHz and up
XCgxn qn gx_in cap_cmim w=5.77u l=5.77u $ 50 fF, passes 245 MHz and up
XRgxp gate_rep gx_ip vss rhigh w=0.5u l=23.53u $ 64k, corner near 50 MHz, above the offset loop
XRgxn gate_rep gx_in vss rhigh w=0.5u l=23.53u $ 64k, corner near 50 MHz, above the offset loop

* regulated cascode
XM3 qn casc_ip drain_ip vss sg13_lv_nmos w=40u l=0.13u ng=16 ad=6p as=6.75p pd=44.8u ps=50.4u $ low Vgs, so the stack fits under the output at 1.08 V
XM4 qp casc_in drain_in vss sg13_lv_nmos w=40u l=0.13u ng=16 ad=6p as=6.75p pd=44.8u ps=50.4u $ low Vgs, so the stack fits under the output at 1.08 V
XCxip drain_in casc_ip cap_cmim w=14.14u l=14.14u $ 300 fF, several times the cascode Cgs
XCxin drain_ip casc_in cap_cmim w=14.14u l=14.14u $ 300 fF, several times the cascode Cgs
XRcip vdd casc_ip vss rhigh w=0.5u l=18.38u $ 50k, with XRcdp 0.08 vdd below vdd
XRcin vdd casc_in vss rhigh w=0.5u l=18.38u $ 50k, with XRcdn 0.08 vdd below vdd
XRcdp casc_ip vss vss rhigh w=0.5u l=220u $ 600k, shares the stack between input and cascode
XRcdn casc_in vss vss rhigh w=0.5u l=220u $ 600k, shares the stack between input and cascode

* integrating capacitors
* The series resistor adds a conductance that rises with frequency as the lag of the cascode
* pole does, so the two cancel across the band.
XCqp lead_qp vss cap_cmim w=10u l=10u $ 150 fF, the rest of the node is parasitic and load
XCqn lead_qn vss cap_cmim w=10u l=10u $ 150 fF, the rest of the node is parasitic and load
XRzp qp lead_qp vss rppd w=2u l=4.62u $ 600 ohm, lead for the cascode lag
XRzn qn lead_qn vss rppd w=2u l=4.62u $ 600 ohm, lead for the cascode lag

* code buffers
XMbn_d4 d4_bar d4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u $ minimum inverter
XMbp_d4 d4_bar d4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u $ minimum inverter
XMcn_d4 d4_buf d4_bar vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u $ drives the switch gates
XMcp_d4 d4_buf d4_bar vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u $ drives the switch gates
XMbn_d3 d3_bar d3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u $ minimum inverter
XMbp_d3 d3_bar d3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u $ minimum inverter
XMcn_d3 d3_buf d3_bar vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u $ drives the switch gates
XMcp_d3 d3_buf d3_bar vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u $ drives the switch gates
XMbn_d2 d2_bar d2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u $ minimum inverter
XMbp_d2 d2_bar d2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u $ minimum inverter
XMcn_d2 d2_buf d2_bar vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u $ drives the switch gates
XMcp_d2 d2_buf d2_bar vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u $ drives the switch gates
XMbn_d1 d1_bar d1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u $ minimum inverter
XMbp_d1 d1_bar d1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u $ minimum inverter
XMcn_d1 d1_buf d1_bar vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u $ drives the switch gates
XMcp_d1 d1_buf d1_bar vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u $ drives the switch gates
XMbn_d0 d0_bar d0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u $ minimum inverter
XMbp_d0 d0_bar d0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u $ minimum inverter
XMcn_d0 d0_buf d0_bar vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u $ drives the switch gates
XMcp_d0 d0_buf d0_bar vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u $ drives the switch gates
XMbn_half half_bar half vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u $ minimum inverter
XMbp_half half_bar half vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u $ minimum inverter
XMcn_half half_buf half_bar vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u $ drives the switch gates
XMcp_half half_buf half_bar vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u $ drives the switch gates

* segment switches
* The fixed segment passes an always-on switch so that it sees the same drop as the code switches.
XMs_fixed src_fixed vdd vss vss sg13_lv_nmos w=90.8u l=0.13u ng=41 ad=13.95p as=13.95p pd=107u ps=107u $ 20 mV drop, matched by the replica switch
XMs_d4 src_d4 d4_buf vss vss sg13_lv_nmos w=38.4u l=0.13u ng=16 ad=5.76p as=6.48p pd=44.16u ps=49.68u $ 20 mV drop, matched by the replica switch
XMs_d3 src_d3 d3_buf vss vss sg13_lv_nmos w=19.2u l=0.13u ng=8 ad=2.88p as=3.6p pd=22.08u ps=27.6u $ 20 mV drop, matched by the replica switch
XMs_d2 src_d2 d2_buf vss vss sg13_lv_nmos w=9.6u l=0.13u ng=4 ad=1.44p as=2.16p pd=11.04u ps=16.56u $ 20 mV drop, matched by the replica switch
XMs_d1 src_d1 d1_buf vss vss sg13_lv_nmos w=4.8u l=0.13u ng=2 ad=0.72p as=1.44p pd=5.52u ps=11.04u $ 20 mV drop, matched by the replica switch
XMs_d0 src_d0 d0_buf vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1 ad=0.72p as=0.72p pd=5.52u ps=5.52u $ 20 mV drop, matched by the replica switch
XMs_half src_half half_buf vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.36p as=0.36p pd=3.12u ps=3.12u $ 20 mV drop, matched by the replica switch

* pmos loads
* The switches sit on the source side, so the drain capacitance on the outputs does not change
* with the code. The fixed cells pass an always-on switch to see the same drop.
XMwf_qp qp_fixed vss vdd vdd sg13_lv_pmos w=57.42u l=0.13u ng=29 ad=8.91p as=8.91p pd=68.4u ps=68.4u $ same drop as the code switches
XMlf_qp qp bias_load qp_fixed vdd sg13_lv_pmos w=111.16u l=0.75u ng=28 ad=16.674p as=17.865p pd=119.56u ps=128.1u $ 23 units at 3.5 uA/um, saturated with 0.35 V at slow
XMlt_qp qp cmfb vdd vdd sg13_lv_pmos w=86.9u l=0.75u ng=22 ad=13.035p as=14.22p pd=93.5u ps=102u $ 18 units under common-mode control
XMw_qp_d4 qp_d4 d4_bar vdd vdd sg13_lv_pmos w=48u l=0.13u ng=20 ad=7.2p as=7.92p pd=55.2u ps=60.72u $ 20 mV drop
XMl_qp_d4 qp bias_load qp_d4 vdd sg13_lv_pmos w=92.64u l=0.75u ng=20 ad=13.9p as=15.29p pd=99.84u ps=109.8u $ same current as the segment
XMw_qp_d3 qp_d3 d3_bar vdd vdd sg13_lv_pmos w=24u l=0.13u ng=10 ad=3.6p as=4.32p pd=27.6u ps=33.12u $ 20 mV drop
XMl_qp_d3 qp bias_load qp_d3 vdd sg13_lv_pmos w=46.32u l=0.75u ng=10 ad=6.948p as=8.338p pd=49.92u ps=59.9u $ same current as the segment
XMw_qp_d2 qp_d2 d2_bar vdd vdd sg13_lv_pmos w=12u l=0.13u ng=5 ad=2.16p as=2.16p pd=16.56u ps=16.56u $ 20 mV drop
XMl_qp_d2 qp bias_load qp_d2 vdd sg13_lv_pmos w=23.16u l=0.75u ng=5 ad=4.169p as=4.169p pd=29.95u ps=29.95u $ same current as the segment
XMw_qp_d1 qp_d1 d1_bar vdd vdd sg13_lv_pmos w=6.012u l=0.13u ng=3 ad=1.202p as=1.202p pd=9.456u ps=9.456u $ 20 mV drop
XMl_qp_d1 qp bias_load qp_d1 vdd sg13_lv_pmos w=11.59u l=0.75u ng=3 ad=2.318p as=2.318p pd=16.9u ps=16.9u $ same current as the segment
XMw_qp_d0 qp_d0 d0_bar vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 ad=0.45p as=0.9p pd=3.72u ps=7.44u $ 20 mV drop
XMl_qp_d0 qp bias_load qp_d0 vdd sg13_lv_pmos w=5.784u l=0.75u ng=2 ad=0.8676p as=1.735p pd=6.504u ps=13.01u $ same current as the segment
XMw_qp_half qp_half half_bar vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.45p as=0.45p pd=3.72u ps=3.72u $ 20 mV drop
XMl_qp_half qp bias_load qp_half vdd sg13_lv_pmos w=2.892u l=0.75u ng=1 ad=0.8676p as=0.8676p pd=6.504u ps=6.504u $ same current as the segment
XMwf_qn qn_fixed vss vdd vdd sg13_lv_pmos w=57.42u l=0.13u ng=29 ad=8.91p as=8.91p pd=68.4u ps=68.4u $ same drop as the code switches
XMlf_qn qn bias_load qn_fixed vdd sg13_lv_pmos w=111.16u l=0.75u ng=28 ad=16.674p as=17.865p pd=119.56u ps=128.1u $ 23 units at 3.5 uA/um, saturated with 0.35 V at slow
XMlt_qn qn cmfb vdd vdd sg13_lv_pmos w=86.9u l=0.75u ng=22 ad=13.035p as=14.22p pd=93.5u ps=102u $ 18 units under common-mode control
XMw_qn_d4 qn_d4 d4_bar vdd vdd sg13_lv_pmos w=48u l=0.13u ng=20 ad=7.2p as=7.92p pd=55.2u ps=60.72u $ 20 mV drop
XMl_qn_d4 qn bias_load qn_d4 vdd sg13_lv_pmos w=92.64u l=0.75u ng=20 ad=13.9p as=15.29p pd=99.84u ps=109.8u $ same current as the segment
XMw_qn_d3 qn_d3 d3_bar vdd vdd sg13_lv_pmos w=24u l=0.13u ng=10 ad=3.6p as=4.32p pd=27.6u ps=33.12u $ 20 mV drop
XMl_qn_d3 qn bias_load qn_d3 vdd sg13_lv_pmos w=46.32u l=0.75u ng=10 ad=6.948p as=8.338p pd=49.92u ps=59.9u $ same current as the segment
XMw_qn_d2 qn_d2 d2_bar vdd vdd sg13_lv_pmos w=12u l=0.13u ng=5 ad=2.16p as=2.16p pd=16.56u ps=16.56u $ 20 mV drop
XMl_qn_d2 qn bias_load qn_d2 vdd sg13_lv_pmos w=23.16u l=0.75u ng=5 ad=4.169p as=4.169p pd=29.95u ps=29.95u $ same current as the segment
XMw_qn_d1 qn_d1 d1_bar vdd vdd sg13_lv_pmos w=6.012u l=0.13u ng=3 ad=1.202p as=1.202p pd=9.456u ps=9.456u $ 20 mV drop
XMl_qn_d1 qn bias_load qn_d1 vdd sg13_lv_pmos w=11.59u l=0.75u ng=3 ad=2.318p as=2.318p pd=16.9u ps=16.9u $ same current as the segment
XMw_qn_d0 qn_d0 d0_bar vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 ad=0.45p as=0.9p pd=3.72u ps=7.44u $ 20 mV drop
XMl_qn_d0 qn bias_load qn_d0 vdd sg13_lv_pmos w=5.784u l=0.75u ng=2 ad=0.8676p as=1.735p pd=6.504u ps=13.01u $ same current as the segment
XMw_qn_half qn_half half_bar vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.45p as=0.45p pd=3.72u ps=3.72u $ 20 mV drop
XMl_qn_half qn bias_load qn_half vdd sg13_lv_pmos w=2.892u l=0.75u ng=1 ad=0.8676p as=0.8676p pd=6.504u ps=6.504u $ same current as the segment

* load bias
XMpl bias_load bias_load vdd vdd sg13_lv_pmos w=13.84u l=0.75u ng=4 ad=2.076p as=3.114p pd=15.04u ps=22.56u $ 50 uA, load cell density
XMnl bias_load gate_rep source_nl vss sg13_lv_nmos w=1.66u l=0.13u ng=2 ad=0.249p as=0.498p pd=2.26u ps=4.52u $ 50 uA, a copy of the pair density
XMsl source_nl vdd vss vss sg13_lv_nmos w=2.96u l=0.13u ng=2 ad=0.444p as=0.888p pd=3.56u ps=7.12u $ same drop as the segment switches
XCpl vdd bias_load cap_cmim w=20u l=20u $ 600 fF, holds the load gates during code steps

* input gate bias
* The ib current runs in a replica of the pair at the constant-gm density, behind its own switch.
* Its gate sees the same divider between ib and the output common mode as the pair gates, so
* the pair copies its current whatever the output level. XMcr holds its drain at the pair drain
* level. The replica is large for matching, because its gate level sets the Gm of every segment.
XMcr ib casc_rep drain_rep vss sg13_lv_nmos w=20.8u l=0.13u ng=20 ad=3.12p as=3.432p pd=26.8u ps=29.48u $ cascode density at code 16
XMrg drain_rep gate_rep source_rep vss sg13_lv_nmos w=16.6u l=0.13u ng=20 ad=2.49p as=2.739p pd=22.6u ps=24.86u $ 500 uA at the pair density, 2.2 um2 for matching
XMsr source_rep vdd vss vss sg13_lv_nmos w=29.6u l=0.13u ng=20 ad=4.44p as=4.884p pd=35.6u ps=39.16u $ same drop as the segment switches
XRcrt vdd casc_rep vss rhigh w=0.5u l=18.38u $ copy of the cascode gate divider
XRcrb casc_rep vss vss rhigh w=0.5u l=220u $ copy of the cascode gate divider
XRbr ib gate_rep vss rhigh w=0.5u l=14.71u $ copy of the gate resistor
XRfrp qp gate_rep vss rhigh w=0.5u l=205.88u $ with XRfrn, a copy of the feedback resistor from the common mode
XRfrn qn gate_rep vss rhigh w=0.5u l=205.88u $ with XRfrp, a copy of the feedback resistor from the common mode

* common-mode sense
XRsp qp sense vss rhigh w=0.5u l=73.53u $ 200k, light output load
XRsn qn sense vss rhigh w=0.5u l=73.53u $ 200k, light output load
XRsu vdd sense vss rhigh w=0.5u l=73.53u $ 200k, lifts the sense node for amplifier headroom
XCsp qp sense cap_cmim w=4.47u l=4.47u $ 30 fF, keeps the divider flat
XCsn qn sense cap_cmim w=4.47u l=4.47u $ 30 fF, keeps the divider flat
XCsu vdd sense cap_cmim w=4.47u l=4.47u $ 30 fF, keeps the divider flat

* common-mode reference
XRref vdd cm_ref vss rppd w=1u l=16.5u $ 4.3k, output common mode 0.42 V below vdd at typical
XMnr cm_ref gate_rep source_nr vss sg13_lv_nmos w=1.16u l=0.13u ng=2 ad=0.174p as=0.348p pd=1.76u ps=3.52u $ 35 uA
XMsn source_nr vdd vss vss sg13_lv_nmos w=2.08u l=0.13u ng=2 ad=0.312p as=0.624p pd=2.68u ps=5.36u $ same drop as the segment switches

* common-mode amplifier
XMas amp_s sense amp_src vss sg13_lv_nmos w=15.04u l=0.13u ng=8 ad=2.256p as=2.82p pd=17.44u ps=21.8u $ 75 uA, low Vgs for the sense level at slow
XMar cmfb cm_ref amp_src vss sg13_lv_nmos w=15.04u l=0.13u ng=8 ad=2.256p as=2.82p pd=17.44u ps=21.8u $ 75 uA, low Vgs for the sense level at slow
XMat amp_src gate_rep source_at vss sg13_lv_nmos w=4.98u l=0.13u ng=6 ad=0.747p as=0.996p pd=6.78u ps=9.04u $ 150 uA
XMst source_at vdd vss vss sg13_lv_nmos w=8.9u l=0.13u ng=5 ad=1.602p as=1.602p pd=12.48u ps=12.48u $ same drop as the segment switches
XMad_s amp_s amp_s vdd vdd sg13_lv_pmos w=21.42u l=0.75u ng=6 ad=3.213p as=4.284p pd=23.22u ps=30.96u $ load cell density
XMad_r cmfb cmfb vdd vdd sg13_lv_pmos w=21.42u l=0.75u ng=6 ad=3.213p as=4.284p pd=23.22u ps=30.96u $ load cell density

* estimated wire loads
Cw_qp qp vss 20f
Cw_qn qn vss 20f
Cw_gate_ip gate_ip vss 5f
Cw_gate_in gate_in vss 5f
Cw_drain_ip drain_ip vss 5f
Cw_drain_in drain_in vss 5f
Cw_casc_ip casc_ip vss 3f
Cw_casc_in casc_in vss 3f
Cw_src_fixed src_fixed vss 5f
Cw_drain_rep drain_rep vss 3f
Cw_casc_rep casc_rep vss 3f
Cw_gx_ip gx_ip vss 2f
Cw_gx_in gx_in vss 2f
Cw_gate_rep gate_rep vss 3f
Cw_cmfb cmfb vss 10f
Cw_sense sense vss 3f
Cw_ib ib vss 10f
Cw_bias_load bias_load vss 10f
.ends

