# comparator_settling, attempt 1

Preamplifier tail at 8 times the bias diode (80 uA) with 9.8 kohm loads, isolation tail at 4.5 times
(45 uA) with 17.2 kohm loads, both at the same voltage drop. Drawn in layout/comparator.tcl, DRC and
LVS clean, run on the extracted core.

| Figure | Value | Run |
|---|---|---|
| tau at ss_hot | 1.32 ns | `signoff sim signoff/hokan.toml noise --corner ss_hot` |
| decision settling at ss_hot | 0.034 LSB | `signoff sim signoff/hokan.toml settling --corner ss_hot` |
| offset sigma at tt, 20 samples | 1.82 mV | `signoff sim signoff/hokan.toml offset --corner tt --samples 20` |
| power | about 60 uW more | comparator currents |

Not kept: the offset row (at most 1.4 mV) fails.
