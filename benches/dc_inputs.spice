* Eight DC inputs shared by the dc decks of both sampling modes
.include netlist/wires.spice
.include netlist/comparator.spice
.include netlist/control_cosim.spice
.include netlist/hokan_analog.spice
.include netlist/hokan_adc.spice
.include benches/bench_sources.spice
.include benches/tester_idle.spice

* INPUT
* Centres of codes 0, 255, 5, 250, 37, 201, 101 and 150, in that order so that every step is large.
* Each level starts as its frame starts tracking (t0 is the first tracking start after reset).
.param lsb = 4.6875m frame = 200n t0 = 265n
.param h0 = {(0 - 127.5) * lsb / 2} h1 = {(255 - 127.5) * lsb / 2}
.param h2 = {(5 - 127.5) * lsb / 2} h3 = {(250 - 127.5) * lsb / 2}
.param h4 = {(37 - 127.5) * lsb / 2} h5 = {(201 - 127.5) * lsb / 2}
.param h6 = {(101 - 127.5) * lsb / 2} h7 = {(150 - 127.5) * lsb / 2}
vinp vinp_s 0 pwl(0 {0.9 + h0} {t0 - 0.1n} {0.9 + h0}
+ {t0} {0.9 + h1} {t0 + frame - 0.1n} {0.9 + h1} {t0 + frame} {0.9 + h2} {t0 + 2 * frame - 0.1n} {0.9 + h2}
+ {t0 + 2 * frame} {0.9 + h3} {t0 + 3 * frame - 0.1n} {0.9 + h3} {t0 + 3 * frame} {0.9 + h4} {t0 + 4 * frame - 0.1n} {0.9 + h4}
+ {t0 + 4 * frame} {0.9 + h5} {t0 + 5 * frame - 0.1n} {0.9 + h5} {t0 + 5 * frame} {0.9 + h6} {t0 + 6 * frame - 0.1n} {0.9 + h6}
+ {t0 + 6 * frame} {0.9 + h7})
rinp vinp_s vinp 50
vinn vinn_s 0 pwl(0 {0.9 - h0} {t0 - 0.1n} {0.9 - h0}
+ {t0} {0.9 - h1} {t0 + frame - 0.1n} {0.9 - h1} {t0 + frame} {0.9 - h2} {t0 + 2 * frame - 0.1n} {0.9 - h2}
+ {t0 + 2 * frame} {0.9 - h3} {t0 + 3 * frame - 0.1n} {0.9 - h3} {t0 + 3 * frame} {0.9 - h4} {t0 + 4 * frame - 0.1n} {0.9 - h4}
+ {t0 + 4 * frame} {0.9 - h5} {t0 + 5 * frame - 0.1n} {0.9 - h5} {t0 + 5 * frame} {0.9 - h6} {t0 + 6 * frame - 0.1n} {0.9 - h6}
+ {t0 + 6 * frame} {0.9 - h7})
rinn vinn_s vinn 50

* CONVERTER
xadc vinp vinn vrefp vrefn ibias clk rst_n test_mode tc7 tc6 tc5 tc4 tc3 tc2 tc1 tc0
+ boot cal_we ca3 ca2 ca1 ca0 cw11 cw10 cw9 cw8 cw7 cw6 cw5 cw4 cw3 cw2 cw1 cw0
+ d7 d6 d5 d4 d3 d2 d1 d0 valid decision decision_valid
+ cc11 cc10 cc9 cc8 cc7 cc6 cc5 cc4 cc3 cc2 cc1 cc0 cal_valid avdd 0 dvdd 0 hokan_adc

.save v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(valid) v(vinp_s) v(vinn_s)
.tran 0.2n {t0 + 7 * frame + 10n}
.control
set wr_singlescale
set wr_vecnames
run
wrdata dc.txt v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(valid) v(vinp_s) v(vinn_s)
.endc
