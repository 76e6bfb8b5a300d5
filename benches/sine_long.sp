Hokan-Monitor sine_long: 256 coherent conversions near Nyquist
.include netlist/wires.spice
.include netlist/comparator.spice
.include netlist/control_cosim.spice
.include netlist/hokan_analog.spice
.include netlist/hokan_adc.spice
.include benches/bench_sources.spice
.include benches/tester_idle.spice
.include benches/boot_low.spice

* INPUT
* 127/256 of 5 MS/s, 0.57 V differential amplitude (-0.45 dBFS)
vinp vinp_s 0 sin(0.9 0.285 2.48046875meg 0 0 0)
rinp vinp_s vinp 50
vinn vinn_s 0 sin(0.9 0.285 2.48046875meg 0 0 180)
rinn vinn_s vinn 50

* CONVERTER
xadc vinp vinn vrefp vrefn ibias clk rst_n test_mode tc7 tc6 tc5 tc4 tc3 tc2 tc1 tc0
+ boot cal_we ca3 ca2 ca1 ca0 cw11 cw10 cw9 cw8 cw7 cw6 cw5 cw4 cw3 cw2 cw1 cw0
+ d7 d6 d5 d4 d3 d2 d1 d0 valid decision decision_valid
+ cc11 cc10 cc9 cc8 cc7 cc6 cc5 cc4 cc3 cc2 cc1 cc0 cal_valid avdd 0 dvdd 0 hokan_adc

* 257 frames after reset; the first is dropped
.save v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(valid)
.tran 0.2n 51.8u
.control
set wr_singlescale
set wr_vecnames
run
wrdata sine.txt v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(valid)
.endc
.end
