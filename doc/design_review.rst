=============
Design review
=============

The architecture was reviewed before design by working concrete cases
through it: headroom, range and sequencing at the worst corner, the
budgets, and the CPU time of the longest run. A second review of the plan
and the specification added cases S1 and S2. Simulations of the landed
design added L1 to L6, and a review of the plan for the drawn core, the
model and the logic added P1 to P4. A review of the landed design found D1
to D10, and a review of the plan that moved the decision onto CLK's rise
added E1 to E3. Each finding that held is listed below
with its fix and the run that covers it. Severity is serious
(the converter misses a specification row) or minor (a budget or a
definition).

1 Findings
==========

The table gives the failing case, the fix and the covering test.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - X reset to ground: top-plate parasitics (about 2.7 %) and the input
       pair's gate charge give 11 LSB of gain error at 700 kOhm and 0.7 LSB
       of bow after the fit.
     - serious
     - X and every bottom plate track SEN with A, so the array holds no
       charge and the pair is balanced at sampling and at each decision.
     - row code_error_tt, row fit_error
   * - R2
     - R_REF of 100 kOhm clips 700 kOhm at low sheet resistance and 70 C.
     - serious
     - R_REF is 109 kOhm in res_high_po segments 1.41 um wide.
     - row fit_error at ff_hot; crossing runs outside CI
   * - R3
     - The fold budget reaches -0.98 LSB DNL at ff_hot before mismatch.
     - serious
     - h_X and h_A within 0.08 %, C_S and the array as two mirrored blocks,
       offset shift with common mode within 0.15 mV.
     - sweep figure fold_gap_lsb, cdac figure fold_step_lsb, row
       offset_shift; rows dnl_fold and missing_codes
   * - R4
     - The preamp tail keeps 0.04 V of V_SD at 1.62 V, ss, 0 C with long
       input devices.
     - serious
     - Input pair 0.5 um long or shorter with its n-well on its source.
     - row tail_headroom, row mirror_compliance at ss_cold
   * - R5
     - Quantization alone leaves 0.6 to 0.9 LSB after the endpoint fit.
     - serious
     - Systematic error after the fit held to a small budget (see S1).
     - row fit_error, row systematic
   * - R6
     - The MSB trial on the sampling edge injects a supply-dependent error.
     - serious
     - A hold cycle in which B and the bottom plates leave first. With the
       nine track cycles that the logic now uses (Design failures, section 5), a
       conversion takes 20 cycles.
     - row supply_change, sweep figure repeat_lsb
   * - R7
     - SEN does not settle in four track cycles after a step of R_SEN.
     - serious
     - Each sweep point converts from its own operating point in track;
       back-to-back conversions are compared.
     - sweep figure repeat_lsb
   * - R8
     - The DC operating point is not in track, so the first conversion
       reads 8 to 14 LSB off.
     - serious
     - The logic's all-zero state tracks and TRK leaves the logic inverted.
     - row op_track (sweep and supply)
   * - R9
     - CI time misses 30 minutes at reltol 1e-4.
     - serious
     - One conversion is timed first; the time of each configuration is
       printed.
     - CI log
   * - R10
     - REF settles with a 140 ns time constant, not 75 ns.
     - minor
     - Budget taken with this load.
     - row strobe_residual
   * - R11
     - The comparator's sign is not defined.
     - minor
     - COMP is 1 when A is above X and the logic keeps a bit on COMP = 1.
     - row comparator_sign
   * - R12
     - No sweep point lands near the fold.
     - minor
     - Two extra conversions 1.5 LSB either side of 4 R_REF.
     - sweep figure fold_gap_lsb
   * - S1
     - With R_REF 0.2 % off nominal, a systematic error of 0.2 LSB can move
       one code so that the endpoint error reaches 1.1 LSB, while the
       three corners happen to pass.
     - serious
     - The unquantized error after the fit (codes extended by the bit-0
       residue) is held to 0.1 LSB at every corner, which keeps the
       quantized error within 1 LSB for any R_REF.
     - row systematic
   * - S2
     - The offset at common mode 0.02 V and at 0.5 V can differ by 2 mV in
       one mismatch sample, which removes code 256 while each common mode
       meets the sigma row.
     - serious
     - Both offsets are measured in the same mismatch sample and their
       difference is held to 0.15 mV. The model takes the offset at V_REF
       for the MSB and the one near 0 V above the fold.
     - row offset_shift; the fold bench feeds the model both offsets of
       the same sample (rows dnl_fold and missing_codes)

2 Findings on the landed design
===============================

Each case below was shown by simulating the landed design at the corner
named.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - At ss_cold and 700 kOhm the preamp tail has 0.08 V of V_SD while
       tracking. The hold step swings the common source by 0.46 V, the
       kick reaches PTAIL through the tail gates, and REF stands 1.18 mV
       high at the MSB strobe.
     - serious
     - The tail gates have a diode of their own, fed by a mirror unit
       through an NMOS mirror, so PTAIL no longer carries the kick. REF at
       the MSB strobe then stands 0.01 mV off (Design failures, section 11).
     - row ref_settling (sweep, every corner); row tail_headroom_track
       stays unmet and pending after three attempts (Design failures,
       section 16)
   * - L2
     - With START held high the second conversion at 700 kOhm loses
       accuracy, because the parasitic of X and of the bottom plates is
       recharged from SEN.
     - serious
     - Bounded and stated in the README. The drawn array's bottom-plate
       parasitic made it worse (Design failures, section 13); the metal2
       lining under the array's rows is now tied to the well of the
       array, which is SEN, instead of VSSA, so a return to tracking no
       longer recharges it from SEN (Design failures, section 15). With
       the extracted core the second conversion stands at most 0.473 LSB
       from the first, at ff_hot (run on a9e267c).
     - row repeat (sweep at 700 kOhm only, every corner, extracted core)
   * - L3
     - The converter keeps a bit at A - X of -0.34 mV at tt and -0.70 mV
       at ss_cold, while the comparator bench reads no offset.
     - serious
     - The comparator bench now holds A and X on floating 2.4 pF plates
       behind copies of the top-plate switches, and still reads no
       offset. Copies of the bench with REF behind the bottom plate of A
       and half REF, half VSSA behind X read -0.375 mV at tt and -0.656 mV
       at ss_cold. The threshold comes from what stands behind the two
       bottom plates, not from the comparator, so the model must take it
       from the converter.
     - rows comparator_offset and offset_shift (comparator bench); the
       model takes the sampling error that its cdac deck reads at the
       full-scale trial off both offsets (row model_agreement)
   * - L4
     - The noise estimate leaves out the top-plate kT/C of bottom-plate
       sampling and the array gain.
     - minor
     - Both are now simulated in the noise bench (array gain 0.943 at
       ss_cold, top-plate term 2.6 %). The estimate reads 0.268 mV at
       ss_cold and 70 C.
     - row noise
   * - L5
     - rdc_cdac read as generated and repeated itself.
     - minor
     - The drawn core is written with unit groups, and its drivers are a
       separate cell, rdc_cdac_drive, with one driver slice.
     - LVS of signoff/rdc_cdac.toml
   * - L6
     - The cdac bench fed REF from an ideal source and loaded A and X with
       a one-device stand-in. The pin table gave no compliance for IBIAS.
     - minor
     - The cdac bench uses the real mirror, R_REF, preamp and latch. The
       README gives the IBIAS pin voltage at each corner.
     - row fold_step (cdac bench)

3 Findings on the plan for the drawn core
=========================================

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - Registering the switch outputs from the present state breaks the
       20-cycle limit.
     - serious
     - The switch outputs leave registers loaded from the next-state
       decode, COMP included, so every switch changes on the edge that
       enters its state and the conversion stays at 20 cycles.
     - row conversion_cycles (sweep, every corner); row logic_failures
       (the logic bench compares the registered outputs with the earlier
       combinational decode after and before every rising edge)
   * - P2
     - The plan put the sigma of the fold step at 0.32 LSB for 2 by 2 um
       units. The mismatch bench shows that a C_S to array mismatch
       enters the fold step only through the parasitic ratio h (about
       1.4 %), because the MSB threshold and the array's full scale are
       both V_REF. The kit's combined models also draw 0.47 % over the
       square root of the area, not 2.8 %.
     - minor
     - The 2 by 2 um unit is kept. The fold step's sigma over 30 samples
       is 0.0015 LSB with the drawn 2 by 2 um units extracted. On the
       schematic it was 0.0013 LSB with 2 by 2 um units and 0.0005 LSB
       with 3 by 3 um, and the larger unit would leave REF 2.3 LSB off
       at the bit-7 strobe at ss_cold.
     - row fold_step_spread (cdac_mismatch bench, 30 samples); rows
       dnl_fold and missing_codes (fold bench, model fed from each of 30
       samples of the extracted core)
   * - P3
     - A reset during a conversion skips the plate raise.
     - minor
     - The datasheet gives 120 us of tracking after RST_N, as after
       power-up or a step of the sensor.
     - row logic_failures (the logic bench resets four conversions
       between edges, one with FOLD set, and checks that every output
       returns to tracking at once and that the next code is right)
   * - P4
     - CI time on a 2-core machine.
     - minor
     - One extracted conversion was timed before the sweep ran on it, and
       .ci/run prints the time of each configuration. The README gives
       the CPU time of the whole run.
     - .ci/run


4 Findings on the landed design
===============================

The table gives the findings on decision timing, comparator and drawn core.
D7 and D9 are layout and mirror work that follows the change of decision
timing, and D8's repeated record is not made yet, so all three stand in
signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The late RC strobe came 1047 to 1098 ns after CLK fell at fs with
       high passives and no mismatch, past the rising edge, so no decision
       was made. The trip point of its minimum inverter rests on one NMOS
       against one PMOS, which ss and ff do not bound.
     - serious
     - The comparator decides on the rise of CLK, and the SAR is clocked by
       CLK_SAR, that rise delayed by t_d in the latch cell.
     - row decision_margin (decision bench, 30 samples at tt, ss_cold and
       ff_hot); row undecided_trials (sweep); decision and comparator
       benches at fs and sf with passives high and low at both ends of
       supply and temperature (doc/crossings.md, outside CI)
   * - D2
     - The same strobe spread from 833 to 971 ns over 30 samples at
       ss_cold and sample 14 had none; the model's record read a DNL of
       4.7 LSB at the fold in 3 samples there.
     - serious
     - As D1.
     - row decision_margin at ss_cold; doc/model_linearity.md at ss_cold
       (outside CI)
   * - D3
     - With a 45 % low phase, 22 of the 30 ss_cold samples strobed too late.
     - serious
     - As D1, which leaves no window inside the low phase.
     - row duty_change (sweep, CLK high for 35 % and 65 %, every corner)
   * - D4
     - The comparator bench's searches from above and below disagreed by
       up to 1.7 mV at tt once the strobe moved by 20 to 40 ns.
     - serious
     - The decision moved onto CLK's rise, so the latch resets for a whole
       half period before each decision (Design failures, section 23). The
       late strobe's memory was not traced to one device.
     - row comparator_memory (comparator bench, 30 samples at tt, ss_cold
       and ff_hot)
   * - D5
     - A missed decision was silent, because the SR latch repeats the last
       one.
     - moderate
     - The sweep reads the latch's set and clear lines and COMP at the
       logic at every CLK_SAR edge.
     - row undecided_trials (sweep, every corner)
   * - D6
     - The noise estimate left out REF's own noise between sampling and
       decision and the bias sink's noise.
     - moderate
     - Both terms are in the noise bench.
     - row noise
   * - D7
     - The drawn core has no shield over A and X, inner pins and ring
       columns tied only through the n-well.
     - moderate
     - A VSSA metal5 shield, pins at the cell's edge, metal ties and a LEF
       with obstructions.
     - not built; signoff/pending row drawn_core_shield
   * - D8
     - P2's figure came from the kit's older MIM model.
     - note
     - The 2 by 2 um unit stands (0.0015 LSB sigma of the fold step on the
       extracted core). The model's record with the older figure is not
       made yet.
     - row fold_step_spread; signoff/pending row model_record_older_mim
   * - D9
     - The mirror's 1:4 ratio is a raw gain error that no row samples.
     - note
     - The mirror drawn in common centroid with dummies, its ratio spread
       measured over mismatch.
     - not built; signoff/pending row mirror_ratio_spread
   * - D10
     - The tail's headroom while tracking decides nothing.
     - note
     - Row tail_headroom_track is marked out of reach with its three
       attempts, and row tail_headroom holds at 0.52 V, where the MSB near
       the fold is decided.
     - rows tail_headroom_track (pending, out of reach) and tail_headroom

5 Findings on the plan for decisions on CLK's rise
==================================================

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - The latch's decided signal, NAND(set_n, clear_n), would clock the
       SAR before COMP leaves the SR latch, so the SAR would register the
       previous decision and every lower-half code would read 256.
     - serious
     - t_d is an RC from CLK's rise in the latch cell. In the flow, COMP
       is launched by a virtual clock t_d,min ahead of CLK_SAR.
     - rows decision_margin and undecided_trials; the sweep at every
       corner; rows flow_setup_slack and flow_hold_slack
   * - E2
     - The comparator, model comparator and strobe benches timed every read
       to a strobe on CLK's fall, so each read would be the decision
       before it.
     - serious
     - The comparator and model comparator benches apply inputs while CLK
       is low, keep the plate switches open across the decision and read
       COMP after t_d. The strobe bench is replaced by the decision bench.
     - rows comparator_sign, comparator_memory and decision_margin at every
       corner
   * - E3
     - A CLK high time shorter than t_d gives the SAR no edge, and one of
       0.40 to 0.55 us puts the latch's reset on the hold cycle's sampling
       edge.
     - moderate
     - The datasheet allows CLK high for 0.7 to 1.3 us (35 to 65 %).
     - row duty_change
