* Estimated wire loads between blocks, grounded to avss
* Values assume the floorplan of the plan: DAC halves either side of the comparator, switches at the DAC edge.

* COMPARATOR
.subckt comparator_wires pa_p pa_n la_p la_n nbias outp outn clk avss
cpa_p pa_p avss 6f
cpa_n pa_n avss 6f
cla_p la_p avss 4f
cla_n la_n avss 4f
cnbias nbias avss 12f
coutp outp avss 8f
coutn outn avss 8f
cclk clk avss 10f
.ends comparator_wires

* CONVERTER
* Top-plate runs from the DAC to the switch and comparator, 10 fF each, inside the 45 fF tracking budget.
.subckt adc_wires topp topn trk trk_b sh sh_b cn cn_b avss
ctopp topp avss 10f
ctopn topn avss 10f
ctrk trk avss 20f
ctrk_b trk_b avss 20f
csh sh avss 8f
csh_b sh_b avss 8f
ccn cn avss 8f
ccn_b cn_b avss 8f
.ends adc_wires
