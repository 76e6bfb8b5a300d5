# Hokan-Monitor datasheet

8-bit, 5 MS/s fully differential SAR ADC, SKY130 (sky130A). First cut: every figure here comes from
the schematic with junction areas and the estimated wire loads of netlist/wires.spice, in the
`signoff run signoff/hokan.toml` of 2026-12-24, unless a row names another run. No layout is extracted
yet, and the model is not built, so no figure here comes from either.

## OPERATING CONDITIONS

| Parameter | Value |
|---|---|
| Supply avdd, dvdd | 1.62 to 1.98 V, 1.80 V typical |
| Temperature | -40 to 85 C |
| Clock | 50 MHz, one conversion every 10 cycles (5 MS/s) |
| Input | vinp, vinn at 0.9 V common mode, 1.2 Vpp differential full scale; 1 LSB = 4.69 mV |
| References | vrefp 1.2092 V, vrefn 0.5908 V (Vr = 0.6184 V), the same at every corner, 100 ohm source each |
| Bias | 10 uA into ibias |
| Corners simulated | tt (1.80 V, 27 C), ss_hot (1.62 V, 85 C), ss_cold (1.62 V, -40 C), ff_cold (1.98 V, -40 C); resistors and capacitors high at the slow corners, low at the fast one |

Vr is larger than 0.6 V because the sampling switch's channel charge and the tracking load widen the
sampled difference; it was set once from the `dc` bench at tt (see doc/design_notes.md).

## CONVERTER

| Parameter | tt | ss_hot | ss_cold | ff_cold | Limit |
|---|---|---|---|---|---|
| ENOB, 2.42 MHz sine, 64 conversions, no device noise | 7.96 bit | not run | not run | not run | at least 7.0 bit (model, every corner: not built) |
| SNDR, same run | 49.7 dB | | | | |
| SFDR, same run | 56.8 dBc | | | | at least 50 dBc (model: not built) |
| Largest error over eight DC inputs | 0 LSB | 1 LSB | 1 LSB | 1 LSB | within 1 LSB |
| Power at 5 MS/s, bench sources but the signal | 273.2 uW | not run | not run | not run | at most 400 uW at tt |

DC inputs: both ends, the centres of codes 5 and 250, and the centres of codes 37, 101, 150 and 201.
At the three outer corners the ends of the range move one code, inward at the slow corners and outward
at ff_cold.

Power at tt by source: avdd 176.6 uW, dvdd (control as sky130_fd_sc_hd cells) 53.4 uW, vrefp 10.1 uW,
vrefn 15.0 uW, ibias 18.2 uW.

![Output spectrum at tt](plots/sine_spectrum_tt.png)

## COMPARATOR

| Parameter | tt | ss_hot | ss_cold | ff_cold | Limit |
|---|---|---|---|---|---|
| Input-referred noise, estimate from .noise | 0.242 mV | 0.263 mV | 0.168 mV | 0.198 mV | at most 0.6 mV (stretch 0.4 mV) |
| Kickback, peak on a top plate | 0.074 mV | 0.036 mV | 0.043 mV | 0.143 mV | at most 1 mV (stretch 0.3 mV) |
| Offset sigma, 20 mismatch samples | 1.31 mV | not run | not run | not run | at most 1.4 mV (project row) |
| Preamplifier and isolation gain | 22.5 | 23.4 | 36.1 | 23.1 | |
| Their bandwidth | 237 MHz | 172 MHz | 180 MHz | 334 MHz | tau at most 1.15 ns (plan) |
| Latch input common mode | 1.41 V | 1.17 V | 1.20 V | 1.65 V | |
| Least Vds - Vdsat of the static devices | 153 mV | 128 mV | 135 mV | 176 mV | at least 50 mV (project row) |
| Static current from avdd | 87.3 uA | 94.9 uA | 87.0 uA | 119.8 uA | |

The noise figure is an estimate: ngspice has no periodic noise analysis, so the bench integrates the
.noise of the preamplifier and isolation stage loaded by the latch, referred to the input, and adds
the latch's own noise divided by their gain.

![Comparator offset at tt](plots/offset_tt.png)

## SAMPLING

| Parameter | tt | ss_hot | ss_cold | ff_cold | Limit |
|---|---|---|---|---|---|
| Switch Ron, largest of 0.6, 0.9 and 1.2 V | 59.4 ohm | 89.1 ohm | 68.8 ohm | 37.2 ohm | at most 100 ohm (project row) |
| Switch Ron spread over the same levels | 9.2 ohm | 17.8 ohm | 25.0 ohm | 4.5 ohm | at most 120 ohm (project row) |
| Switch off capacitance at the top plate | 26.7 fF | 30.9 fF | 24.1 fF | 22.8 fF | |
| Least gap between switch clock steps | 254 ps | 361 ps | 381 ps | 172 ps | at least 150 ps (project row) |
| End of tracking to gates connected | 972 ps | 1378 ps | 1375 ps | 707 ps | at most 1500 ps (project row) |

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

The two plots are written by scripts/plot_datasheet.py (`make datasheet`) from the records of the
`signoff run` named above: the spectrum from the 64 codes of the sine bench at tt, the histogram
from the 20 offset samples at tt.
