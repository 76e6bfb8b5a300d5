# Hokan-Monitor

Hokan-Monitor is an 8-bit, 5 MS/s fully differential SAR ADC in SKY130 (sky130A), the diagnostics
converter of an optical-link transceiver: it digitises receive power, laser bias and temperature. It
runs from 1.8 V (1.62 to 1.98 V, -40 to 85 C) with a differential full scale of 1.2 Vpp, so one LSB
is 4.69 mV. The input is sampled on the DAC top plates, and a common-source isolation stage between
the preamplifier and the StrongARM latch keeps latch kickback off the plates.

This is a first cut: every analog block is drawn as a schematic and simulated with junction areas and
estimated wire loads. The model, tester mode, the control's own benches and flow, and the comparator
layout are not built yet; `signoff/pending` lists them.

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
    trk, trk_b to the sampling switches                  DAC bits <-------------|   (RTL)     |<-- clk, rst_n
    sh, cn to the preamplifier's input switches  <--[track_timing]<-- trk_in ---+-------------+
```

| Block | Source | Netlisted as |
|---|---|---|
| DAC, one side | cells/cdac.sch, written by cells/cdac.py | build/xschem/cdac.spice |
| Sampling switch | cells/sample_switch.sch, written by cells/sample_switch.py | build/xschem/sample_switch.spice |
| Track timing (switch clock order) | cells/track_timing.sch, written by cells/track_timing.py | build/xschem/track_timing.spice |
| Preamplifier | cells/preamp.sch | build/xschem/preamp.spice |
| Isolation stage | cells/isolation_stage.sch | build/xschem/isolation_stage.spice |
| StrongARM latch | cells/strongarm_latch.sch | build/xschem/strongarm_latch.spice |
| Comparator, converter, wire loads | netlist/*.spice | |
| Conversion control | rtl/sar_control.sv, synthesised by scripts/synth_control.tcl | build/synth/ |

## Results

Every figure below comes from one `signoff run signoff/hokan.toml` on 2026-12-24, on the schematic
(no layout is extracted yet), worst over the corners tt, ss_hot, ss_cold and ff_cold unless a corner
is named. The run ended SIGNOFF OPEN: every row that it failed stands in `signoff/pending`.

| Row | Limit | Figure | Where |
|---|---|---|---|
| sine_tt, ENOB of a 2.42 MHz sine, 64 conversions | at least 7.0 bit | 7.96 bit (SNDR 49.7 dB, SFDR 56.8 dBc) | tt |
| dc_inputs, eight DC inputs | within 1 LSB | 1 LSB | ss_hot, ss_cold, ff_cold (0 at tt) |
| power at 5 MS/s | at most 400 uW | 273.2 uW | tt |
| noise, estimate from .noise | at most 0.6 mV (stretch 0.4) | 0.263 mV | ss_hot |
| kickback on a top plate | at most 1 mV (stretch 0.3) | 0.143 mV | ff_cold |
| comparator_offset, 20 mismatch samples | sigma at most 1.4 mV | 1.31 mV | tt |
| switch_ron, sampling switch at 0.6, 0.9, 1.2 V | at most 100 ohm | 89.1 ohm | ss_hot |
| switch_ron_spread | at most 120 ohm | 25.0 ohm | ss_cold |
| headroom, least Vds - Vdsat in the comparator | at least 50 mV | 128 mV | ss_hot |
| track_order, least gap between switch clock steps | at least 150 ps | 172 ps | ff_cold |
| track_sequence, end of tracking to gates connected | at most 1500 ps | 1378 ps | ss_hot |
| model rows, agreement, control bench, reset test, flow | | not built | pending |

comparator_offset, switch_ron, switch_ron_spread, headroom, track_order and track_sequence are the
project's own rows, in `signoff/hokan.toml`; the others are the specification's.

## Commands

`signoff` is a tool that the project needs: it is the project's sign-off, and it must be on PATH. Its
last line is the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing
item is on the pending list.

Convert the default sine at tt and print its codes and ENOB (a few minutes):

    make sine

Pass the tests (netlists, control build and synthesis, unit tests of the measurement code, then
`signoff run` whole on each configuration in signoff/; about 10 minutes on 8 cores):

    make test

`make datasheet` redraws the plots of doc/datasheet.md from the records of the last `signoff run`.
CI runs `.ci/run`, which checks the tools and the kit, installs the Python packages of
requirements.txt and calls `make test`.
