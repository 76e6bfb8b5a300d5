* Estimated wire loads between blocks, grounded to avss
* Values assume the floorplan of the plan: DAC halves either side of the comparator, switches at the DAC edge.

* CONVERTER
* Top-plate runs from the DAC to the switch and comparator, 10 fF each.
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
