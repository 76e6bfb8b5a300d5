* Hokan-Monitor converter

* CONVERTER
* sar_control comes from the deck: RTL in co-simulation, or the synthesised cells for the power bench.
.subckt hokan_adc vinp vinn vrefp vrefn ibias clk rst_n test_mode tc7 tc6 tc5 tc4 tc3 tc2 tc1 tc0
+ d7 d6 d5 d4 d3 d2 d1 d0 valid decision decision_valid avdd avss dvdd dvss
xanalog vinp vinn vrefp vrefn ibias clk trk cmp
+ pr6 pr5 pr4 pr3 pr2 pr1 pr0 pn6 pn5 pn4 pn3 pn2 pn1 pn0
+ nr6 nr5 nr4 nr3 nr2 nr1 nr0 nn6 nn5 nn4 nn3 nn2 nn1 nn0 avdd avss hokan_analog
xcontrol clk rst_n cmp test_mode tc7 tc6 tc5 tc4 tc3 tc2 tc1 tc0 trk
+ pr6 pr5 pr4 pr3 pr2 pr1 pr0 pn6 pn5 pn4 pn3 pn2 pn1 pn0
+ nr6 nr5 nr4 nr3 nr2 nr1 nr0 nn6 nn5 nn4 nn3 nn2 nn1 nn0
+ d7 d6 d5 d4 d3 d2 d1 d0 valid decision decision_valid dvdd dvss sar_control
.ends hokan_adc
