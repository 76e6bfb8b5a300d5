# Hokan-Monitor datasheet

Hokan-Monitor is an 8-bit, 5 MS/s fully differential SAR ADC in SKY130 (sky130A), the diagnostics
converter of an optical-link transceiver. The input is sampled on the top plates of a split-capacitor
DAC, and a common-source isolation stage between the preamplifier and the StrongARM latch keeps latch
kickback off the plates. The conversion control has a tester mode that freezes the DAC at the state of
any code's transition and streams one comparator decision per clock, so that a tester finds any
transition voltage by servoing the input. Two modes keep the specification's behaviour as their
default: bootstrapped sampling (pin boot) and foreground capacitor-weight calibration, whose result
comes out beside the raw code as cal_code.

The analog core is drawn in Magic: the comparator core, one DAC side, one sampling switch and the
track timing, each by its own script, and the core that places and wires them. Every figure on
transistors is simulated with the four leaves as their extracted netlists (capacitance only) and the
wiring between them from the extraction of the assembled core (netlist/wires.spice); the eight DC
inputs also run on the fully extracted core (signoff/hokan_core.toml). Each table says whether a
figure comes from the model, from transistors (the four drawn leaves, extracted), from the fully
extracted core or from the routed control. Figures come from the CI run (`.ci/run`, which runs
`signoff run` on every configuration) on a clean clone of the design on 2026-12-25 (the CI run
below), and the long sine from `make sine_long` on the same day.

## OPERATING CONDITIONS

| Parameter | Value |
|---|---|
| Supply avdd, dvdd | 1.62 to 1.98 V, 1.80 V typical |
| Temperature | -40 to 85 C |
| Clock | 50 MHz, high for 4 ns and low for 16 ns; one conversion every 10 cycles (5 MS/s) |
| Input | vinp, vinn at 0.9 V common mode, 1.2 Vpp differential full scale; 1 LSB = 4.69 mV |
| References | vrefp 1.20551 V, vrefn 0.59449 V (Vr = 0.6110 V), the same at every corner, 100 ohm source each |
| Bias | 10 uA into ibias |
| Corners simulated | tt (1.80 V, 27 C), ss_hot (1.62 V, 85 C), ss_cold (1.62 V, -40 C), ff_cold (1.98 V, -40 C); resistors and capacitors high at the slow corners, low at the fast one |

The latch fires on the rising edge of clk and resolves within 1.3 ns. The control registers its
decision on the falling edge and moves the DAC, which with the preamplifier then settles in the 16 ns
low phase. A 50% clock leaves too little of that phase at the slow corners, where the routed control
takes 3.2 ns to drive the largest DAC group. Vr was set again from the `residue` bench at tt with the
four drawn leaves extracted.

## PINS

| Pin | Direction | Notes |
|---|---|---|
| avdd, avss | supply | analog |
| dvdd, dvss | supply | control |
| vinp, vinn | input | analog input |
| vrefp, vrefn | input | references |
| ibias | input | 10 uA |
| clk | input | 50 MHz, 4 ns high |
| rst_n | input | asynchronous assert, release on the second falling edge |
| test_mode, test_code[7:0] | input | tester mode; taken only as a frame starts tracking |
| data[7:0], valid | output | one result per frame, valid high for one cycle |
| decision, decision_valid | output | tester-mode stream, one decision per cycle, read at the rising edge |
| boot | input | bootstrapped sampling; taken only as a frame starts tracking |
| cal_we, cal_addr[3:0], cal_wdata[11:0] | input | calibration register port, taken on a falling edge of clk |
| cal_code[11:0], cal_valid | output | calibrated input estimate in 1/16 LSB, saturated at 0 and 4095; cal_valid one cycle after valid |

## CONVERTER

| Parameter | tt | ss_hot | ss_cold | ff_cold | Limit | Source |
|---|---|---|---|---|---|---|
| ENOB, 2.49 MHz sine, 4096 conversions | 7.92 bit | 7.90 bit | 7.91 bit | 7.92 bit | at least 7.0 bit | model |
| SFDR, same record | 68.9 dBc | 68.2 dBc | 67.9 dBc | 68.0 dBc | at least 50 dBc | model |
| DNL, end point, untrimmed, worst of 20 mismatch samples | 0.203 LSB (sample 1) | | | | within 0.5 LSB | model |
| INL, end point, untrimmed, worst of 20 mismatch samples | 0.188 LSB (sample 1) | | | | within 1 LSB | model |
| DNL and INL without mismatch | 0.149, 0.134 LSB | 0.119, 0.109 LSB | 0.119, 0.115 LSB | 0.131, 0.107 LSB | | model |
| Tester-mode transitions against a 128-step-per-LSB ramp, all 255 codes | 0.059 LSB | 0.054 LSB | 0.059 LSB | 0.061 LSB | within 0.25 LSB | model |
| Eight DC inputs, largest code error | 0 LSB | 0 LSB | 0 LSB | 0 LSB | within 1 LSB | drawn leaves |
| The same on the fully extracted core | 0 LSB | 0 LSB | 0 LSB | 0 LSB | within 1 LSB | extracted core |
| The same over 20 mismatch samples | 1 LSB (sample 5) | | | | within 1 LSB in every sample | drawn leaves |
| The same over 20 mismatch samples, offset and noise included | 1 LSB (sample 1) | | | | within 1 LSB in every sample | model |
| ENOB, 2.42 MHz sine, 64 conversions, no device noise | 7.98 bit | not run | not run | not run | at least 7.0 bit | drawn leaves |
| SNDR and SFDR, same run | 49.8 dB, 58.6 dBc | | | | | drawn leaves |
| ENOB, 2.48 MHz sine, 256 conversions, no device noise | 7.84 bit | 7.86 bit | not run | 7.96 bit | | drawn leaves, `make sine_long` |
| SNDR and SFDR, same run | 49.0 dB, 61.2 dBc | 49.1 dB, 57.8 dBc | | 49.7 dB, 62.2 dBc | | drawn leaves, `make sine_long` |
| HD2, HD3, largest of HD4 and HD5, same run | -75.1, -65.4, -75.1 dBc | -76.3, -75.3, -68.8 dBc | | -75.5, -73.8, -74.7 dBc | | drawn leaves, `make sine_long` |
| Power at 5 MS/s, bench sources but the signal | 327.4 uW | not run | not run | not run | at most 400 uW | drawn leaves |
| Full scale against its tt value | 0 | +0.239% | +0.244% | -0.209% | within 0.35% | drawn leaves |

DC inputs: both ends, the centres of codes 5 and 250, and the centres of codes 37, 101, 150 and 201.
Power at tt by source: avdd 188.9 uW, dvdd (control as sky130_fd_sc_hd cells) 85.6 uW, vrefp 13.9 uW,
vrefn 20.7 uW, ibias 18.2 uW. The control draws about 5 uW more than its 80 uW line because the DAC
lines are driven through size-4 gates that merge the conversion and tester states. The long sine is
outside CI, from one `make sine_long` on 2026-12-25 with the design of the CI run: a 64-point record
cannot tell the converter from an ideal quantiser, whose SFDR reads anywhere from 54 to 58 dBc in it.
In the 256-point record the largest spur at ss_hot (57.8 dBc) is no harmonic below the fifth.

The transistor-level converter benches run the control in co-simulation, with about 0.2 ns from a
clock edge to a DAC line. The routed control takes up to 3.2 ns at the slow corners. The `settling`
bench and so the model carry the routed delay; with the 16 ns low phase it moves the residue at a
decision by less than 0.03 LSB.

![Model spectrum at its lowest-ENOB corner](plots/model_spectrum.png)

![Model DNL and INL over 20 mismatch samples](plots/model_linearity.png)

![Transistor spectrum at tt](plots/sine_spectrum_tt.png)

## TESTER MODE

With test_mode high when a frame starts tracking, the frame samples the input as usual, and the DAC
then takes the state that a conversion has when it decides the transition of test_code: the groups
above the code's lowest set bit as the code says and every lower group at its tracking state. The
state is applied at the first rising edge after sampling, with the first decision, so that the DAC
never moves while the sampling switch is still closing. That first decision follows the jump of up
to 127 LSB and is marked invalid. The other seven decisions of the frame are valid, and decision = 1
means that the input is above the transition. test_code = 0 has no transition and leaves every group
tracking. A conversion frame leaves decision_valid low, and a tester frame leaves valid low.

| Transition | tt | ss_hot | ss_cold | ff_cold | Source |
|---|---|---|---|---|---|
| Code 64 | -63.977 LSB | -64.117 LSB | -64.164 LSB | -63.930 LSB | drawn leaves |
| Code 128 | -0.008 LSB | +0.008 LSB | -0.008 LSB | -0.008 LSB | drawn leaves |
| Code 192 | +63.977 LSB | +64.133 LSB | +64.148 LSB | +63.914 LSB | drawn leaves |
| Largest gap to the model's transitions | 0.025 LSB | 0.034 LSB | 0.013 LSB | 0.028 LSB | both (limit 0.5 LSB) |

The transistor transitions come from the `agreement` bench: a bench tester in Verilator bisects the
input over +-4 LSB in nine frames, voting the seven valid decisions of each, so each value is within
1/128 LSB of the transition that the converter decides.

## MODEL

The model (model/) is the conversion control's RTL around a real-number SystemVerilog core whose
parameters come from block simulations at the same corner and mismatch sample, run by the `model`
bench each time. The block simulations are on transistors with the four drawn leaves extracted, and
the table below is from the CI run.

| Parameter | tt | ss_hot | ss_cold | ff_cold | From |
|---|---|---|---|---|---|
| Comparator threshold at the converter input | -0.016 mV | -0.016 mV | -0.047 mV | -0.078 mV | `offset` bench |
| Comparator noise at the converter input, rms | 0.194 mV | 0.208 mV | 0.136 mV | 0.162 mV | `noise` bench over the plate gain |
| Sampled noise, rms | 0.052 mV | 0.052 mV | 0.037 mV | 0.051 mV | 2kT/C of the measured plate capacitance |
| Residue at the decision after the largest step | 0.001 LSB | 0.031 LSB | 0.023 LSB | 0.001 LSB | `settling` bench |
| Kickback left on the plates, differential | 0.003 mV | 0.003 mV | 0.006 mV | 0.005 mV | `kickback` bench |
| Full scale against ideal | +0.097% | +0.313% | +0.335% | -0.049% | DAC steps over the sampled gain |
| Sampling aperture at mid-scale | 162 ps | 341 ps | 354 ps | 69 ps | ramp frames of the model's own deck |
| Plate capacitance, one side with the comparator connected | 3.70 pF | 4.26 pF | 5.71 pF | 3.15 pF | charge step in the model's own deck |

The model's own deck runs the converter's analog core (netlist/hokan_analog.spice) with its control
lines driven from the bench. Each frame brings the plates back near balance, where the comparator's
gate charge is that of a decision: a frame for one DAC line samples the input that its ideal step
cancels, and a frame for a level sets the state of the nearest code. From these come the step of
each of the 28 DAC half-groups, the sampled value as a cubic in the input, and the aperture against
level. Noise is drawn from seeded generators. The kickback term is taken with the sign that repeats
the previous decision, the worse case.

## COMPARATOR

| Parameter | tt | ss_hot | ss_cold | ff_cold | Limit | Source |
|---|---|---|---|---|---|---|
| Input-referred noise, estimate from .noise | 0.160 mV | 0.176 mV | 0.114 mV | 0.128 mV | at most 0.6 mV (stretch 0.4 mV) | drawn leaves |
| Kickback, peak on a top plate | 0.108 mV | 0.056 mV | 0.075 mV | 0.223 mV | at most 1 mV (stretch 0.3 mV) | drawn leaves |
| Offset sigma at the converter input, 20 mismatch samples | 1.29 mV | | | | at most 1.4 mV | drawn leaves |
| Nominal offset at the converter input | 0.016 mV | 0.016 mV | 0.047 mV | 0.078 mV | at most 0.5 mV | drawn leaves |
| Preamplifier and isolation stage time constant | 1.38 ns | 1.72 ns | 1.59 ns | 1.09 ns | at most 1.15 ns (missed, out of reach) | drawn leaves |
| Residue after the largest DAC step at the decision, routed control delay | 0.001 LSB | 0.031 LSB | 0.023 LSB | 0.001 LSB | at most 1/16 LSB | drawn leaves |
| Least Vds - Vdsat of the static devices | 182 mV | 161 mV | 158 mV | 200 mV | at least 50 mV | block schematics |
| Latch decision for 0.2 mV | 0.77 ns | 1.14 ns | 1.22 ns | 0.56 ns | at most 3 ns | block schematics |

The noise figure is an estimate: ngspice has no periodic noise analysis, so the bench integrates the
.noise of the extracted preamplifier and isolation stage referred to the input, and adds the latch's
own thermal noise at its mean gm over the integration window, from a schematic copy of the latch.
The time constant misses the plan's 1.15 ns because the drawn wiring loads the preamplifier and
isolation outputs, and attempts to close it raised the offset or the power (doc/design_notes.md).
The decision settling that it was set for holds with the 16 ns low phase.

![Comparator offset at tt](plots/offset_tt.png)

## CONTROL

| Parameter | Value | Limit | Source |
|---|---|---|---|
| Failed checks of the self-checking bench (14382 checks) | 0 | 0 | RTL around the model |
| Output bits unknown after reset | 0 | 0 | RTL in Icarus |
| Routing and antenna violations | 0 | 0 | routed control |
| Worst setup slack, slow corners, 5% derate | 0.315 ns | at least 0 | routed control |
| Worst hold slack, fast corner, 5% derate | 0.122 ns | at least 0 | routed control |

The control goes through the kit's stock OpenROAD flow (sky130hd) by flow/run.sh, with the
constraints of flow/constraints.sdc. Each DAC group must leave the control in time to settle to
1/16 LSB of its step before the next rising edge, and cmp arrives up to 2 ns after the rising edge.

## LAYOUT

The analog core is drawn in Magic, one script a block on the kit's own device generators, and
assembled by layout/hokan_analog.tcl, which places the blocks and draws only the wires between them.
Each block and the core pass DRC with no error in the KLayout deck and in Magic's full rules, and LVS,
in their own configurations (signoff/comparator.toml, cdac.toml, sample_switch.toml,
track_timing.toml and hokan_core.toml).

| Block | Size | Area | Matching and parasitics |
|---|---|---|---|
| Comparator core | 118.4 x 68.9 um | 8154 um2 | preamplifier pair in common centroid (ABBA over BAAB) with dummy fingers, isolation pair interdigitated with dummies, loads interleaved with dummy segments, latch mirrored about its axis |
| DAC, one side | 76.4 x 100.7 um | 7692 um2 | 256 units of 12 fF on a 4.05 um pitch with a ring of 68 dummies; each group's halves on interleaved sites about the array centre; top plate as met4 straps over the units only; bottom-plate lines in met2 under the plates, with each unit's own shields under the gaps; drivers on the south edge |
| Sampling switch, one side | 13.3 x 10.1 um | 134 um2 | native NMOS in five 10 um fingers with the PMOS beside it; input and top plate on opposite sides |
| Track timing | 67.8 x 34.9 um | 2365 um2 | pfets over nfets in the order of the chain; trk and trk_b leave at the middle of the north edge, so both switches see the same run |
| Analog core | 246.0 x 182.4 um | 44873 um2 | DAC sides either side of the comparator, switches at the DACs' north edges, timing between them, drivers, clock and output facing the control to the south |

The DAC's top plate reads 6.73 fF to avss and nothing to a driver input in its own extraction, and
the core's top-plate runs add 2.87 fF on the P side and 5.39 fF on the N side, where topn crosses the
comparator's width to reach its input. Each half-group's step is within 0.048 LSB of its weight at every
corner (`dac_step` bench).

![Analog core](plots/hokan_analog_layout.png)

![DAC, one side, with each group in its own colour](plots/cdac_layout.png)

![Comparator layout](plots/comparator_layout.png)

![Sampling switch](plots/sample_switch_layout.png)

![Track timing](plots/track_timing_layout.png)

## SAMPLING

| Parameter | tt | ss_hot | ss_cold | ff_cold | Limit | Source |
|---|---|---|---|---|---|---|
| Switch Ron, largest of 0.6, 0.9 and 1.2 V | 57.7 ohm | 94.9 ohm | 69.2 ohm | 33.1 ohm | at most 100 ohm | drawn switch |
| Switch Ron spread over the same levels | 19.8 ohm | 39.5 ohm | 36.8 ohm | 9.4 ohm | at most 120 ohm | drawn switch |
| Least gap between switch clock steps | 217 ps | 314 ps | 345 ps | 163 ps | at least 150 ps | drawn leaves |
| End of tracking to gates connected | 1002 ps | 1401 ps | 1405 ps | 752 ps | at most 1500 ps | drawn leaves |
| Half-group step against its weight, largest | 0.040 LSB | 0.033 LSB | 0.033 LSB | 0.048 LSB | at most 1/16 LSB | drawn DAC |
| Top plate and the longer run, to quiet nets | 12.12 fF | 12.12 fF | 12.12 fF | 12.12 fF | at most 10 fF (missed) | drawn DAC and core |

## PLOTS

scripts/plot_datasheet.py (`make datasheet`) writes the plots from the records of the CI run: the
model's spectrum at its lowest-ENOB corner, the spread of its DNL and INL over the 20 mismatch samples
at tt, the 64 codes of the transistor sine at tt, and the 20 offset samples at tt. scripts/plot_layout.py
(`make layout_plot`) draws every drawn block and the core from build/layout/.
