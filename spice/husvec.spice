* husvec top level

* gm-C integrator
* The core holds what sets Gm over omega C and the phase, and is drawn. The control cell holds the
* input coupling, the offset feedback, the code buffers, the bias replica and the common-mode loop.
.subckt integrator ip in qp qn d4 d3 d2 d1 d0 half vdd vss ib
xcore gate_ip gate_in qp qn d4_buf d3_buf d2_buf d1_buf d0_buf half_buf d4_bar d3_bar d2_bar d1_bar
+ d0_bar half_bar bias_load cmfb gate_rep vdd vss integrator_core
xcontrol ip in gate_ip gate_in qp qn d4 d3 d2 d1 d0 half d4_buf d3_buf d2_buf d1_buf d0_buf half_buf
+ d4_bar d3_bar d2_bar d1_bar d0_bar half_bar bias_load cmfb gate_rep vdd vss ib integrator_control
.ends integrator

* detectors on the basis vectors and the comparator, which share the bias vdet
.subckt sense bp bn qp qn clk en cmp clk_cal deti detq vdd vss ib_deti ib_detq ib_cmp
xdeti bp bn vdet deti vdd vss ib_deti en peakdet
xdetq qp qn vdet detq vdd vss ib_detq en peakdet
xcmp deti detq clk en cmp clk_cal vdet vdd vss ib_cmp comparator
.ends sense

* analog blocks
.subckt husvec_core rf_in out_p out_n vdd vss ibias clk en quad1 quad0 vctrl cmp clk_cal d4 d3 d2 d1 d0 half
xbias vdd vss ibias ib_balun ib_sum ib_deti ib_detq ib_cmp ib_int bias
xbalun rf_in bp bn vdd vss ib_balun balun
* The integrator takes bn on its ip input, so that Q leads I by 90 degrees.
xint bn bp qp qn d4 d3 d2 d1 d0 half vdd vss ib_int integrator
xsum bp bn qp qn quad1 quad0 vctrl out_p out_n vdd vss ib_sum summer
xsense bp bn qp qn clk en cmp clk_cal deti detq vdd vss ib_deti ib_detq ib_cmp sense
.ends husvec_core

* macro with the calibration logic
* The logic runs in d_cosim. The bench defines the models husvec_logic (d_cosim, with the path
* of the built simulation), husvec_sense and husvec_drive_*, because only the bench knows the
* build folder.
.subckt husvec rf_in out_p out_n vdd vss ibias clk en quad1 quad0 vctrl done code4 code3 code2 code1 code0
xcore rf_in out_p out_n vdd vss ibias clk en quad1 quad0 vctrl cmp clk_cal code4 code3 code2 code1 code0 done husvec_core
asense [cmp en clk_cal] [cmp_d en_d clk_d] husvec_sense
alogic [cmp_d en_d clk_d] [done_d code4_d code3_d code2_d code1_d code0_d] husvec_logic
adrive4 [code4_d] [code4] husvec_drive_4
adrive3 [code3_d] [code3] husvec_drive_3
adrive2 [code2_d] [code2] husvec_drive_2
adrive1 [code1_d] [code1] husvec_drive_1
adrive0 [code0_d] [code0] husvec_drive_0
adrivedone [done_d] [done] husvec_drive_done
.ends husvec
