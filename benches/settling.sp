Hokan-Monitor settling: residue at the latch input at the decision after the largest DAC step
.include netlist/wires.spice
.include netlist/comparator.spice
.include benches/bench_sources.spice
.include benches/boot_low.spice

* TIMING
* Tracking ends on the falling edge s. The first decision (high) moves group 6 at s + 20n, and the
* second decision would be taken at the rising edge s + 36n, after the clock's 16 ns low phase. Group 0 moves at s + 160n to scale
* the reading. Control outputs follow a clock edge by dl, the routed control's delay from the falling
* edge of clk to its latest DAC line with the 5% derate, from flow/sta.tcl on the routed control with the
* calibration logic: 3.18 ns at ss_n40C_1v60 and 2.73 ns at ss_100C_1v60, where the constraints hold every
* line to 3.2 ns, taken for both slow corners; 1.50 ns at tt_025C_1v80 and 1.02 ns at ff_n40C_1v95.
.param lsb = 4.6875m s = 50n edge = 0.1n
.param dl = {vdd < 1.7 ? 3.2n : vdd > 1.9 ? 1.02n : 1.50n}

* INPUT
* The ideal transition of code 192, so that group 6 brings the residue back to zero.
vinp vinp_s 0 {0.9 + 32 * lsb}
rinp vinp_s vinp 50
vinn vinn_s 0 {0.9 - 32 * lsb}
rinn vinn_s vinn 50

* TRACK SIGNAL
vtrk trk_s 0 pwl(0 {vdd} {s + dl} {vdd} {s + dl + edge} 0)
rtrk trk_s trk_in 50

* DAC CONTROL
vpr6 pr6_s 0 pwl(0 0 {s + 20n + dl} 0 {s + 20n + dl + edge} {vdd})
rpr6 pr6_s pr6 50
vnn6 nn6_s 0 pwl(0 {vdd} {s + 20n + dl} {vdd} {s + 20n + dl + edge} 0)
rnn6 nn6_s nn6 50
vpr0 pr0_s 0 pwl(0 0 {s + 160n + dl} 0 {s + 160n + dl + edge} {vdd})
rpr0 pr0_s pr0 50
vnn0 nn0_s 0 pwl(0 {vdd} {s + 160n + dl} {vdd} {s + 160n + dl + edge} 0)
rnn0 nn0_s nn0 50
vlow low_s 0 0
rlow low_s low 50
vhigh high_s 0 {vdd}
rhigh high_s high 50

* SAMPLING NETWORK AND DAC AS IN THE CONVERTER
xtiming trk_in trk trk_b sh sh_b cn cn_b avdd 0 track_timing
xswitchp vinp topp trk trk_b boot avdd 0 sample_switch
xswitchn vinn topn trk trk_b boot avdd 0 sample_switch
xdacp topp vrefp vrefn avdd 0 pr6 low low low low low pr0 high high high high high high high cdac
xdacn topn vrefp vrefn avdd 0 low low low low low low low nn6 high high high high high nn0 cdac
xwires topp topn trk trk_b sh sh_b cn cn_b 0 adc_wires

* COMPARATOR
* Latch clock held low, so the latch input is read without the latch's own kick.
vlatch latch_s 0 0
rlatch latch_s latch_clk 50
xcomparator topp topn sh sh_b cn cn_b latch_clk ibias outp outn avdd 0 comparator

.options reltol=1e-4
.save v(xcomparator.la_p) v(xcomparator.la_n)
.tran 0.1n {s + 260n}
.control
run
let latch_in = v(xcomparator.la_p) - v(xcomparator.la_n)

* READINGS
* At the decision, once settled, and one LSB further on.
meas tran at_decision find latch_in at=85.8n
meas tran settled find latch_in at=205n
meas tran one_lsb_on find latch_in at=305n
let lsb_at_latch_mv = (settled - one_lsb_on) * 1000
let settling_error = (at_decision - settled) / (settled - one_lsb_on)
let settling_lsb = abs(settling_error)

* A reading off the linear range would scale the error wrongly.
if (lsb_at_latch_mv < 20) | (abs(settled) > 0.2)
  echo "settling: latch input out of its linear range"
  quit 1
end
print lsb_at_latch_mv settling_error settling_lsb
.endc
.end
