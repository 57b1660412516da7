=============
Design review
=============

The architecture was reviewed before design by working concrete cases
through it: headroom, range and sequencing at the worst corner, the
budgets, and the CPU time of the longest run. A second review of the plan
and the specification added cases S1 and S2. Each finding that held is
listed below with its fix and the run that covers it. Severity is serious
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
       offset_shift; rows dnl_fold and missing_codes are not built yet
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
     - row offset_shift; the model part is not built yet and is listed
       in the pending list
