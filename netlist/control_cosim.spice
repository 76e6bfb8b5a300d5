.subckt sar_control clk rst_n cmp test_mode tc7 tc6 tc5 tc4 tc3 tc2 tc1 tc0
+ boot cal_we ca3 ca2 ca1 ca0 cw11 cw10 cw9 cw8 cw7 cw6 cw5 cw4 cw3 cw2 cw1 cw0 trk sample_boot
+ pr6 pr5 pr4 pr3 pr2 pr1 pr0 pn6 pn5 pn4 pn3 pn2 pn1 pn0
+ nr6 nr5 nr4 nr3 nr2 nr1 nr0 nn6 nn5 nn4 nn3 nn2 nn1 nn0
+ d7 d6 d5 d4 d3 d2 d1 d0 valid decision decision_valid
+ cc11 cc10 cc9 cc8 cc7 cc6 cc5 cc4 cc3 cc2 cc1 cc0 cal_valid dvdd dvss
* dvdd and dvss stay unconnected here and match the port list of the synthesised version.

* INPUTS
ainputs [clk rst_n cmp test_mode tc7 tc6 tc5 tc4 tc3 tc2 tc1 tc0
+ boot cal_we ca3 ca2 ca1 ca0 cw11 cw10 cw9 cw8 cw7 cw6 cw5 cw4 cw3 cw2 cw1 cw0]
+ [clk_d rst_n_d cmp_d test_mode_d tc7_d tc6_d tc5_d tc4_d tc3_d tc2_d tc1_d tc0_d
+ boot_d cal_we_d ca3_d ca2_d ca1_d ca0_d cw11_d cw10_d cw9_d cw8_d cw7_d cw6_d cw5_d cw4_d cw3_d cw2_d cw1_d cw0_d] control_in
.model control_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p

* RTL
* Icarus hands the ports over in declaration order, inputs first, each vector MSB first.
acore [clk_d rst_n_d cmp_d test_mode_d tc7_d tc6_d tc5_d tc4_d tc3_d tc2_d tc1_d tc0_d
+ boot_d cal_we_d ca3_d ca2_d ca1_d ca0_d cw11_d cw10_d cw9_d cw8_d cw7_d cw6_d cw5_d cw4_d cw3_d cw2_d cw1_d cw0_d]
+ [trk_d sample_boot_d pr6_d pr5_d pr4_d pr3_d pr2_d pr1_d pr0_d pn6_d pn5_d pn4_d pn3_d pn2_d pn1_d pn0_d
+ nr6_d nr5_d nr4_d nr3_d nr2_d nr1_d nr0_d nn6_d nn5_d nn4_d nn3_d nn2_d nn1_d nn0_d d7_d d6_d
+ d5_d d4_d d3_d d2_d d1_d d0_d valid_d decision_d decision_valid_d cc11_d cc10_d cc9_d cc8_d cc7_d cc6_d cc5_d
+ cc4_d cc3_d cc2_d cc1_d cc0_d cal_valid_d] control_core
.model control_core d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sar_control.vvp"] delay=50p

* OUTPUTS
aoutputs [trk_d sample_boot_d pr6_d pr5_d pr4_d pr3_d pr2_d pr1_d pr0_d pn6_d pn5_d pn4_d pn3_d pn2_d pn1_d pn0_d
+ nr6_d nr5_d nr4_d nr3_d nr2_d nr1_d nr0_d nn6_d nn5_d nn4_d nn3_d nn2_d nn1_d nn0_d d7_d d6_d
+ d5_d d4_d d3_d d2_d d1_d d0_d valid_d decision_d decision_valid_d cc11_d cc10_d cc9_d cc8_d cc7_d cc6_d cc5_d
+ cc4_d cc3_d cc2_d cc1_d cc0_d cal_valid_d]
+ [trk sample_boot pr6 pr5 pr4 pr3 pr2 pr1 pr0 pn6 pn5 pn4 pn3 pn2 pn1 pn0
+ nr6 nr5 nr4 nr3 nr2 nr1 nr0 nn6 nn5 nn4 nn3 nn2 nn1 nn0 d7 d6
+ d5 d4 d3 d2 d1 d0 valid decision decision_valid cc11 cc10 cc9 cc8 cc7 cc6 cc5
+ cc4 cc3 cc2 cc1 cc0 cal_valid] control_out
.model control_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

.ends sar_control
