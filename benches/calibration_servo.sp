Hokan-Monitor calibration_servo: tester-mode servo on the transitions of a list of codes
.include netlist/wires.spice
.include netlist/comparator.spice
.include netlist/control_cosim.spice
.include netlist/hokan_analog.spice
.include netlist/hokan_adc.spice
.include benches/bench_sources.spice

.param lsb = 4.6875m

* TESTER
* The tester reads its codes from calibration_codes.hex in the run folder. Each code gets nine search
* frames, from +-4 LSB about its ideal transition down to 1/64 LSB, then one frame in which the input
* holds the estimate while test_code moves on, with holding high.
atester_in [clk_s rst_s decision decision_valid] [clk_t rst_t decision_t valid_t] tester_in
.model tester_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p

* ngspice 45 crashes when two d_cosim instances share an irreversible place, so the tester takes place 2
* and leaves 1 to the control.
atester [clk_t rst_t decision_t valid_t]
+ [holding_t mode_t code7_t code6_t code5_t code4_t code3_t code2_t code1_t code0_t
+ level14_t level13_t level12_t level11_t level10_t level9_t level8_t level7_t
+ level6_t level5_t level4_t level3_t level2_t level1_t level0_t] tester_core
.model tester_core d_cosim simulation="$ROOT/build/bench/calibration_tester.so" delay=50p irreversible=2

* TESTER PINS
apins [mode_t code7_t code6_t code5_t code4_t code3_t code2_t code1_t code0_t]
+ [mode_s code7_s code6_s code5_s code4_s code3_s code2_s code1_s code0_s] tester_pins
.model tester_pins dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p
rtest_mode mode_s test_mode 50
rtc7 code7_s tc7 50
rtc6 code6_s tc6 50
rtc5 code5_s tc5 50
rtc4 code4_s tc4 50
rtc3 code3_s tc3 50
rtc2 code2_s tc2 50
rtc1 code1_s tc1 50
rtc0 code0_s tc0 50

* CALIBRATION PORT AND MODE
vidle idle_s 0 0
rcal_we idle_s cal_we 50
rca3 idle_s ca3 50
rca2 idle_s ca2 50
rca1 idle_s ca1 50
rca0 idle_s ca0 50
rcw11 idle_s cw11 50
rcw10 idle_s cw10 50
rcw9 idle_s cw9 50
rcw8 idle_s cw8 50
rcw7 idle_s cw7 50
rcw6 idle_s cw6 50
rcw5 idle_s cw5 50
rcw4 idle_s cw4 50
rcw3 idle_s cw3 50
rcw2 idle_s cw2 50
rcw1 idle_s cw1 50
rcw0 idle_s cw0 50
.include benches/boot_low.spice

* INPUT
* Bench DAC: the tester's level word, two's complement in 1/128 LSB, weighted and summed.
alevel [level14_t level13_t level12_t level11_t level10_t level9_t level8_t level7_t
+ level6_t level5_t level4_t level3_t level2_t level1_t level0_t]
+ [level14 level13 level12 level11 level10 level9 level8 level7
+ level6 level5 level4 level3 level2 level1 level0] tester_level
.model tester_level dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=100p t_fall=100p
aholding [holding_t] [holding] tester_level
bdifference difference 0 v = {lsb / 128} * (-16384 * v(level14) + 8192 * v(level13) + 4096 * v(level12)
+ + 2048 * v(level11) + 1024 * v(level10) + 512 * v(level9) + 256 * v(level8) + 128 * v(level7)
+ + 64 * v(level6) + 32 * v(level5) + 16 * v(level4) + 8 * v(level3) + 4 * v(level2) + 2 * v(level1)
+ + v(level0))
binp vinp_s 0 v = 0.9 + v(difference) / 2
rinp vinp_s vinp 50
binn vinn_s 0 v = 0.9 - v(difference) / 2
rinn vinn_s vinn 50

* CONVERTER
xadc vinp vinn vrefp vrefn ibias clk rst_n test_mode tc7 tc6 tc5 tc4 tc3 tc2 tc1 tc0
+ boot cal_we ca3 ca2 ca1 ca0 cw11 cw10 cw9 cw8 cw7 cw6 cw5 cw4 cw3 cw2 cw1 cw0
+ d7 d6 d5 d4 d3 d2 d1 d0 valid decision decision_valid
+ cc11 cc10 cc9 cc8 cc7 cc6 cc5 cc4 cc3 cc2 cc1 cc0 cal_valid avdd 0 dvdd 0 hokan_adc

* ESTIMATES
binput input_lsb 0 v = (v(vinp_s) - v(vinn_s)) / {lsb}

.save v(input_lsb) v(holding)
.control
* Tester frame 0 starts tracking at t0, the first tracking start after reset. Code n's estimate is
* read late in tester frame 10 n + 9, and the deck runs to the last one.
let t0 = 251n
let frame = 200n
let codes = $CODES
let stop = t0 + (10 * codes - 1) * frame + 160n
tran 0.2n $&stop
set wr_singlescale
set wr_vecnames
wrdata calibration_servo.txt v(input_lsb) v(holding)
.endc
.end
