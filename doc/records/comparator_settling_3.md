# comparator_settling, attempt 3

Preamplifier tail at 9 times the bias diode (90 uA) with 8.73 kohm loads. Drawn, DRC and LVS clean,
run on the extracted core.

| Figure | Value | Run |
|---|---|---|
| tau at ss_hot | 1.43 ns | `signoff sim signoff/hokan.toml noise --corner ss_hot` |
| decision settling at ss_hot | 0.042 LSB | `signoff sim signoff/hokan.toml settling --corner ss_hot` |
| offset sigma at tt, 20 samples | 1.33 mV | `signoff sim signoff/hokan.toml offset --corner tt --samples 20` |
| offset sigma at tt, 100 samples | 1.44 mV | `make offset100` |

Not kept: over 100 samples the offset exceeds 1.4 mV (1.12 mV as kept), and tau still misses
1.15 ns. doc/design_notes.md, section "Settling time constant out of reach with the kept offset",
gives the analysis.
