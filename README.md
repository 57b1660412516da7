# ocaskin-rdc

ocaskin-rdc is a 9-bit ratiometric resistance-to-digital converter for a
wearable electrodermal-activity patch on SKY130. It reads a skin-electrode
resistance R_SEN from 200 to 700 kOhm as code = 256 R_SEN / (4 R_REF), with
R_REF = 109 kOhm of res_high_po at 25 C, from a 500 kHz clock in 20 cycles.

The converter is a level-shifting folded SAR. A wide-swing cascoded PMOS
mirror, fed from the IBIAS pin, drives 1 uA through the sensor and 4 uA
through R_REF. The sampling capacitor C_S holds V_SEN on its top plate (A)
against V_REF on its bottom plate (B). The first decision compares A with
V_REF. When V_SEN is larger, the MSB is set and B drops from V_REF to ground,
so an 8-bit MIM array (top plate X) resolves V_SEN - V_REF against the same
V_REF. While tracking, A, X and every bottom plate of the array sit on SEN,
so the array holds no charge and the comparator is balanced at sampling and
at every decision.

```
            VDDA
             |
   IBIAS ->[ rdc_mirror ]--1 uA--> SEN ---- R_SEN || 20 pF ---- VSSA
             |          \--4 uA--> REF ---- rdc_rref ---------- VSSA
             |                      |
             |                [ rdc_cdac ]  C_S (A) and 8-bit array (X)
             |                   A     X
             +--PTAIL--> [ rdc_preamp ] --> [ rdc_latch ] --> COMP
                                                               |
   CLK, RST_N, START --> [ rdc_sar, d_cosim ] <---------------+
                           | TRK HOLD FOLD DAC[7:0] DUM
                           +--> DONE, CODE[8:0]
```

## 1 Results

The table below gives each row with the run that made it. Every converter
figure (sweep, supply) and every figure of the cdac and cdac_mismatch
benches is from transistors with the drawn core extracted (capacitance
only) and every other block as schematic with junction areas and estimated
wire loads, the SAR logic in d_cosim. The mirror, comparator and noise
figures are from the schematic alone. The model rows come from
rtl/rdc_model.sv fed from block simulations of the same netlists, the
logic rows from the RTL in Icarus, and the flow rows from the routed logic.

Every figure in the table comes from `.ci/run` on a fresh clone of commit
a9e267c on 2026-12-24, with an empty HOME, which ran `signoff run` whole on
signoff/rdc.toml and signoff/rdc_cdac.toml and ended SIGNOFF OPEN
(converter, every failure on the pending list) and SIGNOFF PASS (drawn
core), exit 0. Later commits change only documents, records and
comments.

| Row | Limit | Worst, at | Over the corners | View | Status |
|---|---|---|---|---|---|
| fit_error | at most 1 LSB | 0.8 LSB, tt | 0.6 to 0.8 | extracted core | met |
| code_error_tt | at most 3 LSB | 0.93 LSB, tt | tt only | extracted core | met |
| conversion_cycles | at most 20 | 20, every corner | 20 | extracted core | met |
| supply_current | at most 25 uA | 17.2 uA, tt | tt only | extracted core | met |
| supply_change | at most 1 LSB | 0 LSB | 0 at every corner | extracted core | met |
| mirror_compliance | at most 0.1 % | 0.0152 %, ff_hot | 0.0081 to 0.0152 | schematic | met |
| comparator_offset | sigma at most 2 mV | 1.45 mV, tt, 30 samples | 1.45 at cm 0.02 and 0.5 V | schematic | met |
| noise | at most 0.47 mV | 0.389 mV, ss_cold at 70 C | ss_cold only | schematic, .noise estimate | met |
| dnl_fold | at least -0.9 LSB | -0.047 LSB, tt sample 29 | tt, 30 samples | model | met |
| missing_codes | 0 | 0 | 0 in every sample | model | met |
| model_agreement | at most 1 LSB | 1 LSB, tt | tt only | model against extracted core | met |
| model_fit_slow (stretch) | at most 0.5 LSB | 0.9 LSB, ss_cold | ss_cold only | model | unmet, listed |
| logic_failures | 0 | 0 | no corner | RTL, Icarus | met |
| logic_reset_unknowns | 0 | 0 | no corner | RTL, Icarus | met |
| flow_setup_slack | at least 0 ns | 52.2 ns | slow and fast | routed logic | met |
| flow_hold_slack | at least 0 ns | 0.188 ns | slow and fast | routed logic | met |
| flow_violations | 0 | 0 | | routed logic | met |
| systematic | at most 0.1 LSB | 0.079 LSB, ss_cold | 0.039 to 0.079 | extracted core | met |
| repeat | at most 0.5 LSB | 0.473 LSB, ff_hot | 0.055 to 0.473 | extracted core | met |
| strobe_residual | at most 0.1 LSB | 0.032 LSB, ss_cold | 0.023 to 0.032 | extracted core | met |
| ref_settling | at most 0.1 LSB | 0.079 LSB, ss_cold | 0.015 to 0.079 | extracted core | met |
| undecided_trials | 0 | 0 | 0 at every corner | extracted core | met |
| duty_change | at most 1 LSB | 0 LSB | 0 at every corner | extracted core | met |
| fold_gap | within 0.2 LSB | -0.013 LSB, tt | -0.013 to 0.004 | extracted core | met |
| fold_step | at most 0.2 LSB | 0.027 LSB, ff_hot | 0.021 to 0.027 | extracted core | met |
| fold_step_spread | sigma at most 0.22 LSB | 0.0015 LSB, tt, 30 samples | tt only | extracted core | met |
| fold_step_drawn | at most 0.2 LSB | 0.034 LSB, ff_hot | 0.024 to 0.034 | extracted core alone | met |
| op_track, op_track_supply | at most 0.1 mV | 3.3e-6 mV, ss_cold | | extracted core | met |
| tail_headroom | at least 0.15 V | 0.220 V, ss_cold | 0.220 to 0.776 | schematic | met |
| tail_headroom_track | at least 0.15 V | 0.068 V, ss_cold | ss_cold only | schematic | unmet, out of reach |
| comparator_sign | 1 | 1 at every corner | | schematic | met |
| offset_shift | at most 0.15 mV | 0.030 mV, tt sample 8 | tt, 30 samples | schematic | met |
| comparator_memory | at most 0.15 mV | 0.031 mV, tt sample 5 | 0 to 0.031 over 90 samples | schematic | met |
| decision_margin | at least 50 ns | 85.7 ns, ff_hot sample 25 | 85.7 to 106.2 over 90 samples | schematic | met |

Rows fit_error, code_error_tt and systematic read one conversion at each
resistance, the first after SEN has settled in track. Rows systematic to
decision_margin are the project's own (signoff/rdc.toml and
signoff/rdc_cdac.toml); the others are the specification's. The drawn
core passes DRC (KLayout deck and Magic's full rules) and LVS (682
devices). Five planted
faults are caught: a top-plate strap run into the dummy ring (LVS) and A's
exit run over the array's plate buses (fold_step_drawn) in the layout; the
latch's outputs crossed (comparator_sign) and the dummy unit's driver tied
to VSSA (dnl_fold, -0.969 LSB) in the circuits; and COMP read with the
wrong sign in the bit trials (logic_failures, 69149 failed checks) in the
logic.

The run on a9e267c took 28 min 47 s of wall time and 148.8 CPU-minutes of
user time (2.0 of system time), as `.ci/run` prints at its end, on 8
cores. signoff/rdc.toml took 1706 s, of which the planted faults took 389 s, and
signoff/rdc_cdac.toml 9 s. Two later runs of `.ci/run`, each on a fresh
clone with documents, records and comments changed, gave the same figures
in every row. The run on ac5dab7 took 31 min 46 s of wall time and 164.1
CPU-minutes of user time (2.2 of system time). The run on 2ebca82 took
33 min 3 s and 176.8 CPU-minutes of user time (2.4 of system time), with
signoff/rdc.toml at 1956 s and signoff/rdc_cdac.toml at 10 s. The three
runs put the cost at 149 to 177 CPU-minutes, within the 180 that a 2-core
machine allows in 120 minutes, but with little room to spare.

Records made outside CI are listed here with their runs. `make crossings`
ran the block benches at 14 crossings of transistor corner, passive
corner, supply and temperature, the kit's fs and sf corners among them
with the latch's benches, and met every row at every crossing
(doc/crossings.md, on the circuit of commit a9e267c). t_d runs there from
81 ns (sf, low passives, 0 C) to 123 ns (fs, high passives, 70 C), and the
latch decides in every trial. `make model-linearity` ramped every code on
the model at each corner over 30 mismatch samples on the same circuit
(doc/model_linearity.md): no sample lost a code, and the worst DNL was
-0.078 LSB and the worst INL 0.076 LSB. `make sweep-mismatch` was last run
on commit e5db298, before the change of decision timing, and its figures
are not repeated here.

## 2 Views

The views of each block are listed below. Only rdc_cdac is drawn.

| Block | Schematic | Layout | Bench |
|---|---|---|---|
| rdc_mirror | cells/rdc_mirror.spice | | benches/mirror.sp, benches/noise.sp |
| rdc_rref | cells/rdc_rref.spice | | benches/mirror.sp, benches/noise.sp |
| rdc_cdac | cells/rdc_cdac.spice | layout/rdc_cdac.tcl (Magic) | benches/cdac.sp, benches/cdac_mismatch.sp, benches/cdac_drawn.sp |
| rdc_cdac_drive | cells/rdc_cdac_drive.spice | | benches/cdac.sp |
| rdc_preamp | cells/rdc_preamp.spice | | benches/comparator.sp, benches/noise.sp |
| rdc_latch | cells/rdc_latch.spice | | benches/comparator.sp, benches/decision.sp |
| rdc_core | cells/rdc_core.spice | | benches/sweep.sp, benches/supply.sp |
| rdc_top | cells/rdc_top.spice | | benches/sweep.sp, benches/supply.sp |
| rdc_sar | rtl/rdc_sar.sv, rtl/rdc_sar_cosim.v | flow/ (stock OpenROAD flow, built in build/) | benches/sweep.sp, benches/logic/ |
| rdc_model | rtl/rdc_model.sv (real-number model) | | benches/model/, rdc/model.py |

The drawn core holds C_S and the array as two mirrored blocks of 16 by 16
units of 2 by 2 um, each in a ring of dummy units, with a grounded met4
guard between them and the 34 switch devices in a row along the edge that
faces the comparator. `make layout` writes build/layout/rdc_cdac.gds, and
signoff/rdc_cdac.toml judges its DRC, LVS and extracted fold step. Every
converter bench (sweep, supply) simulates the extracted cell through its
layout key in signoff/rdc.toml. The block benches cdac and cdac_mismatch
simulate it too, since the key holds for every bench of that configuration.

![rdc_cdac layout](doc/rdc_cdac_layout.png)

## 3 Signal interface

The pins of rdc_top are listed below.

| Signal | Direction | Domain | Description |
|---|---|---|---|
| VDDA, VSSA | supply | analog | 1.62 to 1.98 V |
| VDDD, VSSD | supply | digital | equal to VDDA |
| IBIAS | input | analog | 1 uA bias current, sunk by the pin, which stands at 0.18 V (ss_cold), 0.42 V (tt) and 0.70 V (ff_hot) |
| SEN | inout | analog | sensor electrode, R_SEN to VSSA |
| CLK | input | VDDD | 500 kHz clock |
| RST_N | input | VDDD | asynchronous reset, active low |
| START | input | VDDD | starts a conversion; held high, conversions repeat |
| DONE | output | VDDD | high for the cycle in which CODE is new |
| CODE[8:0] | output | VDDD | conversion result |

The comparator decides on the rising edge of CLK, and the logic registers
the decision on CLK_SAR, the same edge delayed by t_d in the latch cell.
Every switch line moves on CLK_SAR, so the residue settles for 2 us - t_d
before the next decision, and CLK may be high for 0.7 to 1.3 us of its
period. A conversion takes the 20 cycles below.

| Cycles | Action |
|---|---|
| 0 to 8 | A, X and the array's bottom plates track SEN, B on REF |
| 9 | hold: the top-plate switches open, B returns to REF, bottom plates to VSSA |
| 10 | MSB trial, every bottom plate and the dummy on REF |
| 11 | MSB read, B to VSSA if it is set, bit-7 trial |
| 12 to 18 | bits 6 to 0, one a cycle |
| 19 | bit 0 read, CODE valid and DONE high |

One trial is drawn below.

```
                 decision              next decision
                    |                        |
    CLK        _____|~~~~~~~~~~~~~~|_________|~~~~~~
    latch      reset| evaluate, hold| reset  | evaluate
    CLK_SAR    _____|__t_d__|~~~~~~~|________|______
    COMP       ======X===============================X===
    DAC[k]     =============X============================
                    |<t_d ->|<-- settling, 2 us - t_d ->|
```

t_d and the margin from COMP settled to the CLK_SAR edge (row
decision_margin, input 0.1 LSB from the threshold) over 30 mismatch
samples are given below, from the decision bench in the run of section 1.

| Corner | t_d | decision_margin |
|---|---|---|
| tt | 96 to 99 ns | 92 to 95 ns |
| ss_cold | 110 to 114 ns | 97 to 106 ns |
| ff_hot | 88 to 90 ns | 86 to 88 ns |

A conversion follows a step of R_SEN, or power-up, only after 120 us of
tracking (7.5 time constants of 700 kOhm on 22 pF). The external bias sink
must hold 1 uA down to 0.18 V.

With START held high, conversions follow each other after nine track
cycles (18 us). Each return to tracking after an upper-half conversion
draws charge from SEN into the parasitics of X and of the array's
switches, and at 700 kOhm SEN has not quite recovered when the next
sample is taken. Row repeat compares back-to-back conversions at 700 kOhm
alone, the second against the first: 0.181 LSB at tt, 0.055 LSB at
ss_cold and 0.473 LSB at ff_hot (table of results). No row bounds
back-to-back conversions elsewhere in the range, and the accuracy figures
of the table are those of single conversions. For that accuracy, hold
START low for 17 cycles more between conversions, so that the converter
tracks about 52 us in all. That time is estimated, not simulated: the dip
decays with 700 kOhm on 20.4 pF (14.3 us), and 32 us more brings the
worst measured difference, 0.473 LSB, under 0.05 LSB.

## 4 Use

The project needs ngspice 45 with d_cosim, Verilator, Icarus Verilog,
Magic, OpenROAD with the stock flow (ORFS) in `$FLOW_HOME` and Yosys, the
SKY130 PDK under `$PDK_ROOT`, Python 3 with pytest, and `signoff`, the
sign-off command of this workplace. KLayout's Python module and matplotlib
are needed only to redraw the plots. Only a run of `signoff run` whose
last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that
everything that failed is on the pending list, `signoff/pending`.

On a fresh machine, these two commands do all the set-up. The first runs
the main job, `.ci/run`, which builds the logic and the layout from source,
runs the tests, runs `signoff run` on each configuration in `signoff/`
(signoff/rdc.toml for the converter, its model, logic and flow,
signoff/rdc_cdac.toml for the drawn core) and prints the pending list and
the time of each configuration. The second runs the tests of the
measurement code.

```
bash .ci/run
make test
```

The records too long for CI are make targets. `make crossings` runs the
block benches at the crossings of transistor, passive, supply and
temperature corners and writes doc/crossings.md. `make sweep` converts the
resistor sweep at typical and prints the codes. `make model-linearity`
ramps every code on the model at each corner over 30 mismatch samples and
writes doc/model_linearity.md. `make logic` runs the logic bench and the
reset test alone. The datasheet, doc/datasheet.rst, gives the sequence,
pins, figures, noise, current and plots.

## 5 Open items

Every open item is a row of `signoff/pending` with its reason.
tail_headroom_track reads 0.068 V at ss_cold against at least 0.15 V. It
is marked out of reach after three attempts that were taken back (Design
failures, sections 11 and 16), and row tail_headroom, taken at 0.52 V
where the MSB near the fold is decided, is met. The stretch row
model_fit_slow reads 0.9 LSB at ss_cold against 0.5 LSB, which is the
quantization of the 11 codes after the endpoint fit. Three findings of the
design review are not built yet: the drawn core's metal5 shield, edge pins
and abstract (drawn_core_shield), the model's record repeated with the
kit's older MIM mismatch figure (model_record_older_mim), and the mirror
drawn in common centroid with a row on its ratio spread
(mirror_ratio_spread). The tracking time that keeps single-conversion
accuracy with START held high (about 52 us) is an estimate and was not
simulated.
