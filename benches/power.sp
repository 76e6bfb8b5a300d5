Hokan-Monitor power: three conversions with the control as synthesised cells
.include netlist/wires.spice
.include netlist/comparator.spice
.include build/synth/sar_control_gates.spice
.include netlist/hokan_analog.spice
.include netlist/hokan_adc.spice
.include benches/bench_sources.spice
.include benches/tester_idle.spice
.include benches/boot_low.spice

* INPUT
* A slow sine, so that the DAC switches differently in each frame.
vinp vinp_s 0 sin(0.9 0.25 370k 0 0 0)
rinp vinp_s vinp 50
vinn vinn_s 0 sin(0.9 0.25 370k 0 0 180)
rinn vinn_s vinn 50

* CONVERTER
xadc vinp vinn vrefp vrefn ibias clk rst_n test_mode tc7 tc6 tc5 tc4 tc3 tc2 tc1 tc0
+ boot cal_we ca3 ca2 ca1 ca0 cw11 cw10 cw9 cw8 cw7 cw6 cw5 cw4 cw3 cw2 cw1 cw0
+ d7 d6 d5 d4 d3 d2 d1 d0 valid decision decision_valid
+ cc11 cc10 cc9 cc8 cc7 cc6 cc5 cc4 cc3 cc2 cc1 cc0 cal_valid avdd 0 dvdd 0 hokan_adc

* Every bench source but the signal, averaged over three frames by the post.
.save v(valid) v(avdd_s) i(vavdd) v(dvdd_s) i(vdvdd) v(refp_s) i(vrefp) v(refn_s) i(vrefn)
+ v(bias_s) i(vbias) v(clk_s) i(vclk) v(rst_s) i(vrst) v(tester_s) i(vtester) v(boot_s) i(vboot)
* The control's 10k transistors come to 53k equations. KLU factors them about eight times faster
* than the default solver, and the record starts at power-up, with every node at 0 V and reset
* held, because the operating point of the control's latches takes longer than the whole transient.
.option klu
.tran 0.5n 1.2u uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata power.txt v(valid) v(avdd_s) i(vavdd) v(dvdd_s) i(vdvdd) v(refp_s) i(vrefp) v(refn_s) i(vrefn) v(bias_s) i(vbias) v(clk_s) i(vclk) v(rst_s) i(vrst) v(tester_s) i(vtester) v(boot_s) i(vboot)
.endc
.end
