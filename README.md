# Hokan-Monitor

Hokan-Monitor is an 8-bit, 5 MS/s fully differential SAR ADC in SKY130 (sky130A), the diagnostics
converter of an optical-link transceiver: it digitises receive power, laser bias and temperature. It
runs from 1.8 V (1.62 to 1.98 V, -40 to 85 C) with a differential full scale of 1.2 Vpp, so one LSB
is 4.69 mV. The input is sampled on the DAC top plates, and a common-source isolation stage between
the preamplifier and the StrongARM latch keeps latch kickback off the plates.

The analog core is drawn in Magic, one short script a block on the kit's device generators: the
comparator core (preamplifier with its input switches, isolation stage and StrongARM latch), one DAC
side, one sampling switch and the track timing, placed and wired by layout/hokan_analog.tcl. Every
converter bench runs the four leaves as their extracted netlists, with the wiring between them taken
from the extraction of the assembled core (netlist/wires.spice), and the DC inputs also run on the
fully extracted core. The conversion control (rtl/sar_control.sv) is synthesised and routed but not
part of the drawn core; it has a tester mode that freezes the DAC at the state of any code's transition
and streams one decision per clock. A real-number SystemVerilog model (model/) takes its DAC steps,
comparator offset and noise, sampling error, settling and kickback from block simulations at the same
corner and sample, and runs the records that are too long for transistors. doc/datasheet.md has every
figure with its source.

## Block diagram

```
                                    vrefp, vrefn to both DAC sides
                                        |
 vinp --[sample_switch]--+-- topp --[cdac P]
                         |
                         +------------+
                                      v
                                 +--------+    +-----------+    +-----------+
                                 | preamp |--->| isolation |--->| strongarm |--- cmp ---+
                                 +--------+    |   stage   |    |   latch   |           |
                                      ^        +-----------+    +-----------+           |
                         +------------+                               ^ clk             |
                         |                                                              v
 vinn --[sample_switch]--+-- topn --[cdac N]                                    +-------------+
                                                                                | sar_control |--> data[7:0], valid
    trk, trk_b to the sampling switches                  DAC bits <-------------|   (RTL)     |--> decision, decision_valid
    sh, cn to the preamplifier's input switches  <--[track_timing]<-- trk_in ---+-------------+<-- clk, rst_n, test_mode, test_code[7:0]
```

| Block | Source | Netlisted as |
|---|---|---|
| DAC, one side | cells/cdac.sch, written by cells/cdac.py | build/xschem/cdac.spice |
| Sampling switch | cells/sample_switch.sch, written by cells/sample_switch.py | build/xschem/sample_switch.spice |
| Track timing (switch clock order) | cells/track_timing.sch, written by cells/track_timing.py | build/xschem/track_timing.spice |
| Preamplifier | cells/preamp.sch | build/xschem/preamp.spice |
| Isolation stage | cells/isolation_stage.sch | build/xschem/isolation_stage.spice |
| StrongARM latch | cells/strongarm_latch.sch | build/xschem/strongarm_latch.spice |
| Comparator | netlist/comparator.spice over the three blocks above | build/lvs/comparator.spice (for LVS) |
| Comparator layout | layout/comparator.tcl (Magic, the kit's device generators) | build/layout/comparator.gds |
| DAC, sampling switch and track timing layouts | layout/cdac.tcl, layout/sample_switch.tcl, layout/track_timing.tcl | build/layout/ |
| Analog core | netlist/hokan_analog.spice; layout/hokan_analog.tcl places the drawn blocks and wires them | build/layout/hokan_analog.gds, build/lvs/hokan_analog.spice (for LVS) |
| Wiring between the drawn blocks | netlist/wires.spice, written by scripts/core_wires.py from the extracted core (`make wires`) | |
| Converter | netlist/hokan_adc.spice, the analog core and the control | |
| Conversion control | rtl/sar_control.sv, synthesised by scripts/synth_control.tcl | build/synth/ |
| Control layout | flow/run.sh through the kit's stock OpenROAD flow, constraints flow/constraints.sdc | build/flow (`make flow`) |
| Converter model | model/hokan_analog_model.sv, model/hokan_model.sv, runs in model/model_bench.sv | built by the model and agreement benches |

## Results

Every figure below comes from `signoff run signoff/hokan.toml --only spec` on 2026-12-25, with the
comparator extracted from its layout and the other blocks as schematics, worst over the corners tt,
ss_hot, ss_cold and ff_cold unless a corner is named. The dc rows come from `signoff sim` of the dc
bench at each corner and over 20 samples on the same day, after its record was lengthened. The
comparator's own configuration, `signoff run signoff/comparator.toml`, runs the noise row on the
extracted core alone with the same figures, and its DRC and LVS are clean. Rows that miss stand in
`signoff/pending`.

| Row | Limit | Figure | Margin | Where | Source |
|---|---|---|---|---|---|
| enob, 2.49 MHz sine, 4096 conversions | at least 7.0 bit | 7.90 bit | 0.90 bit | ss_hot | model |
| sfdr, same record | at least 50 dBc | 67.2 dBc | 17.2 dB | ss_cold | model |
| dnl, end point, untrimmed, 20 mismatch samples | within 0.5 LSB | 0.086 LSB | 0.41 LSB | tt, sample 20 | model |
| inl, end point, untrimmed, 20 mismatch samples | within 1 LSB | 0.105 LSB | 0.90 LSB | tt, sample 16 | model |
| servo_vs_ramp, all 255 codes | within 0.25 LSB | 0.071 LSB | 0.18 LSB | tt | model |
| model_dc_inputs, eight DC inputs in 20 mismatch samples | within 1 LSB | 1 LSB | none | tt, sample 2 | model |
| agreement, codes 64, 128 and 192 in tester mode | within 0.5 LSB | 0.040 LSB | 0.46 LSB | ss_hot | model and transistors |
| dc_inputs, eight DC inputs | within 1 LSB | 0 LSB | 1 LSB | every corner | transistors |
| dc_inputs_mismatch, the same in 20 mismatch samples | within 1 LSB | 1 LSB | none | tt, sample 15 | transistors |
| sine_tt, ENOB of a 2.42 MHz sine, 64 conversions | at least 7.0 bit | 7.90 bit (SNDR 49.3 dB, SFDR 56.1 dBc) | 0.90 bit | tt | transistors |
| power at 5 MS/s | at most 400 uW | 313.1 uW | 87 uW | tt | transistors |
| noise, estimate from .noise | at most 0.6 mV (stretch 0.4) | 0.176 mV | 0.42 mV | ss_hot | extracted |
| kickback on a top plate | at most 1 mV (stretch 0.3) | 0.243 mV | 0.76 mV | ff_cold | transistors |
| logic_bench, failed checks of 14382 | 0 | 0 | | | RTL around the model |
| logic_reset, output bits unknown after reset | 0 | 0 | | | RTL |
| flow_violations, routing and antenna | 0 | 0 | | | routed control |
| setup_slack, slow corners, 5% derate | at least 0 | 0.315 ns | 0.315 ns | ss_n40C_1v60 | routed control |
| hold_slack, fast corner, 5% derate | at least 0 | 0.122 ns | 0.122 ns | ff_n40C_1v95 | routed control |
| full_scale, against its tt value | within 0.35% | +0.250% | 0.10% | ss_cold | transistors |
| comparator_offset, at the converter input, 20 samples | sigma at most 1.4 mV | 1.11 mV | 0.29 mV | tt | transistors |
| comparator_offset_mean, nominal | at most 0.5 mV | 0.047 mV | 0.45 mV | ff_cold | transistors |
| switch_ron, sampling switch at 0.6, 0.9, 1.2 V | at most 100 ohm | 97.4 ohm | 2.6 ohm | ss_hot | schematic |
| switch_ron_spread | at most 120 ohm | 39.3 ohm | 81 ohm | ss_hot | schematic |
| headroom, least Vds - Vdsat in the comparator | at least 50 mV | 158 mV | 108 mV | ss_cold | block schematics |
| latch_decision, 0.2 mV at the input | at most 3 ns | 1.22 ns | 1.78 ns | ss_cold | block schematics |
| track_order, least gap between switch clock steps | at least 150 ps | 167 ps | 17 ps | ff_cold | schematic |
| track_sequence, end of tracking to gates connected | at most 1500 ps | 1467 ps | 33 ps | ss_hot | schematic |
| decision_settling, residue after the largest DAC step | at most 1/16 LSB | 0.025 LSB | 0.037 LSB | ss_hot | transistors |
| comparator_settling, tau of preamplifier and isolation stage | at most 1.15 ns | 1.72 ns | missed | ss_hot (pending) | extracted |

enob, sfdr, dnl, inl, servo_vs_ramp, agreement, dc_inputs, sine_tt, power, noise, kickback and the
control's rows are the specification's; the others are the project's own, in `signoff/hokan.toml`.
The model's figures are printed by the `model` bench, which simulates its blocks at its own corner
and sample each time. The noise figure is an estimate: ngspice has no periodic noise analysis, so the
bench integrates the .noise of the extracted preamplifier and isolation stage referred to the input,
and adds the latch's own term from a schematic copy of the latch. The clock is high for 4 ns and low
for 16 ns, so that the DAC and preamplifier settle after the routed control's delay at the slow
corners (design review case 15). The crossings outside CI are in doc/crossings.md; they were run
with the earlier 50% clock.

## Commands

`signoff` is a tool that the project needs: it is the project's sign-off, and it must be on PATH. Its
last line is the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing
item is on the pending list.

Convert the default sine at tt and print its codes and ENOB (a few minutes):

    make sine

Pass the tests (netlists, control build and synthesis, the bench tester, comparator layout, unit
tests of the measurement code, then `signoff run` whole on each configuration in signoff/; about 20
minutes on 8 cores):

    make test

`make datasheet` redraws the plots of doc/datasheet.md from the records of the last `signoff run`, and
`make layout_plot` draws the comparator layout. `make crossings` runs each block's shortest bench at
the crossing corners of sweeps/crossings.toml, and `make offset100` runs the offset bench over 100
mismatch samples; neither is part of CI. `make logic` runs the control's self-checking bench around
the model and its reset test in Icarus (a second), as the `logic` bench of signoff/hokan.toml does,
and `make flow` takes the control through the stock OpenROAD flow into build/flow (about 2 minutes).
CI runs `.ci/run`, which checks the tools and the kit, installs the Python packages of
requirements.txt and calls `make test`.
