Hokan-Monitor offset: comparator offset at the converter input, by bisection on the first decision
.include netlist/wires.spice
.include netlist/comparator.spice
.include benches/bench_sources.spice
.include benches/boot_low.spice

* INPUT
.param vd = 0
vinp vinp_s 0 {0.9 + vd / 2}
vinn vinn_s 0 {0.9 - vd / 2}
rinp vinp_s vinp 50
rinn vinn_s vinn 50

* TRACK CONTROL AND DAC STATE
* A short first hold at 3 ns brings the floating gates to the plates' common mode, as the
* previous conversion would. The measured sample is taken at 11 ns and decided at 20 ns.
vtrk trk_s 0 pwl(0 {vdd} 3n {vdd} 3.1n 0 7n 0 7.1n {vdd} 11n {vdd} 11.1n 0)
rtrk trk_s trk_in 50
vlow low_s 0 0
rlow low_s low 50
vhigh high_s 0 {vdd}
rhigh high_s high 50

* SAMPLING SWITCHES, DAC AND TIMING
xtiming trk_in trk trk_b sh sh_b cn cn_b avdd 0 track_timing
xswitchp vinp topp trk trk_b boot avdd 0 sample_switch
xswitchn vinn topn trk trk_b boot avdd 0 sample_switch
xdacp topp vrefp vrefn avdd 0 low low low low low low low high high high high high high high cdac
xdacn topn vrefp vrefn avdd 0 low low low low low low low high high high high high high high cdac
xwires topp topn trk trk_b sh sh_b cn cn_b 0 adc_wires

xdut topp topn sh sh_b cn cn_b clk ibias outp outn avdd 0 comparator

.save v(outp) v(avdd)

.control
* BISECTION
* The mismatch sample stays fixed across alterparam and reset. Nine steps over +-8 mV
* leave a bracket of 0.031 mV, and the midpoint is printed.
let low_mv = -8
let high_mv = 8
let steps = 0
while steps < 9
  let middle_mv = (low_mv + high_mv) / 2
  let middle = middle_mv / 1000
  alterparam vd = $&middle
  reset
  tran 20p 25n
  let last = length(time) - 1
  let decision = v(outp)[last]
  let supply = v(avdd)[last]
  let state = (decision gt supply * 0.9) - (decision lt supply * 0.1)
  set state_value = "$&state"
  setplot const
  destroy all
  if $state_value > 0
    let high_mv = middle_mv
  end
  if $state_value < 0
    let low_mv = middle_mv
  end
  if $state_value = 0
    echo "offset: no decision at vd = $&middle_mv mV"
    quit 1
  end
  let steps = steps + 1
end

* A threshold outside the search range leaves the bracket on its edge.
if (low_mv le -7.95) | (high_mv ge 7.95)
  echo "offset: threshold outside +-8 mV"
  quit 1
end
let offset_mv = (low_mv + high_mv) / 2
let offset_abs_mv = abs(offset_mv)
print offset_mv offset_abs_mv
.endc
.end
