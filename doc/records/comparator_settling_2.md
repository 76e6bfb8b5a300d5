# comparator_settling, attempt 2

The preamplifier change of attempt 1 alone: tail at 8 times the bias diode (80 uA) with 9.8 kohm
loads, isolation stage as kept. Drawn, DRC and LVS clean, run on the extracted core.

| Figure | Value | Run |
|---|---|---|
| tau at ss_hot | 1.50 ns | `signoff sim signoff/hokan.toml noise --corner ss_hot` |
| decision settling at ss_hot | 0.063 LSB | `signoff sim signoff/hokan.toml settling --corner ss_hot` |
| offset sigma at tt, 20 samples | 1.72 mV | `signoff sim signoff/hokan.toml offset --corner tt --samples 20` |

Not kept: the offset row (at most 1.4 mV) fails and tau still misses 1.15 ns.
