# Hokan-Monitor datasheet

8-bit, 5 MS/s fully differential SAR ADC, SKY130 (sky130A). The comparator core is drawn in Magic and
every figure here is simulated with its extracted netlist (capacitance only). The DAC, the sampling
switches and the track timing are schematics with junction areas and the estimated wire loads of
netlist/wires.spice. Figures come from `signoff run signoff/hokan.toml --only spec` of 2026-12-25, and
the comparator's own figures from `signoff run signoff/comparator.toml` of the same day, unless a row
names another run. The model is not built yet, so no figure here comes from it.

## OPERATING CONDITIONS

| Parameter | Value |
|---|---|
| Supply avdd, dvdd | 1.62 to 1.98 V, 1.80 V typical |
| Temperature | -40 to 85 C |
| Clock | 50 MHz, one conversion every 10 cycles (5 MS/s) |
| Input | vinp, vinn at 0.9 V common mode, 1.2 Vpp differential full scale; 1 LSB = 4.69 mV |
| References | vrefp 1.20485 V, vrefn 0.59515 V (Vr = 0.6097 V), the same at every corner, 100 ohm source each |
| Bias | 10 uA into ibias |
| Corners simulated | tt (1.80 V, 27 C), ss_hot (1.62 V, 85 C), ss_cold (1.62 V, -40 C), ff_cold (1.98 V, -40 C); resistors and capacitors high at the slow corners, low at the fast one |

Vr is slightly larger than 0.6 V because the tracking load on each top plate and the sampling
switch's signal-dependent injection both widen the sampled difference. Vr was set once from the
`residue` bench at tt with the extracted comparator.

## CONVERTER

| Parameter | tt | ss_hot | ss_cold | ff_cold | Limit |
|---|---|---|---|---|---|
| Largest error over eight DC inputs | 0 LSB | 0 LSB | 0 LSB | 0 LSB | within 1 LSB |
| The same over 20 mismatch samples | 1 LSB (sample 15) | | | | within 1 LSB in every sample |
| Full scale against its tt value | 0.000% | +0.197% | +0.250% | -0.196% | within 0.35% (project row) |
| Transition 5\|6 from ideal | -0.013 LSB | -0.261 LSB | -0.319 LSB | +0.230 LSB | |
| Transition 127\|128 from ideal | -0.017 LSB | +0.003 LSB | +0.003 LSB | -0.044 LSB | |
| Transition 249\|250 from ideal | -0.001 LSB | +0.232 LSB | +0.303 LSB | -0.237 LSB | |
| ENOB, 2.42 MHz sine, 64 conversions, no device noise | 7.94 bit | not run | not run | not run | at least 7.0 bit (model, every corner: not built) |
| SNDR, same run | 49.6 dB | | | | |
| SFDR, same run | 57.7 dBc | | | | at least 50 dBc (model: not built) |
| Power at 5 MS/s, bench sources but the signal | 283.4 uW | not run | not run | not run | at most 400 uW at tt |

DC inputs: both ends, the centres of codes 5 and 250, and the centres of codes 37, 101, 150 and 201.
The transition errors come from the residue at the comparator input with the DAC stepped as the
control steps it, scaled by a group-3 step in the same run.

Power at tt by source: avdd 186.3 uW, dvdd (control as sky130_fd_sc_hd cells) 54.1 uW, vrefp 9.9 uW,
vrefn 14.8 uW, ibias 18.2 uW.

![Output spectrum at tt](plots/sine_spectrum_tt.png)

## COMPARATOR

| Parameter | tt | ss_hot | ss_cold | ff_cold | Limit |
|---|---|---|---|---|---|
| Input-referred noise, estimate from .noise | 0.160 mV | 0.176 mV | 0.114 mV | 0.128 mV | at most 0.6 mV (stretch 0.4 mV) |
| Latch term of that noise, schematic latch copy | 0.025 mV | 0.022 mV | 0.013 mV | 0.026 mV | |
| Kickback, peak on a top plate | 0.124 mV | 0.064 mV | 0.092 mV | 0.243 mV | at most 1 mV (stretch 0.3 mV) |
| Offset sigma at the converter input, 20 mismatch samples | 1.11 mV | | | | at most 1.4 mV (project row) |
| Nominal offset at the converter input | 0.016 mV | 0.016 mV | 0.016 mV | 0.047 mV | at most 0.5 mV (project row) |
| Preamplifier gain | 6.1 | 6.3 | 7.6 | 6.0 | |
| Preamplifier and isolation gain | 28.3 | 29.0 | 43.3 | 29.5 | |
| Their bandwidth | 115 MHz | 93 MHz | 100 MHz | 146 MHz | tau at most 1.15 ns (project row, missed) |
| Residue after the largest DAC step, at the decision | 0.035 LSB | 0.185 LSB | 0.116 LSB | 0.004 LSB | at most 1/16 LSB (project row, missed) |
| Latch input common mode, block schematics | 1.41 V | 1.17 V | 1.20 V | 1.65 V | |
| Least Vds - Vdsat of the static devices, block schematics | 182 mV | 161 mV | 158 mV | 200 mV | at least 50 mV (project row) |
| Latch decision for 0.2 mV, block schematics | 0.77 ns | 1.14 ns | 1.22 ns | 0.56 ns | at most 3 ns (project row) |
| Comparator current from avdd, latch clocked, block schematics | 94.4 uA | 93.1 uA | 90.5 uA | 94.2 uA | |

The noise figure is an estimate: ngspice has no periodic noise analysis, so the bench integrates the
.noise of the extracted preamplifier and isolation stage loaded by the latch, referred to the input,
and adds the latch's own thermal noise at its mean gm over the integration window, divided by their
gain. That latch gm is taken from a schematic copy of the latch, because the extracted core has no
named devices. Over 100 mismatch samples at tt the offset sigma is 1.12 mV (`make offset100`).

The residue after the largest step misses the plan's 1/16 LSB at ss_hot and ss_cold: the drawn wiring
on the preamplifier and isolation outputs (about 24 fF and 11 fF a side) slows both poles. The eight
DC inputs still read exactly at every corner.

![Comparator offset at tt](plots/offset_tt.png)

## LAYOUT

The comparator core is 118.4 x 68.9 um (8154 um2) in `signoff run signoff/comparator.toml`, with no
DRC error in the KLayout deck or in Magic's full rules and an LVS match. The preamplifier pair is
drawn in common centroid (ABBA over BAAB, with dummy fingers at both row ends), the isolation pair is
interdigitated with dummies, each stage's two loads are interleaved segments with dummy segments
outside, and the latch is mirrored about its axis.

![Comparator layout](plots/comparator_layout.png)

## SAMPLING

| Parameter | tt | ss_hot | ss_cold | ff_cold | Limit |
|---|---|---|---|---|---|
| Switch Ron, largest of 0.6, 0.9 and 1.2 V | 60.3 ohm | 97.4 ohm | 71.7 ohm | 35.8 ohm | at most 100 ohm (project row) |
| Switch Ron spread over the same levels | 19.7 ohm | 39.3 ohm | 36.7 ohm | 9.4 ohm | at most 120 ohm (project row) |
| Switch off capacitance at the top plate | 27.3 fF | 21.8 fF | 23.6 fF | 23.1 fF | |
| Least gap between switch clock steps | 240 ps | 338 ps | 377 ps | 167 ps | at least 150 ps (project row) |
| End of tracking to gates connected | 1058 ps | 1467 ps | 1457 ps | 786 ps | at most 1500 ps (project row) |

## PORTS

| Port | Direction | Notes |
|---|---|---|
| avdd, avss | supply | analog |
| dvdd, dvss | supply | control |
| vinp, vinn | input | analog input |
| vrefp, vrefn | input | references from the bench |
| ibias | input | 10 uA |
| clk | input | 50 MHz |
| rst_n | input | asynchronous assert, synchronous release |
| data[7:0], valid | output | one result per frame |

Tester mode (test_mode, test_code[7:0], decision, decision_valid) is not built yet.

## PLOTS

The spectrum and the offset histogram are written by scripts/plot_datasheet.py (`make datasheet`)
from the records of the `signoff run` named above: the spectrum from the 64 codes of the sine bench at
tt, the histogram from the 20 offset samples at tt. The layout is drawn from build/layout/comparator.gds
by scripts/plot_layout.py (`make layout_plot`).
