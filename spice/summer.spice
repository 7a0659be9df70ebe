* Gilbert vector summer

.subckt summer ip in qp qn quad1 quad0 vctrl out_p out_n vdd vss ib

* reference currents
XM1 ib ib vss vss sg13_lv_nmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ takes the 100 uA reference at low overdrive
XM2 pbias ib vss vss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ 50 uA into the pmos diode
XM3 pbias pbias vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ wide for a low source-drain drop
XM4 vbin pbias vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ 50 uA into the input bias replica

* input bias replica
XM5 vbin vbin tr vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ one finger of the input devices, 50 uA
XR1 tr vss vss rppd w=1u l=16.65u $ 4.4 kohm, holds the tails near 0.2 V
XC1 vbin vss cap_cmim w=25.8u l=25.8u $ 1 pF filter on the shared input bias

* input coupling
XC2 ip ipg cap_cmim w=48u l=48u $ 3.5 pF, bottom plate on the gate side
XC3 in ing cap_cmim w=48u l=48u $ 3.5 pF, bottom plate on the gate side
XC4 qp qpg cap_cmim w=48u l=48u $ 3.5 pF, bottom plate on the gate side
XC5 qn qng cap_cmim w=48u l=48u $ 3.5 pF, bottom plate on the gate side
XR2 vbin ipg vss rhigh w=0.5u l=27u $ 80 kohm, 60 kohm at the low-resistance corner
XR3 vbin ing vss rhigh w=0.5u l=27u $ 80 kohm
XR4 vbin qpg vss rhigh w=0.5u l=27u $ 80 kohm
XR5 vbin qng vss rhigh w=0.5u l=27u $ 80 kohm

* input pairs at constant current
XM6 dip ipg ti vss sg13_lv_nmos w=80u l=0.13u ng=40 as=15.8p ad=15.2p ps=99.8u pd=95.2u $ 18 mS at 2 mA, widest that keeps the input load near 0.15 pF
XM7 din ing ti vss sg13_lv_nmos w=80u l=0.13u ng=40 as=15.8p ad=15.2p ps=99.8u pd=95.2u $ matched to XM6
XM8 dqp qpg tq vss sg13_lv_nmos w=80u l=0.13u ng=40 as=15.8p ad=15.2p ps=99.8u pd=95.2u $ same as the I pair
XM9 dqn qng tq vss sg13_lv_nmos w=80u l=0.13u ng=40 as=15.8p ad=15.2p ps=99.8u pd=95.2u $ same as the I pair
XM10 ti ib vss vss sg13_lv_nmos w=688u l=1u ng=172 as=131.9p ad=130.7p ps=762u pd=753.4u $ 4 mA tail, 43 times the ib diode to make up for its 0.2 V drain
XM11 tq ib vss vss sg13_lv_nmos w=688u l=1u ng=172 as=131.9p ad=130.7p ps=762u pd=753.4u $ 4 mA tail, 43 times the ib diode to make up for its 0.2 V drain

* Miller neutralization
* Each gate sees the opposite drain through a copy of its Cgd, so the input load does not follow the quad state.
XCN1 ipg din cap_cmim w=5.2u l=5.2u $ 41 fF, nulls the quad-state dependence of the input load
XCN2 ing dip cap_cmim w=5.2u l=5.2u $ 41 fF
XCN3 qpg dqn cap_cmim w=5.2u l=5.2u $ 41 fF
XCN4 qng dqp cap_cmim w=5.2u l=5.2u $ 41 fF

* I quad
* The A devices cross to the opposite output, so that out_p follows ip at positive weight.
XM12 out_n gia dip vss sg13_lv_nmos w=96u l=0.13u ng=48 as=18.84p ad=18.24p ps=118.8u pd=114.2u $ low overdrive at 2 mA, keeps the quad sources high
XM13 out_p gib dip vss sg13_lv_nmos w=96u l=0.13u ng=48 as=18.84p ad=18.24p ps=118.8u pd=114.2u $ same as XM12
XM14 out_p gia din vss sg13_lv_nmos w=96u l=0.13u ng=48 as=18.84p ad=18.24p ps=118.8u pd=114.2u $ same as XM12
XM15 out_n gib din vss sg13_lv_nmos w=96u l=0.13u ng=48 as=18.84p ad=18.24p ps=118.8u pd=114.2u $ same as XM12

* Q quad
XM16 out_n gqa dqp vss sg13_lv_nmos w=96u l=0.13u ng=48 as=18.84p ad=18.24p ps=118.8u pd=114.2u $ same as XM12
XM17 out_p gqb dqp vss sg13_lv_nmos w=96u l=0.13u ng=48 as=18.84p ad=18.24p ps=118.8u pd=114.2u $ same as XM12
XM18 out_p gqa dqn vss sg13_lv_nmos w=96u l=0.13u ng=48 as=18.84p ad=18.24p ps=118.8u pd=114.2u $ same as XM12
XM19 out_n gqb dqn vss sg13_lv_nmos w=96u l=0.13u ng=48 as=18.84p ad=18.24p ps=118.8u pd=114.2u $ same as XM12

* output loads
XR6 vdd out_p vss rppd w=20u l=4.15u $ 57 ohm, highest that keeps the 4 mA common mode above 0.83 V at the slow corner
XR7 vdd out_n vss rppd w=20u l=4.15u $ 57 ohm

* vctrl level shift and mid reference
XR8 vdd vcs vss rhigh w=0.5u l=23.6u $ 70 kohm, with XR9 maps 0 to vdd onto 0.3 vdd to vdd
XR9 vcs vctrl vss rhigh w=0.5u l=10u $ 30 kohm
XR10 vdd vmid vss rhigh w=0.5u l=23.6u $ 70 kohm, same as XR8
XR11 vmid vss vss rhigh w=0.5u l=43.9u $ 130 kohm, mid reference at 0.65 vdd

* degenerated steering pair
XM20 bq vcs sq vss sg13_lv_nmos w=40u l=0.5u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u $ wide for a sharp turn-off at both ends
XM21 bi vmid si vss sg13_lv_nmos w=40u l=0.5u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u $ same as XM20
XR12 sq ts vss rppd w=1u l=0.885u $ 300 ohm degeneration
XR13 si ts vss rppd w=1u l=0.885u $ 300 ohm degeneration
XM22 ts ib vss vss sg13_lv_nmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ 100 uA control current

* weight lines
XR14 vdd ref vss rppd w=2u l=1.27u $ 200 ohm, 20 mV below vdd
XC6 ref vss cap_cmim w=36.5u l=36.5u $ 2 pF keeps the reference line quiet
XR15 ref bi vss rppd w=1u l=13.7u $ 3.6 kohm, 0.36 V at the full control current
XR16 ref bq vss rppd w=1u l=13.7u $ 3.6 kohm, same as XR15

* quadrant bit buffers
XM23 q0b quad0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum inverter
XM24 q0b quad0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum inverter
XM25 q0 q0b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum inverter
XM26 q0 q0b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum inverter
XM27 q1b quad1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum inverter
XM28 q1b quad1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum inverter
XM29 q1 q1b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum inverter
XM30 q1 q1b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum inverter

* I sign swap
XM31 gia q0b ref vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ transmission gate, carries no DC current
XM32 gia q0 ref vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ transmission gate
XM33 gia q0 bi vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ transmission gate
XM34 gia q0b bi vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ transmission gate
XM35 gib q0b bi vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ transmission gate
XM36 gib q0 bi vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ transmission gate
XM37 gib q0 ref vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ transmission gate
XM38 gib q0b ref vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ transmission gate

* Q sign swap
XM39 gqa q1b ref vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ transmission gate
XM40 gqa q1 ref vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ transmission gate
XM41 gqa q1 bq vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ transmission gate
XM42 gqa q1b bq vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ transmission gate
XM43 gqb q1b bq vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ transmission gate
XM44 gqb q1 bq vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ transmission gate
XM45 gqb q1 ref vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ transmission gate
XM46 gqb q1b ref vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ transmission gate

* quad gate decoupling
XC7 gia vss cap_cmim w=12.9u l=12.9u $ 0.25 pF RF ground on the quad gates, settles in 20 ns after a quadrant change
XC8 gib vss cap_cmim w=12.9u l=12.9u $ 0.25 pF
XC9 gqa vss cap_cmim w=12.9u l=12.9u $ 0.25 pF
XC10 gqb vss cap_cmim w=12.9u l=12.9u $ 0.25 pF

* estimated wire loads
Cw1 ip vss 10f
Cw2 in vss 10f
Cw3 qp vss 10f
Cw4 qn vss 10f
Cw5 out_p vss 20f
Cw6 out_n vss 20f
Cw7 dip vss 5f
Cw8 din vss 5f
Cw9 dqp vss 5f
Cw10 dqn vss 5f
.ends
