Comparator noise, gain and headroom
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
vinp inp_s 0 dc {0.9 + 0} ac 0.5
vinn inn_s 0 dc {0.9 + 0} ac -0.5
rinp inp_s topp 50
rinn inn_s topn 50

* CONTROLS
* Short switch open, connect switch closed, latch held in reset.
vsh sh_s 0 0
vsh_b sh_b_s 0 {vdd}
vcn cn_s 0 {vdd}
vcn_b cn_b_s 0 0
vclk clk_s 0 0
rsh sh_s sh 50
rsh_b sh_b_s sh_b 50
rcn cn_s cn 50
rcn_b cn_b_s cn_b 50
rclk clk_s clk 50

xdut topp topn sh sh_b cn cn_b clk ibias outp outn avdd 0 comparator

* A failed or symmetric operating point leaves the output latch at mid-rail.
.nodeset v(outp)=0 v(outn)={vdd}

* LATCH AT EVALUATION
* A second latch on its own supply, with both inputs at the latch common mode, is
* clocked once so that its input pair gm can be read as evaluation starts.
vevald evald 0 {vdd}
vevalclk evalclk_s 0 pulse(0 {vdd} 1n 100p 100p 5n 10n)
revalclk evalclk_s evalclk 50
eevalp evalp 0 xdut.la_p 0 1
eevaln evaln 0 xdut.la_p 0 1
xeval evalclk evalp evaln evaloutp evaloutn evald 0 strongarm_latch

.control
op

* HEADROOM
let latch_cm = (v(xdut.la_p) + v(xdut.la_n)) / 2
let supply_ua = -i(vavdd) * 1e6
let margin_preamp_diode = (@m.xdut.xpreamp.xmb.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xpreamp.xmb.msky130_fd_pr__nfet_01v8[vdsat]) * 1000
let margin_preamp_tail = (@m.xdut.xpreamp.xmt.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xpreamp.xmt.msky130_fd_pr__nfet_01v8[vdsat]) * 1000
let margin_preamp_m1 = (@m.xdut.xpreamp.xm1.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xpreamp.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]) * 1000
let margin_preamp_m2 = (@m.xdut.xpreamp.xm2.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xpreamp.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]) * 1000
let margin_isolation_tail = (@m.xdut.xisolation.xmt.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xisolation.xmt.msky130_fd_pr__nfet_01v8[vdsat]) * 1000
let margin_isolation_m1 = (@m.xdut.xisolation.xm1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xisolation.xm1.msky130_fd_pr__nfet_01v8[vdsat]) * 1000
let margin_isolation_m2 = (@m.xdut.xisolation.xm2.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xisolation.xm2.msky130_fd_pr__nfet_01v8[vdsat]) * 1000
let sat_margin_mv = margin_preamp_diode
foreach margin margin_preamp_tail margin_preamp_m1 margin_preamp_m2 margin_isolation_tail margin_isolation_m1 margin_isolation_m2
  if $margin < sat_margin_mv
    let sat_margin_mv = $margin
  end
end
print latch_cm supply_ua sat_margin_mv
print margin_preamp_diode margin_preamp_tail margin_preamp_m1 margin_preamp_m2
print margin_isolation_tail margin_isolation_m1 margin_isolation_m2

* LATCH NOISE ESTIMATE
* Thermal noise of both input devices at their peak gm, averaged over a 100 ps
* integration (noise bandwidth 5 GHz), at 358 K for every corner. The delay bench
* resolves in 0.3 to 0.5 ns, so 100 ps is a short, pessimistic integration time.
save xdut.la_p xdut.la_n @m.xeval.xmin1.msky130_fd_pr__nfet_01v8[gm]
tran 2p 2n
let latch_gm = vecmax(@m.xeval.xmin1.msky130_fd_pr__nfet_01v8[gm])
let latch_noise_mv = sqrt(2 * 4 * 1.380649e-23 * 358.15 / latch_gm / (2 * 100e-12)) * 1000
set latch_noise_value = "$&latch_noise_mv"
print latch_gm latch_noise_mv

* GAIN AND BANDWIDTH
ac dec 20 1k 10g
let gain_curve = vm(xdut.la_p, xdut.la_n)
meas ac gain find gain_curve at=1k
let gain_normal = gain_curve / gain
meas ac bandwidth when gain_normal=0.7071 fall=1
let tau_ns = 1e9 / (2 * pi * bandwidth)
print tau_ns
set gain_value = "$&gain"

* NOISE
* Integrated from 1 kHz, the lowest bin of a 4096-point record at 5 MS/s.
save all
noise v(xdut.la_p, xdut.la_n) vinp dec 20 1k 10g
setplot noise2
let chain_mv = onoise_total / $gain_value * 1000
let noise_mv = sqrt(chain_mv^2 + ($latch_noise_value / $gain_value)^2)
print chain_mv noise_mv
.endc
.end
