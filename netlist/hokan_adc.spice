* Hokan-Monitor converter

* CONVERTER
* sar_control comes from the deck: RTL in co-simulation, or the synthesised cells for the power bench.
.subckt hokan_adc vinp vinn vrefp vrefn ibias clk rst_n test_mode tc7 tc6 tc5 tc4 tc3 tc2 tc1 tc0
+ boot cal_we ca3 ca2 ca1 ca0 cw11 cw10 cw9 cw8 cw7 cw6 cw5 cw4 cw3 cw2 cw1 cw0
+ d7 d6 d5 d4 d3 d2 d1 d0 valid decision decision_valid
+ cc11 cc10 cc9 cc8 cc7 cc6 cc5 cc4 cc3 cc2 cc1 cc0 cal_valid avdd avss dvdd dvss
xanalog vinp vinn vrefp vrefn ibias clk trk sample_boot cmp
+ pr6 pr5 pr4 pr3 pr2 pr1 pr0 pn6 pn5 pn4 pn3 pn2 pn1 pn0
+ nr6 nr5 nr4 nr3 nr2 nr1 nr0 nn6 nn5 nn4 nn3 nn2 nn1 nn0 avdd avss hokan_analog
xcontrol clk rst_n cmp test_mode tc7 tc6 tc5 tc4 tc3 tc2 tc1 tc0
+ boot cal_we ca3 ca2 ca1 ca0 cw11 cw10 cw9 cw8 cw7 cw6 cw5 cw4 cw3 cw2 cw1 cw0 trk sample_boot
+ pr6 pr5 pr4 pr3 pr2 pr1 pr0 pn6 pn5 pn4 pn3 pn2 pn1 pn0
+ nr6 nr5 nr4 nr3 nr2 nr1 nr0 nn6 nn5 nn4 nn3 nn2 nn1 nn0
+ d7 d6 d5 d4 d3 d2 d1 d0 valid decision decision_valid
+ cc11 cc10 cc9 cc8 cc7 cc6 cc5 cc4 cc3 cc2 cc1 cc0 cal_valid dvdd dvss sar_control
.ends hokan_adc
