set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out build/synth
file mkdir $out

# ELABORATE
yosys read_liberty -lib $liberty
yosys read_slang rtl/sar_control.sv
yosys hierarchy -check -top sar_control
yosys synth -top sar_control -flatten

# FLOPS
# Negative-edge flops come out as positive-edge ones behind a shared clock inverter,
# because the kit has a negative-edge flop with reset only in size 1.
yosys dfflibmap -liberty $liberty \
    -dont_use *dfrtn* -dont_use *dfbbn* -dont_use *dfbbp* -dont_use *dfsbp* -dont_use *dfrbp* \
    -dont_use *dfxbp* -dont_use *edf* -dont_use *sdf* -dont_use *lpflow* -dont_use *dl*
yosys opt_merge

# LOGIC
yosys abc -liberty $liberty -dont_use *lpflow* -dont_use *probe* -dont_use *clkdly* -dont_use *dlygate*
yosys setundef -zero
yosys hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
yosys opt_clean -purge

# DRIVE STRENGTH
# The DAC lines drive the bottom-plate inverters, up to about 200 fF on group 6,
# and the clock inverter drives every flop. The n-side lines come from inverters.
foreach port {dac_p_rp dac_p_rn} {
    yosys chtype -set sky130_fd_sc_hd__dfrtp_4 w:$port %ci1:+\[Q\] t:sky130_fd_sc_hd__dfrtp_1 %i
    yosys chtype -set sky130_fd_sc_hd__dfstp_4 w:$port %ci1:+\[Q\] t:sky130_fd_sc_hd__dfstp_1 %i
}
yosys chtype -set sky130_fd_sc_hd__clkinv_4 w:clk %co1:+\[A\] t:sky130_fd_sc_hd__*inv_* %i
foreach port {dac_n_rp dac_n_rn} {
    yosys chtype -set sky130_fd_sc_hd__inv_4 w:$port %ci1:+\[Y\] t:sky130_fd_sc_hd__*inv_1 %i
}
yosys select -assert-count 1 w:clk %co1:+\[A\] t:sky130_fd_sc_hd__clkinv_4 %i
yosys select -assert-count 14 w:dac_p_rp w:dac_p_rn %u %ci1:+\[Q\] t:sky130_fd_sc_hd__dfrtp_4 t:sky130_fd_sc_hd__dfstp_4 %u %i
yosys select -assert-count 14 w:dac_n_rp w:dac_n_rn %u %ci1:+\[Y\] t:sky130_fd_sc_hd__inv_4 %i

# PORT ALIASES
yosys insbuf -buf sky130_fd_sc_hd__buf_1 A X o:*
yosys check -assert
yosys tee -o $out/sar_control.stat stat -liberty $liberty
yosys write_verilog -noattr -noexpr -nohex -nodec $out/sar_control.v
