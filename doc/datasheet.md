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
`signoff run` on every configuration) of commit dd100da on a clean clone on 2026-12-25 (the CI run
below). The Ron plot of the boot-mode section comes from one `signoff sim` run of the switch benches
at each corner on the same drawn leaves during design, and the long sine from `make sine_long` on the
same day with the design before the two modes.

## OPERATING CONDITIONS

| Parameter | Value |
|---|---|
| Supply avdd, dvdd | 1.62 to 1.98 V, 1.80 V typical |
| Temperature | -40 to 85 C |
| Clock | 50 MHz, high for 4 ns and low for 16 ns; one conversion every 10 cycles (5 MS/s) |
| Input | vinp, vinn at 0.9 V common mode, 1.2 Vpp differential full scale; 1 LSB = 4.69 mV. The rows hold with each input driven through 50 ohm, and the top plates (plate capacitance in the MODEL table) track for two clock cycles, 40 ns |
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
| ENOB, 2.49 MHz sine, 4096 conversions | 7.91 bit | 7.89 bit | 7.91 bit | 7.90 bit | at least 7.0 bit | model |
| SFDR, same record | 67.2 dBc | 68.4 dBc | 67.7 dBc | 64.4 dBc | at least 50 dBc | model |
| DNL, end point, untrimmed, worst of 20 mismatch samples | 0.180 LSB (sample 2) | | | | within 0.5 LSB | model |
| INL, end point, untrimmed, worst of 20 mismatch samples | 0.200 LSB (sample 2) | | | | within 1 LSB | model |
| DNL without mismatch | 0.141 LSB | 0.143 LSB | 0.119 LSB | 0.202 LSB | | model |
| INL without mismatch | 0.167 LSB | 0.135 LSB | 0.110 LSB | 0.169 LSB | | model |
| Tester-mode transitions against a 128-step-per-LSB ramp, all 255 codes | 0.067 LSB | 0.067 LSB | 0.051 LSB | 0.059 LSB | within 0.25 LSB | model |
| Eight DC inputs, largest code error | 0 LSB | 0 LSB | 0 LSB | 0 LSB | within 1 LSB | drawn leaves |
| The same on the fully extracted core | 0 LSB | 0 LSB | 0 LSB | 0 LSB | within 1 LSB | extracted core |
| The same over 20 mismatch samples | 1 LSB (sample 11) | | | | within 1 LSB in every sample | drawn leaves |
| The same over 20 mismatch samples, offset and noise included | 1 LSB (sample 2) | | | | within 1 LSB in every sample | model |
| ENOB, 2.42 MHz sine, 64 conversions, no device noise | 8.01 bit | not run | not run | not run | at least 7.0 bit | drawn leaves |
| SNDR and SFDR, same run | 50.0 dB, 57.4 dBc | | | | | drawn leaves |
| ENOB, 2.48 MHz sine, 256 conversions, no device noise | 7.84 bit | 7.86 bit | not run | 7.96 bit | | drawn leaves, `make sine_long` |
| SNDR and SFDR, same run | 49.0 dB, 61.2 dBc | 49.1 dB, 57.8 dBc | | 49.7 dB, 62.2 dBc | | drawn leaves, `make sine_long` |
| HD2, HD3, largest of HD4 and HD5, same run | -75.1, -65.4, -75.1 dBc | -76.3, -75.3, -68.8 dBc | | -75.5, -73.8, -74.7 dBc | | drawn leaves, `make sine_long` |
| Power at 5 MS/s, bench sources but the signal | fails at tt with the control's cells as drawn; 333.6 uW with the kit's plain cell netlists | not run | not run | not run | at most 400 uW | drawn leaves, control as the kit's plain cell netlists |
| Full scale against its tt value | +0.020% | +0.258% | +0.294% | -0.202% | within 0.35% | drawn leaves |

DC inputs: both ends, the centres of codes 5 and 250, and the centres of codes 37, 101, 150 and 201.
The power figure is from the `power` bench at tt, with the control as the kit's plain cell netlists
at transistor level (803 cells, 9890 transistors): 333.6 uW, of which avdd 190.3 uW, dvdd (the
control) 90.6 uW, vrefp 13.8 uW, vrefn 20.6 uW and ibias 18.2 uW, averaged over three frames after
the first result. vrefn sinks current, and the bench's post counts it as a 1.8 V supply delivering
that current. Those netlists carry no junction areas and no wiring inside the cells, so the figure
is low: a run outside the project's benches, with each of the control's cells as its extracted
netlist, fails the row at tt. It stands in signoff/pending until the converter is measured as one
macro. The deck starts at power-up with reset held and runs on KLU; one run takes about 21 minutes.
Before the two modes the same bench read 327.4 uW (avdd 188.9 uW, dvdd 85.6 uW). The long sine is
outside CI, from one `make sine_long` on 2026-12-25 with the design before the two modes: a 64-point
record cannot tell the converter from an ideal quantiser, whose SFDR reads anywhere from 54 to 58
dBc in it. In the 256-point record the largest spur at ss_hot (57.8 dBc) is no harmonic below the
fifth.

The transistor-level converter benches run the control in co-simulation, with about 0.2 ns from a
clock edge to a DAC line. The routed control takes up to 3.18 ns at the slow corners, where its
constraints hold every DAC line to 3.2 ns. The `settling`
bench and so the model carry the routed delay, and with the 16 ns low phase the residue at the
decision after the largest step stays within 1/16 LSB at every corner (COMPARATOR).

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
| Code 64 | -63.945 LSB | -64.117 LSB | -64.133 LSB | -63.758 LSB | drawn leaves |
| Code 128 | +0.008 LSB | +0.008 LSB | +0.008 LSB | -0.008 LSB | drawn leaves |
| Code 192 | +63.945 LSB | +64.117 LSB | +64.164 LSB | +63.742 LSB | drawn leaves |
| Largest gap to the model's transitions | 0.017 LSB | 0.025 LSB | 0.019 LSB | 0.056 LSB | both (limit 0.5 LSB) |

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
| Comparator threshold at the converter input | -0.016 mV | 0.016 mV | 0.016 mV | -0.047 mV | `offset` bench |
| Comparator noise at the converter input, rms | 0.194 mV | 0.208 mV | 0.136 mV | 0.162 mV | `noise` bench over the plate gain |
| Sampled noise, rms | 0.052 mV | 0.052 mV | 0.037 mV | 0.051 mV | 2kT/C of the measured plate capacitance |
| Residue at the decision after the largest step | 0.001 LSB | 0.030 LSB | 0.022 LSB | 0.001 LSB | `settling` bench |
| Kickback left on the plates, differential | 0.003 mV | 0.003 mV | 0.006 mV | 0.005 mV | `kickback` bench |
| Full scale against ideal | -0.033% | +0.285% | +0.343% | -0.223% | DAC steps over the sampled gain |
| Sampling aperture at mid-scale | 138 ps | 300 ps | 277 ps | 57 ps | ramp frames of the model's own deck |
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
| Offset sigma at the converter input, 20 mismatch samples | 0.927 mV (1.12 mV over 100 samples, below) | | | | at most 1.4 mV | drawn leaves |
| Nominal offset at the converter input | 0.016 mV | 0.016 mV | 0.016 mV | 0.047 mV | at most 0.5 mV | drawn leaves |
| Preamplifier and isolation stage time constant | 1.38 ns | 1.72 ns | 1.59 ns | 1.09 ns | at most 1.15 ns (missed, out of reach) | drawn leaves |
| Residue after the largest DAC step at the decision, routed control delay | 0.001 LSB | 0.030 LSB | 0.022 LSB | 0.001 LSB | at most 1/16 LSB | drawn leaves |
| Least Vds - Vdsat of the static devices | 181.8 mV | 160.8 mV | 158.5 mV | 199.8 mV | at least 50 mV | block schematics |
| Latch decision for 0.2 mV | 0.77 ns | 1.14 ns | 1.22 ns | 0.56 ns | at most 3 ns | block schematics |

The noise figure is an estimate: ngspice has no periodic noise analysis, so the bench integrates the
.noise of the extracted preamplifier and isolation stage referred to the input, and adds the latch's
own thermal noise at its mean gm over the integration window, from a schematic copy of the latch.
The time constant misses the plan's 1.15 ns because the drawn wiring loads the preamplifier and
isolation outputs, and attempts to close it raised the offset or the power (doc/design_notes.md).
The decision settling that it was set for holds with the 16 ns low phase.

The offset sigma over the row's 20 samples reads low. Over 100 samples it read 1.12 mV, from one
`make offset100` at tt on 2026-12-25 with the comparator drawn and the other three leaves still
schematics (doc/design_notes.md); a 20-sample sigma of this comparator moves by about 16% from one
set of samples to the next. Budget the offset from the 100-sample figure.

![Comparator offset at tt](plots/offset_tt.png)

## CONTROL

| Parameter | Value | Limit | Source |
|---|---|---|---|
| Failed checks of the self-checking bench (112214 checks) | 0 | 0 | RTL around the model |
| Output bits unknown after reset | 0 | 0 | RTL in Icarus |
| Routing and antenna violations | 0 | 0 | routed control |
| Worst setup slack, slow corners, 5% derate | 0.022 ns | at least 0 | routed control |
| Worst hold slack, fast corner, 5% derate | 0.125 ns | at least 0 | routed control |
| Latest DAC line after the falling edge of clk, slow corners, 5% derate | 3.18 ns | 3.2 ns, held by the constraints | routed control, `flow/run.sh` by hand |
| Cells and transistors, synthesised | 803 cells, 9890 transistors | | `make control` |
| Area, routed | 13155 um2 cells in a 173 x 173 um die, 46% utilisation | | routed control |
| Power of the control at tt, three frames | 90.6 uW on the kit's plain cell netlists, low (below) | 100 uW in the plan | control as the kit's plain cell netlists, `power` bench |

The control goes through the kit's stock OpenROAD flow (sky130hd) by flow/run.sh, with the
constraints of flow/constraints.sdc. Every DAC line must leave the control within 3.2 ns of the
falling edge at the slow corners, as the settling bench assumes, and cmp arrives up to 2 ns after
the rising edge.
The calibrated sum is formed from the registered code, a cycle before cal_code takes it, so the
worst setup path still ends at a conversion register behind cmp, and no adder lies on it.

The self-checking bench checks conversions and tester mode around the model with its ideal core, and
the two modes: each calibration register written through the port and seen in cal_code, a write at
every cycle of a frame (cal_valid low for that frame only), cal_code against a sum formed in the
bench from the registered decisions and the register values over random inputs and register sets,
both ends of the range with every step 2% off and offsets of +4 and -4 LSB (no wrap, cal_code
saturated), and a change of boot at every cycle of a frame, which reaches the sampling switches only
as the next frame starts tracking.

The calibration bank draws no clock power between writes, because each register has its own clock,
gated by its write, and the calibrated sum moves once a frame. On the kit's plain cell netlists the
control draws 90.6 uW at tt in the `power` bench, against 85.6 uW before the two modes and the
plan's 100 uW. The figure is low for the reason given under CONVERTER, and no bench of the project
runs the control's cells as drawn yet. The settling bench takes the routed delay to the latest DAC
line at each corner: 3.2 ns at the slow corners, which the constraints hold (3.18 ns at ss_n40C_1v60
and 2.73 ns at ss_100C_1v60 as routed), 1.50 ns at tt and 1.02 ns at the fast corner, from
flow/sta.tcl on the control of one `flow/run.sh` run by hand on 2026-12-25, whose setup and hold
slacks equal those of the CI run.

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
| Sampling switch, one side | 26.8 x 80.5 um | 2157 um2 | native NMOS in five 10 um fingers with the PMOS beside it, input and top plate on opposite sides; the 23 x 23 um bootstrap capacitor on one side of the NMOS and the thick-oxide bootstrap devices and the mode logic on the other, off the top plate and the input; ports on met3 at the west edge |
| Track timing | 67.8 x 34.9 um | 2364 um2 | pfets over nfets in the order of the chain; trk and trk_b leave at the middle of the north edge, so both switches see the same run |
| Analog core | 246.0 x 200.1 um | 49210 um2 | DAC sides either side of the comparator, switches at the DACs' north edges, timing between them, drivers, clock and output facing the control to the south |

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
| Switch Ron, largest of 0.6, 0.9 and 1.2 V | 57.7 ohm | 95.0 ohm | 69.2 ohm | 33.1 ohm | at most 100 ohm | drawn switch |
| Switch Ron spread over the same levels | 19.8 ohm | 39.5 ohm | 36.8 ohm | 9.4 ohm | at most 120 ohm | drawn switch |
| Least gap between switch clock steps | 227.1 ps | 320.4 ps | 345.4 ps | 166.5 ps | at least 150 ps | drawn leaves |
| End of tracking to gates connected | 992.9 ps | 1409.7 ps | 1444.8 ps | 732.9 ps | at most 1500 ps | drawn leaves |
| Half-group step against its weight, largest | 0.040 LSB | 0.033 LSB | 0.033 LSB | 0.048 LSB | at most 1/16 LSB | drawn DAC |
| Top plate and the longer run, to quiet nets | 12.11 fF | 12.11 fF | 12.11 fF | 12.11 fF | at most 10 fF (missed) | drawn DAC and core |

## BOOTSTRAPPED SAMPLING

With boot high as a frame starts tracking, the native NMOS of each sampling switch takes its gate
from a bootstrap capacitor instead of the track clock, and the PMOS stays off. The capacitor (CB, a
1.07 pF cap_mim_m3_1) is charged to avdd while the converter holds and is placed between the input
and the gate while it tracks, so the gate sits near vin + 0.87 x avdd as drawn. Ron is then nearly
flat over the input range, and the channel charge that the switch releases as it opens no longer
follows the signal. With boot low the cell is the transmission gate of the specification: the
bootstrap capacitor stays at avdd with its lower plate on avss, and the gate swings from avss to avdd
with the track clock. boot is taken like test_mode, so a change converts right from the next frame.
The frame that follows reset is always a transmission-gate frame, and its hold phase charges an empty
capacitor, so the first bootstrapped frame after power-up converts normally.

Every device that can see more than 1.98 V between two of its terminals is a g5v0d10v5 device, with
the n-wells of the thick PMOS on the boosted node, or the native 3.3 V NMOS, except the 1.8 V
devices: the mode logic, MBD, which clamps the capacitor's lower plate, and the PMOS of the
transmission gate. At ff_cold the edges around them take those past 1.98 V (below). The ratings used
below are each device family's nominal voltage plus 10% (1.98 V, 3.63 V and 5.5 V).

| Parameter | tt | ss_hot | ss_cold | ff_cold | Limit | Source |
|---|---|---|---|---|---|---|
| Ron in boot mode, largest of 0.6, 0.9 and 1.2 V | 33.5 ohm | 47.6 ohm | 27.0 ohm | 21.5 ohm | at most 100 ohm | drawn switch |
| Ron spread in boot mode over the same levels | 1.32 ohm | 2.22 ohm | 1.27 ohm | 0.69 ohm | at most 10 ohm | drawn switch |
| Bootstrap capacitor after one hold phase from empty | 100% | 99.997% | 99.999% | 100% | at least 99% | drawn switch |
| Full scale in boot mode against its tt value | -0.002% | +0.097% | +0.086% | -0.129% | within 0.35% | drawn leaves |
| Eight DC inputs with boot high from reset, largest code error | 1 LSB | 1 LSB | 1 LSB | 1 LSB | within 1 LSB | drawn leaves |
| Least margin of a switch device to its rating, same record | +0.066 V | +0.232 V | +0.217 V | -0.107 V | at least 0 V (missed at ff_cold) | drawn leaves |
| ENOB in boot mode, 2.49 MHz sine, 4096 conversions | 7.91 bit | 7.90 bit | 7.92 bit | 7.90 bit | at least 7.0 bit | model |
| SFDR in boot mode, same record | 67.4 dBc | 67.8 dBc | 69.0 dBc | 67.6 dBc | at least 50 dBc | model |

The Ron rows come from the `switch_boot` bench, which measures Ron while tracking after a hold phase
with real clock edges, and the DC and stress rows from the `dc_boot` bench, which starts with both
bootstrap capacitors empty. The model's boot-mode figures take their sampling parameters from the
model's own deck with boot high. The other blocks of the model do not see the mode.

Boot mode's gain at tt is 0.99176 of the transmission gate's with the same Vr, so its full scale is
0.82% wider and the DC inputs at both ends read one code inward, within the 1 LSB row. The
references are shared by both modes and were set from the transmission gate. The stress row misses
at ff_cold, where the supply is already at the 1.98 V rating: the rising edge of trk_b kicks the mode
logic's boot_b to 2.087 V, and trk and the clamp node to 2.03 and 2.05 V, and the PMOS gate follows
trk_b's undershoot to 2.001 V from its well. The thick devices keep wide margins (the NMOS gate
reaches 3.05 V against 3.63 V). The row stands in signoff/pending with three attempts in
doc/design_notes.md. With boot low, the default, the same kick passes 1.98 V at ff_cold as well: a
run of the eight DC inputs in that mode, outside the project's benches, took MIN_boot, MIP_boot,
MNA_clamp, MPB_clamp, MBD and MTP_pgate past it. No bench of the project records the stress in that
mode.

![Sampling switch Ron in both modes at every corner](plots/switch_ron_modes.png)

![Model spectrum in boot mode at its lowest-ENOB corner](plots/model_boot_spectrum.png)

## CALIBRATION

Foreground calibration removes the weight errors of the drawn DAC, the comparator offset and the
full-scale error at the conditions where it is done. With the converter offline, a tester servos the
transitions of 27 codes in tester mode: 128, 64, 192, 128 +- 2^g, 2^g and 256 - 2^g for g = 0 to 5.
measure/calibration.py fits the offset and the 14 half-group steps (group 6 to 0, falling and rising)
to them by least squares, and rounds the 15 register values jointly, so that the reported value of
every code lands nearest the centre of its fitted bin. A set of codes that leaves a step unsolved, or
a value that does not fit its register, is refused; the model bench then holds such a value at the
end of its register's range, as the bank would, and reports cal_saturated = 1. The host then writes the registers through the
port, one a clock, taken on a falling edge of clk. The codes near both ends are needed because the
sampled value bends slightly towards full scale, and steps fitted near midscale alone extrapolate
that bend.

The nominal weights of a code r add up to 16r + 8 in 1/16 LSB, half an LSB included, so the control
adds to 16r + 8 only the offset and, for each group, the deviation of the step that the code took:
the rising step's where bit g + 1 of the code is 1, the falling step's where it is 0. The terms are
gated by the registered code and summed in one carry-save tree in 14 bits, which settles once a
frame, after data, and saturates into cal_code at 0 and 4095. No adder sits between cmp and its
register, and the sum draws no power between results. cal_code is the input estimate in 1/16 LSB on the
0 to 256 LSB scale, valid with cal_valid one cycle after valid. cal_valid stays low for a frame in
which a register was written. With the reset values cal_code = 16 x data + 8.

| Address | Register | Width | Unit | Reset |
|---|---|---|---|---|
| 0 | offset | 8 bits signed, cal_wdata[7:0] | 1/16 LSB | 0 |
| 1 + g (g = 0 to 6) | falling step of group g less 2^g LSB | 6 bits signed, cal_wdata[5:0] | 1/16 LSB | 0 |
| 8 + g (g = 0 to 6) | rising step of group g less 2^g LSB | 6 bits signed, cal_wdata[5:0] | 1/16 LSB | 0 |
| 15 | none, a write is ignored | | | |

Each register has its own clock, gated by its write, so the bank draws no clock power between
writes. A single conversion still lands in a bin about 1 LSB wide, so calibration cannot place one
conversion of a DC input closer than its bin. What it makes exact is the value reported for each
bin: cal_code / 16 lies near the centre of the bin that the converter decides, (T(k) + T(k+1)) / 2.
The estimate of a code is its last transition plus or minus half an LSB, so a bin w LSB wide still
reports (w - 1)/2 from its centre.

| Parameter | tt | ss_hot | ss_cold | ff_cold | Limit | Source |
|---|---|---|---|---|---|---|
| Reported value against its bin centre, codes 1 to 254, calibrated | 0.091 LSB | 0.084 LSB | 0.081 LSB | 0.082 LSB | within 1/8 LSB | model |
| The same over 20 mismatch samples | 0.142 LSB (sample 3; 20 samples, 3 above 1/8 LSB) | | | | within 1/8 LSB (missed) | model |
| The same, raw code (16 x code + 8) | 0.129 LSB | 0.340 LSB | 0.295 LSB | 0.309 LSB | | model |
| INL of the calibrated value against the bin centres | 0.102 LSB | 0.092 LSB | 0.098 LSB | 0.091 LSB | | model |
| Midscale procedure on transistors, codes 126 to 129 | 0.0625 LSB (raw 0.125) | 0.031 LSB (raw 0.094) | not run | 0.047 LSB (raw 0.156) | within 1/8 LSB | drawn leaves, `make calibrate` |

The model rows come from the `model` bench, which servos all 255 codes, solves from the chosen codes,
writes the registers through the control's port and reads cal_code over its slow ramp. cal_code
equalled the solver's own formula for every code. Codes 0 and 255 are left out because their bins
are open. The row misses in mismatch samples, where the bend of the sampled value leaves the
transitions near codes 170 to 210 up to 0.1 LSB from any set of step weights. It stands in
signoff/pending.

On transistors, `make calibrate CALIBRATE_BENCH=calibrate_midscale` runs the procedure on the whole
converter with the drawn leaves, with a bench tester in Verilator: the 15 midscale codes are servoed,
the registers written through the port, and six DC inputs converted (codes 0 and 255 and the centres
of codes 126 to 129). The figures above compare cal_code / 16 with the servoed centres of codes 126 to
129, from one run at each corner (about 40 minutes each) on the design before the bootstrapped switch
and the final form of the control's calibration logic were merged. Every cal_code equalled the
solver's. The whole procedure (`make calibrate`, the 27
codes and both transitions of the dc bench's inner inputs, 78 us of simulation) takes over two hours a
corner and has not run.

![Reported value against bin centre, before and after calibration, model at tt](plots/calibration_centres.png)

## PLOTS

scripts/plot_datasheet.py (`make datasheet`) writes the plots from the records of the CI run: the
model's spectrum at its lowest-ENOB corner in each sampling mode, the spread of its DNL and INL over
the 20 mismatch samples at tt, the 64 codes of the transistor sine at tt, the 20 offset samples at tt,
the sampling switch's Ron in both modes at every corner, and the reported value of every code against
its bin centre before and after calibration at tt. The offset histogram and the transistor spectrum
at tt are still those of the CI run before the two modes, because the run named above had not
reached those benches when the plots were drawn. scripts/plot_layout.py
(`make layout_plot`) draws every drawn block and the core from build/layout/.
