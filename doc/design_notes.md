# Design notes

Each failure met while building the converter, with its cause and fix. Figures name the run that made
them and come from the schematic unless said otherwise.

## Full scale 1.8% wide at tt with Vr from the tracking load alone

- Seen: the first `dc` run at tt read the centres of codes 5 and 250 as codes 3 and 252, and the centre
  of code 37 as 35. Every reading sat further from midscale than ideal by about 1.8%.
- Cause: the sampling switch injects channel charge into the top plate as it opens. The native NMOS
  (40/0.5 um) and the PMOS (28/0.35 um) both inject a charge that grows with the input level, so the
  held difference is larger than the input difference. Vr had been set from the tracking capacitance
  only (Vr = 0.6 V x (C_T + Cp) / C_T with Cp near 38 fF).
- Fix: Vr is set once from the tt `dc` run to 0.6184 V (vrefp 1.2092 V, vrefn 0.5908 V), the same at
  every corner. `dc` at tt then reads all eight inputs exactly.
- Still open: the injection changes with the corner. `dc` reads one code outward at ff_cold and one
  code inward at ss_hot and ss_cold at the ends of the range, so the full scale moves by about
  +-0.9% against the plan's +-0.5%. The row holds at 1 LSB with no margin. Half-size dummy switches on
  the top plate are the usual cure and are the next step.

## Output latch threshold following the previous decision

- Seen: with a NAND output latch driven straight from the StrongARM's internal nodes, the `offset`
  ramp gave 0.69 mV of offset with no mismatch at all.
- Cause: the held state loaded the two internal nodes unequally, so the threshold moved towards the
  previous decision.
- Fix: an inverter on each internal node drives the output latch, so both nodes see the same load.
  The systematic offset fell to 0.095 mV.

## DAC drivers too slow at ss_cold

- Seen: a 4/12 um driver on the 64-unit half took 2.35 ns to reach half swing at ss_cold.
- Cause: the driver NMOS source sits at vrefn (0.6 V), so body effect leaves about 0.27 V of overdrive
  at 1.62 V.
- Fix: 16/40 um for the 64-unit half, scaled down with the weight. The largest step now leaves
  1.1e-4 LSB at 8 ns at ss_cold.

## Bias diode and mirror output on one net

- Seen: with ibias and nbias as two ports on one net, xschem left nbias unconnected in the netlist.
- Fix: a 1.65 kohm res_high_po closes the diode connection between the two ports. It carries no DC
  current. The loop it forms has not been simulated for stability; by hand its pole is near 1.6 GHz
  against a 16 MHz loop.
