* Residue frames shared by the residue decks of both sampling modes
.include netlist/wires.spice
.include netlist/comparator.spice
.include benches/bench_sources.spice

* FRAMES
* One frame a transition, timed as the control runs it: tracking ends on the falling clock edge s,
* group 6 moves at s + 20n and each lower group 20 ns later, and the DAC returns to its tracking
* state at s + 160n. Control outputs follow a clock edge by dl.
.param lsb = 4.6875m s0 = 50n s1 = 250n s2 = 450n track = 40n reset = 160n dl = 0.1n edge = 0.1n

* INPUT
* Ideal transitions of codes 128, 6 and 250, at (k - 128) LSB, each set as its frame starts tracking.
.param h0 = {(128 - 128) * lsb / 2} h1 = {(6 - 128) * lsb / 2} h2 = {(250 - 128) * lsb / 2}
vinp vinp_s 0 pwl(0 {0.9 + h0} {s1 - track} {0.9 + h0} {s1 - track + edge} {0.9 + h1}
+ {s2 - track} {0.9 + h1} {s2 - track + edge} {0.9 + h2})
rinp vinp_s vinp 50
vinn vinn_s 0 pwl(0 {0.9 - h0} {s1 - track} {0.9 - h0} {s1 - track + edge} {0.9 - h1}
+ {s2 - track} {0.9 - h1} {s2 - track + edge} {0.9 - h2})
rinn vinn_s vinn 50

* TRACK SIGNAL
vtrk trk_s 0 pwl(0 {vdd} {s0 + dl} {vdd} {s0 + dl + edge} 0
+ {s0 + reset + dl} 0 {s0 + reset + dl + edge} {vdd} {s1 + dl} {vdd} {s1 + dl + edge} 0
+ {s1 + reset + dl} 0 {s1 + reset + dl + edge} {vdd} {s2 + dl} {vdd} {s2 + dl + edge} 0)
rtrk trk_s trk_in 50

* DAC CONTROL
* Frame 0 moves group 3 alone, as if the first decision were high, to scale the residues.
* Frames 1 and 2 take the decisions of codes 6 (000001) and 250 (111110) on groups 6 to 1.
* Group 0 and the lines that a frame leaves alone stay in the tracking state.
vpr6 pr6_s 0 pwl(0 0 {s2 + 20n + dl} 0 {s2 + 20n + dl + edge} {vdd})
rpr6 pr6_s pr6 50
vpr5 pr5_s 0 pwl(0 0 {s2 + 40n + dl} 0 {s2 + 40n + dl + edge} {vdd})
rpr5 pr5_s pr5 50
vpr4 pr4_s 0 pwl(0 0 {s2 + 60n + dl} 0 {s2 + 60n + dl + edge} {vdd})
rpr4 pr4_s pr4 50
vpr3 pr3_s 0 pwl(0 0 {s0 + 20n + dl} 0 {s0 + 20n + dl + edge} {vdd} {s0 + reset + dl} {vdd} {s0 + reset + dl + edge} 0 {s2 + 80n + dl} 0 {s2 + 80n + dl + edge} {vdd})
rpr3 pr3_s pr3 50
vpr2 pr2_s 0 pwl(0 0 {s2 + 100n + dl} 0 {s2 + 100n + dl + edge} {vdd})
rpr2 pr2_s pr2 50
vpr1 pr1_s 0 pwl(0 0 {s1 + 120n + dl} 0 {s1 + 120n + dl + edge} {vdd} {s1 + reset + dl} {vdd} {s1 + reset + dl + edge} 0)
rpr1 pr1_s pr1 50
vpn6 pn6_s 0 pwl(0 {vdd} {s1 + 20n + dl} {vdd} {s1 + 20n + dl + edge} 0 {s1 + reset + dl} 0 {s1 + reset + dl + edge} {vdd})
rpn6 pn6_s pn6 50
vpn5 pn5_s 0 pwl(0 {vdd} {s1 + 40n + dl} {vdd} {s1 + 40n + dl + edge} 0 {s1 + reset + dl} 0 {s1 + reset + dl + edge} {vdd})
rpn5 pn5_s pn5 50
vpn4 pn4_s 0 pwl(0 {vdd} {s1 + 60n + dl} {vdd} {s1 + 60n + dl + edge} 0 {s1 + reset + dl} 0 {s1 + reset + dl + edge} {vdd})
rpn4 pn4_s pn4 50
vpn3 pn3_s 0 pwl(0 {vdd} {s1 + 80n + dl} {vdd} {s1 + 80n + dl + edge} 0 {s1 + reset + dl} 0 {s1 + reset + dl + edge} {vdd})
rpn3 pn3_s pn3 50
vpn2 pn2_s 0 pwl(0 {vdd} {s1 + 100n + dl} {vdd} {s1 + 100n + dl + edge} 0 {s1 + reset + dl} 0 {s1 + reset + dl + edge} {vdd})
rpn2 pn2_s pn2 50
vpn1 pn1_s 0 pwl(0 {vdd} {s2 + 120n + dl} {vdd} {s2 + 120n + dl + edge} 0)
rpn1 pn1_s pn1 50
vnr6 nr6_s 0 pwl(0 0 {s1 + 20n + dl} 0 {s1 + 20n + dl + edge} {vdd} {s1 + reset + dl} {vdd} {s1 + reset + dl + edge} 0)
rnr6 nr6_s nr6 50
vnr5 nr5_s 0 pwl(0 0 {s1 + 40n + dl} 0 {s1 + 40n + dl + edge} {vdd} {s1 + reset + dl} {vdd} {s1 + reset + dl + edge} 0)
rnr5 nr5_s nr5 50
vnr4 nr4_s 0 pwl(0 0 {s1 + 60n + dl} 0 {s1 + 60n + dl + edge} {vdd} {s1 + reset + dl} {vdd} {s1 + reset + dl + edge} 0)
rnr4 nr4_s nr4 50
vnr3 nr3_s 0 pwl(0 0 {s1 + 80n + dl} 0 {s1 + 80n + dl + edge} {vdd} {s1 + reset + dl} {vdd} {s1 + reset + dl + edge} 0)
rnr3 nr3_s nr3 50
vnr2 nr2_s 0 pwl(0 0 {s1 + 100n + dl} 0 {s1 + 100n + dl + edge} {vdd} {s1 + reset + dl} {vdd} {s1 + reset + dl + edge} 0)
rnr2 nr2_s nr2 50
vnr1 nr1_s 0 pwl(0 0 {s2 + 120n + dl} 0 {s2 + 120n + dl + edge} {vdd})
rnr1 nr1_s nr1 50
vnn6 nn6_s 0 pwl(0 {vdd} {s2 + 20n + dl} {vdd} {s2 + 20n + dl + edge} 0)
rnn6 nn6_s nn6 50
vnn5 nn5_s 0 pwl(0 {vdd} {s2 + 40n + dl} {vdd} {s2 + 40n + dl + edge} 0)
rnn5 nn5_s nn5 50
vnn4 nn4_s 0 pwl(0 {vdd} {s2 + 60n + dl} {vdd} {s2 + 60n + dl + edge} 0)
rnn4 nn4_s nn4 50
vnn3 nn3_s 0 pwl(0 {vdd} {s0 + 20n + dl} {vdd} {s0 + 20n + dl + edge} 0 {s0 + reset + dl} 0 {s0 + reset + dl + edge} {vdd} {s2 + 80n + dl} {vdd} {s2 + 80n + dl + edge} 0)
rnn3 nn3_s nn3 50
vnn2 nn2_s 0 pwl(0 {vdd} {s2 + 100n + dl} {vdd} {s2 + 100n + dl + edge} 0)
rnn2 nn2_s nn2 50
vnn1 nn1_s 0 pwl(0 {vdd} {s1 + 120n + dl} {vdd} {s1 + 120n + dl + edge} 0 {s1 + reset + dl} 0 {s1 + reset + dl + edge} {vdd})
rnn1 nn1_s nn1 50

vlow low_s 0 0
rlow low_s low 50
vhigh high_s 0 {vdd}
rhigh high_s high 50

* SAMPLING NETWORK AND DAC AS IN THE CONVERTER
xtiming trk_in trk trk_b sh sh_b cn cn_b avdd 0 track_timing
xswitchp vinp topp trk trk_b boot avdd 0 sample_switch
xswitchn vinn topn trk trk_b boot avdd 0 sample_switch
xdacp topp vrefp vrefn avdd 0 pr6 pr5 pr4 pr3 pr2 pr1 low pn6 pn5 pn4 pn3 pn2 pn1 high cdac
xdacn topn vrefp vrefn avdd 0 nr6 nr5 nr4 nr3 nr2 nr1 low nn6 nn5 nn4 nn3 nn2 nn1 high cdac
xwires topp topn trk trk_b sh sh_b cn cn_b 0 adc_wires

* COMPARATOR
* Latch clock held low: the gates load the plates as in a conversion, and the latch stays in reset.
vlatch latch_s 0 0
rlatch latch_s latch_clk 50
xcomparator topp topn sh sh_b cn cn_b latch_clk ibias outp outn avdd 0 comparator

* The default reltol scatters the gain by about 0.1%, as much as the row's margin.
.options reltol=1e-4

.save v(topp) v(topn) v(vinp_s) v(vinn_s)
.tran 0.1n {s2 + 135n}
.control
set wr_singlescale
set wr_vecnames
run
wrdata residue.txt v(topp) v(topn) v(vinp_s) v(vinn_s)
.endc
