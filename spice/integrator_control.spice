* gm-C integrator control
.subckt integrator_control ip in gate_ip gate_in qp qn d4 d3 d2 d1 d0 half d4_buf d3_buf d2_buf d1_buf d0_buf half_buf d4_bar d3_bar d2_bar d1_bar d0_bar half_bar bias_load cmfb gate_rep vdd vss ib

* input coupling
XCip ip gate_ip cap_cmim w=36.5u l=36.5u $ 2 pF, 2 % loss into the gate capacitance
XCin in gate_in cap_cmim w=36.5u l=36.5u $ 2 pF, 2 % loss into the gate capacitance
XRbip ib gate_ip vss rhigh w=0.5u l=7.355u $ 20k, 40 ns with the coupling capacitor, so the kick of a code step has settled before the decision
XRbin ib gate_in vss rhigh w=0.5u l=7.355u $ 20k, 40 ns with the coupling capacitor, so the kick of a code step has settled before the decision

* offset feedback
* Each output returns to the gate of the device that drives it, which is negative feedback for
* differential DC only. The gate pole near 4 MHz sets the loop's crossover.
XRfip qn gate_ip vss rhigh w=0.5u l=102.94u $ 280k, feedback factor 1/15
XRfin qp gate_in vss rhigh w=0.5u l=102.94u $ 280k, feedback factor 1/15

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

* load bias
* A load cell that switches on lifts its source by half a volt, and its gate capacitance kicks
* bias_load up, which drops every load current. A stiff diode and a large capacitor keep the
* common-mode dip of a code step under 50 mV.
XMpl bias_load bias_load vdd vdd sg13_lv_pmos w=55.36u l=0.75u ng=16 ad=8.304p as=12.456p pd=60.16u ps=90.24u $ 200 uA, load cell density
XMnl bias_load gate_rep source_nl vss sg13_lv_nmos w=6.64u l=0.13u ng=8 ad=0.996p as=1.992p pd=9.04u ps=18.08u $ 200 uA, a copy of the pair density
XMsl source_nl vdd vss vss sg13_lv_nmos w=11.84u l=0.13u ng=8 ad=1.776p as=3.552p pd=14.24u ps=28.48u $ same drop as the segment switches
XCpl vdd bias_load cap_cmim w=28.9u l=28.9u m=4 $ 5 pF, holds the load gates during code steps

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
XRbr ib gate_rep vss rhigh w=0.5u l=7.355u $ copy of the gate resistor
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
XMas amp_s sense amp_src vss sg13_lv_nmos w=30.08u l=0.13u ng=16 ad=4.512p as=5.64p pd=34.88u ps=43.6u $ 150 uA, low Vgs for the sense level at slow
XMar cmfb cm_ref amp_src vss sg13_lv_nmos w=30.08u l=0.13u ng=16 ad=4.512p as=5.64p pd=34.88u ps=43.6u $ 150 uA, low Vgs for the sense level at slow
XMat amp_src gate_rep source_at vss sg13_lv_nmos w=9.96u l=0.13u ng=12 ad=1.494p as=1.992p pd=13.56u ps=18.08u $ 300 uA
XMst source_at vdd vss vss sg13_lv_nmos w=17.8u l=0.13u ng=10 ad=3.204p as=3.204p pd=24.96u ps=24.96u $ same drop as the segment switches
XMad_s amp_s amp_s vdd vdd sg13_lv_pmos w=42.84u l=0.75u ng=12 ad=6.426p as=8.568p pd=46.44u ps=61.92u $ load cell density
XMad_r cmfb cmfb vdd vdd sg13_lv_pmos w=42.84u l=0.75u ng=12 ad=6.426p as=8.568p pd=46.44u ps=61.92u $ load cell density

* estimated wire loads
Cw_drain_rep drain_rep vss 3f
Cw_casc_rep casc_rep vss 3f
Cw_gate_rep gate_rep vss 3f
Cw_cmfb cmfb vss 10f
Cw_sense sense vss 3f
Cw_ib ib vss 10f
Cw_bias_load bias_load vss 10f
.ends integrator_control
