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

The table below gives each figure with the run that made it. Every figure
is from the schematic (transistors with junction areas and estimated wire
loads, the SAR logic in d_cosim); nothing is drawn or extracted yet, and the
real-number model is not built yet.

RESULTS_TABLE

## 2 Views

The views of each block are listed below.

| Block | Schematic | Bench |
|---|---|---|
| rdc_mirror | cells/rdc_mirror.spice | benches/mirror.sp, benches/noise.sp |
| rdc_rref | cells/rdc_rref.spice | benches/mirror.sp, benches/noise.sp |
| rdc_cdac | cells/rdc_cdac.spice | benches/cdac.sp |
| rdc_preamp | cells/rdc_preamp.spice | benches/comparator.sp, benches/noise.sp |
| rdc_latch | cells/rdc_latch.spice | benches/comparator.sp |
| rdc_core | cells/rdc_core.spice | benches/sweep.sp, benches/supply.sp |
| rdc_top | cells/rdc_top.spice | benches/sweep.sp, benches/supply.sp |
| rdc_sar | rtl/rdc_sar.sv, rtl/rdc_sar_cosim.v | benches/sweep.sp |

## 3 Signal interface

The pins of rdc_top are listed below.

| Signal | Direction | Domain | Description |
|---|---|---|---|
| VDDA, VSSA | supply | analog | 1.62 to 1.98 V |
| VDDD, VSSD | supply | digital | equal to VDDA |
| IBIAS | input | analog | 1 uA bias current, sunk by the pin |
| SEN | inout | analog | sensor electrode, R_SEN to VSSA |
| CLK | input | VDDD | 500 kHz clock |
| RST_N | input | VDDD | asynchronous reset, active low |
| START | input | VDDD | starts a conversion; held high, conversions repeat |
| DONE | output | VDDD | high for the cycle in which CODE is new |
| CODE[8:0] | output | VDDD | conversion result |

A conversion follows a step of R_SEN, or power-up, only after 120 us of
tracking (7.5 time constants of 700 kOhm on 22 pF).

## 4 Use

The project needs ngspice 45 with d_cosim, Verilator, Python 3 with pytest,
the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the sign-off command of
this workplace. Only a run of `signoff run` whose last line is SIGNOFF PASS
is signed off; SIGNOFF OPEN means that everything that failed is on the
pending list, `signoff/pending`.

On a fresh machine, these two commands do all the set-up. The first
converts the resistor sweep at typical and prints the codes, the second runs
the tests of the measurement code (the one that `.ci/run` calls).

```
make sweep
make test
```

`.ci/run` builds the logic from source, runs the tests, runs `signoff run` on
each configuration in `signoff/`, and prints the pending list and the time
of each configuration.

## 5 Not yet done

The capacitor array is not drawn, so no figure is extracted. The
real-number model, its fold and agreement rows, the logic's own bench,
reset test and flow, and the planted faults are not built. Each stands in
`signoff/pending` with its reason.
