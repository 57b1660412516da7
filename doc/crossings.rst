================
Corner crossings
================

The block benches of the converter are run once at the crossings of
transistor corner, passive corner, supply and temperature that the
specification's ranges allow, outside CI. Every figure is from the
schematic at its nominal sample, and each row keeps the limit that
it has in the sign-off configuration.

The runs were made from the project's root by make crossings, which
runs the command below once for each crossing.

::

    signoff sim records/crossings.toml mirror comparator cdac noise --samples 0 -j 2 --corner CROSSING --out build/crossings/CROSSING

1 Crossings
===========

The crossings are listed below.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Conditions
   * - tt
     - tt, 1.8 V, 25 C, res and cap typical
   * - ss_rc_low_cold
     - ss, 1.62 V, 0 C, res and cap low
   * - ff_rc_high_hot
     - ff, 1.98 V, 70 C, res and cap high, common mode 0.52 V
   * - ff_hot_low_supply
     - ff, 1.62 V, 70 C, res and cap low
   * - tt_rc_low
     - tt, 1.8 V, 25 C, res and cap low
   * - tt_rc_high
     - tt, 1.8 V, 25 C, res and cap high

2 Results
=========

The table below gives each bench's figures and rows at each crossing.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Bench
     - Figures
     - Rows
   * - tt
     - mirror
     - compliance_pct = 0.010152, ratio_error_pct = 0.0039418, ratio = 4, vref_v = 0.42443, rref_kohm = 109
     - mirror_compliance met
   * - tt
     - comparator
     - tail_vsd_v = 0.47621, tail_vsd_track_v = 0.29942, offset_mv = 0, offset_shift_mv = 0, sign_ok = 1, decision_ns = 730.1
     - tail_headroom met, comparator_sign met
   * - tt
     - cdac
     - rfold_kohm = 435.99, track_error_mv = 1.1988e-06, strobe_time = 1.1725e-05..1.1725e-05, strobe_ns = 1720, fold_step_lsb = -0.00057241, fold_step_abs_lsb = 0.00057241, injection_mv = -0.82936, settle_lsb = 0.0082438, ref_error_lsb = 0.0011472, supply_current_ua = 0.14076, track_error_700k_mv = 1.0557e-06, injection_700k_mv = -0.74327, settle_700k_lsb = 0.0051936, ref_error_700k_lsb = 0.0013885
     - fold_step met
   * - tt
     - noise
     - mirror_mv = 0.25286, rref_mv = 0.060878, sampling_mv = 0.060242, top_plate_pct = 2.8824, array_gain = 0.93763, preamp_mv = 0.060467, latch_mv = 0.06896, comparator_mv = 0.091715, total_mv = 0.27863
     - noise met
   * - ss_rc_low_cold
     - mirror
     - compliance_pct = 0.017861, ratio_error_pct = 0.0083823, ratio = 4.0001, vref_v = 0.35393, rref_kohm = 91.148
     - mirror_compliance met
   * - ss_rc_low_cold
     - comparator
     - tail_vsd_v = 0.21921, tail_vsd_track_v = 0.067751, offset_mv = 0, offset_shift_mv = 0, sign_ok = 1, decision_ns = 598.5
     - tail_headroom met, comparator_sign met
   * - ss_rc_low_cold
     - cdac
     - rfold_kohm = 364.6, track_error_mv = 1.5269e-06, strobe_time = 1.1597e-05, strobe_ns = 1590, fold_step_lsb = -0.0009173, fold_step_abs_lsb = 0.0009173, injection_mv = -0.85964, settle_lsb = 0.011546, ref_error_lsb = 0.0012147, supply_current_ua = 0.020804, track_error_700k_mv = 3.3122e-06, injection_700k_mv = -0.5403, settle_700k_lsb = 0.019975, ref_error_700k_lsb = 0.001287
     - fold_step met
   * - ss_rc_low_cold
     - noise
     - mirror_mv = 0.26729, rref_mv = 0.05828, sampling_mv = 0.061471, top_plate_pct = 3.1901, array_gain = 0.93033, preamp_mv = 0.055852, latch_mv = 0.063795, comparator_mv = 0.08479, total_mv = 0.29003
     - noise met
   * - ff_rc_high_hot
     - mirror
     - compliance_pct = 0.0069969, ratio_error_pct = 0.0027227, ratio = 4, vref_v = 0.50168, rref_kohm = 128.13
     - mirror_compliance met
   * - ff_rc_high_hot
     - comparator
     - tail_vsd_v = 0.77677, tail_vsd_track_v = 0.59987, offset_mv = 0, offset_shift_mv = 0, sign_ok = 1, decision_ns = 875
     - tail_headroom met, comparator_sign met
   * - ff_rc_high_hot
     - cdac
     - rfold_kohm = 512.52, track_error_mv = 1.0219e-06, strobe_time = 1.1875e-05, strobe_ns = 1870, fold_step_lsb = -0.00039025, fold_step_abs_lsb = 0.00039025, injection_mv = -0.85299, settle_lsb = 0.0062908, ref_error_lsb = 0.0036915, supply_current_ua = 1.3006, track_error_700k_mv = 8.0597e-07, injection_700k_mv = -0.80486, settle_700k_lsb = 0.0075361, ref_error_700k_lsb = 0.0059025
     - fold_step met
   * - ff_rc_high_hot
     - noise
     - mirror_mv = 0.2434, rref_mv = 0.0653, sampling_mv = 0.0609, top_plate_pct = 2.6515, array_gain = 0.94302, preamp_mv = 0.066401, latch_mv = 0.07358, comparator_mv = 0.099111, total_mv = 0.27287
     - noise met
   * - ff_hot_low_supply
     - mirror
     - compliance_pct = 0.019787, ratio_error_pct = 0.0087035, ratio = 4.0001, vref_v = 0.37633, rref_kohm = 95.981
     - mirror_compliance met
   * - ff_hot_low_supply
     - comparator
     - tail_vsd_v = 0.41812, tail_vsd_track_v = 0.24195, offset_mv = 0, offset_shift_mv = 0, sign_ok = 1, decision_ns = 677.8
     - tail_headroom met, comparator_sign met
   * - ff_hot_low_supply
     - cdac
     - rfold_kohm = 383.94, track_error_mv = 1.2039e-06, strobe_time = 1.1675e-05, strobe_ns = 1670, fold_step_lsb = -0.00053532, fold_step_abs_lsb = 0.00053532, injection_mv = -0.91187, settle_lsb = 0.01397, ref_error_lsb = 0.0017384, supply_current_ua = 0.50156, track_error_700k_mv = 9.7432e-07, injection_700k_mv = -0.72357, settle_700k_lsb = 0.038246, ref_error_700k_lsb = 0.0016785
     - fold_step met
   * - ff_hot_low_supply
     - noise
     - mirror_mv = 0.27454, rref_mv = 0.065331, sampling_mv = 0.068915, top_plate_pct = 3.2134, array_gain = 0.92977, preamp_mv = 0.067005, latch_mv = 0.074795, comparator_mv = 0.10042, total_mv = 0.30419
     - noise met
   * - tt_rc_low
     - mirror
     - compliance_pct = 0.015808, ratio_error_pct = 0.0073967, ratio = 4.0001, vref_v = 0.36232, rref_kohm = 92.938
     - mirror_compliance met
   * - tt_rc_low
     - comparator
     - tail_vsd_v = 0.47601, tail_vsd_track_v = 0.29922, offset_mv = 0, offset_shift_mv = 0, sign_ok = 1, decision_ns = 622.3
     - tail_headroom met, comparator_sign met
   * - tt_rc_low
     - cdac
     - rfold_kohm = 371.76, track_error_mv = 1.235e-06, strobe_time = 1.1615e-05, strobe_ns = 1610, fold_step_lsb = -0.00068818, fold_step_abs_lsb = 0.00068818, injection_mv = -0.97088, settle_lsb = 0.013307, ref_error_lsb = 0.0022926, supply_current_ua = 0.1045, track_error_700k_mv = 1.0552e-06, injection_700k_mv = -0.84535, settle_700k_lsb = 0.016025, ref_error_700k_lsb = 0.0017959
     - fold_step met
   * - tt_rc_low
     - noise
     - mirror_mv = 0.27035, rref_mv = 0.060892, sampling_mv = 0.06423, top_plate_pct = 3.201, array_gain = 0.93006, preamp_mv = 0.060413, latch_mv = 0.068868, comparator_mv = 0.091611, total_mv = 0.29591
     - noise met
   * - tt_rc_high
     - mirror
     - compliance_pct = 0.0072129, ratio_error_pct = 0.002538, ratio = 4, vref_v = 0.48271, rref_kohm = 124.06
     - mirror_compliance met
   * - tt_rc_high
     - comparator
     - tail_vsd_v = 0.47634, tail_vsd_track_v = 0.29955, offset_mv = 0, offset_shift_mv = 0, sign_ok = 1, decision_ns = 831.8
     - tail_headroom met, comparator_sign met
   * - tt_rc_high
     - cdac
     - rfold_kohm = 496.26, track_error_mv = 1.1655e-06, strobe_time = 1.1825e-05, strobe_ns = 1820, fold_step_lsb = -0.00046694, fold_step_abs_lsb = 0.00046694, injection_mv = -0.70824, settle_lsb = 0.0034079, ref_error_lsb = 0.0015987, supply_current_ua = 0.14618, track_error_700k_mv = 1.056e-06, injection_700k_mv = -0.64346, settle_700k_lsb = 0.006513, ref_error_700k_lsb = 0.0031891
     - fold_step met
   * - tt_rc_high
     - noise
     - mirror_mv = 0.2401, rref_mv = 0.060863, sampling_mv = 0.056743, top_plate_pct = 2.6087, array_gain = 0.94401, preamp_mv = 0.060501, latch_mv = 0.069019, comparator_mv = 0.091783, total_mv = 0.26592
     - noise met

3 Rows not met
==============

Every row is met at every crossing.
