Design review
=============

The plan was reviewed before design work by reading it against the specification, with concrete
cases worked by hand and no simulation. A second reading of the plan added cases 9 and 10, and a
reading of the first converter on transistors, with its corner results, added cases 11 to 13. Case 14
came from reading the control's timing while tester mode was built, case 15 from the routed
control's timing, and case 16 from a review of the plan for drawing the DAC. Cases 17 to 20 came
from a review of the plan for the bootstrapped sampling mode and the foreground calibration, with a
few short runs of the built switch and of the kit's flip-flops. Each fault below is listed with its
severity, the fix taken into the design, and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 8 38 30 30

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - high
     - A plain transmission gate stops conducting near 0.9 V at ss_cold (1.62 V, -40 C), because
       both thresholds with body effect exceed the overdrive. A step from code 20 to code 130 then
       reads near code 48, and at tt the Ron peak at mid-scale gives HD3 near -39 dBc.
     - The sampling switch pairs a native ``nfet_03v3_nvt`` with a ``pfet_01v8_lvt``, sized from a Ron
       sweep at 0.6, 0.9 and 1.2 V at every corner. The preamplifier's input switches use the same pair.
     - ``switch`` bench with rows ``switch_ron`` and ``switch_ron_spread`` at every corner;
       ``dc_inputs`` at ss_cold; ``sine_tt``.
   * - 2
     - high
     - With the comparator on the top plates while tracking, a full-scale input steers the pair
       completely. The nonlinear gate charge reads the ends about 4.7 LSB short and costs up to
       1.15 LSB near code 192.
     - The preamplifier's gates are shorted together and kept off the plates while tracking, and
       connected after the sampling edge. Sampled charge and DAC steps are then divided by the same
       total.
     - ``dc_inputs`` at both ends and at codes 5 and 250; ``sine_tt``; ``agreement`` at codes 64 and
       192 at every corner.
   * - 3
     - high
     - The MIM corners move C_T from 2.53 to 3.70 pF while 200 to 300 fF of gate and wiring
       capacitance stays put, so full scale moves by up to 1.5% and code 240 reads 242 at ff_cold.
     - With case 2's switches only the switch and wiring load the plate while tracking. Vr is set
       once from the typical load. Case 11 tightens the budget to count the switch's injection too.
     - ``dc_inputs`` at every corner, including the centres of codes 5 and 250; ``full_scale``.
   * - 4
     - medium
     - The first decision fired on the edge that ended tracking, while the preamplifier still lagged
       a fast input by 1 to 2.5 ns.
     - Tracking ends on a falling edge, so the first decision follows a full 10 ns low phase.
     - ``sine_tt``; ``logic_bench``, whose bench checks that tracking ends on F(1) and that the first
       latch edge comes 10 ns later.
   * - 5
     - high
     - A settling budget of 1/4 LSB equalled the servo-against-ramp limit, and tester mode's first
       decision after a 127 LSB jump was not settled.
     - Settle to 1/16 LSB after the largest step. ``decision_valid`` stays low for the first decision
       of a tester frame, and the model's ramp takes 128 steps per LSB.
     - ``servo_vs_ramp`` at every corner, with the settling residue that the ``model`` bench takes
       from the ``settling`` bench and prints (``settling_lsb``); ``agreement``; ``logic_bench``, which
       checks ``decision_valid`` low on the first decision of every tester frame.
   * - 6
     - medium
     - A tail-less isolation stage biased from the preamplifier output falls into triode at ff_cold.
     - The isolation stage has its own tail from the IBIAS mirror.
     - Row ``headroom`` from the ``headroom`` bench (the three block schematics) at every corner, which
       also prints the latch input common mode; ``kickback`` and ``dc_inputs`` at ff_cold.
   * - 7
     - low
     - Distortion was allocated exactly the SFDR limit.
     - Distortion is allocated -56 dBc, and the ENOB budget becomes 7.74 bit.
     - ``sfdr`` from the model at every corner.
   * - 8
     - low
     - The power bench runs a few thousand transistors of synthesised control, and the references
       draw nearer 25 uW than 18 uW.
     - The power bench gets 15 minutes, and the budget counts 25 uW for the references.
     - ``power``; CI time.
   * - 9
     - high
     - The sampling switch, the gate short and the gate connection had no defined order at the
       sampling edge. A connection before the switch opens adds the gate charge to the sample (about
       2 LSB at code 250), and a connection before the short opens discharges one plate into the
       other (about 5 LSB). Separate control outputs can be skewed by routing.
     - All three switch clocks come from one track signal through a transistor-level non-overlap
       circuit (``track_timing``) that is part of every converter bench: the sampling switch opens,
       then the short opens, then the gates connect.
     - ``track_order`` bench at every corner; ``dc_inputs``; ``sine_tt``.
   * - 10
     - high
     - An offset sigma of 3 mV breaks the eight DC inputs once the 0.5% full-scale spread is added:
       at codes 5 and 250 only 0.89 LSB (4.2 mV) is left for offset, and about one chip in six fails.
       No row sees it, because ``dc_inputs`` runs without mismatch and end-point INL removes offset.
     - The comparator's offset sigma is budgeted at 1.4 mV at the converter input (case 12). The
       preamplifier pair holds 108 um2 a side, since 54 um2 read 1.75 mV over 20 samples.
     - Rows ``comparator_offset`` and ``comparator_offset_mean``; ``dc_inputs_mismatch`` (20 samples);
       ``model_dc_inputs``, the eight DC inputs in each of the model's 20 mismatch samples with
       offset, noise and capacitor mismatch included.
   * - 11
     - high
     - The eight DC inputs read exactly at tt but one code off at ss_hot, ss_cold and ff_cold, and
       the error followed the MIM corner. The tracking load (about 48 fF) and the sampling switch's
       signal-dependent injection (about 1.8% of full scale) are both fixed charges against C_T, so
       full scale moved by about 0.6% as C_T moved by -18% and +21%.
     - The gain budget counts tracking load and injection together, at most 1.5% of C_T, so full
       scale stays within 0.35%. The sampling switch became a native NMOS with a 1 um PMOS that opens
       first, and its gate falls more slowly, which cut the sum from 3.1% to 1.5%. Vr was set again
       at tt. Half-size antiphase dummies were tried and made it worse.
     - Row ``full_scale`` (``residue`` bench) at every corner; ``dc_inputs`` at every corner;
       ``dc_inputs_mismatch``; ``residue`` and ``dc`` at the crossings.
   * - 12
     - high
     - The offset row read 1.31 mV at the preamplifier gates, but once the gates connect the sample
       and every DAC step are divided by C_T + Cp + Cg, so the offset at the converter input is about
       1.2 times larger (1.57 mV at tt), above the 1.4 mV that the DC inputs need. The connection
       switches' charge was not in the figure at all.
     - The ``offset`` bench samples through the track timing, both sampling switches and both DAC
       sides, and finds the first decision's threshold by bisection. The pair went to 48/2.25 um
       and the loads to wider, longer res_high_po of the same value.
     - Rows ``comparator_offset`` (sigma of 20 samples at tt) and ``comparator_offset_mean`` (every
       corner); ``dc_inputs_mismatch``.
   * - 13
     - high
     - The noise bench read device parameters of the preamplifier and the latch, which extraction
       renumbers, so on the drawn comparator it would stop before ``.noise`` and take the headroom
       row with it. The latch gm was also its peak over the window, the best case.
     - The ``noise`` bench probes only ports and the labelled nets pa_p, pa_n, la_p and la_n. The latch
       term uses the mean gm over the integration window of a schematic copy of the latch, printed on
       its own. The saturation margins moved to the ``headroom`` bench on the block schematics.
     - Row ``noise`` on the extracted comparator in both configurations; row ``headroom``.
   * - 14
     - high
     - Tester mode set the DAC at the sampling edge. The control's trk and DAC lines leave flops on the
       same falling edge, the bottom plates move within about 0.2 ns, and the sampling switch opens a
       few hundred ps after trk, so part of a jump of up to 127 LSB would be sampled with the input.
     - The tester state is applied at the first rising edge after sampling, with the first decision,
       which ``decision_valid`` marks invalid, and removed inside tracking. A conversion's own first
       DAC move stays at F(2).
     - ``logic_bench`` (DAC at its tracking state at every sampling edge, tester state at decisions 2
       to 8); ``agreement`` at every corner.
   * - 15
     - high
     - The decision cycle gave the control 2 ns of a 10 ns low phase. The routed control drives the
       group-6 DAC lines 2.66 ns after the falling edge at ss_n40C_1v60 (clock tree 0.72 ns, flop
       0.78 ns, state merge 0.70 ns, inverter into 0.2 pF 0.45 ns), and the drawn comparator's tau is
       1.72 ns at ss_hot. With that delay the residue at the decision after the largest step was
       1.06 LSB at ss_hot, and the model's tester transitions and ramp transitions parted by 1.07 LSB
       there. The latch itself resolves 0.2 mV within 1.22 ns of the rising edge, yet its decision
       waited 10 ns for the falling edge.
     - The bench clock is high for 4 ns and low for 16 ns. The latch still fires on the rising edge and
       the control still registers on the falling edge, so the frame, the 40 ns of tracking and the
       tester stream are unchanged, and the DAC and preamplifier get 16 ns. The change was checked
       for its own faults: the latch's decision against the high phase (``latch_decision``), the
       control's cmp path and tester inputs against the new edges (``flow``, cmp at most 2 ns after
       the rising edge), and the latch reset, which now has 16 ns.
     - ``settling`` bench with the routed control's delay per corner (row ``decision_settling``);
       ``servo_vs_ramp`` from the model, which takes that residue; ``setup_slack`` from the ``flow``
       bench; ``logic_bench``, which checks the 16 ns from the end of tracking to the first decision.
   * - 16
     - high
     - The plan drew the DAC's top plate as met4 over the whole array. At the 3.78 um minimum pitch the
       array is 60.5 um a side with 1.2 um gaps, and a met4 sheet adds about 16.5 fF to substrate over
       the gaps and 12.9 fF along its edge to the dummies, about 0.95% of C_T. Full scale would move by
       about +0.42% at ss_cold and -0.41% at ff_cold, outside ±0.35%, and every bottom-plate line
       crossing a gap under the sheet would couple about 57 aF to the top plate.
     - The top plate is met4 straps over the units' capm only, with no dummy metal within 3 um of it.
       Bottom-plate lines run in met2 under the bottom plates that shield them and cross the gaps at
       right angles. The array's top plate and its runs are budgeted at 10 fF a side and checked on
       the extracted DAC before assembly.
     - ``dac_step`` bench on the extracted array (row ``dac_step_error``; the top plate's capacitance
       to avss and its largest coupling to a switching net, printed); row ``top_plate_load``;
       ``full_scale`` at every corner on the extracted leaves; ``dc_inputs`` on the extracted core
       (signoff/hokan_core.toml); the planted DAC fault of signoff/cdac.toml.
   * - 17
     - high
     - Fifteen 12-bit calibration registers on the free-running clock add about 200 flops. A kit
       ``dfrtp_1`` that holds its value still costs about 1.2 uW with its share of the clock driver
       (the control's 55 flops drew 84 uW), so the power at tt would rise from 313 uW to about 550 uW,
       against 400 uW.
     - The bank holds each step's deviation from its binary weight (6 bits signed) and the offset
       (8 bits), 92 bits, and each register has its own clock, gated by its write enable through a
       latch, so the bank is clocked only when written. The control with calibration is budgeted at
       100 uW.
     - ``power`` at tt with the calibration logic in the synthesised control, at transistor level
       (the control's share on dvdd is printed beside the total); the ``flow`` bench's figures with
       the bank (``setup_slack``, ``hold_slack``, ``flow_violations``).
   * - 18
     - high
     - With the reset values cal_code runs from 8 to 4088, half an LSB from each end of 12 bits.
       Calibrated at ss_cold (full scale +0.25%), code 255 reads 4093 before the offset, and an offset
       of +0.86 mV wraps it to the bottom of the range; code 0 wraps below -0.86 mV.
     - The sum is carried in 14 bits signed and saturates into cal_code at 0 and 4095.
     - ``logic_bench`` at both ends of the range with every step 2% off and offsets of +4 and -4 LSB.
   * - 19
     - high
     - A calibrated DC input within 1/4 LSB of the applied input cannot be met by one conversion,
       because the input lands in a bin about 1 LSB wide and calibration only relabels the bin. At
       ss_cold without mismatch the centre of code 250 falls in a bin from 122.31 to 123.31 LSB, and
       its calibrated value is 0.31 LSB from the input.
     - Calibration is judged on what it can make exact: cal_code / 16 of every code lies within 1/8 LSB
       of the centre of that code's bin, from servoed transitions, at the corner where it was done.
     - ``cal_centre_error`` from the ``model`` bench over codes 1 to 254 at every corner and in 20
       mismatch samples (missed in some samples, signoff/pending); on transistors, the midscale
       procedure of ``make calibrate`` at the centres of codes 126 to 129. The whole procedure at the
       eight DC inputs has not run.
   * - 20
     - medium
     - Adding the selected step on the edge that registers the decision puts a 12-bit addition behind
       cmp, which arrives 2 ns after the rising edge and left 0.315 ns of slack at ss_n40C_1v60. A
       ripple adder after cmp takes about 3.2 ns there, and even a multiplexer between precomputed
       sums at least 0.55 ns.
     - The sum is formed from the registered code (data), a 20 ns path to cal_code, which has its
       own cal_valid one cycle after valid; nothing is added behind cmp.
     - ``setup_slack`` from the ``flow`` bench with the calibration logic; ``logic_bench`` (the sum
       against the bench's own reference, and the timing of cal_valid).
   * - 21
     - high
     - The ``power`` bench runs the kit's plain cell netlists, without junction areas or cell wiring,
       so the control reads half its drawn power and the power row fails at tt.
     - None yet.
     - ``power`` on the extracted macro (pending).
