Comparator kickback on loaded top plates
.include netlist/wires.spice
.include netlist/comparator.spice

* SUPPLIES
vavdd avdd_s 0 {vdd}
ravdd avdd_s avdd 1

* BIAS
vbias bias_s 0 {vdd}
ibias bias_s ibias 10u
rbias bias_s ibias 10meg
cbias bias_s ibias 1p

* INPUT
* Tracks +2 mV until 5 ns and -2 mV from 85 to 95 ns, so the latch decides both ways.
vinp inp_s 0 pwl(0 {0.9 + 0.001} 84n {0.9 + 0.001} 84.1n {0.9 - 0.001})
vinn inn_s 0 pwl(0 {0.9 - 0.001} 84n {0.9 - 0.001} 84.1n {0.9 + 0.001})
rinp inp_s vinp 50
rinn inn_s vinn 50

* CONTROLS
vtrk trk_s 0 pwl(0 {vdd} 5n {vdd} 5.1n 0 85n 0 85.1n {vdd} 95n {vdd} 95.1n 0)
vtrk_b trk_b_s 0 pwl(0 0 5n 0 5.1n {vdd} 85n {vdd} 85.1n 0 95n 0 95.1n {vdd})
rtrk trk_s trk 50
rtrk_b trk_b_s trk_b 50
vsh sh_s 0 0
vsh_b sh_b_s 0 {vdd}
vcn cn_s 0 {vdd}
vcn_b cn_b_s 0 0
rsh sh_s sh 50
rsh_b sh_b_s sh_b 50
rcn cn_s cn 50
rcn_b cn_b_s cn_b 50
vclk clk_s 0 pulse(0 {vdd} 9.95n 100p 100p 9.9n 20n)
rclk clk_s clk 50

* TRACK SWITCHES
* Kit transmission gates stand in for the sampling switch and leave the plates floating while held.
xsnp vinp trk topp 0 sky130_fd_pr__nfet_03v3_nvt L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xspp vinp trk_b topp avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1 m=1
xsnn vinn trk topn 0 sky130_fd_pr__nfet_03v3_nvt L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xspn vinn trk_b topn avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1 m=1

* TOP PLATE LOADS
* Four 767.5 fF MIM caps per side give the 3.07 pF of one DAC side.
xcp1 topp 0 sky130_fd_pr__cap_mim_m3_1 W=19.44 L=19.44 MF=1 m=1
xcp2 topp 0 sky130_fd_pr__cap_mim_m3_1 W=19.44 L=19.44 MF=1 m=1
xcp3 topp 0 sky130_fd_pr__cap_mim_m3_1 W=19.44 L=19.44 MF=1 m=1
xcp4 topp 0 sky130_fd_pr__cap_mim_m3_1 W=19.44 L=19.44 MF=1 m=1
xcn1 topn 0 sky130_fd_pr__cap_mim_m3_1 W=19.44 L=19.44 MF=1 m=1
xcn2 topn 0 sky130_fd_pr__cap_mim_m3_1 W=19.44 L=19.44 MF=1 m=1
xcn3 topn 0 sky130_fd_pr__cap_mim_m3_1 W=19.44 L=19.44 MF=1 m=1
xcn4 topn 0 sky130_fd_pr__cap_mim_m3_1 W=19.44 L=19.44 MF=1 m=1

xdut topp topn sh sh_b cn cn_b clk ibias outp outn avdd 0 comparator

.save v(topp) v(topn) v(outp) v(outn) v(avdd)
.tran 5p 186n

.control
run
let top_diff = v(topp) - v(topn)
let kickback_p_mv = 0
let kickback_n_mv = 0
let kickback_diff_mv = 0

* held edges after the first of each hold, window closed before the next track
foreach edge 30e-9 50e-9 70e-9 130e-9 150e-9 170e-9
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
meas tran decision_minus find v(outp) at=175e-9
meas tran supply find v(avdd) at=175e-9
if (decision_plus > supply * 0.9) & (decision_minus < supply * 0.1)
  print kickback_mv kickback_p_mv kickback_n_mv kickback_diff_mv
else
  echo "kickback: the latch did not decide both ways"
end
.endc
.end
