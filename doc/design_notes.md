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
  +-0.9% against the plan's +-0.5%. The row holds at 1 LSB with no margin. Closed in "Full scale
  following the MIM corner" below, where dummy switches turned out not to help.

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

## Comparator offset above its row with a 54 um2 input pair

- Seen: the `offset` bench read a sigma of 1.75 mV over its 20 mismatch samples at tt, against the
  project row's 1.4 mV, with the preamplifier pair at 36/1.5 um (54 um2 each).
- Cause: the offset was split by block in copies of the bench outside the project, with a local
  `mc_mm_switch=0` in every subcircuit but one. The preamplifier alone gave the same offset as the
  whole comparator, sample by sample; the isolation stage gave about 0.5 mV (8 samples) and the loads
  and latch about 0.2 mV each. The pair's threshold difference, printed from an operating point for
  seeds 1 to 40, has a sigma of 1.71 mV over the 20 seeds that the row uses and 1.33 mV over all 40,
  against 1.13 mV from the kit's coefficient for nfet_01v8_lvt (5.456 mV um). 54 um2 left nothing for
  the rest of the chain or for the spread of a 20-sample estimate.
- Attempt 1: pair 72/1.5 um and isolation pair 8/0.75 um. Sigma 1.23 mV, but the bandwidth of
  preamplifier and isolation stage fell from 180 to 105 MHz at tt (tau 1.51 ns against the plan's
  1.15 ns settling budget). Dropped.
- Attempt 2: pair 36/3 um, which keeps the drain side of a 36 um device, and isolation 8/0.75 um:
  tau 1.14 ns at tt and 1.30 ns at ss_hot, because the wider isolation pair's Cgd is multiplied by its
  own gain. Isolation 4/1.5 um instead: tau 1.13 ns at ss_hot. Both dropped.
- Fix (attempt 3): pair 36/3 um (108 um2), isolation pair back at 4/0.75 um, preamplifier tail at
  6 times the bias diode (57.5 uA at tt) and loads cut to 13 kohm, so that the preamplifier gain stays
  near 5 and its output pole moves out. Sigma 1.31 mV over the 20 samples at tt
  (`signoff sim signoff/hokan.toml offset --corner tt --samples 20`, then the whole `signoff run`);
  tau 0.67 ns at tt and 0.93 ns at ss_hot. From the kit's coefficients the population sigma is near
  1.0 mV (pair 0.74 mV, isolation stage 0.56 mV, the rest about 0.25 mV); that estimate was worked by
  hand, not simulated.
- Cost: the preamplifier draws 103 uW at tt against the plan's 72 uW; converter power is 273 uW
  against 400 uW.

## End of tracking to gates connected at its row

- Seen: with the longer preamplifier pair, `track_order` read 1500.8 ps from the end of tracking to
  the gates connected at ss_cold, against the project row's 1500 ps. The first cut had read 1499.2 ps:
  it never had margin.
- Cause: the connect and short drivers (1/2 um) took 130 to 145 ps per edge at ss_cold, and both delay
  chains were set with more gap at ff_cold than the 150 ps row needs.
- Fix: the connect drivers, their predriver, the NOR that gates them and the short drivers doubled;
  the trk-to-sh chain at L = 0.27 um (was 0.32) and the sh-to-cn chain at L = 0.22 um (was 0.25).
  1378 ps at ss_hot and a least gap of 172 ps at ff_cold (`signoff sim signoff/hokan.toml track_order`,
  all four corners). A stronger trk_b driver (6/16 um) was tried as well and dropped: it raised the
  trk to trk_b skew at ss_hot from 22 to 40 ps.

## Top-plate load while tracking over its budget

- Seen: the `switch` bench reads the sampling switch's off capacitance at the top plate as 22.8 to
  30.9 fF over the corners. With the 10 fF wire estimate of netlist/wires.spice that is up to 41 fF,
  and the junctions and overlap of the two connect switches on each plate add, by hand, about 7 fF: near
  48 fF against the plan's 45 fF. The total is not measured by any bench.
- Effect: the full scale moves with the corner by more than the plan's 0.5%, and `dc_inputs` reads
  one code off at the ends at ss_hot, ss_cold and ff_cold, at its 1 LSB limit (see the first note).
- Still open: the gate-bootstrapped switch that the specification leaves for later allows a smaller
  device; half-size dummy switches would also cut the injection.

## Pair outputs with unequal wiring in the layout

- Seen: the first extraction of layout/comparator.tcl (`signoff extract signoff/comparator.toml
  comparator`, coupling capacitors of build/extracted/comparator.spice summed per net) gave pa_n
  28.2 fF and pa_p 22.6 fF.
- Cause: both pair rows sent A's drains (pa_n) up and B's (pa_p) down. B's two bridges met between
  the rows as one wire, while A needed a bridge above row a, one below row b and a vertical joining
  them at the end of the rows.
- Fix: in both rows the middle units' drains rise and the end units' drains fall, so each output has
  one bridge over middle units and one over end units, joined by an m4 riser at the centre. pa_p
  24.4 fF and pa_n 24.3 fF.

## nbias open between the bias diode and the tails

- Seen: LVS split nbias, and the gates of both tail devices formed nets of their own.
- Cause: the m1 strap from Mb stopped at the first diffusion of each tail, 0.165 um short of the
  first gate contact.
- Fix: the strap runs to the centre of each tail, over the tail's own gate contact strap.

## Isolation stage outputs unequal and coupled

- Seen: la_p 13.3 fF against la_n 11.4 fF, with 4.4 fF between the two.
- Cause: la_p came round the left end of the isolation row and back over it, and the two tracks ran
  0.8 um apart for 40 um to the latch.
- Fix: la_p leaves on its bridge under the row with an m4 hop at the right end, and a free track is
  kept on each side of la_p. la_p 10.8 fF, la_n 10.0 fF, 2.9 fF between them. Most of the remaining
  0.8 fF is la_p's coupling to the ts and dp tracks above it in the latch channel. Both tracks now
  leave the channel (see "Systematic offset of the drawn comparator").

## Unused gate contacts under the minimum metal area

- Seen: Magic's full rules flagged met1.6 on the gate contacts of the 0.35 um pfets.
- Cause: the kit's generator draws a contact at both gate ends, and the one left unconnected holds
  only 0.31 x 0.23 um of m1.
- Fix: the script widens the m1 of the unused contact to 0.4 um.

## Noise row on the extracted comparator

- Seen: `signoff sim signoff/comparator.toml noise --corner tt` stops with "unknown subckt ...
  strongarm_latch".
- Cause: the bench instantiates strongarm_latch on its own, which the comparator configuration does
  not provide, and it then reads device parameters of the schematic (@m.xdut.xpreamp...), which
  extraction renumbers.
- Fix: the bench probes only ports and the labelled nets pa_p, pa_n, la_p and la_n, and includes the
  latch schematic itself for the copy that gives the latch term (see "Noise and headroom on the
  drawn comparator"). `signoff run signoff/comparator.toml` then reads 0.176 mV at ss_hot on the
  extracted core.

## Isolation loads open at the frozen resistor sizes

- Seen: with the isolation loads at W=0.69 L=54.85 um, LVS found 7 res_high_po in the layout against
  5 in the schematic (`signoff run signoff/comparator.toml --only drc,lvs,pex`).
- Cause: four segments of 13.7125 um put the joins at the top of the row off the 5 nm grid. Each via
  box shrank to 0.255 um and the kit's via1_draw left it empty, so two of the four joins of one load
  were open.
- Fix: the script snaps the heights of the segment rows and their joins to the grid.

## Systematic offset of the drawn comparator

- Seen: with the joins mended, the nominal offset on the extracted core read -0.23 mV at tt and
  -0.48 mV at ff_cold (`signoff sim signoff/hokan.toml offset --corner CORNER --samples 0`), against
  +0.016 mV on the schematic.
- Cause: split in copies of the offset deck outside the project, with the extracted capacitors of
  chosen nets deleted. Every net of the latch channel had its own track height, so each net of a
  mirrored pair saw other neighbours. Swapping only the heights of xp and xn moved the offset from
  -0.70 to +0.58 mV at tt. The la_p and la_n tracks ran under the Min1 half of the latch only, which
  happened to cancel about 0.47 mV of that. At the input switches gn sat one track from sh_b and gp
  next to topn, so the edges that open the short switch and close the connect switches put
  0.15 fF x 1.8 V more charge on gn than on gp (0.09 mV).
- Fix:
  - Latch channel: nets that stay in their own half (dp and dn, setp and setn, pa and pb, la_p and
    la_n) share one height. xp and xn, and outn and outp, swap heights at the tail, one net stepping
    on m2 at the tail's drain and the other crossing over on m4.
  - la_p and la_n drop on m4 beside the latch, run below its nfet row, where only avss drops are
    crossed, and rise to short stubs at Min1 and Min2.
  - Input switches: the track stack mirrors about the gate pair (cn, cn_b, topp, gp, gn, topn, sh,
    sh_b from the bottom), so only the drops of the falling controls cross the gates, each over both.

Nominal offset on the extracted core, `signoff sim signoff/hokan.toml offset --corner CORNER
--samples 0`:

| Corner | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| offset before (mV) | -0.23 | | | -0.48 |
| offset now (mV) | -0.016 | -0.016 | -0.016 | -0.047 |

The bisection bracket is 0.031 mV. Moving the la_n run below the latch 1.6 um further from la_p
left la_n 0.34 fF heavier and shifted the offset by +0.1 mV at every corner, so the runs stay at
1.6 um. Wire capacitance per net from the extracted netlist (build/signoff/comparator/netlists/
comparator.spice, capacitors summed per net):

| Net pair | p side (fF) | n side (fF) |
|---|---|---|
| topp, topn | 4.15 | 6.02 |
| gp, gn | 37.5 | 35.7 |
| pa_p, pa_n | 24.2 | 22.1 |
| la_p, la_n | 11.41 | 11.45 |
| dp, dn | 5.47 | 5.46 |
| xp, xn | 14.10 | 14.13 |

topn carries more than topp because its port track runs the length of the switch block to the left
edge. pa_n carries less than pa_p because it runs on its own bridge over row a (next note).

## Preamplifier output pole on the drawn core

- Seen: the time constant of preamplifier and isolation stage on the extracted core is 1.72 ns at
  ss_hot against the row's 1.15 ns and the schematic's 1.09 ns. `signoff sim signoff/hokan.toml
  noise` stops on this branch with "unknown subckt ... strongarm_latch", because the bench's own latch
  copy is not in the deck; the figures below come from its deck with build/xschem/strongarm_latch.spice
  appended, run by hand.
- Cause: with every extracted capacitor deleted the core reads 0.93 ns at ss_hot. Deleting those of
  pa_p and pa_n alone gives 1.32 ns, those of la_p and la_n 1.40 ns, and those of gp and gn 1.59 ns.
  Of the pa load, the coupling between pa_p and pa_n is worth 0.11 ns, pa to gate 0.11 ns and pa to
  ground 0.14 ns. Most of it sits in the pair rows and in the interleaved load heads, which the
  matching requires.
- Attempt: pa_n runs on to the isolation gates on its own bridge over row a, the pa_p track sits
  2.4 um above it, and the two bridges between the rows are 1.6 um apart. pa_p and pa_n went from
  25.3 and 24.9 fF to 24.2 and 22.1 fF, and tau from 1.72 to 1.70 ns. The la runs below the latch
  raised la_p and la_n from 11.0 and 10.2 fF to 11.4 fF each.
- Still open: the row fails by 0.57 ns at ss_hot and by 0.44 ns at ss_cold. The estimate of 6 fF of
  wire on each pair output cannot be drawn with this pair, and the schematic is frozen.

| Corner | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| tau (ns) | 1.379 | 1.716 | 1.592 | 1.092 |
| noise, .noise estimate (mV) | 0.160 | 0.176 | 0.114 | 0.129 |
| gain to the latch input | 28.3 | 29.1 | 43.3 | 29.4 |

## Planted faults on the mirrored layout

- Seen: with the latch tracks mirrored and the la runs moved below the latch, neither patch under
  tests/faults/ matched the script any more.
- Fix: latch_on_preamp.patch now feeds the runs below the latch from the pa tracks at the isolation
  gate drops, and pa_n crosses on its own level, so la_p and la_n end where they leave the isolation
  stage. latch_clock_beside_preamp_output.patch brings the clock down beside the pa_p rise for 22 um
  (2.7 fF to pa_p, 0.2 fF to pa_n) and runs it below the avss rail, clear of the latch input runs.
  Both pass DRC, LVS and extraction (`signoff run signoff/comparator.toml --only drc,lvs,pex` in a
  patched copy).

Extracted core, `signoff sim signoff/hokan.toml BENCH --corner CORNER --samples 0`:

| Build | offset tt (mV) | offset ff_cold (mV) | kickback tt (mV) | kickback ff_cold (mV) |
|---|---|---|---|---|
| as drawn | -0.016 | -0.047 | 0.124 | 0.248 |
| latch_on_preamp | -1.047 | -1.359 | 1.338 | 2.411 |
| latch_clock_beside_preamp_output | -2.578 | -2.672 | no value | no value |

With the clock fault the kickback deck decides the same way for both of its inputs, so it gives no
figure. The offset row catches that fault at both corners.

## Offset bench reading every threshold out of range

- Seen: the first bisection deck for the converter-input offset put 8 of 20 samples beyond +8 mV and
  the other 12 between -2 and -8 mV, while a plain sweep of one sample at -8, -4, 0, +4 and +8 mV
  placed its threshold between 0 and +4 mV.
- Cause: in the ngspice control language `>` and `<` inside `let` redirect output to a file, so the
  decision test wrote a file named `supply` and returned a meaningless number.
- Fix: the deck compares with `gt` and `lt`. The same sweep confirmed that a sample keeps its
  mismatch across `alterparam` and `reset` (identical preamplifier output at vd = 0 before and after
  two resets).

## Comparator offset at the converter input over its row

The `offset` bench now samples the input through both sampling switches, track timing and both DAC
sides in their tracking state, and bisects on the first decision (nine steps over +-8 mV, 0.031 mV
bracket, midpoint printed). A short first hold brings the floating gates to the plates' common mode
before the measured sample. One run takes about 14 s.

- Seen: 1.405 mV sigma over the 20 samples at tt (`signoff sim signoff/hokan.toml offset --corner tt`),
  against 1.4 mV, on the design that read 1.31 mV at the gates. The per-sample values of the two decks
  do not correlate, because the larger deck draws its random numbers in another order, so the ratio
  is not the capacitive factor of about 1.2.
- Cause: split by block with a local `mc_mm_switch=0` in every subcircuit but one (copies of the
  sample decks outside the project). Over the first 10 samples, with the loads already at standard
  widths: preamplifier 1.01 mV rms, isolation stage 1.00 mV, latch 0.43 mV, switches, timing and DAC
  0.09 mV. Sample 6 alone reads -4.6 mV: its isolation pair has a threshold difference of -11.2 mV
  (3 um2 devices), divided by a preamplifier gain of 4.9, and its input pair -1.62 mV.
- The settling time constant limits every fix. At ss_hot the gates alone take 0.51 ns through the
  connection switches, and the preamplifier output pole grows with the drain width of the pair and
  the gate area of the isolation pair.

Attempts, each at tt over the row's 20 samples, with tau from `signoff sim signoff/hokan.toml noise
--corner ss_hot`:

| Attempt | Sigma | tau at ss_hot | Kept |
|---|---|---|---|
| preamplifier loads W=1.41 L=56.9 um, isolation loads W=1.41 L=113.3 um (same values, standard width) | 1.370 mV | 1.08 ns | loads of the preamplifier only |
| isolation loads W=0.69 L=54.85 um instead | 1.373 mV | 0.905 ns | yes |
| latch input pair 8/0.3 um | 1.366 mV | 0.987 ns | no, 0.08 ns for 0.007 mV |
| isolation pair 4/1.5 um | not run | 1.12 ns, gain to the latch 22.5 down to 16.7 | no |
| isolation pair 6/1.1 um | not run | 1.235 ns | no |
| input pair 72/1.5 um, preamplifier gain 4.9 up to 7.1 | not run | 1.32 ns | no |
| input pair 48/2.25 um (108 um2 as before), preamplifier gain 6.0 at tt | 1.240 mV | 1.091 ns | yes |

- Fix: input pair 48/2.25 um (nf 8), preamplifier loads 1.41 um wide, isolation loads 0.69 um wide,
  and the bias resistor Rb at W=0.69 L=2.44 um (same 1.65 kohm), so every resistor has a width that
  Magic's res_high_po generator draws. Over the 20 samples the shares are now preamplifier 0.94 mV,
  isolation stage 0.77 mV, latch 0.35 mV and the sampling network 0.08 mV rms. Sample 6 reads
  -4.14 mV and sets most of the sigma.

Final figures on the schematic, from `signoff sim signoff/hokan.toml noise headroom offset kickback
--corner CORNER --samples 0` and, for the sigma, `signoff sim signoff/hokan.toml offset --corner tt`:

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| offset sigma, 20 samples (mV) | 1.240 | | | |
| nominal offset (mV) | +0.016 | +0.016 | +0.016 | -0.016 |
| noise, .noise estimate (mV) | 0.211 | 0.229 | 0.147 | 0.173 |
| latch term of the noise, schematic copy (mV) | 0.026 | 0.022 | 0.014 | 0.028 |
| tau of preamplifier and isolation stage (ns) | 0.821 | 1.091 | 1.001 | 0.600 |
| gain to the latch input | 27.4 | 28.8 | 42.9 | 27.6 |
| kickback on a top plate (mV) | 0.086 | 0.041 | 0.051 | 0.165 |
| headroom, least Vds - Vdsat (mV) | 182 | 161 | 158 | 200 |
| latch input common mode (V) | 1.406 | 1.172 | 1.202 | 1.646 |
| latch decision, 0.2 mV input (ns) | 0.57 | 0.86 | 0.90 | 0.41 |

Over 100 samples at tt on the schematic (`signoff sim signoff/hokan.toml offset --corner tt --samples
100 -j 3`, about 12 minutes) the sigma is 1.21 mV, between -4.14 and +2.80 mV. On the extracted
comparator, after the layout's mirrored routing, the same run (`make offset100`, here with `-j 8`,
about 4 minutes) reads a sigma of 1.12 mV over 100 samples, between -3.33 and +2.30 mV, and the
row's 20 samples read 1.11 mV. The nominal offset sits inside the 0.031 mV bracket at every corner, so the corners do not move the
mean. At the crossing ff, 85 C, 1.62 V with low passives (`--corner ff_cold --at temp=85 --at
vdd=1.62`) the nominal offset is -0.016 mV, noise 0.289 mV, tau 0.70 ns and headroom 202 mV.

The converter benches did not move with the new pair: `dc` still reads 0 LSB at tt and 1 LSB at the
other three corners, `track_order` 172 ps at ff_cold and 1378 ps at ss_hot, `sine` at tt 7.96 bit
(SFDR 57.1 dBc) and `power` at tt 273.8 uW (`signoff sim signoff/hokan.toml BENCH --corner CORNER`).

## Preamplifier power above its line

- Seen: the preamplifier draws 57.8 uA (104 uW) at tt (`headroom` bench, `preamp_uw`) against the
  plan's 72 uW. The comparator draws 93.6 uA at tt with the latch clocked at 50 MHz.
- Attempts, each with the load raised to keep the 0.37 V drop, tau from `noise` at ss_hot:
  - tail at 4 times the diode (40 uA, 72 uW) with the 36/3 um pair and 18.8 kohm loads
    (W=1.41 L=82.2 um): preamplifier gain 5.39, tau 1.14 ns, at its limit;
  - the same with the 48/2.25 um pair: tau 1.38 ns;
  - tail at 5 times the diode (48.3 uA, 87 uW) with the 48/2.25 um pair and 15.7 kohm loads
    (W=1.41 L=68.6 um): tau 1.23 ns.
- Cost: any cut in the preamplifier current misses the 1.15 ns settling time constant at ss_hot, or
  gives back the offset margin of the wider pair. The current stays at 6 times the diode, 32 uW over
  the line.

## Noise and headroom on the drawn comparator

- Seen: the `noise` bench read device parameters inside the comparator, which an extracted netlist
  renumbers, and took the latch gm at its peak.
- Fix: `noise` probes only the labelled nets pa_p, pa_n, la_p and la_n of the core (gain, time
  constant and .noise at the latch input). The latch term comes from a schematic copy of
  strongarm_latch with both inputs at the core's latch common mode. Its gm is the mean over the
  integration window, from the tail gate crossing half supply to the regeneration nodes falling by
  0.4 V (31 to 100 ps over the corners), and the deck prints that term on its own (`latch_term_mv`).
  The chain term is the part that runs on the drawn core.
- The saturation margins, latch input common mode, block currents and latch decision time are in
  `benches/headroom.sp`, which instantiates preamp, isolation_stage and strongarm_latch from their
  schematic netlists, so it stays on the schematic when the comparator is extracted.

  device. The load is now measured by the `residue` bench (see "Full scale following the MIM corner").
  Dummy switches add to it.

## Full scale following the MIM corner

- Seen: the `residue` bench, built for this, put the full scale of the first design (native NMOS
  40/0.5 um, PMOS lvt 28/0.35 um) at +0.48% at ss_hot, +0.88% at ss_cold and -0.61% at ff_cold against
  tt, where the row `full_scale` allows +-0.35%. The charge on each top plate that does not scale with
  the MIM, read from the gain of the residues with Vr known, came to 3.08% of C_T at tt (95 fF). The
  plan's gain budget is 1.5%.
- Cause: the top plates are compared at equal voltages, so only the charge held at the sampling
  instant sets the gain. Junctions and wires on the plate count, and so does the channel charge that
  the switch leaves behind, whose slope against the input was about 1.8% of C_T. With a single trk
  edge the NMOS is the last to open at low inputs and the PMOS at high ones, so the injection swings
  from electrons to holes across the range. The PMOS was the costlier device: in copies of the bench
  with the gates driven from sources (100 ps edges, tt), each um of PMOS added 0.058% of C_T and each
  um of NMOS 0.025%, while at 1.2 V at ss_hot the NMOS carried twice the conductance per um.
- Attempt 1: half-size antiphase dummies (native 20/0.5 um on trk_b, lvt 14/0.35 um on trk, drain and
  source on the plate). The gain at tt rose by 1.15% and ff_cold read -1.95%. A dummy that turns on
  after the switch opens holds a charge set by the plate voltage at the decision, which is the same on
  both sides, so it cancels nothing. The part of its channel that forms while the switch still conducts
  is drawn from the input and adds to the load, as do its junctions. Dropped.
- Attempt 2: slower gate edges alone (0.6 pF added on trk and trk_b in a copy of the bench). The load
  fell from 3.1% to 2.7%, with ss_cold still at +0.7%. Slower edges cost track_sequence, and at the
  slow corners they cut the injection further, which moves full scale the same way as the larger C_T.
- Attempt 3: sequencing and sizing with the gates driven from sources. Opening the PMOS 0.2 to 0.3 ns
  before the NMOS, so that its charge drains through the NMOS, took off 0.4 to 0.8%. A nearly native
  switch (NMOS 55 um, PMOS 1 um) read 1.8% with 100 ps edges and 1.4% with 300 ps edges.
- Attempt 4: native NMOS 50/0.5 um and PMOS 3/0.35 um, trk_b one stage ahead of trk, trk pull-down
  4 um (146 ps fall at tt). The load fell to 1.70% of C_T at tt, and full scale read +0.22% at ss_hot,
  +0.29% at ss_cold and -0.22% at ff_cold, but -0.40% at the crossing ff, 85 C, 1.62 V with low
  passives. Removing parts one at a time at tt put the top-plate wires at 0.33% and the NMOS drain
  junction at 0.23%. Most of the rest was NMOS channel charge, which fell further with a slower trk
  edge, but the 4 um driver already used most of the 1500 ps from the end of tracking to the gates
  connected.
- Fix: native NMOS 50/0.5 um (five 10 um fingers) carries the range, and the PMOS is 1/0.35 um. In
  `track_timing`, a NAND of trk_in and the connect sense drives trk_b straight from the track signal,
  and trk follows one stage later through a 2.5 um pull-down (232 ps fall at tt). The two stages saved
  in front of trk pay for the slower edge. The short chain starts from trk with two 0.31 um stages,
  and the sense chain ahead of the connect NOR uses 0.2 um. The load is 1.50% of C_T at tt. Vr was set
  again from the tt gain to 0.6090 V: vrefp 1.2045 V, vrefn 0.5955 V.
- Numerics: at the default reltol the gain scattered by 0.1 to 0.2% between near-identical netlists.
  The bench runs at reltol=1e-4, and 1e-5 moves the gain by less than 0.005%. Attempts 1 to 3 ran at
  the default, so their figures hold to about 0.2%.

| Corner | Transition 5\|6 | Transition 249\|250 | Full scale | dc, eight inputs | Ron max | Ron spread | End of tracking to gates connected | Least gap |
|---|---|---|---|---|---|---|---|---|
| tt | -0.006 LSB | +0.007 LSB | 0 | exact | 60.3 ohm | 19.7 ohm | 1033 ps | 242 ps |
| ss_hot | -0.233 LSB | +0.233 LSB | +0.19% | exact | 97.4 ohm | 39.3 ohm | 1434 ps | 344 ps |
| ss_cold | -0.293 LSB | +0.293 LSB | +0.23% | exact | 71.7 ohm | 36.7 ohm | 1421 ps | 383 ps |
| ff_cold | +0.209 LSB | -0.209 LSB | -0.18% | exact | 35.8 ohm | 9.4 ohm | 766 ps | 166 ps |

  Every figure is from the schematic, by `signoff sim signoff/hokan.toml BENCH --corner CORNER` with
  the benches `residue`, `dc`, `switch` and `track_order`. The midscale transition reads 0 at every
  corner. Kickback stays at 0.14 mV or below (ff_cold). The sine at tt reads 7.96 bit (SNDR 49.7 dB,
  SFDR 56.8 dBc), against 7.96 bit before (`signoff sim signoff/hokan.toml sine --corner tt`).
- Crossings, run once outside CI with the same benches in a configuration that adds the corners:
  full scale reads -0.33% at ff, 85 C, 1.62 V with low passives, -0.28% at ss_cold with low passives,
  +0.29% at ff_cold with high passives, -0.27% at tt with low passives and +0.22% at tt with high
  passives. `dc` reads all eight inputs exactly at the first four of these.
- Cost: Ron at 1.2 V at ss_hot rose from 89.1 to 97.4 ohm against the row's 100 ohm. Power at tt is
  271.0 uW (`power` bench). The PMOS is
  nearly vestigial, so the native NMOS alone must conduct at the top of the range.
- Still open: at the cap-low corners the margin is about 0.02% (ff, 85 C, 1.62 V). What is left is
  mostly the NMOS junction, the wires and the connect switches, with some NMOS channel charge. A
  gate-bootstrapped switch would hold that channel charge constant.

## Settling at the decision on the drawn comparator

- Seen: on the extracted comparator the `noise` bench reads the time constant of preamplifier and
  isolation stage as 1.38 ns at tt, 1.72 ns at ss_hot and 1.59 ns at ss_cold, against 0.82, 1.09 and
  1.00 ns on the schematic with the estimated wire loads. The `settling` bench, which samples the
  ideal transition of code 192 through the sampling network and moves group 6 as the control does,
  leaves 0.034 LSB at the latch input at the next decision at tt, 0.18 LSB at ss_hot and 0.11 LSB at
  ss_cold, against the plan's 1/16 LSB (`signoff sim signoff/hokan.toml settling --corner CORNER`,
  extracted comparator).
- Cause: the drawn pa_p and pa_n carry about 24 fF of wiring each and la_p and la_n about 11 fF,
  against the 6 fF and 4 fF of the estimate. Most of the pa wiring lies over the common-centroid rows
  and the load heads that the matching needs.
- Attempt 1: preamplifier tail at 8 times the bias diode (80 uA) with 9.8 kohm loads, isolation tail
  at 4.5 times (45 uA) with 17.2 kohm loads, both at the same voltage drop. Settling 0.034 LSB and
  tau 1.32 ns at ss_hot, but the offset sigma over 20 samples at tt rose to 1.82 mV, and the
  comparator draws about 60 uW more.
- Attempt 2: the preamplifier change of attempt 1 alone. Settling 0.063 LSB and tau 1.50 ns at ss_hot,
  offset sigma 1.72 mV over 20 samples.
- Attempt 3: preamplifier tail at 9 times the diode (90 uA) with 8.73 kohm loads. Settling 0.042 LSB
  and tau 1.43 ns at ss_hot, offset sigma 1.33 mV over 20 samples and 1.44 mV over 100, against
  1.12 mV over 100 for the drawn design as kept.
- Two more runs on tau alone: attempt 1 with the isolation tail at 6 times the diode and 12.9 kohm
  loads read 1.24 ns, and attempt 1 with the preamplifier at 10 times the diode and 7.8 kohm loads
  read 1.19 ns at ss_hot. Both together would bring the converter to about 400 uW.
- Each attempt was drawn (the size table of layout/comparator.tcl), passed DRC and LVS, and ran on
  the extracted core. Note that every change of finger count reorders the extracted devices, and with
  them the mismatch draws, so a 20-sample sigma moves by its own sampling spread (about 16%); the
  100-sample runs are the ones to compare.
- Still open: the comparator is kept as frozen, because its offset (1.11 mV over the row's 20 samples,
  1.12 mV over 100) is the figure that the DC inputs depend on. More gain-bandwidth costs offset
  through the isolation stage's larger share, or power. The rows `comparator_settling` and
  `decision_settling` stand in signoff/pending with these figures. The eight DC inputs read exactly
  at every corner on the extracted comparator, and the model will take the settling residue from
  this bench.

## Tester state at the sampling edge

- Seen: the plan sets the DAC to the tester state at the sampling edge. The control's trk and DAC
  lines leave flops on the same falling edge, the bottom-plate drivers switch within about 0.2 ns,
  and the sampling switch opens a few hundred ps after trk (the track timing's first step). A jump of
  up to 127 LSB would then reach the top plates while the input still held them, and part of it
  would be sampled. Found in reading the timing while building tester mode, before any run.
- Cause: no ordering between the DAC lines and the sampling switch for a DAC move in the tracking
  cycle. A normal conversion moves its first group one cycle later, at F(2).
- Fix: the tester state is a small bank of rising-edge flops applied at R(1), with the first
  decision, which is marked invalid anyway, and removed at R(9), inside tracking. The conversion's
  falling-edge bank and the tester bank each sit at the tracking state while the other acts, so an
  OR and an AND merge them without a select. The DAC then has 20 ns to settle before the first valid
  decision. `logic_bench` checks that the DAC is at its tracking state at every sampling edge and in
  the tester state at decisions 2 to 8; `agreement` compares the tester transitions with the model.

## Model full scale read from held levels

- Seen: the first model extraction read the held plate difference at seven input levels with the DAC
  at its tracking state, and the DAC steps from lines moved one after another from balance. It gave a
  full scale 0.85% short at tt, while the `dc` and `residue` benches read it exactly there.
- Cause: with the plates held up to 0.55 V apart, the preamplifier pair is steered hard and its gate
  charge is far from that of a decision, where the plates are near balance. The cumulative line
  steps also took the plates 150 mV apart.
- Fix: every frame of the model's sampling deck brings the plates back near balance. A frame for one
  DAC line samples the input that its ideal step cancels and reads the residue, and a frame for a
  level sets the state of the nearest code. The sampled value is fitted as g0 + v + g2 v^2 + g3 v^3,
  and each line's step is its residue less the sampled value. Full scale then reads -0.003% at tt
  (`signoff sim signoff/hokan.toml model --corner tt`, extracted comparator).

## Second co-simulation in the agreement deck

- Seen: the first cut of `agreement_servo` ran its tester as a second Icarus d_cosim beside the
  control. ngspice printed "This VVP simulation has already run and can not be reused" twice and
  stopped with a segmentation fault before the transient.
- Cause: ivlng loads Icarus's libvvp, whose simulation state belongs to the whole process and can
  start only once, so one ngspice run holds one Icarus simulation.
- Attempt: the tester built by Verilator through ngspice's vlnggen, beside the Icarus control.
  ngspice warned "Duplicate value 1 in cm_irreversible()" for the second instance and again stopped
  with a segmentation fault. A small deck with one Icarus and one Verilator instance did the same
  until the second instance took `irreversible=2`.
- Fix: benches/agreement_tester.sv is built by Verilator (`make tester`, build/bench/agreement_tester.so),
  and its d_cosim takes irreversible place 2, leaving place 1 to the control's Icarus model. vlnggen
  reorders the ports of its top module, so the tester has one input vector and one output vector.
  It also names its library after a .v source, so the Makefile hands the SystemVerilog file over
  through a .v link.

With the fix the deck runs the whole converter with the extracted comparator in tester mode. In the
tt run the decision stream reads 1 for every probe above the transition and 0 below it, so decision = 1
means that the input lies above the transition of test_code. Each code gets nine search frames over
+-4 LSB (1/64 LSB at the end), and the estimate is the centre of the last interval, read at the bench
source while the tester holds it. The figures below are from `signoff sim signoff/hokan.toml
agreement_servo --corner CORNER`, about 1.9 minutes of CPU a run.

| Corner | Code 64 | Code 128 | Code 192 |
|---|---|---|---|
| tt | -64.023 LSB | -0.008 LSB | +64.023 LSB |
| ss_hot | -64.133 LSB | +0.008 LSB | +64.133 LSB |
| ss_cold | -64.180 LSB | -0.008 LSB | +64.180 LSB |
| ff_cold | -63.914 LSB | -0.008 LSB | +63.883 LSB |

The quarter-scale transitions move outward at the slow corners and inward at ff_cold, the same way as
the transitions 5|6 and 249|250 of the `residue` bench (full scale following the MIM corner).

## Group-6 DAC lines late at the slow corner

- Seen: the `flow` bench (`signoff sim signoff/hokan.toml flow --corner tt`, routed layout with the
  flow's own extraction, 5% derate) reads a setup slack of -0.83 ns at ss_n40C_1v60 and -0.50 ns at
  ss_100C_1v60. The four group-6 DAC lines arrive 2.66 ns after the falling edge, and their budget
  ends at 1.83 ns (8 ns of settling for a 64 LSB step before the rising edge, less 0.2 ns of clock
  uncertainty). Every other output meets its group's budget, hold slack is 0.126 ns at ff_n40C_1v95,
  and there are no routing or antenna violations.
- Cause: the clock tree takes 0.72 ns (two levels of clkbuf_16), dfrtn_1 0.78 ns from clock to Q, the
  or2_4 that merges the conversion and tester states 0.70 ns, and the inverter into 0.2 pF 0.45 ns.
  Tree, flop and the drive of the load alone take about 2 ns at the slow corner, so the plan's 2 ns
  for the control leaves nothing for logic.
- Attempt 1: the stock flow repairing at ss_100C_1v60. -0.92 ns there and -1.26 ns at ss_n40C_1v60,
  with registers that reset to 1 in dfstp_1 (1.14 ns from clock to Q). The cold view has the slower
  flops at 1.60 V, so the flow now repairs at -40 C.
- Attempt 2: set flops as dont_use, so those registers become reset flops with inverted data.
  -0.98 ns at ss_n40C_1v60.
- Attempt 3: no buffer on the outputs (BUFFER_PORTS_ARGS = -inputs), so repair sizes the last gate
  for the load. -0.83 ns, the flow as committed.
- Attempt 4, on a copy of the RTL outside the project: every DAC line straight from a falling-edge
  register. -0.52 ns at ss_n40C_1v60 and -0.23 ns at ss_100C_1v60, so a change of RTL alone does not
  close it.
- Fix: more of the cycle for the DAC. The bench clock is high for 4 ns and low for 16 ns (see
  "Settling with the routed control's delay"), so the group-6 lines have 8 ns of slack against the
  same settling budget. The flow then reads a setup slack of 0.315 ns, now on the tester inputs and
  cmp, a hold slack of 0.122 ns and no violations (`flow/run.sh`, the flow bench's script). Before
  that, closing it would have needed the group-6 lines straight from registers on a shallower tree,
  or a faster preamplifier.

## Settling with the routed control's delay

- Seen: the `settling` bench moved group 6 0.1 ns after the clock edge, while the routed control
  drives the group-6 lines 2.66 ns after it at ss_n40C_1v60, 1.26 ns at tt_025C_1v80 and 0.87 ns at
  ff_n40C_1v95 (the `flow` bench's timing). With those delays in the bench, and the 50% clock, the
  residue at the decision after the largest step read 1.06 LSB at ss_hot, 0.735 LSB at ss_cold,
  0.092 LSB at tt and 0.009 LSB at ff_cold (`signoff sim signoff/hokan.toml settling --corner CORNER`,
  extracted comparator), against 0.185, 0.116, 0.034 and 0.004 LSB before. The model, which takes
  its residue from this bench, then read 1.07 LSB between its ramp and its tester-mode servo at
  ss_hot (`servo_vs_ramp`), though its ENOB stayed at 7.78 bit.
- Cause: the decision cycle gave the control 2 ns of a 10 ns low phase, and the preamplifier and
  isolation stage settle with tau 1.72 ns at ss_hot (see the two sections above). Both budgets
  missed at the slow corners, and the misses add. The latch resolves within 1.22 ns of the rising
  edge, so most of the 10 ns high phase was idle.
- Fix: the bench clock is high for 4 ns and low for 16 ns (benches/bench_sources.spice, the model's
  and the control bench's clocks, and the flow's constraints). The settling residue at ss_hot with
  the routed delay of 2.66 ns is then 0.017 LSB, and the model's servo and ramp agree within
  0.059 LSB there (`signoff sim signoff/hokan.toml model --corner ss_hot`). With the DAC budget
  relaxed the flow sizes the DAC drivers less, and the routed delay grows to 3.23 ns at ss_n40C_1v60,
  1.54 ns at tt_025C_1v80 and 1.07 ns at ff_n40C_1v95; the bench carries these. In the flow, cmp is now taken 4 ns after
  the rising edge, so its input delay is 2 ns (the latch's 1.22 ns at ss_cold with room for smaller
  inputs), and the tester changes its pins just after a falling edge. The converter benches on
  transistors still run the control in co-simulation with about 0.2 ns from clock to DAC line; with
  16 ns of low phase that optimism is worth less than 0.02 LSB at ss_hot.

## dc bench one conversion short after the clock change

- Seen: the first spec run with the 4 ns high clock left `dc_inputs` and `dc_inputs_mismatch` not
  measured: the post found 7 conversions with a steady input, 8 expected (`signoff run
  signoff/hokan.toml --only spec`). Every code read was right.
- Cause: the falling edges moved 6 ns earlier, so the eighth result came at 1664 ns, after the
  deck's transient ended at t0 + 7 frames + 10 ns (1661 ns). The levels also changed 13 ns before
  their frames started tracking, where the comment said at the start of tracking.
- Fix: t0 is the first tracking start after reset plus 1 ns (265 ns), which both lengthens the
  record past the eighth result and makes the comment true. `dc_inputs` reads 0 LSB at every
  corner and `dc_inputs_mismatch` 1 LSB (sample 15) in the CI run.


## Assembling the analog core

- Seen: the first assembly of the four drawn leaves failed LVS with the track timing's avdd and
  trk_in each in two pieces, and DRC found nwell, implant and diffusion errors inside the timing.
- Cause: every leaf script names its kit devices by kind and size only, so the DAC, the comparator
  and the timing each wrote cells such as the 0.5/0.15 um nfet under one name with different
  contents. Reading the four GDS files into one library kept the first definition of each.
- Fix: layout/draw.tcl puts the block's own name in front of every device cell name.
- Seen: after that, three of the core's via3 stacks were missing, which left the timing's avdd open.
- Cause: the timing was centred between the DACs at a coordinate 2.5 nm off the 5 nm grid, and the
  kit's via procedure refuses a box that snaps to 0.315 um.
- Fix: layout/hokan_analog.tcl snaps every placement and via to the grid.
- Seen: vrefp and vrefn shorted in the first LVS of the core. The DAC carries each reference's label
  twice, at its west edge and on its channel track, and the ring wire left from the channel-track
  label across the other reference's track.
- Fix: the core takes each supply of a leaf from its label nearest the edge that faces the ring. The
  comparator gained a second avdd label on its latch rail, which is the one that reaches its south
  edge.
- Seen: the extracted core coupled 0.84 fF from cn_b and 0.31 fF from cn to topn, against 0.1 fF in
  the plan's budget for a switching net, because the cn and cn_b jogs from the timing to the
  comparator ran 4 um above the topn run for about 40 um.
- Fix: the cn jogs ride 4 um higher than the sh jogs, which brought both under 0.02 fF. What remains
  (0.08 to 0.17 fF from each of sh, sh_b, cn and cn_b on the side where it crosses a top-plate run
  next to the comparator's pins) comes from the comparator's pin order, in which topp and topn sit
  between the cn and sh pins, so every top-plate run has to cross two of them.

## Settling time constant out of reach with the kept offset

- The row `comparator_settling` asks for tau at most 1.15 ns. On the extracted comparator it reads
  1.72 ns at ss_hot, 1.59 ns at ss_cold and 1.38 ns at tt. With every extracted capacitor removed the
  core reads 0.93 ns at ss_hot, and those of pa_p and pa_n alone are worth 0.40 ns of the 0.79 ns.
  That wiring lies over the common-centroid pair rows and the interleaved load heads that the offset
  needs, and moving the pa_n bridge took only 0.02 ns off.
- At a fixed load, tau follows the load resistance, so 1.15 ns at ss_hot needs about a third less
  resistance at the same drop, and so about 1.5 times the preamplifier current. The preamplifier's
  gain then falls as one over the square root of its current, and the isolation stage's offset
  referred to the input rises with it. The three recorded attempts (80 and 45 uA tails, 80 uA alone,
  90 uA) read tau 1.32, 1.50 and 1.43 ns at ss_hot with offset sigma 1.82, 1.72 and 1.44 mV (the last
  over 100 samples), against 1.4 mV for the row `comparator_offset` and 1.12 mV as kept. Each attempt
  that gains time constant loses the offset row, and the one with both near their limits also adds
  about 60 uW.
- The figure that the time constant stands for is met: the residue at the decision after the largest
  DAC step (`decision_settling`) is within 1/16 LSB at every corner with the 16 ns low phase. The row
  stays on the pending list with out_of_reach and its three records, at its best figure.

## Top-plate load of the drawn DAC

- Seen: the first drawn DAC side, with met4 straps over each row of units and a spine, read 18.70 fF
  from its top plate to avss (`signoff extract signoff/cdac.toml cdac`), against the plan's 10 fF a
  side for the array and its runs together.
- Cause: Magic gives a met4 edge about 36.7 aF/um of fringe to substrate, and any network that joins
  256 units at this pitch needs about 1000 um of strap. Over a plate the fringe ends on the unit's own
  bottom plate, but every crossing of a gap between plates lies open to the substrate. The review's
  estimate counted area capacitance only.
- Attempt 1: each active unit gets met1 and met2 shields under the gaps next to it, tied to its own
  bottom-plate line, so the strap's fringe over a gap ends on the DAC instead of the substrate. Each
  unit carries the same shield, so the weights stay binary. Top to avss fell to 6.73 fF, and the
  largest half-group step error stayed at 0.040 LSB (rp6, whose outer units lose fringe to the dummy
  ring). Kept.
- Attempt 2: the east exit along the gap between rows 8 and 9 instead of its jog (6.67 fF), and shields
  under the north exit (6.71 fF). The first moved rp6 to -1.39 fF of stray coupling and rn4 to
  +0.50 fF, and the second saved 0.03 fF. Both dropped. Turning the edge rows' contact strips inwards
  read 6.31 fF but moved rp6 to 0.053 LSB, too near its limit. Dropped.
- Attempt 3: in the assembled core the top-plate runs read 2.86 fF (topp) and 5.32 fF (topn). The
  comparator's inputs lie 18 to 21 um from one end of its 68.9 um input edge, so topn crosses most of
  the comparator's width. Runs at the met3 minimum width read 5.32 fF again, and the gap between the
  comparator and the DAC cannot shrink because the track timing above the comparator needs the width
  between the two DAC sides.
- Still open: the N side reads 12.05 fF and the P side 9.51 fF. What is left on the array is mostly
  the outer faces of the strap network, about 15 aF/um with no met4 beside them within Magic's 8 um
  halo, a floor near 4 to 4.5 fF for this topology. The row `top_plate_load` stands in signoff/pending
  with this figure. The gain budget counts this load with the switches and the injected charge, and
  `full_scale` is judged with it at every corner.

## Track timing on the drawn cell

- Seen: the first drawn track timing read an end-of-tracking sequence of 1616, 2294, 2366 and 1170 ps
  at tt, ss_hot, ss_cold and ff_cold (`signoff sim signoff/hokan.toml track_order`), against 1500 ps
  for `track_sequence`, which the schematic had met (1434 ps at ss_hot). The least gap, 286 ps at
  ff_cold, had room to spare.
- Cause: every internal net carries 4 to 5 fF of drawn wiring, and the delay stages (long-L and
  minimum-width inverters, two transmission gates) stretch 2 to 2.9 times from ff_cold to the slow
  corners, where a PMOS at 40% of its gate drive carries about nine times less current. Sensing trk
  at mid-swing also wasted its slow foot, which stretches less than the chain behind it. The old
  column order ran trk beside trk_b for the whole cell, 5.4 fF between two nets that switch in
  opposite directions.
- Attempt 1: a new chain sized on a hand extraction that had lost every net's substrate capacitance.
  The drawn cell read 1638 and 1652 ps at ss_hot and ss_cold, with 191 ps of least gap at ff_cold.
- Fix (attempt 2): a ratioed stage senses trk near the foot of its fall (6 um NMOS on trk against a
  1.1 um PMOS on trk_in), whose delay moves only 1.2 to 1.5 times over the corners. Both gaps are
  built from short stages with fast rising edges and trimmed by NMOS pull-downs (sh2 at L 0.18 um, the
  connect sense at L 0.25 um). sh_b and cn_b are each one strong inverter behind sh and cn, in place
  of the transmission-gate copies, which tracked the corners badly, and the connect sense reads sh_b,
  the later of the pair. The trk pull-down is 2.35 um, so the trk fall stays within 2% of the old
  cell's and the injected charge with it. The cell is 36 devices in one row, in the order of the
  chain. It reads a least gap of 162.5 ps at ff_cold and a sequence of 1407 ps at ss_hot and 1412 ps
  at ss_cold. Full scale moved by less than 0.06 points at tt, ss_hot and ff_cold.
- A trk tail accelerator (an NMOS from trk to avss driven from the sense) latched trk low when tracking
  restarted, and gated through trk_b it only added load. Dropped. With 1 um start-edge devices cn_b
  finished rising after trk_b fell at ff_cold, so the cn NMOS is 2 um and the cn_b PMOS 3 um.

## Drawing the DAC and the sampling switch

- Seen: the first DAC layout had no active units in its GDS, and DRC showed only met3 minimum-area
  errors on lone via2 pads. Cause: the unit cell was built under one name and placed under another.
  Fix: one name for both.
- Seen: Magic's wide-metal spacing rule (met3.3c) failed where the avss ring joined dummy plates 3.11 um
  wide. Fix: the dummies' plates are 2.7 um and the ring band starts at their outer edges.
- Seen: met1 spacing errors in the DAC drivers. Cause: the finger pitch was taken as L + 0.29 um, the
  comparator's, where the kit's generator uses 0.48 um at L = 0.15 um. Fix: the real pitch, and a
  stripe via whose extra met1 runs along the stripe.
- Seen: one pfet finger floated in LVS (nf = 3, 3.335 um fingers). Cause: its gate strap landed off the
  5 nm grid, where the kit's via procedure draws nothing for a 0.255 um box. Fix: the strap height is
  snapped to the grid.
- Seen: the first sampling switch wiring put 11 fF on its top-plate node, 6.8 fF of it to vin. Cause:
  3 um met2 buses across the middle of the fingers. Fix: the fingers are fed from opposite ends by
  0.8 um bars, 9.2 fF in all, of which about 7.7 fF is the generator's own strip geometry.

## Bootstrapped sampling switch

We added the bootstrapped mode to the sampling switch as the starting topology suggested: a
1.07 pF MIM (CB, 23 x 23 um) is charged to avdd through MC while the converter holds, and while it
tracks MG puts its upper plate on MN's gate and MBI puts its lower plate on the input. Every device on
a boosted net is a thick-oxide g5v0d10v5 device with L = 0.5 um, and the pfets on boost have their
wells on boost. With boot low, clamp holds charge and the lower plate at avss, CB stays at avdd and MN's
gate swings 0 to avdd with trk_b, so the cell is the old transmission gate. The top plate still carries
only MN and MP (switch_cap_ff 30.7 fF at tt, as before). The bootstrap sits south of MN in two rows
(thick devices, then the 1.8 V mode logic) and CB north of MN beyond the vin bar. Its ports now leave on
m3 at the cell's west edge, which faces north in the core. The drawn gate reaches vin + 0.87 avdd
(gate_over_vin_min 1.567 V at tt from `switch_boot`), where the schematic read 0.91 avdd, because
the drawn gate and boost nets add about 30 fF.

- Seen: the first schematic cut read a boot-mode gain 1.4% below the transmission gate's at tt (hand
  run of `benches/residue_boot.sp` on the schematic switch). vinp dipped 17 mV at the sampling edge.
- Cause: MN's pull-down was driven by an inverter of trk, on the same edge as clamp, so MBD cleared
  the lower plate through MBI from the input while MN still conducted. At high inputs MG cannot turn
  off with trk_b at avdd, because boost sits more than |Vtp| above it, so the pull-down also drained
  CB, and with MBI on that charge came from vin as well.
- Fix: MGDA and MGDB (8 um together) take trk_b, the earliest edge. MCE (2 um, gate trk_b) pulls charge
  down at once, so MBI opens ahead of MN and CB's discharge comes from its floating lower plate. The
  difference fell to 0.8%.
- Still open: boot mode's gain at tt is 0.99176 against 0.99991 for the transmission gate
  (`residue_boot` and `residue` at tt, drawn leaves), so with the shared Vr boot mode's full scale is
  0.82% larger. The transmission gate's channel charge falls with the input and offsets the overlap
  charge that MN's gate couples into the plate as it falls the rest of the way after cut-off, which
  grows with the input. In boot mode the channel charge is nearly constant and only the overlap term
  is left. The DC inputs still hold within 1 LSB, the ends reading one code inward.
- The transmission gate's own gain at tt moved from 1.000128 to 0.99991 with the new switch and
  timing, so `full_scale` reads +0.021% at tt against the stored reference. That is 0.03 LSB at the
  ends, near the bench's numerical scatter, so Vr and GAIN_TT were left as set, and GAIN_BOOT_TT
  (0.99176) was taken with the same Vr.

- Seen: with the switch's own gate nets measured, `track_order` read 120.5 ps at tt against 150 ps.
- Cause: MP's gate came from NAND(trk, boot_b), a stage behind trk, and trk had lost both MN gates
  as its load and fell in 118 ps, so the short's sense fired early. The bench had only watched trk and
  trk_b.
- Fix: in TG mode MTN and MTP pass trk_b to MP's gate, and MPU holds it high in boot mode, so MP
  opens a stage ahead of trk as before. The trk pull-down in `track_timing` is 1.0 um (219 ps fall),
  which puts the short behind MN's gate again. The bench now takes the end of tracking from MN's gate
  and MP's gate on both switches: 226.5 ps at tt, 166.4 ps at ff_cold, and an end-of-tracking
  sequence of 1446.6 ps at ss_cold.

- Seen: m2 drops of trk_b and boot_b, and of pgate and pgate_x, clashed in the first drawn rows.
  Fix: a column's pfet gate track lies above its nfet gate track, and one nfet is flipped.
- Seen: the switch's ports, first drawn at its south end, needed rise columns that reached the
  timing's supply runs in the core. Fix: the ports leave on m3 at the west edge, and the core rises
  from there.
- Seen: the core's LVS joined trk_in, then boot, to avss. Causes: an m4 avss column at the switch's
  south end under the core's trk_in run past the n-side switch, and with the larger CB, its lower
  plate's m4 strip under the core's vias at the ports. Fixes: the logic row's avss joins on m2 at the
  west edge, and the ports lie west of the capacitor.

## Stress on the bootstrapped switch

The row `boot_stress_margin` takes the least margin of any switch transistor to its family's rating
(nominal plus 10%) over the `dc_boot` record of both switches, read on the labelled nets.
The thick devices keep large margins (MN's gate reaches 3.05 V against 3.63 V at ff_cold). The tight
ones are the 1.8 V devices of the mode logic and MP, whose nets are kicked past the rails by the
edges around them. With the supply at 1.98 V at ff_cold, any kick above avdd or below avss is a miss.

- Attempt 1: the first drawn cell read -0.043 V at tt. clamp fell to -0.22 V as charge dropped 3 V
  through MCD's overlap, against a 0.84 um NAND pull-down. The NAND's nfets went to 1.5 um and its
  slow pull-up back to 0.84/0.15 um, which gave +0.057 V at tt but -0.131 V at ff_cold, where pgate
  reached 2.11 V and boot_b 2.09 V.
- Attempt 2: MCP at its minimum width (0.42 um) and MPU at 0.84 um. ff_cold read -0.102 V.
- Attempt 3: the tracks of boot_b, clamp and trk_b moved away from the boosted nets, with vin between
  them. ff_cold read -0.107 V, so the wiring was not the path. The record shows the kick on trk_b's
  rising edge at the end of a TG-mode frame: boot_b rises to 2.087 V through the gate-channel
  capacitance of MTN, which conducts in TG mode, and trk and clamp reach 2.03 and 2.05 V.
- Still open: the row stands in signoff/pending with -0.107 V at ff_cold (+0.066 V at tt, +0.232 V at
  ss_hot, +0.217 V at ss_cold). Thick-oxide mode logic would remove most of it, but MP must stay a
  1.8 V device, and its gate follows trk_b's undershoot to -0.021 V, 2.001 V from its avdd well.

| Corner | TG Ron 0.6 / 0.9 / 1.2 V | Boot Ron 0.6 / 0.9 / 1.2 V | Boot spread | Full scale TG | Full scale boot | Stress margin |
|---|---|---|---|---|---|---|
| tt | 37.9 / 44.8 / 57.7 ohm | 32.2 / 32.9 / 33.5 ohm | 1.32 ohm | +0.021% | 0 | +0.066 V |
| ss_hot | 55.5 / 68.1 / 95.0 ohm | 45.4 / 46.5 / 47.6 ohm | 2.22 ohm | +0.257% | +0.100% | +0.232 V |
| ss_cold | 32.4 / 42.2 / 69.2 ohm | 25.7 / 26.3 / 27.0 ohm | 1.27 ohm | +0.294% | +0.086% | +0.217 V |
| ff_cold | 23.6 / 27.0 / 33.1 ohm | 20.8 / 21.1 / 21.5 ohm | 0.69 ohm | -0.203% | -0.116% | -0.107 V |

Every figure is from the drawn leaves, extracted, by `signoff sim signoff/hokan.toml BENCH --corner
CORNER --samples 0` with the benches `switch`, `switch_boot`, `residue`, `residue_boot` and
`dc_boot`. The eight DC inputs in boot mode read within 1 LSB at every corner (`dc_boot`, the ends one
code inward), and CB charges from empty to at least 99.997% of avdd in one hold phase.

## Calibration logic in the control

- Seen: the planted test_code fault stopped applying once the frame-mode block also took boot, so
  the fault check could not run. Fix: the patch is written against the new block, and the bank
  fault beside it (rising-step registers decoded one address low) is written the same way. On a
  scratch copy, `bash benches/logic.sh` reads 56 and 792 failures with them.
- Seen: the control bench read one code high for inputs placed exactly on a transition (full scale
  plus or minus whole LSB). Cause: the ideal core compares reals, and an input on a transition sits
  on the rounding of (k - 128) LSB. Fix: the range-end inputs lie on quarter LSB, never on a
  transition.
- Seen: with the first cut of the bank (15 latches and 15 gates on clk, one level of gating), CTS
  put two clkbuf_16 delay buffers ahead of every ungated register, 0.65 ns at ss_n40C_1v60. With the
  bank gated in two levels it put 14. Cause: CTS balances the latency of each clock-gated subtree
  against the ungated one, and the gated subtrees are the deeper. `-delay_buffer_derate 0` in
  CTS_ARGS left the count unchanged. Fix: a POST_CTS_TCL hook (flow/delay_buffers.tcl) takes the
  delay buffers out again. The gated flops only take cal_wdata and the sum, whose hold the repair
  after global routing covers.
- Seen: an output delay that holds every DAC line within 3.2 ns of the falling edge (16 - 3.2 ns
  against the rising edge) left -0.83 ns of setup slack at ss_n40C_1v60 with the first cut. Cause:
  clock tree, dfrtn_1 and the or2_4 and buffer into 0.2 pF take about 3.8 ns there with the 5%
  derate. The settling constraints per group were kept, and the flow prints the routed delay to the
  slowest DAC line (`dac_delay_ns`) beside the slacks.
- Seen: detailed routing stopped at three met3 spacing violations for 20 iterations and more, each
  between VDD and a pin on the right edge (cal_valid, cal_code[11], decision_valid at x = 165 um).
  Cause: with fewer cells the die shrank, and the last met4 stripe of the power grid fell within a
  micron of the right edge, where its via stacks leave no met3 spacing to the pins. Fix: the pins
  stay off that edge (PLACE_PINS_ARGS), and routing then ends clean.
- Seen: reading each decision back from the DAC state, to save its register, slowed the group-6
  lines. The flops that drive them also fed the step select. Fix: the decision has a register of
  its own again, loaded from cmp beside the conversion registers.
- Seen: the power bench stopped at its 20-minute limit with the first cut of the calibration logic
  (`signoff sim signoff/hokan.toml power --corner tt --samples 0`), before ngspice finished. Cause:
  the control grew from 198 cells (2801 transistors) to 708 (9032), and the power bench simulates
  every one of them. The bank's 92 flops and its adder are most of it. A hand run of the same deck
  with the bank gated in two levels (706 cells, 8915 transistors) reached 565 ns of its 1200 ns after
  75 CPU minutes on the shared machine and then ended without a result. The control as committed is
  687 cells and 8787 transistors. Liberty power of the synthesised netlist at tt with idle register
  pins is 1.96 times that of the control before calibration, which points to about 165 uW against
  the 100 uW budget. The free-running sum, its step select and adder, which move every cycle, are
  the larger share.

## Calibration on the model

- Seen: with the 15 codes of the plan (midscale, 64, 192 and 128 +- 2^g), the first model runs read
  `cal_centre_error` 0.165 LSB at tt, 0.112 at ss_hot, 0.152 at ss_cold and 0.16 to 0.22 at ff_cold
  (`signoff sim signoff/hokan.toml model --corner CORNER --samples 0`), against 1/8 LSB. At tt that
  was worse than the raw code (0.128 LSB).
- Cause 1: the sampled value bends away from a line towards both ends of the range (cubic term of
  the switch, 0.0024/V^2 at tt, about 0.1 LSB at full scale). Steps fitted to codes next to midscale
  extrapolate that bend, so the fit left T(1) 0.13 LSB (tt) to 0.16 LSB (ff_cold) off, and the codes
  near both ends carried the worst errors.
- Cause 2: the estimate of a code adds the offset and seven steps, so eight registers, and rounding
  each to 1/16 LSB on its own can add up to a quarter of an LSB. On one tt record nearest rounding
  alone read 0.175 LSB where the unrounded fit read 0.127.
- Fix: the chosen codes also take 2^g and 256 - 2^g for g = 0 to 5 (27 codes in all), and each
  register is rounded down or up, with the 2^15 combinations tried and the one that puts the
  estimates of codes 1 to 254 nearest the fitted bin centres kept. Offline on the five servo records
  of the first runs, the two together read 0.083 and 0.109 LSB at tt, 0.112 at ss_hot, 0.120 at
  ss_cold and 0.087 at ff_cold. Either change alone left two or more records above 1/8 LSB.
- What remains: the estimate of an even code is T(k+1) - 1/2 LSB and that of an odd code T(k) + 1/2,
  so a bin that is w LSB wide reports (w - 1)/2 from its centre whatever the registers hold. Each
  servoed transition also carries about 0.02 to 0.03 LSB of comparator noise, both in the fit and in
  the centres that the row checks, and the row takes the worst of 254 codes. The margin to 1/8 LSB is
  therefore small.
- Result: without mismatch the row reads 0.083 LSB at tt, 0.112 at ss_hot, 0.120 at ss_cold and 0.087
  at ff_cold (raw code 0.128, 0.310, 0.259 and 0.294). In the mismatch samples at tt it reads 0.078
  to 0.158 LSB, above 1/8 LSB in 8 of the 20 samples (worst 0.158, sample 9), where the raw code
  reads up to 0.70 LSB. In the worst samples the worst codes lie between 170 and 210 (and 80 to 85), where the
  27-code fit leaves the transitions 0.06 to 0.10 LSB off: the bend is not a step error, so no set of
  step weights follows it everywhere. A fit to all 255 transitions reads 0.078 to 0.095 LSB in the
  same samples, and 20 more codes next to 64 and 192 helped in some records and hurt in others. The row
  stands in signoff/pending. A smaller bend in the sampled value (the bootstrapped switch flattens its
  Ron and its injected charge) is the way to a margin, and the calibration should be judged again in
  boot mode once the switch is built.
- Note that with the registers chosen for the bin centres, a large step error does not come back as
  its own register value: the rounding spreads up to 1/16 LSB into other registers where that
  narrows the worst centre error. Step errors up to 1/8 LSB come back exactly.
- The bootstrapped model bench (`model_boot`) runs its sampling deck with boot high and gives only
  the sine figures (enob_boot, sfdr_boot). The calibration has not been run in boot mode, so whether
  the flatter switch gives the row its margin is not known.
- In the CI run of dd100da, with the 27 codes and joint rounding: 0.091 LSB at tt, 0.084 at ss_hot,
  0.081 at ss_cold and 0.082 at ff_cold, and 0.072 to 0.142 LSB over the 20 samples at tt, above
  1/8 LSB in samples 1, 3 and 11.

## Calibration bench on transistors

- Seen: in the first deck the written offset was missing from cal_code (code 0 read 11, 15 expected),
  and code 150's input was counted twice. Cause: the first write was set at 124 ns, on a falling clock
  edge, where the control takes the port, and the last DC level was held into a ninth frame that the
  reader took as a conversion. Fix: every write is set 8 ns after a falling edge, and only the frames
  of the listed inputs are read. All eight cal_code values then equalled the solver's.
- Seen: the servo on transistors with the control and the tester in co-simulation covers about
  0.6 us of simulated time a minute, so the whole procedure (39 codes, 78 us) takes over two hours a
  corner, twice the plan's estimate. The midscale procedure (15 codes, 30 us) covers the bins of codes
  126 to 129 in about 40 minutes, and `make calibrate CALIBRATE_BENCH=calibrate_midscale` runs it.
- Result of the midscale procedure at tt (`signoff sim sweeps/calibration.toml calibrate_midscale
  --corner tt --samples 0`, drawn leaves): cal_code / 16 within 0.0625 LSB of the servoed centres of
  codes 126 to 129, against 0.125 LSB for the raw code, and every cal_code equal to the solver's.
  The same read 0.031 LSB at ss_hot (raw 0.094) and 0.047 LSB at ff_cold (raw 0.156), in 37 and 39
  minutes. The whole procedure, with the end codes and the dc bench's inputs, has not run yet.

## Power bench with the calibration logic

- Seen: the `power` bench, which runs the control as the kit's cells at transistor level, no longer
  finished within its 20 minutes. With the calibration bank, the sum and cal_code the control was 687
  cells and 8787 transistors, against 198 and 2801 before. On the merged design the operating point
  alone took 13 minutes of dynamic gmin stepping, and the transient had not reached 1.2 us after 55
  more minutes (`signoff sim` with a longer limit, on the shared machine).
- Cause 1: the free-running sum moved every cycle. Each decision's step was selected from the bank
  and added one cycle after it was registered, so the select, the 14-bit adder and the sum's flops
  switched at 50 MHz, and the simulator took small steps through all of it. Fix: the sum is formed
  once a frame from the registered code (see "Calibrated sum from the registered code").
- Cause 2: the size of the deck and the default solver. 10k transistors of the kit's BSIM4 model, with
  its body and series nodes, are 52827 equations. Timed on the deck of the bench cut to 10 ns from
  power-up, with ngspice's accounting (`rusage all`), one thread: 621 iterations in 246 s with the
  default solver, 156 s of it reordering the matrix, against 29 s with KLU (21 s loading the
  devices, 4 s factoring). Fix: the power deck uses KLU, and starts at power-up with reset held
  (`uic`) instead of from an operating point, whose gmin stepping through the control's latches took
  longer than the whole transient.
- Seen with that fix: in the first record from power-up, valid rose through half the supply at 6 ps,
  before reset was released, and the post took it for the first result, so its three frames started
  one frame early. Fix: the post counts only results after reset is released (v(rst_s)), with a test
  case of such an edge; the record of that run then read 333.6 uW against 335.4 uW.

## Calibrated sum from the registered code

- Seen: after the sum was moved behind data, as a loop of seven conditional adds, the routed control
  read -3.89 ns of setup slack at ss_n40C_1v60 (`flow/run.sh`), from a bank register through a chain
  of about twenty full adders to cal_code.
- Cause: the loop adds one term after another, so synthesis built one ripple chain through all of
  them, about 1 ns a full adder at that corner.
- Fix: every term is a selected deviation, added in one expression, which synthesis maps into one
  carry-save tree and a single carry chain. Setup slack is met again, with cmp's paths the worst
  (flow figures in the datasheet), for 803 cells against 736 with the chain.

## DAC lines with the settling bench's delay

- Seen: with the calibration logic moved behind data, the latest DAC line left the routed control
  4.32 ns after the falling edge at ss_n40C_1v60, against 4.03 ns before, and `decision_settling`
  read 0.0656 LSB at ss_hot against 0.0625 (`signoff sim signoff/hokan.toml settling --corner
  ss_hot`, delay 4.32 ns). The line was dac_n_rn[5], driven into its 0.1 pF by a clkinv_1 behind
  a buffer with a long run: 1.27 ns for the last gate.
- Cause: each line's output delay in the constraints was its own settling budget, up to 7.8 ns out
  for group 6, so the repair had no reason to size the last gate. The settling bench assumes one
  delay for every line.
- Fix: every DAC line is held to 3.2 ns from the falling edge, the plan's figure. The flow then
  reads 3.18 ns at ss_n40C_1v60 and 2.73 ns at ss_100C_1v60, setup slack 0.022 ns, and
  `decision_settling` 0.030 LSB at ss_hot with the bench at 3.2 ns. A bound of 4.0 ns gave 3.18 ns
  as well, with 0.309 ns of setup slack.

## Crossed DAC lines stopped the model bench

- Seen: in the CI run of d65d0d4 the planted fault dac_lines_crossed was not caught: the model bench
  exited with an error, "register 5 needs 128/16 LSB, outside its 6 signed bits", so enob had no
  value instead of a failing one.
- Cause: the model bench solved the calibration after the sine and refused any register value out
  of its width, and it then refused a calibrated ramp with missing codes, both by stopping.
- Fix: a value out of range is held at the end of its register's range, as a bank would hold it,
  and the bench prints cal_saturated = 1. A code that the calibrated ramp never reads leaves the
  calibrated figures unmeasured (cal_missing_codes), while enob, sfdr, dnl and inl are still printed.
  On a patched copy at tt (`signoff sim signoff/hokan.toml model --corner tt --samples 0`): enob
  3.94 bit, sfdr 30.7 dBc, 28 missing codes.
