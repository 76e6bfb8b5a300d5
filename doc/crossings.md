# Crossings

The four sign-off corners pair slow transistors with high resistors and capacitors and fast ones with
low. The specification's ranges also allow the crossings below, so each block's shortest bench was run
once at each of them, outside CI. The corners are in sweeps/crossings.toml, which includes the sign-off
configuration, and `make crossings` runs them.

| Corner | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold_rc_low | ss | 1.62 V | -40 C | low |
| ff_hot_low_vdd_rc_low | ff | 1.62 V | 85 C | low |
| ff_hot_low_vdd_rc_high | ff | 1.62 V | 85 C | high |
| ff_cold_rc_high | ff | 1.98 V | -40 C | high |
| sf_cold_low_vdd | sf | 1.62 V | -40 C | typical |
| fs_cold_low_vdd | fs | 1.62 V | -40 C | typical |

## Results with the drawn core

These figures come from `signoff sim sweeps/crossings.toml BENCH --corner CORNER --samples 0` of the
residue, track_order and dc benches at the six crossings on 2026-12-25, with all four leaves (DAC,
sampling switch, track timing and comparator) extracted from their layouts, the wiring between them
from the extracted core, the retuned track timing and Vr set again at tt (0.6110 V). The other benches
of `make crossings` (switch, offset, noise, settling and kickback) were not run again on the drawn
leaves; their figures below the second heading are from the run with only the comparator drawn. A
miss is marked in bold.

| Row (limit) | ss_cold_rc_low | ff_hot_low_vdd_rc_low | ff_hot_low_vdd_rc_high | ff_cold_rc_high | sf_cold_low_vdd | fs_cold_low_vdd |
|---|---|---|---|---|---|---|
| full_scale (within 0.35%) | **-0.353%** | **-0.360%** | +0.229% | +0.339% | +0.137% | -0.003% |
| track_order (at least 150 ps) | 345 ps | 183 ps | 183 ps | 163 ps | 292 ps | 283 ps |
| track_sequence (at most 1500 ps) | 1405 ps | 1025 ps | 1025 ps | 752 ps | 1236 ps | 1151 ps |
| dc_inputs (within 1 LSB) | 0 LSB | 0 LSB | 0 LSB | 0 LSB | 0 LSB | 0 LSB |

Full scale misses at the two corners with the low MIM and a fast or cold NMOS, by 0.003 and 0.010
points. The drawn DAC adds its top plate (6.7 fF) and the core's top-plate runs (2.9 and 5.4 fF) to
the tracking load, which against the low MIM corner is a larger share of C_T, and ff_cold_rc_high, the
high MIM corner with the fast NMOS, comes within 0.011 points of the other end. It stands in
signoff/pending as `full_scale_crossing`.

## Results with only the comparator drawn

Every figure below comes from one `make crossings` on 2026-12-25 with the clock high for 4 ns and low
for 16 ns, with the comparator extracted from its layout and the sampling switch, track timing and DAC
as schematics. The settling bench was added to the run after it, and its six figures come from
`signoff sim sweeps/crossings.toml settling` at each crossing on the same day. It takes the routed
control's slow-corner delay (3.23 ns) at every 1.62 V crossing. A miss is marked in bold.

| Row (limit) | ss_cold_rc_low | ff_hot_low_vdd_rc_low | ff_hot_low_vdd_rc_high | ff_cold_rc_high | sf_cold_low_vdd | fs_cold_low_vdd |
|---|---|---|---|---|---|---|
| dc_inputs (within 1 LSB) | 0 LSB | 0 LSB | 0 LSB | 0 LSB | 0 LSB | 0 LSB |
| full_scale (within 0.35%) | -0.310% | **-0.364%** | +0.192% | +0.311% | +0.148% | -0.094% |
| comparator_offset_mean (at most 0.5 mV) | 0.016 mV | 0.016 mV | 0.016 mV | 0.047 mV | 0.016 mV | 0.016 mV |
| noise (at most 0.6 mV) | 0.142 mV | 0.214 mV | 0.170 mV | 0.103 mV | 0.121 mV | 0.124 mV |
| comparator_settling (at most 1.15 ns) | **1.160 ns** | **1.211 ns** | **1.677 ns** | **1.535 ns** | **1.333 ns** | **1.394 ns** |
| decision_settling (at most 1/16 LSB) | 0.000 LSB | 0.002 LSB | 0.019 LSB | 0.003 LSB | 0.004 LSB | 0.003 LSB |
| kickback (at most 1 mV) | 0.108 mV | 0.111 mV | 0.097 mV | 0.212 mV | 0.143 mV | 0.095 mV |
| switch_ron (at most 100 ohm) | 71.7 ohm | 73.8 ohm | 73.8 ohm | 35.8 ohm | 52.9 ohm | 71.2 ohm |
| switch_ron_spread (at most 120 ohm) | 36.7 ohm | 23.7 ohm | 23.7 ohm | 9.4 ohm | 22.3 ohm | 36.6 ohm |
| track_order (at least 150 ps) | 377 ps | 236 ps | 236 ps | 167 ps | 334 ps | 292 ps |
| track_sequence (at most 1500 ps) | 1457 ps | 1096 ps | 1096 ps | 786 ps | 1321 ps | 1205 ps |

Every block works at every crossing, and the eight DC inputs read exactly at all six.

## Misses

- Full scale misses at ss_cold_rc_low and ff_hot_low_vdd_rc_low with the drawn core, as above. With
  only the comparator drawn it read -0.364% at ff_hot_low_vdd_rc_low, where the low MIM corner makes
  the tracking load and the switch injection a larger share of C_T and the fast, hot native NMOS
  injects the most. The DC inputs read exactly at both corners in either run.
- The time constant of preamplifier and isolation stage misses at every crossing, as it does at the
  sign-off corners on the extracted comparator. It is already in signoff/pending, with its attempts
  in doc/design_notes.md.

An earlier `make crossings` on the same day, before Vr was set again with the extracted comparator
(0.6090 V instead of 0.6097 V), read full scale at -0.479% and -0.425% at ff_hot_low_vdd_rc_low and
ss_cold_rc_low, and one code off on the DC inputs at both. Setting Vr from the design as drawn mended
those two.
