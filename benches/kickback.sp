Hokan-Monitor kickback: comparator on both DAC sides and sampling switches
.include netlist/wires.spice
.include netlist/comparator.spice

.include benches/bench_sources.spice
.include benches/boot_low.spice

* INPUT
* +10 mV differential for the first hold and -10 mV for the second, so the latch decides both ways
* with several sigma of comparator offset in either direction.
vinp vinp_s 0 pwl(0 {0.9 + 0.005} 97n {0.9 + 0.005} 97.1n {0.9 - 0.005})
vinn vinn_s 0 pwl(0 {0.9 - 0.005} 97n {0.9 - 0.005} 97.1n {0.9 + 0.005})
rinp vinp_s vinp 50
rinn vinn_s vinn 50

* TRACK CONTROL AND DAC STATE
* Tracking ends at 11 and 131 ns; the DAC stays in its tracking state throughout.
vtrk trk_s 0 pwl(0 {vdd} 11n {vdd} 11.1n 0 96n 0 96.1n {vdd} 131n {vdd} 131.1n 0)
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

.save v(topp) v(topn) v(outp) v(outn) v(avdd)
.tran 5p 215n

.control
run
let top_diff = v(topp) - v(topn)
let kickback_p_mv = 0
let kickback_n_mv = 0
let kickback_diff_mv = 0

* held edges after the first of each hold, window closed before the next track
foreach edge 40e-9 60e-9 80e-9 160e-9 180e-9 200e-9
  let start = $edge - 0.1e-9
  let stop = $edge + 14e-9
  let window = (time ge start) & (time le stop)
  meas tran before_p find v(topp) at=$&start
  meas tran before_n find v(topn) at=$&start
  meas tran before_diff find top_diff at=$&start
  let excursion_p = vecmax(abs(v(topp) - before_p) * window) * 1000
  let excursion_n = vecmax(abs(v(topn) - before_n) * window) * 1000
  let excursion_diff = vecmax(abs(top_diff - before_diff) * window) * 1000
  if excursion_p > kickback_p_mv
    let kickback_p_mv = excursion_p
  end
  if excursion_n > kickback_n_mv
    let kickback_n_mv = excursion_n
  end
  if excursion_diff > kickback_diff_mv
    let kickback_diff_mv = excursion_diff
  end
end

let kickback_mv = kickback_p_mv
if kickback_n_mv > kickback_mv
  let kickback_mv = kickback_n_mv
end
if kickback_diff_mv > kickback_mv
  let kickback_mv = kickback_diff_mv
end

* figures only when the latch decided both ways
meas tran decision_plus find v(outp) at=75e-9
meas tran decision_minus find v(outp) at=195e-9
meas tran supply find v(avdd) at=195e-9
if (decision_plus > supply * 0.9) & (decision_minus < supply * 0.1)
  print kickback_mv kickback_p_mv kickback_n_mv kickback_diff_mv
else
  echo "kickback: the latch did not decide both ways"
end
.endc
.end
