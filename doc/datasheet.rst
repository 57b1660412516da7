===========================================
ocaskin-rdc resistance-to-digital converter
===========================================

1 Design
========

ocaskin-rdc converts the resistance of a skin electrode, R_SEN from 200 to
700 kOhm, into a 9-bit ratiometric code for a wearable electrodermal-activity
patch on SKY130. A wide-swing cascoded PMOS mirror, fed from the IBIAS pin,
drives 1 uA through the sensor and 4 uA through R_REF, a 109 kOhm res_high_po
resistor. The code is

    CODE = 256 R_SEN / (4 R_REF)

so one LSB is 1.70 kOhm (1.70 mV at typical) and the code does not depend on
the bias current or the supply.

The converter is a level-shifting folded SAR. The sampling capacitor C_S holds
V_SEN on its top plate (A) against V_REF on its bottom plate (B). The first
decision compares A with the array at full scale. When V_SEN is larger, the MSB
is set and B is switched from V_REF to ground, which shifts A down by V_REF,
and an 8-bit binary MIM array (top plate X) resolves the rest against the same
V_REF. V_REF therefore need not exceed V_SEN. While tracking, A, X and every
bottom plate of the array sit on SEN, so the array holds no charge, the
parasitic capacitance of X is precharged to its value at balance, and the
comparator's input pair is balanced at sampling and at every decision. The
gain of the lower half is then exact, and the one parasitic term left is the
step at the fold (code 256), which is set by the match of the parasitic ratios
of A and X.

The comparator is a PMOS preamplifier followed by a StrongARM latch and an SR
latch. The SAR logic is synthesisable SystemVerilog on sky130_fd_sc_hd. C_S,
the array and their switches are drawn in Magic from the kit's generators, as
two mirrored common-centroid blocks of 16 by 16 units of 2 by 2 um.

2 Operating conditions
======================

The converter is specified over the conditions below. Every figure of this
datasheet is taken at one of the three corners of the table in section 5.

==========================  ===========  ===========  ===========  ======
Parameter                   Min          Typ          Max          Unit
==========================  ===========  ===========  ===========  ======
VDDA, VDDD (equal)          1.62         1.8          1.98         V
Temperature                 0            25           70           C
CLK frequency                            500                       kHz
IBIAS (sunk by the pin)                  1                         uA
R_SEN                       200                       700          kOhm
Capacitance across R_SEN                 20                        pF
==========================  ===========  ===========  ===========  ======

3 Conversion sequence and timing
================================

Every control line changes on a rising edge of CLK_SAR. The comparator
decides on the rising edge of CLK and holds its decision in an SR latch, and
CLK_SAR, the same edge delayed by t_d in the latch cell, registers it in the
logic, which then moves the switch lines for the next trial. The latch is in
reset while CLK is low. The residue and REF therefore settle from the
CLK_SAR edge until the next rise of CLK, 2 us - t_d. t_d has one bound: it
must exceed the latch's slowest decision plus the path of COMP to the logic,
which row decision_margin holds to at least 50 ns. A longer t_d costs only
settling time. CLK's fall puts the latch in reset and returns CLK_SAR low,
and nothing is sampled on it, so CLK may be high for 0.7 to 1.3 us of its
2 us period (35 to 65 %). A high time shorter than t_d would give the logic
no edge. A conversion occupies the 20 cycles (40 us) of the table below.
Cycle 0 is the idle cycle that ends on the edge that sees START, and with
START held high a new code comes every 20 cycles.

=========  ===========================================================
Cycles     Action
=========  ===========================================================
0 to 8     A, X and the array's bottom plates track SEN, B on REF
9          hold: B and the bottom plates leave their track nodes, the
           top-plate switches open, B returns to REF and the bottom
           plates go to VSSA
10         MSB trial, every bottom plate and the dummy on REF
11         MSB read, B to VSSA if it is set, bit-7 trial
12 to 18   bits 6 to 0, one a cycle
19         bit 0 read, CODE valid and DONE high, every bottom plate to REF
           after an upper-half conversion
=========  ===========================================================

One trial is drawn below. The latch decides a few nanoseconds after CLK
rises, COMP follows through the SR latch, and CLK_SAR registers it t_d after
the rise. The switch lines of the next trial move on that edge, and the
residue settles until CLK rises again.

::

                 decision              next decision
                    |                        |
    CLK        _____|~~~~~~~~~~~~~~|_________|~~~~~~
    latch      reset| evaluate, hold| reset  | evaluate
    CLK_SAR    _____|__t_d__|~~~~~~~|________|______
    COMP       ======X===============================X===
    DAC[k]     =============X============================
                    |<t_d ->|<-- settling, 2 us - t_d ->|

t_d and the time from COMP settled to the CLK_SAR edge (row
decision_margin, with an input 0.1 LSB from the threshold) are listed
below for 30 mismatch samples at each corner, from the decision bench in
the run of section 5.

===========  ====================  ========================
Corner       t_d (ns)              decision_margin (ns)
===========  ====================  ========================
tt           96 to 99              92 to 95
ss_cold      110 to 114            97 to 106
ff_hot       88 to 90              86 to 88
===========  ====================  ========================

At the nominal sample the crossings record (doc/crossings.md) reads t_d from
81 ns (sf, low passives, 1.62 V, 0 C) to 123 ns (fs, high passives, 1.98 V,
70 C), with decision_margin at least 73 ns, because the delay's first
inverter rests on one NMOS against one PMOS.

The switch lines leave registers loaded from the decode of the next state, so
they change together on the rising edge of CLK_SAR and carry no decode
glitch. RST_N is asserted asynchronously and released through a two-stage
synchronizer: after RST_N rises, START is seen from the third rising edge.
A reset during a conversion returns the converter to tracking at once.

SEN settles with 700 kOhm on about 22 pF, a time constant of 15.7 us. A code
is valid only after 120 us of tracking following power-up, a step of R_SEN or
the release of RST_N. A reset during an upper-half conversion leaves the array's
plates on VSSA, without the plate raise of the last cycle, so the same 120 us
apply after it. With START held high, conversions follow one another every 20
cycles, each after nine cycles (18 us) of tracking. Each return to tracking
draws charge from SEN into the parasitics of X and of the array's switches, and
at 700 kOhm SEN has not quite recovered when the next sample is taken. Row
repeat compares back-to-back conversions at 700 kOhm alone, the second against
the first (section 5), and no row bounds them elsewhere in the range. The
figures of section 5 are those of single conversions. For that accuracy, START
is held low for 17 cycles more between conversions, so that the converter
tracks for about 52 us in all. That time is an estimate and was not simulated:
the dip decays with 700 kOhm on 20.4 pF (14.3 us), and 32 us more brings the
worst figure of row repeat, 0.473 LSB at ff_hot, under 0.05 LSB.

4 Pins
======

The pins of rdc_top are listed below.

===========  =========  ========  ==============================================
Pin          Direction  Domain    Description
===========  =========  ========  ==============================================
VDDA, VSSA   supply     analog    1.62 to 1.98 V
VDDD, VSSD   supply     digital   equal to VDDA
IBIAS        input      analog    1 uA bias current, sunk by an external
                                  source that must hold it down to 0.18 V
SEN          inout      analog    sensor electrode, R_SEN to VSSA
CLK          input      VDDD      500 kHz clock
RST_N        input      VDDD      reset, asserted low asynchronously, released
                                  through a two-stage synchronizer
START        input      VDDD      starts a conversion on a rising edge of CLK
                                  in idle; held high, conversions repeat
DONE         output     VDDD      high for the cycle in which CODE is new
CODE[8:0]    output     VDDD      conversion result, held until the next DONE
===========  =========  ========  ==============================================

The IBIAS pin stands at 0.18 V at ss_cold, 0.42 V at tt and 0.70 V at ff_hot
(the mirror's input diode with its cascode), which sets the compliance that the
external sink must have.

5 Performance
=============

Every figure below comes from one run of ``.ci/run`` on a fresh clone of
commit a9e267c on 2026-12-24, which ran ``signoff run`` whole on
signoff/rdc.toml (SIGNOFF OPEN, every failure on the pending list) and
signoff/rdc_cdac.toml (SIGNOFF PASS). The three corners are tt (1.8 V, 25 C),
ss_cold (1.62 V, 0 C, resistors and capacitors high) and ff_hot (1.98 V, 70 C,
resistors and capacitors low). The view column says which netlist made the
figure: the extracted core is the drawn rdc_cdac extracted with capacitance and
every other block as a schematic with junction areas and estimated wire loads,
with the SAR logic in d_cosim. The model is rtl/rdc_model.sv fed from block
simulations of that netlist at the same corner and mismatch sample. Rows
fit_error, code_error_tt and systematic read one conversion at each
resistance, the first after SEN has settled in track.

The rows of the specification are listed first.

=====================  =================  ==========================  ==================  ==========
Row                    Limit              Figure (tt, ss_cold,        View                Status
                                          ff_hot)
=====================  =================  ==========================  ==================  ==========
fit_error              at most 1 LSB      0.8, 0.6, 0.6 LSB           extracted core      met
code_error_tt          at most 3 LSB      0.93 LSB at tt              extracted core      met
conversion_cycles      at most 20         20, 20, 20                  extracted core      met
supply_current         at most 25 uA      17.2 uA at tt               extracted core      met
supply_change          at most 1 LSB      0, 0, 0 LSB                 extracted core      met
mirror_compliance      at most 0.1 %      0.010, 0.008, 0.015 %       schematic           met
comparator_offset      sigma at most      1.45 mV at tt, 30 samples,  schematic           met
                       2 mV               at 0.02 V and 0.5 V
noise                  at most 0.47 mV    0.389 mV at ss_cold, 70 C   schematic, .noise   met
                                                                      estimate
dnl_fold               at least -0.9 LSB  -0.047 LSB, worst of 30     model               met
                                          samples at tt
missing_codes          0                  0 in every sample           model               met
model_agreement        at most 1 LSB      1 LSB at tt                 model against       met
                                                                      extracted core
model_fit_slow         at most 0.5 LSB    0.9 LSB at ss_cold          model               unmet,
                                                                                          stretch
logic_failures         0                  0 failed checks             RTL in Icarus       met
logic_reset_unknowns   0                  0                           RTL in Icarus       met
flow_setup_slack       at least 0 ns      52.2 ns                     routed logic        met
flow_hold_slack        at least 0 ns      0.188 ns                    routed logic        met
flow_violations        0                  0                           routed logic        met
=====================  =================  ==========================  ==================  ==========

The project's own rows bound the contributions to the error budget and the
conditions that the design relies on.

=====================  =================  ==========================  ==================  ==========
Row                    Limit              Figure (tt, ss_cold,        View                Status
                                          ff_hot)
=====================  =================  ==========================  ==================  ==========
systematic             at most 0.1 LSB    0.043, 0.079, 0.039 LSB     extracted core      met
repeat                 at most 0.5 LSB    0.181, 0.055, 0.473 LSB     extracted core      met
strobe_residual        at most 0.1 LSB    0.023, 0.032, 0.026 LSB     extracted core      met
ref_settling           at most 0.1 LSB    0.017, 0.079, 0.015 LSB     extracted core      met
fold_gap               within 0.2 LSB     -0.013, -0.003, 0.004 LSB   extracted core      met
op_track               at most 0.1 mV     below 4e-6 mV               extracted core      met
op_track_supply        at most 0.1 mV     below 2e-6 mV               extracted core      met
fold_step              at most 0.2 LSB    0.024, 0.021, 0.027 LSB     extracted core      met
fold_step_spread       sigma at most      0.0015 LSB at tt,           extracted core      met
                       0.22 LSB           30 samples
fold_step_drawn        at most 0.2 LSB    0.034 LSB worst (ff_hot)    extracted core      met
                                                                      alone
tail_headroom          at least 0.15 V    0.476, 0.220, 0.776 V       schematic           met
tail_headroom_track    at least 0.15 V    0.068 V at ss_cold          schematic           unmet
comparator_sign        1                  1, 1, 1                     schematic           met
offset_shift           at most 0.15 mV    0.030 mV, worst of 30       schematic           met
                                          samples at tt
undecided_trials       0                  0, 0, 0                     extracted core      met
duty_change            at most 1 LSB      0, 0, 0 LSB                 extracted core      met
comparator_memory      at most 0.15 mV    0.031 mV, worst of 90       schematic           met
                                          samples (tt sample 5)
decision_margin        at least 50 ns     85.7 ns, worst of 90        schematic           met
                                          samples (ff_hot sample 25)
=====================  =================  ==========================  ==================  ==========

Rows systematic, repeat and fold_gap read the code extended by the residue left
after the bit-0 decision, so they resolve errors well below one LSB. The three
planted faults of that run were caught: the latch's outputs crossed (row
comparator_sign), the dummy unit's driver tied to VSSA (row dnl_fold, -0.969
LSB) and COMP read with the wrong sign in the bit trials (row logic_failures).
The drawn core's own configuration caught its two layout faults by LVS and by
row fold_step_drawn.

6 Noise
=======

ngspice has no periodic noise analysis and its devices are silent in transient,
so the noise is an estimate from ``.noise`` at the operating point, referred to
A and integrated from 1 Hz to 1 GHz. The mirror, the bias sink on IBIAS and
R_REF are taken at 200 and 700 kOhm. C_S holds V_SEN - V_REF from the hold,
and the array weighs V_REF again at every decision, so REF's own change
between the sampling instant and each decision is added, with the
correlation of SEN and REF bounded from their spectra. kT/C stands in for
sampling, and kT/C on the latch's integrating nodes, referred through the
preamplifier's gain, stands in for the latch. The parts below are from the
run of section 5 at ss_cold and 70 C.

==============================  ===========  ====================================
Source                          rms (mV)     Note
==============================  ===========  ====================================
Mirror, bias sink and R_REF,    0.372        mirror outputs 0.352, sink alone
ratio over the decisions                     0.255, R_REF alone 0.065, REF's
                                             change to a decision 0.389
Sampling on C_S and the array   0.061        bottom plate and top-plate parasitic
Preamplifier                    0.061
Latch                           0.063        kT/C, reads high
Total at the input              0.389        sampling and comparator divided by
                                             the array gain, 0.943
==============================  ===========  ====================================

The model draws a seeded Gaussian noise at every decision with the sigma of
this estimate at its own corner and temperature.

7 Current and energy
====================

The analog supply draws 17.2 uA at tt while converting (row supply_current,
the mean over one conversion of the sweep), so one conversion of 40 us takes
1.24 nJ from VDDA. The mirror and R_REF draw their currents while tracking too.
The current of VDDD is not simulated: the SAR logic runs in d_cosim, and only
its kit buffers are transistors.

8 Real-number model
===================

rtl/rdc_model.sv is the converter's transfer in SystemVerilog around the same
rtl/rdc_sar.sv that the transistors run. V_SEN is R_SEN I_SEN and V_REF is
R_REF I_REF. C_S samples V_SEN against V_REF, and with B on VSSA, A falls by
V_REF / (1 + h_A). With a share f of the array on REF, X sits at
(h_X V_SEN + f V_REF) / (1 + h_X). The comparator decides on A - X against an
offset that moves in a straight line between its values at two common modes,
with a seeded Gaussian noise. Each command bench simulates the blocks below at
its own corner and mismatch sample and writes the model's figures into its own
run folder.

==================  ====================================================  ==========================
Figures             Taken from                                            Deck
==================  ====================================================  ==========================
i_sen i_ref r_ref   mirror with R_REF, at the operating point             benches/model/mirror.sp
h_a h_x             shift of A when B drops and swing of X at full        benches/cdac_mismatch.sp
                    scale, against REF, extracted core
weights             weight0 to weight7 and weight_dummy, from pairs of    benches/cdac_mismatch.sp
                    codes that put X at nearly the same level,
                    extracted core
offsets             offset_msb and offset_fold, from offset searches at   benches/comparator.sp
                    common mode V_REF and 0.02 V, less the sampling
                    error read by the cdac deck
noise_sigma         .noise estimate, as in section 6                      benches/noise.sp
==================  ====================================================  ==========================

The comparator bench finds no systematic offset, but the converter's residue
carries a sampling error of the hold (-0.70 mV at tt, -0.48 mV at ss_cold),
which the model's ideal sampling lacks. The cdac deck reads that error at the
full-scale trial and the model takes it off both comparator offsets, so that
the model flips where the converter does. In runs of the agreement bench at tt
made while the model was built (not part of CI), the noiseless model read 0.41
to 0.53 LSB above the unquantized transistor codes without this correction,
and 0.03 LSB below to 0.10 LSB above with it. In the run of section 5 the
model, with its decision noise of 0.368 mV, gave the transistors' code at
eight of the 11 resistances and differed by one code at 200 kOhm
(transistors 116.94 unquantized), 250 kOhm (146.29) and 350 kOhm (205.03).

At ss_cold the model's endpoint-fit error is 0.9 LSB, which misses the stretch
row of 0.5 LSB. The residuals step by -0.3 LSB from one resistance to the next,
which is the quantization of 11 codes spaced 26.3 codes apart, and the
transistor sweep reads the same 0.9 LSB there.

The fold bench converts a ramp from code 192 to 320 in steps of 1/64 LSB on the
noiseless model of each of 30 mismatch samples and reads the DNL of codes 255
and 256, so the DNL is resolved in steps of 1/64 LSB. The comparator offsets
that feed it are found to 62.5 uV (0.04 LSB).

The record ``make model-linearity`` (doc/model_linearity.md, on the circuit
of commit a9e267c) ramped every code of the model over 30 mismatch samples at
each corner. No sample lost a code, the worst DNL was -0.078 LSB at every
corner and the worst INL 0.076 LSB (ff_hot).

9 Logic
=======

The SAR logic holds the state counter, the result and trial registers, the
output code and the switch registers, with a two-stage reset synchronizer. Its
self-checking testbench runs the model with ideal figures through every code at
two points each, both sides of the fold, full scale, an open and a shorted
sensor, START held high and four resets during conversions, and compares the
switch outputs after and before every rising edge with the earlier
combinational decode. The reset test counts unknown outputs from power-up with
the clock stopped low, stopped high and running. The stock OpenROAD flow
(flow/run.sh) places and routes rdc_sar on sky130_fd_sc_hd at 500 kHz with a
derate of 5 %, and times the routed design at ss_100C_1v60 and ff_n40C_1v95.
The worst hold path is the removal check of the synchronizer's second stage at
the fast corner.

10 Plots
========

The transfer at tt with its endpoint line, from the sweep of section 5, is
shown below.

.. image:: transfer.png

The error after the endpoint fit at each corner is shown below. The pattern
that repeats every three points is quantization.

.. image:: code_error.png

The DNL at the fold of each of the 30 mismatch samples of the fold bench is
shown below, against the limit of -0.9 LSB.

.. image:: fold_dnl.png

The drawn core (C_S and the array with their dummy rings, the guard between
them and the row of switches) is shown below.

.. image:: rdc_cdac_layout.png

The plots of the transfer, the error and the fold are made by
``python3 -m rdc.plots build/signoff/rdc/spec doc`` from the output of a whole
``signoff run``, and the layout by ``make layout-png``.

11 Open items
=============

The items below stay unmet and are listed in signoff/pending.

======================  =============================================================
Item                    Reason
======================  =============================================================
tail_headroom_track     0.068 V at ss_cold against at least 0.15 V. The pfet_01v8
                        input pair needs 0.85 V of V_SG at 1 uA a device at 1.62 V,
                        ss, 0 C, which leaves the tail 0.07 V at the 0.70 V
                        common mode of tracking at 700 kOhm. The REF disturbance
                        that this caused is removed by the tail's own diode (row
                        ref_settling). Three attempts with the same gate area were
                        taken back (Design failures, sections 11 and 16), so
                        the row is marked out of reach. Row tail_headroom, at
                        the 0.52 V where the MSB near the fold is decided, is met.
model_fit_slow          0.9 LSB at ss_cold against the stretch goal of 0.5 LSB,
                        from the quantization of the 11 codes (section 8).
drawn_core_shield       The drawn core has no VSSA metal5 shield over A and X,
                        its A and X pins are labels inside the cell, and it has
                        no abstract with obstructions. Not built yet.
model_record_older_mim  The model's linearity record repeated with the kit's
                        older MIM mismatch figure. Not built yet.
mirror_ratio_spread     The 1:4 mirror ratio of SEN to REF is schematic, with no
                        common-centroid layout and no row on its spread over
                        mismatch. Not built yet.
======================  =============================================================
