* sampling switch in boot mode: on-resistance while tracking after a hold phase, and the bootstrap capacitor's charge

* FRAMES
* Three frames of 160 ns hold and 40 ns track, one input level each. The input moves halfway
* through each hold. While tracking, 10 uA flows into the top plate for 20 ns and then out of it.
.param frame = 200n hold = 160n track = 40n edge = 100p half = 20n itest = 10u
.param l0 = 0.6 l1 = 0.9 l2 = 1.2
.param boot_level = {vdd}

* SOURCES
vin vin_src 0 pwl(0 {l0} {hold / 2 + frame} {l0} {hold / 2 + frame + edge} {l1}
+ {hold / 2 + 2 * frame} {l1} {hold / 2 + 2 * frame + edge} {l2})
rin vin_src vin 50
vtrk trk_src 0 pulse(0 {vdd} {hold} {edge} {edge} {track - edge} {frame})
rtrk trk_src trk 50
vtrk_b trk_b_src 0 pulse({vdd} 0 {hold} {edge} {edge} {track - edge} {frame})
rtrk_b trk_b_src trk_b 50
vboot boot_src 0 {boot_level}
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

* TEST CURRENT
* Into the plate for the first half of each track and out of it for the second, none while holding.
* The 1 Gohm return only fixes the top plate's level while the switch is off.
iplus avss top pulse(0 {itest} {hold} {edge} {edge} {half - 2 * edge} {frame})
iminus avss top pulse(0 {-itest} {hold + half} {edge} {edge} {half - 2 * edge} {frame})
rhold vin_src top 1g

* EMPTY BOOTSTRAP CAPACITOR
* Without this the operating point would start CB charged to avdd.
.ic v(xswitch.boost)=0 v(xswitch.bottom)=0 v(xswitch.gate)=0 v(xswitch.charge)=0

.csparam hold = {hold}
.csparam frame = {frame}
.csparam half = {half}
.csparam track = {track}
.csparam itest = {itest}

.save v(vin) v(top) v(avdd) v(xswitch.boost) v(xswitch.bottom) v(xswitch.gate)
.tran 20p {3 * frame}
.control
set num_threads=1
run
let plate = v(xswitch.boost) - v(xswitch.bottom)
let drop = v(top) - v(vin)
let overdrive = v(xswitch.gate) - v(vin)

* CHARGE AFTER ONE HOLD
let t_charged = hold - 1n
meas tran cb_volts find plate at=$&t_charged
meas tran avdd_volts find v(avdd) at=$&t_charged
let charge_pct = 100 * cb_volts / avdd_volts

* ON-RESISTANCE
* The drop across the switch is read 2 ns before each reversal and before the end of tracking.
let ron = vector(3)
let swing = vector(3)
let index = 0
while index < 3
  let t_plus = hold + index * frame + half - 2n
  let t_minus = hold + index * frame + track - 2n
  let drop_plus = 1e6
  let drop_minus = 0
  meas tran drop_plus find drop at=$&t_plus
  meas tran drop_minus find drop at=$&t_minus
  meas tran gate_level find overdrive at=$&t_plus
  let ron[index] = (drop_plus - drop_minus) / (2 * itest)
  let swing[index] = gate_level
  let index = index + 1
end

* FIGURES
let ron_max_ohm = vecmax(ron)
let ron_spread_ohm = vecmax(ron) - vecmin(ron)
let vgs_min = vecmin(swing)
let ron_0v6 = ron[0]
let ron_0v9 = ron[1]
let ron_1v2 = ron[2]
echo "ron_0v6 = $&ron_0v6"
echo "ron_0v9 = $&ron_0v9"
echo "ron_1v2 = $&ron_1v2"
echo "ron_max_ohm = $&ron_max_ohm"
echo "ron_spread_ohm = $&ron_spread_ohm"
echo "gate_over_vin_min = $&vgs_min"
echo "charge_pct = $&charge_pct"
.endc
.end
