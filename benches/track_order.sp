Hokan-Monitor track order: switch clocks at the sampling edge and at the start of tracking
.include netlist/wires.spice
.include netlist/comparator.spice
.include benches/bench_sources.spice
.include benches/boot_low.spice

* TRACK CONTROL
vtrk trk_s 0 pwl(0 0 1n 0 1.1n {vdd} 6n {vdd} 6.1n 0)
rtrk trk_s trk_in 50
vlow low_s 0 0
rlow low_s low 50
vhigh high_s 0 {vdd}
rhigh high_s high 50

* INPUT
vinp vinp_s 0 0.9
rinp vinp_s vinp 50
vinn vinn_s 0 0.9
rinn vinn_s vinn 50

* SWITCHES, DAC AND COMPARATOR AS IN THE CONVERTER
xtiming trk_in trk trk_b sh sh_b cn cn_b avdd 0 track_timing
xswitchp vinp topp trk trk_b boot avdd 0 sample_switch
xswitchn vinn topn trk trk_b boot avdd 0 sample_switch
xdacp topp vrefp vrefn avdd 0 low low low low low low low high high high high high high high cdac
xdacn topn vrefp vrefn avdd 0 low low low low low low low high high high high high high high cdac
xcomparator topp topn sh sh_b cn cn_b clk ibias outp outn avdd 0 comparator
xwires topp topn trk trk_b sh sh_b cn cn_b 0 adc_wires

.save v(trk_in) v(trk) v(trk_b) v(sh) v(sh_b) v(cn) v(cn_b) v(avdd)
+ v(xswitchp.gate) v(xswitchn.gate) v(xswitchp.pgate) v(xswitchn.pgate)
.tran 2p 12n
.control
run
let hi = 0.9*v(avdd)
let lo = 0.1*v(avdd)
let mid = 0.5*v(avdd)
meas tran vh find hi at=0.5n
meas tran vl find lo at=0.5n
meas tran vm find mid at=0.5n

* END OF TRACKING
meas tran t_in_f when v(trk_in)=vm fall=1
meas tran t_trk_f90 when v(trk)=vh fall=1
meas tran t_trk_f10 when v(trk)=vl fall=1
meas tran t_trkb_r10 when v(trk_b)=vl rise=1
meas tran t_trkb_r90 when v(trk_b)=vh rise=1
meas tran t_sh_f90 when v(sh)=vh fall=1
meas tran t_sh_f10 when v(sh)=vl fall=1
meas tran t_shb_r10 when v(sh_b)=vl rise=1
meas tran t_shb_r90 when v(sh_b)=vh rise=1
meas tran t_cn_r10 when v(cn)=vl rise=1
meas tran t_cn_r90 when v(cn)=vh rise=1
meas tran t_cnb_f90 when v(cn_b)=vh fall=1
meas tran t_cnb_f10 when v(cn_b)=vl fall=1
meas tran t_trk_m when v(trk)=vm fall=1
meas tran t_trkb_m when v(trk_b)=vm rise=1
let trk_fall_ps = (t_trk_f10 - t_trk_f90)*1e12
let trkb_rise_ps = (t_trkb_r90 - t_trkb_r10)*1e12
let skew_ps = (t_trkb_m - t_trk_m)*1e12
* The switch opens when MN's gate has fallen and MP's gate has risen, a stage behind trk and trk_b.
meas tran t_gatep_f10 when v(xswitchp.gate)=vl fall=1
meas tran t_gaten_f10 when v(xswitchn.gate)=vl fall=1
meas tran t_pgatep_r90 when v(xswitchp.pgate)=vh rise=1
meas tran t_pgaten_r90 when v(xswitchn.pgate)=vh rise=1
let switch_off = max(max(t_gatep_f10, t_gaten_f10), max(t_pgatep_r90, t_pgaten_r90))
let step1 = max(max(t_trk_f10, t_trkb_r90), switch_off)
let gap_trk_sh_ps = (min(t_sh_f90, t_shb_r10) - step1)*1e12
let step2 = max(t_sh_f10, t_shb_r90)
let gap_sh_cn_ps = (min(t_cn_r10, t_cnb_f90) - step2)*1e12
let total_ps = (max(t_cn_r90, t_cnb_f10) - t_in_f)*1e12
let latency_ps = (t_trk_f90 - t_in_f)*1e12
echo "trk_fall_ps = $&trk_fall_ps"
echo "trk_b_rise_ps = $&trkb_rise_ps"
echo "trk_skew_ps = $&skew_ps"
echo "latency_ps = $&latency_ps"
echo "gap_trk_sh_ps = $&gap_trk_sh_ps"
echo "gap_sh_cn_ps = $&gap_sh_cn_ps"
echo "total_ps = $&total_ps"

* START OF TRACKING
meas tran t_in_r when v(trk_in)=vm rise=1
meas tran t_cn_f10 when v(cn)=vl fall=1
meas tran t_cnb_r90 when v(cn_b)=vh rise=1
meas tran t_sh_r10 when v(sh)=vl rise=1
meas tran t_shb_f90 when v(sh_b)=vh fall=1
meas tran t_trk_r10 when v(trk)=vl rise=1
meas tran t_trkb_f90 when v(trk_b)=vh fall=1
let cn_off = max(t_cn_f10, t_cnb_r90)
let gap_cn_sh_ps = (min(t_sh_r10, t_shb_f90) - cn_off)*1e12
meas tran t_gatep_r10 when v(xswitchp.gate)=vl rise=1
meas tran t_gaten_r10 when v(xswitchn.gate)=vl rise=1
meas tran t_pgatep_f90 when v(xswitchp.pgate)=vh fall=1
meas tran t_pgaten_f90 when v(xswitchn.pgate)=vh fall=1
let switch_on = min(min(t_gatep_r10, t_gaten_r10), min(t_pgatep_f90, t_pgaten_f90))
let gap_cn_trk_ps = (min(min(t_trk_r10, t_trkb_f90), switch_on) - cn_off)*1e12
let cn_latency_ps = (cn_off - t_in_r)*1e12
echo "cn_off_latency_ps = $&cn_latency_ps"
echo "gap_cn_sh_ps = $&gap_cn_sh_ps"
echo "gap_cn_trk_ps = $&gap_cn_trk_ps"
let order_gap_ps = min(min(gap_trk_sh_ps, gap_sh_cn_ps), min(gap_cn_sh_ps, gap_cn_trk_ps))
echo "order_gap_ps = $&order_gap_ps"
.endc
.end
