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
part of the drawn core; it has a tester mode that freezes the DAC at the state of any code's
transition and streams one decision per clock. Two modes keep the specification's behaviour as their
default. With boot high, the sampling switches take their gates from bootstrap capacitors, which
flattens their Ron over the input range. Foreground calibration fits the DAC's half-group steps and
the offset to tester-mode transitions (measure/calibration.py), and the control adds the written steps
into a calibrated output, cal_code, in 1/16 LSB. A real-number SystemVerilog model (model/) takes its
DAC steps, comparator offset and noise, sampling error, settling and kickback from block simulations
at the same corner and sample, and runs the records that are too long for transistors.
doc/datasheet.md has every figure with its source.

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
 vinn --[sample_switch]--+-- topn --[cdac N]                                    +-------------+--> data[7:0], valid
                                                                                | sar_control |--> decision, decision_valid
    trk, trk_b to the sampling switches                  DAC bits <-------------|   (RTL)     |--> cal_code[11:0], cal_valid
    sh, cn to the preamplifier's input switches  <--[track_timing]<-- trk_in ---|             |<-- clk, rst_n, test_mode, test_code[7:0]
    boot (registered) to both sampling switches  <------------------------------+-------------+<-- boot, cal_we, cal_addr[3:0], cal_wdata[11:0]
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

Every figure below comes from the CI run (`.ci/run`) of commit dd100da on a clean clone on
2026-12-25, worst over the corners tt, ss_hot, ss_cold and ff_cold unless a corner is named.
Transistor figures run the four drawn leaves (DAC, sampling switch, track timing, comparator) as
extracted netlists with the wiring of the extracted core; dc_inputs on the fully extracted core comes
from signoff/hokan_core.toml in the same run. Each drawn leaf and the core pass DRC and LVS in their
own configurations. Rows that miss stand in `signoff/pending`.

| Row | Limit | Figure | Margin | Where | Source |
|---|---|---|---|---|---|
| enob, 2.49 MHz sine, 4096 conversions | at least 7.0 bit | 7.89 bit | 0.89 bit | ss_hot | model |
| sfdr, same record | at least 50 dBc | 64.4 dBc | 14.4 dBc | ff_cold | model |
| dnl, end point, untrimmed, 20 mismatch samples | within 0.5 LSB | 0.180 LSB (sample 2) | | tt | model |
| inl, end point, untrimmed, 20 mismatch samples | within 1 LSB | 0.200 LSB (sample 2) | | tt | model |
| servo_vs_ramp, all 255 codes | within 0.25 LSB | 0.067 LSB | 0.183 LSB | tt, ss_hot | model |
| model_dc_inputs, eight DC inputs in 20 mismatch samples | within 1 LSB | 1 LSB (sample 2) | | tt | model |
| agreement, codes 64, 128 and 192 in tester mode | within 0.5 LSB | 0.056 LSB | 0.444 LSB | ff_cold | model and drawn leaves |
| dc_inputs, eight DC inputs | within 1 LSB | 0 LSB | 1 LSB | tt | drawn leaves |
| dc_inputs on the fully extracted core | within 1 LSB | 0 LSB | 1 LSB | tt | extracted core |
| dc_inputs_mismatch, the same in 20 mismatch samples | within 1 LSB | 1 LSB (sample 11) | none | tt | drawn leaves |
| sine_tt, ENOB of a 2.42 MHz sine, 64 conversions | at least 7.0 bit | 8.01 bit | 1.01 bit | tt | drawn leaves |
| power at 5 MS/s | at most 400 uW | 333.6 uW with the kit's plain cell netlists | fails at tt with the control's cells as drawn | tt (pending) | drawn leaves, control as the kit's plain cell netlists |
| noise, estimate from .noise | at most 0.6 mV (stretch 0.4) | 0.176 mV | 0.424 mV | ss_hot | drawn leaves |
| kickback on a top plate | at most 1 mV (stretch 0.3) | 0.223 mV | 0.777 mV | ff_cold | drawn leaves |
| logic_bench, failed checks of 112214 | 0 | 0 | | | RTL around the model |
| logic_reset, output bits unknown after reset | 0 | 0 | | | RTL |
| flow_violations, routing and antenna | 0 | 0 | | | routed control |
| setup_slack, slow corners, 5% derate | at least 0 | 0.022 ns | 0.022 ns | ss_n40C_1v60 | routed control |
| hold_slack, fast corner, 5% derate | at least 0 | 0.125 ns | 0.125 ns | ff_n40C_1v95 | routed control |
| full_scale, against its tt value | within 0.35% | +0.294% | 0.056% | ss_cold | drawn leaves |
| comparator_offset, at the converter input, 20 samples | sigma at most 1.4 mV | 0.927 mV (1.12 mV over 100 samples, `make offset100`) | 0.473 mV | tt | drawn leaves |
| comparator_offset_mean, nominal | at most 0.5 mV | 0.047 mV | 0.453 mV | ff_cold | drawn leaves |
| switch_ron, sampling switch at 0.6, 0.9, 1.2 V | at most 100 ohm | 95.0 ohm | 5.0 ohm | ss_hot | drawn switch |
| switch_ron_spread | at most 120 ohm | 39.5 ohm | 80.5 ohm | ss_hot | drawn switch |
| headroom, least Vds - Vdsat in the comparator | at least 50 mV | 158.5 mV | 108.5 mV | ss_cold | block schematics |
| latch_decision, 0.2 mV at the input | at most 3 ns | 1.22 ns | 1.78 ns | ss_cold | block schematics |
| track_order, least gap between switch clock steps | at least 150 ps | 166.5 ps | 16.5 ps | ff_cold | drawn leaves |
| track_sequence, end of tracking to gates connected | at most 1500 ps | 1444.8 ps | 55.2 ps | ss_cold | drawn leaves |
| decision_settling, residue after the largest DAC step | at most 1/16 LSB | 0.030 LSB | 0.032 LSB | ss_hot | drawn leaves |
| dac_step_error, half-group step against its weight | at most 1/16 LSB | 0.048 LSB | 0.015 LSB | ff_cold | drawn DAC |
| top_plate_load, array top plate and the longer run | at most 10 fF | 12.11 fF | missed | every corner (pending) | drawn DAC and core |
| comparator_settling, tau of preamplifier and isolation stage | at most 1.15 ns | 1.72 ns | missed | ss_hot (pending, out of reach) | drawn leaves |
| switch_ron_boot, boot mode at 0.6, 0.9, 1.2 V | at most 100 ohm | 47.6 ohm | 52.4 ohm | ss_hot | drawn switch |
| switch_ron_spread_boot | at most 10 ohm | 2.22 ohm | 7.78 ohm | ss_hot | drawn switch |
| boot_charge, bootstrap capacitor after one hold from empty | at least 99% | 99.997% | 0.997% | ss_hot | drawn switch |
| full_scale_boot, against its own tt value | within 0.35% | -0.129% | 0.221% | ff_cold | drawn leaves |
| dc_inputs_boot, boot high from reset, empty bootstrap capacitors | within 1 LSB | 1 LSB | none | every corner | drawn leaves |
| boot_stress_margin, switch devices to their ratings | at least 0 V | -0.107 V | missed | ff_cold (pending) | drawn leaves |
| enob_boot, model in boot mode | at least 7.0 bit | 7.90 bit | 0.90 bit | ff_cold | model |
| sfdr_boot, same record | at least 50 dBc | 67.4 dBc | 17.4 dBc | tt | model |
| cal_centre_error, calibrated value to bin centre, codes 1 to 254 | within 1/8 LSB | 0.091 LSB | 0.034 LSB | tt | model |
| cal_centre_error over 20 mismatch samples | within 1/8 LSB | 0.142 LSB (sample 3) | | tt (pending) | model |

enob, sfdr, dnl, inl, servo_vs_ramp, agreement, dc_inputs, sine_tt, power, noise, kickback and the
control's rows are the specification's; the others are the project's own, in `signoff/hokan.toml`.
The model's figures are printed by the `model` bench, which simulates its blocks at its own corner
and sample each time. The noise figure is an estimate: ngspice has no periodic noise analysis, so the
bench integrates the .noise of the extracted preamplifier and isolation stage referred to the input,
and adds the latch's own term from a schematic copy of the latch. The clock is high for 4 ns and low
for 16 ns, so that the DAC and preamplifier settle after the routed control's delay at the slow
corners (design review case 15). The crossings outside CI are in doc/crossings.md; they ran before the
bootstrapped switch cell and the calibration logic were added, and have not run again since.

## Commands

`signoff` is a tool that the project needs: it is the project's sign-off, and it must be on PATH. Its
last line is the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing
item is on the pending list.

Convert the default sine at tt and print its codes and ENOB (a few minutes):

    make sine

Pass the tests (netlists, control build and synthesis, the bench tester, the layouts of the four
leaves and the core with their LVS netlists, unit tests of the measurement code, then `signoff run`
whole on each configuration in signoff/, the converter's beside the others):

    make test

`make datasheet` redraws the plots of doc/datasheet.md from the records of the last `signoff run`, and
`make layout_plot` draws every drawn block and the core. `make wires` extracts the leaves and the
core and writes netlist/wires.spice again. `make crossings` runs each block's shortest bench at the
crossing corners of sweeps/crossings.toml, `make sine_long` runs the transistor sine over 256
conversions at tt, ss_hot and ff_cold (about 40 minutes each, side by side), `make calibrate` runs
the capacitor-weight calibration on transistors at the same three corners (over two hours each;
`CALIBRATE_BENCH=calibrate_midscale` takes about 40 minutes), and `make offset100` runs the offset
bench over 100 mismatch samples; none of these is part of CI. `make logic` runs the
control's self-checking bench around the model and its reset test in Icarus (a second), as the
`logic` bench of signoff/hokan.toml does, and `make flow` takes the control through the stock
OpenROAD flow into build/flow (about 12 minutes on a loaded machine with the calibration logic).

CI runs `.ci/run`, which checks the tools and the kit, installs the Python packages of
requirements.txt and calls `make test`. Before the two modes, the CI run on a clean clone took 35.5
minutes of wall time. With them it is three times the 30 minutes that CI aims at: the CI run of commit
dd100da on a clean clone with an empty HOME took 89.5 minutes and passed, of which the converter's
rows took 71 minutes and its six planted faults 13. The model bench's 24 runs and the power bench
(about 21 minutes alone, about 40 beside the other benches) are the longest.
