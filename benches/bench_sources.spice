* Bench sources shared by the converter decks: supplies, references, bias, clock and reset.
* Each source vNAME feeds node NAME_s, so the power post finds it by name.

* SUPPLIES
vavdd avdd_s 0 {vdd}
ravdd avdd_s avdd 1
vdvdd dvdd_s 0 {vdd}
rdvdd dvdd_s dvdd 1

* REFERENCES
* Vr = 0.6110 V, set once from the gain of the residue bench at tt with the four drawn leaves
* extracted, and the same at every corner.
vrefp refp_s 0 {1.20551 + 0}
rrefp refp_s vrefp 100
vrefn refn_s 0 {0.59449 + 0}
rrefn refn_s vrefn 100

* BIAS
vbias bias_s 0 {vdd}
ibias bias_s ibias 10u
rbias bias_s ibias 10meg
cbias bias_s ibias 1p

* CLOCK AND RESET
* 4 ns high: the latch decides within 1.3 ns, and the DAC and preamplifier settle in the 16 ns low.
vclk clk_s 0 pulse(0 {vdd} 0 100p 100p 3.9n 20n)
rclk clk_s clk 50
vrst rst_s 0 pwl(0 0 50n 0 50.1n {vdd})
rrst rst_s rst_n 50
