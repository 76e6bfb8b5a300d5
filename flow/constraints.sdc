# CLOCK
# The comparator latch and the tester see clk at this port, not through our tree, so every port
# delay below counts from the port.
# 4 ns high, so that the DAC and the preamplifier settle in a 16 ns low phase.
create_clock -name clk -period 20.0 -waveform {0 4} [get_ports clk]

# The comparator and DAC paths run from one clock edge to the other, so the setup margin covers
# duty-cycle error as well as jitter.
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_input_transition 0.1 [get_ports clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS
# cmp comes from the latch's output NAND pair, whose devices are about those of an inv_1.
set_input_transition 0.1 [get_ports {rst_n test_mode test_code[*] boot cal_we cal_addr[*] cal_wdata[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y [get_ports cmp]

# LOADS
# Groups 6 and 5 drive the bottom-plate inverters of 64 and 32 units. The smaller groups' inverters
# are near minimum size, so their lines are mostly the run across the array.
set_load 0.2 [get_ports {dac_p_rp[6] dac_p_rn[6] dac_n_rp[6] dac_n_rn[6]}]
set_load 0.1 [get_ports {dac_p_rp[5] dac_p_rn[5] dac_n_rp[5] dac_n_rn[5]}]
set_load 0.05 [get_ports {dac_p_rp[4] dac_p_rn[4] dac_n_rp[4] dac_n_rn[4]}]
set_load 0.05 [get_ports {dac_p_rp[3] dac_p_rn[3] dac_n_rp[3] dac_n_rn[3]}]
set_load 0.05 [get_ports {dac_p_rp[2] dac_p_rn[2] dac_n_rp[2] dac_n_rn[2]}]
set_load 0.05 [get_ports {dac_p_rp[1] dac_p_rn[1] dac_n_rp[1] dac_n_rn[1]}]
set_load 0.05 [get_ports {dac_p_rp[0] dac_p_rn[0] dac_n_rp[0] dac_n_rn[0]}]
set_load 0.02 [get_ports trk]

# sample_boot runs along the core's south edge and up the channel to both sampling switches.
set_load 0.05 [get_ports sample_boot]

# A pad's OUT pin is about 37 fF, and the run to the pad ring adds about as much again.
set_load 0.08 [get_ports {data[*] valid decision decision_valid cal_code[*] cal_valid}]

# COMPARATOR
# The latch fires on the rising edge and resolves 0.2 mV within 1.22 ns at ss_cold (headroom bench).
# 2 ns leaves room for smaller inputs within the 4 ns high phase. Its output latch holds through the
# reset phase, so cmp never moves before a rising edge.
set_input_delay -clock clk -max 2.0 [get_ports cmp]
set_input_delay -clock clk -min 0.0 [get_ports cmp]

# TESTER INPUTS
# The tester changes test_mode and test_code just after a falling edge, a frame ahead of the falling
# edge that takes them. Its driver, the board and the input pad take 1 to 5 ns.
set_input_delay -clock clk -clock_fall -max 5.0 [get_ports {test_mode test_code[*]}]
set_input_delay -clock clk -clock_fall -min 1.0 [get_ports {test_mode test_code[*]}]

# MODE AND CALIBRATION INPUTS
# The host drives boot and the register port like the tester pins. A write takes effect on the
# falling edge after cal_we rises, so each register's flops capture cal_wdata on the same edge
# that launched it, through the gated clock's extra latency. The 1 ns hold bound covers that latency.
set mode_inputs [get_ports {boot cal_we cal_addr[*] cal_wdata[*]}]
set_input_delay -clock clk -clock_fall -max 5.0 $mode_inputs
set_input_delay -clock clk -clock_fall -min 1.0 $mode_inputs

# RESET
# rst_n is asynchronous and reaches only the two-flop synchroniser, which takes its release on a
# falling edge. It keeps a 5 ns bound on its run and no hold check. The zero input delay only
# gives the bound a start.
set_input_delay -clock clk 0.0 [get_ports rst_n]
set_max_delay 5.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# DAC AND TRACKING
# The settling bench starts every group 3.2 ns after the falling edge at the slow corners, and group g
# then settles to 1/16 LSB of its step in (g + 4) ln 2 time constants of 1.15 ns, at most 8 ns of the
# 16 ns low phase. So every line is held to 3.2 ns from the falling edge. Without this bound the
# repair left a minimum inverter on a 0.1 pF line, 4.3 ns out. The 0.2 ns gives back the clock
# uncertainty that the setup check also takes, so the bound is 3.2 ns after the 4 ns high phase.
set_output_delay -clock clk -max [expr {20.0 - 0.2 - 4.0 - 3.2}] \
    [get_ports {dac_p_rp[*] dac_p_rn[*] dac_n_rp[*] dac_n_rn[*]}]

# trk and sample_boot get the group-6 budget. The preamplifier settles from its shorted inputs, so a
# late start shrinks the first decision's overdrive without changing its sign.
set_output_delay -clock clk -max [expr {10 * log(2) * 1.15}] [get_ports {trk sample_boot}]

# The tester state moves the DAC on the rising edge of the first decision, which is marked invalid,
# so the latch asks for no hold time on these lines.
set_output_delay -clock clk -min 0.0 [get_ports {dac_p_rp[*] dac_p_rn[*] dac_n_rp[*] dac_n_rn[*] trk sample_boot}]

# PAD OUTPUTS
# The tester strobes on the next falling edge, and the pad and board take up to half a period.
set pad_outputs [get_ports {data[*] valid decision decision_valid cal_code[*] cal_valid}]
set_output_delay -clock clk -clock_fall -max 10.0 $pad_outputs
set_output_delay -clock clk -clock_fall -min 0.0 $pad_outputs
