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
    -dont_use *dfxbp* -dont_use *edf* -dont_use *sdf* -dont_use *lpflow* -dont_use *dlr* -dont_use *dlxb* -dont_use *dlxtn* -dont_use *dlclkp* -dont_use *dlygate*
yosys opt_merge

# LOGIC
yosys abc -liberty $liberty -dont_use *lpflow* -dont_use *probe* -dont_use *clkdly* -dont_use *dlygate*
yosys setundef -zero
yosys hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
yosys opt_clean -purge

# DRIVE STRENGTH
# The DAC lines drive the bottom-plate inverters, up to about 200 fF on group 6, and the clock
# inverter drives every falling-edge flop. Whatever cell ABC left on a DAC line is taken in its size 4.
yosys chtype -set sky130_fd_sc_hd__clkinv_4 w:clk %co1:+\[A\] t:sky130_fd_sc_hd__*inv_* %i
yosys select -assert-count 1 w:clk %co1:+\[A\] t:sky130_fd_sc_hd__clkinv_4 %i

set dac_lines "w:dac_p_rp w:dac_p_rn w:dac_n_rp w:dac_n_rn %u %u %u"
yosys tee -q -o $out/cells.txt stat
set stat [open $out/cells.txt]
set used [regexp -all -inline {sky130_fd_sc_hd__\w+} [read $stat]]
close $stat
set kit [open $liberty]
set cells [read $kit]
close $kit
foreach type [lsort -unique $used] {
    regsub {_[0-9]+$} $type _4 strong
    if {$strong ne $type && [string first "cell (\"$strong\")" $cells] >= 0} {
        yosys chtype -set $strong {*}$dac_lines %ci1:+\[X,Y,Q\] t:$type %i
    }
}
yosys select -assert-count 28 {*}$dac_lines %ci1:+\[X,Y,Q\] t:* %i
yosys select -assert-none {*}$dac_lines %ci1:+\[X,Y,Q\] t:* %i t:sky130_fd_sc_hd__*_4 %d

# PORT ALIASES
yosys insbuf -buf sky130_fd_sc_hd__buf_1 A X o:*
yosys check -assert
yosys tee -o $out/sar_control.stat stat -liberty $liberty
yosys write_verilog -noattr -noexpr -nohex -nodec $out/sar_control.v
