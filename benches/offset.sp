Hokan-Monitor offset: comparator input-referred offset by a clocked slow ramp
.include netlist/wires.spice
.include netlist/comparator.spice
.include benches/bench_sources.spice

* INPUT
* Differential ramp from -8 to +8 mV at 0.2 mV a clock, through the bench's 50 ohm.
vinp vinp_s 0 pwl(0 {0.9 - 0.004} 10n {0.9 - 0.004} 1610n {0.9 + 0.004})
vinn vinn_s 0 pwl(0 {0.9 + 0.004} 10n {0.9 + 0.004} 1610n {0.9 - 0.004})
rinp vinp_s topp 50
rinn vinn_s topn 50

* SWITCH STATE
* Short open and gates connected, as during a conversion.
vlow low_s 0 0
rlow low_s low 50
vhigh high_s 0 {vdd}
rhigh high_s high 50

xcomparator topp topn low high high low clk ibias outp outn avdd 0 comparator

.save v(outp) v(topp) v(topn)
.tran 20p 1615n
.control
run
let vd = (v(topp) - v(topn)) * 1000

* The first decision that reads high marks the threshold, taken half a ramp step below.
meas tran tflip when v(outp)=0.9 rise=1 td=15n
let tedge = tflip - 1n
meas tran vd_edge find vd at=$&tedge
let offset_mv = vd_edge - 0.1
print offset_mv
.endc
.end
