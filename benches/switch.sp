* sampling switch: on-resistance over the input range and off capacitance at the top plate

* SOURCES
.param level=0.9 on=1 itest=10u
vin vin_src 0 dc {level}
rin vin_src vin 50
vtrk trk_src 0 dc {vdd*on}
rtrk trk_src trk 50
vtrk_b trk_b_src 0 dc {vdd*(1-on)}
rtrk_b trk_b_src trk_b 50
vboot boot_src 0 dc 0
rboot boot_src boot 50
vavdd avdd_src 0 dc {vdd}
ravdd avdd_src avdd 1
vavss avss 0 dc 0

* SWITCH AND DAC LOAD
xswitch vin top_sw trk trk_b boot avdd avss sample_switch
vsense top_sw top dc 0
xload1 top avss sky130_fd_pr__cap_mim_m3_1 W=19.44 L=19.44 MF=1
xload2 top avss sky130_fd_pr__cap_mim_m3_1 W=19.44 L=19.44 MF=1
xload3 top avss sky130_fd_pr__cap_mim_m3_1 W=19.44 L=19.44 MF=1
xload4 top avss sky130_fd_pr__cap_mim_m3_1 W=19.44 L=19.44 MF=1

* TEST INJECTION
* The 1 Gohm return only fixes the top plate's level while the switch is off.
itest avss top dc {itest} ac 1u
rhold vin_src top 1g

.control
set num_threads=1

* ON-RESISTANCE
* Ron is taken from two operating points with +10 uA and -10 uA into the top plate, as the change of the drop across the switch over the 20 uA step.
foreach level 0.6 0.9 1.2
  alterparam level = $level
  alterparam on = 1
  alterparam itest = 10u
  reset
  op
  let drop = v(top) - v(vin)
  set drop_plus = "$&drop"
  alterparam itest = -10u
  reset
  op
  let ron = ($drop_plus - (v(top) - v(vin))) / 20e-6
  set ron_$level = "$&ron"
end

* OFF CAPACITANCE
* Taken from an .ac run at 1 MHz with the switch off, as the current into the switch's top terminal over the slope of the top plate voltage.
foreach level 0.6 0.9 1.2
  alterparam level = $level
  alterparam on = 0
  alterparam itest = 0
  reset
  ac lin 1 1meg 1meg
  let cap = abs(i(vsense)) / (2 * pi * 1e6 * abs(v(top))) * 1e15
  set cap_$level = "$&cap"
end

* FIGURES
let ron = vector(3)
let ron[0] = $ron_0.6
let ron[1] = $ron_0.9
let ron[2] = $ron_1.2
let cap = vector(3)
let cap[0] = $cap_0.6
let cap[1] = $cap_0.9
let cap[2] = $cap_1.2
let ron_max_ohm = vecmax(ron)
let ron_spread_ohm = vecmax(ron) - vecmin(ron)
let switch_cap_ff = vecmax(cap)
echo "ron_0v6 = $ron_0.6"
echo "ron_0v9 = $ron_0.9"
echo "ron_1v2 = $ron_1.2"
echo "ron_max_ohm = $&ron_max_ohm"
echo "ron_spread_ohm = $&ron_spread_ohm"
echo "switch_cap_0v6_ff = $cap_0.6"
echo "switch_cap_0v9_ff = $cap_0.9"
echo "switch_cap_1v2_ff = $cap_1.2"
echo "switch_cap_ff = $&switch_cap_ff"
.endc
.end
