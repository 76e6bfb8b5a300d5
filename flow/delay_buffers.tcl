# CTS balances the latency of every clock-gated subtree against the ungated one, and the calibration
# bank's two gating levels put 14 delay buffers ahead of the conversion registers, which slows every
# DAC line by their delay. The gated flops only take cal_wdata and the sum, whose hold the repair after
# global routing covers, so the buffers are taken out again.
set delay_buffers {}
foreach cell [get_cells -quiet delaybuf_*] {
    lappend delay_buffers [get_full_name $cell]
}
if {[llength $delay_buffers] > 0} {
    remove_buffers {*}$delay_buffers
}
