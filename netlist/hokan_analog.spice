* Hokan-Monitor analog core

* ANALOG CORE
.subckt hokan_analog vinp vinn vrefp vrefn ibias clk trk_in boot cmp
+ pr6 pr5 pr4 pr3 pr2 pr1 pr0 pn6 pn5 pn4 pn3 pn2 pn1 pn0
+ nr6 nr5 nr4 nr3 nr2 nr1 nr0 nn6 nn5 nn4 nn3 nn2 nn1 nn0 avdd avss
xtiming trk_in trk trk_b sh sh_b cn cn_b avdd avss track_timing
xswitchp vinp topp trk trk_b boot avdd avss sample_switch
xswitchn vinn topn trk trk_b boot avdd avss sample_switch
xdacp topp vrefp vrefn avdd avss pr6 pr5 pr4 pr3 pr2 pr1 pr0 pn6 pn5 pn4 pn3 pn2 pn1 pn0 cdac
xdacn topn vrefp vrefn avdd avss nr6 nr5 nr4 nr3 nr2 nr1 nr0 nn6 nn5 nn4 nn3 nn2 nn1 nn0 cdac
xcomparator topp topn sh sh_b cn cn_b clk ibias cmp cmp_b avdd avss comparator
xwires topp topn trk trk_b sh sh_b cn cn_b avss adc_wires
.ends hokan_analog
