Comparator noise and settling at the latch input
.include netlist/wires.spice
.include netlist/comparator.spice
.include build/xschem/strongarm_latch.spice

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
* The core is probed only at its ports and labelled nets (pa_p, pa_n, la_p, la_n), so this
* deck runs on the drawn comparator. The latch term needs the input pair's gm while it
* integrates, which a drawn core does not expose: it comes from this schematic copy of the
* latch, on its own supply, with both inputs at the core's latch common mode.
vevald evald_s 0 {vdd}
revald evald_s evald 1
vevalclk evalclk_s 0 pulse(0 {vdd} 1n 100p 100p 5n 10n)
revalclk evalclk_s evalclk 50
vevalp evalp_s 0 {0.9 + 0}
revalp evalp_s evalp 50
vevaln evaln_s 0 {0.9 + 0}
revaln evaln_s evaln 50
xeval evalclk evalp evaln evaloutp evaloutn evald 0 strongarm_latch

.control
op
let latch_cm = (v(xdut.la_p) + v(xdut.la_n)) / 2
set latch_cm_value = "$&latch_cm"
print latch_cm

* LATCH NOISE ESTIMATE
* Thermal noise of both input devices at their mean gm over the integration window, which runs
* from the tail gate crossing half supply to the regeneration nodes falling by 0.4 V (the
* cross-coupled PMOS turning on). Taken at 358 K for every corner.
alter @vevalp[dc] = $latch_cm_value
alter @vevaln[dc] = $latch_cm_value
save xeval.clk_i xeval.xp xeval.xn evald @m.xeval.xmin1.msky130_fd_pr__nfet_01v8[gm]
tran 1p 2n
let regen = (v(xeval.xp) + v(xeval.xn)) / 2 - v(evald) + 0.4
let tail_gate = v(xeval.clk_i) - v(evald) / 2
meas tran window_start when tail_gate=0 rise=1
meas tran window_stop when regen=0 fall=1
meas tran latch_gm avg @m.xeval.xmin1.msky130_fd_pr__nfet_01v8[gm] from=window_start to=window_stop
let integration_ps = (window_stop - window_start) * 1e12
let latch_noise_mv = sqrt(2 * 4 * 1.380649e-23 * 358.15 / latch_gm / (2 * integration_ps * 1e-12)) * 1000
set latch_noise_value = "$&latch_noise_mv"
print latch_gm integration_ps latch_noise_mv

* GAIN AND BANDWIDTH
save all
ac dec 20 1k 10g
let gain_curve = vm(xdut.la_p, xdut.la_n)
meas ac gain find gain_curve at=1k
let preamp_curve = vm(xdut.pa_p, xdut.pa_n)
meas ac preamp_gain find preamp_curve at=1k
let gain_normal = gain_curve / gain
meas ac bandwidth when gain_normal=0.7071 fall=1
let tau_ns = 1e9 / (2 * pi * bandwidth)
print tau_ns
set gain_value = "$&gain"

* NOISE
* Integrated from 1 kHz, the lowest bin of a 4096-point record at 5 MS/s.
noise v(xdut.la_p, xdut.la_n) vinp dec 20 1k 10g
setplot noise2
let chain_mv = onoise_total / $gain_value * 1000
let latch_term_mv = $latch_noise_value / $gain_value
let noise_mv = sqrt(chain_mv^2 + latch_term_mv^2)
print chain_mv latch_term_mv noise_mv
.endc
.end
