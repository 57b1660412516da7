# Corner crossings

This document is written by records/crossings.sh (`make crossings`) from
the tables that signoff leaves for each run. The block benches are run once
at each crossing of transistor corner, passive corner, supply and
temperature that the specification's ranges allow, outside CI, at the
nominal sample. rdc_cdac is simulated from its extracted layout and every
other block from its schematic. The kit's fs and sf corners are run with
passives high and low at 1.62 V and 0 C and at 1.98 V and 70 C, with the
latch's benches, because the latch clock and the CLK_SAR delay rest on one
NMOS against one PMOS. REF settles slowest hot with high passives, so the
cdac bench is run at those crossings too. Each row keeps the limit of
signoff/rdc.toml. Each crossing was run from the project's root as

    signoff sim records/crossings.toml BENCHES --samples 0 -j 2 --corner CROSSING --out build/crossings/CROSSING

with the benches named in its section.

## 1 Rows missed

Every row was met at every crossing.

## 2 tt

The benches mirror, comparator, decision, cdac, noise were run at the corner defined in records/crossings.toml as below.

```
name    = "tt"
process = "tt"
vdd     = 1.8
temp    = 25
params  = {vddd = 1.8}
```

The rows read as follows.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| mirror_compliance | at most 0.1 | 0.010152 | % | tt | 0.010152 | 0.010152 | met on the schematic |
| tail_headroom | at least 0.15 | 0.47621 | V | tt | 0.47621 | 0.47621 | met on the schematic |
| comparator_sign | at least 1 | 1 | pass | tt | 1 | 1 | met on the schematic |
| comparator_memory | at most 0.15 | 0.03125 | mV | tt | 0.03125 | 0.03125 | met on the schematic |
| decision_margin | at least 50 | 93.853 | ns | tt | 93.853 | 93.853 | met on the schematic |
| fold_step | at most 0.2 | 0.023531 | LSB | tt | 0.023531 | 0.023531 | met on the schematic |
| ref_settling | at most 0.1 | 0.0071677 | LSB | tt | 0.0071677 | 0.0071677 | met on the schematic |
| ref_settling_700k | at most 0.1 | 0.0064786 | LSB | tt | 0.0064786 | 0.0064786 | met on the schematic |
| noise | at most 0.47 | 0.39203 | mV | tt | 0.39203 | 0.39203 | met on the schematic |

## 3 ss_rc_low_cold

The benches mirror, comparator, decision, cdac, noise were run at the corner defined in records/crossings.toml as below.

```
name    = "ss_rc_low_cold"
process = "ss"
vdd     = 1.62
temp    = 0
res     = "low"
cap     = "low"
params  = {vddd = 1.62}
```

The rows read as follows.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| mirror_compliance | at most 0.1 | 0.017861 | % | ss_rc_low_cold | 0.017861 | 0.017861 | met on the schematic |
| tail_headroom | at least 0.15 | 0.21921 | V | ss_rc_low_cold | 0.21921 | 0.21921 | met on the schematic |
| comparator_sign | at least 1 | 1 | pass | ss_rc_low_cold | 1 | 1 | met on the schematic |
| comparator_memory | at most 0.15 | 0 | mV | ss_rc_low_cold | 0 | 0 | met on the schematic |
| decision_margin | at least 50 | 78.732 | ns | ss_rc_low_cold | 78.732 | 78.732 | met on the schematic |
| fold_step | at most 0.2 | 0.027031 | LSB | ss_rc_low_cold | 0.027031 | 0.027031 | met on the schematic |
| ref_settling | at most 0.1 | 0.0040046 | LSB | ss_rc_low_cold | 0.0040046 | 0.0040046 | met on the schematic |
| ref_settling_700k | at most 0.1 | 0.0065969 | LSB | ss_rc_low_cold | 0.0065969 | 0.0065969 | met on the schematic |
| noise | at most 0.47 | 0.42111 | mV | ss_rc_low_cold | 0.42111 | 0.42111 | met on the schematic |

## 4 ff_rc_high_hot

The benches mirror, comparator, decision, cdac, noise were run at the corner defined in records/crossings.toml as below.

```
name    = "ff_rc_high_hot"
process = "ff"
vdd     = 1.98
temp    = 70
res     = "high"
cap     = "high"
params  = {vddd = 1.98, cm_msb = 0.52}
```

The rows read as follows.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| mirror_compliance | at most 0.1 | 0.0069969 | % | ff_rc_high_hot | 0.0069969 | 0.0069969 | met on the schematic |
| tail_headroom | at least 0.15 | 0.77677 | V | ff_rc_high_hot | 0.77677 | 0.77677 | met on the schematic |
| comparator_sign | at least 1 | 1 | pass | ff_rc_high_hot | 1 | 1 | met on the schematic |
| comparator_memory | at most 0.15 | 0.03125 | mV | ff_rc_high_hot | 0.03125 | 0.03125 | met on the schematic |
| decision_margin | at least 50 | 115.59 | ns | ff_rc_high_hot | 115.59 | 115.59 | met on the schematic |
| fold_step | at most 0.2 | 0.020427 | LSB | ff_rc_high_hot | 0.020427 | 0.020427 | met on the schematic |
| ref_settling | at most 0.1 | 0.059033 | LSB | ff_rc_high_hot | 0.059033 | 0.059033 | met on the schematic |
| ref_settling_700k | at most 0.1 | 0.07131 | LSB | ff_rc_high_hot | 0.07131 | 0.07131 | met on the schematic |
| noise | at most 0.47 | 0.40686 | mV | ff_rc_high_hot | 0.40686 | 0.40686 | met on the schematic |

## 5 ff_hot_low_supply

The benches mirror, comparator, decision, cdac, noise were run at the corner defined in records/crossings.toml as below.

```
name    = "ff_hot_low_supply"
process = "ff"
vdd     = 1.62
temp    = 70
res     = "low"
cap     = "low"
params  = {vddd = 1.62}
```

The rows read as follows.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| mirror_compliance | at most 0.1 | 0.019787 | % | ff_hot_low_supply | 0.019787 | 0.019787 | met on the schematic |
| tail_headroom | at least 0.15 | 0.41812 | V | ff_hot_low_supply | 0.41812 | 0.41812 | met on the schematic |
| comparator_sign | at least 1 | 1 | pass | ff_hot_low_supply | 1 | 1 | met on the schematic |
| comparator_memory | at most 0.15 | 0.03125 | mV | ff_hot_low_supply | 0.03125 | 0.03125 | met on the schematic |
| decision_margin | at least 50 | 83.808 | ns | ff_hot_low_supply | 83.808 | 83.808 | met on the schematic |
| fold_step | at most 0.2 | 0.027003 | LSB | ff_hot_low_supply | 0.027003 | 0.027003 | met on the schematic |
| ref_settling | at most 0.1 | 0.00688 | LSB | ff_hot_low_supply | 0.00688 | 0.00688 | met on the schematic |
| ref_settling_700k | at most 0.1 | 0.015481 | LSB | ff_hot_low_supply | 0.015481 | 0.015481 | met on the schematic |
| noise | at most 0.47 | 0.41358 | mV | ff_hot_low_supply | 0.41358 | 0.41358 | met on the schematic |

## 6 tt_rc_low

The benches mirror, comparator, decision, cdac, noise were run at the corner defined in records/crossings.toml as below.

```
name    = "tt_rc_low"
process = "tt"
vdd     = 1.8
temp    = 25
res     = "low"
cap     = "low"
params  = {vddd = 1.8}
```

The rows read as follows.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| mirror_compliance | at most 0.1 | 0.015808 | % | tt_rc_low | 0.015808 | 0.015808 | met on the schematic |
| tail_headroom | at least 0.15 | 0.47601 | V | tt_rc_low | 0.47601 | 0.47601 | met on the schematic |
| comparator_sign | at least 1 | 1 | pass | tt_rc_low | 1 | 1 | met on the schematic |
| comparator_memory | at most 0.15 | 0.03125 | mV | tt_rc_low | 0.03125 | 0.03125 | met on the schematic |
| decision_margin | at least 50 | 80.433 | ns | tt_rc_low | 80.433 | 80.433 | met on the schematic |
| fold_step | at most 0.2 | 0.026946 | LSB | tt_rc_low | 0.026946 | 0.026946 | met on the schematic |
| ref_settling | at most 0.1 | 0.005876 | LSB | tt_rc_low | 0.005876 | 0.005876 | met on the schematic |
| ref_settling_700k | at most 0.1 | 0.0068238 | LSB | tt_rc_low | 0.0068238 | 0.0068238 | met on the schematic |
| noise | at most 0.47 | 0.42413 | mV | tt_rc_low | 0.42413 | 0.42413 | met on the schematic |

## 7 tt_rc_high

The benches mirror, comparator, decision, cdac, noise were run at the corner defined in records/crossings.toml as below.

```
name    = "tt_rc_high"
process = "tt"
vdd     = 1.8
temp    = 25
res     = "high"
cap     = "high"
params  = {vddd = 1.8}
```

The rows read as follows.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| mirror_compliance | at most 0.1 | 0.0072129 | % | tt_rc_high | 0.0072129 | 0.0072129 | met on the schematic |
| tail_headroom | at least 0.15 | 0.47634 | V | tt_rc_high | 0.47634 | 0.47634 | met on the schematic |
| comparator_sign | at least 1 | 1 | pass | tt_rc_high | 1 | 1 | met on the schematic |
| comparator_memory | at most 0.15 | 0.03125 | mV | tt_rc_high | 0.03125 | 0.03125 | met on the schematic |
| decision_margin | at least 50 | 106.94 | ns | tt_rc_high | 106.94 | 106.94 | met on the schematic |
| fold_step | at most 0.2 | 0.020449 | LSB | tt_rc_high | 0.020449 | 0.020449 | met on the schematic |
| ref_settling | at most 0.1 | 0.055481 | LSB | tt_rc_high | 0.055481 | 0.055481 | met on the schematic |
| ref_settling_700k | at most 0.1 | 0.056065 | LSB | tt_rc_high | 0.056065 | 0.056065 | met on the schematic |
| noise | at most 0.47 | 0.39516 | mV | tt_rc_high | 0.39516 | 0.39516 | met on the schematic |

## 8 fs_rc_high_cold

The benches comparator, decision were run at the corner defined in records/crossings.toml as below.

```
name    = "fs_rc_high_cold"
process = "fs"
vdd     = 1.62
temp    = 0
res     = "high"
cap     = "high"
params  = {vddd = 1.62}
```

The rows read as follows.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| tail_headroom | at least 0.15 | 0.29279 | V | fs_rc_high_cold | 0.29279 | 0.29279 | met on the schematic |
| comparator_sign | at least 1 | 1 | pass | fs_rc_high_cold | 1 | 1 | met on the schematic |
| comparator_memory | at most 0.15 | 0 | mV | fs_rc_high_cold | 0 | 0 | met on the schematic |
| decision_margin | at least 50 | 112.04 | ns | fs_rc_high_cold | 112.04 | 112.04 | met on the schematic |

## 9 fs_rc_high_hot

The benches comparator, decision, cdac were run at the corner defined in records/crossings.toml as below.

```
name    = "fs_rc_high_hot"
process = "fs"
vdd     = 1.98
temp    = 70
res     = "high"
cap     = "high"
params  = {vddd = 1.98}
```

The rows read as follows.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| tail_headroom | at least 0.15 | 0.80848 | V | fs_rc_high_hot | 0.80848 | 0.80848 | met on the schematic |
| comparator_sign | at least 1 | 1 | pass | fs_rc_high_hot | 1 | 1 | met on the schematic |
| comparator_memory | at most 0.15 | 0.03125 | mV | fs_rc_high_hot | 0.03125 | 0.03125 | met on the schematic |
| decision_margin | at least 50 | 120.83 | ns | fs_rc_high_hot | 120.83 | 120.83 | met on the schematic |
| fold_step | at most 0.2 | 0.020426 | LSB | fs_rc_high_hot | 0.020426 | 0.020426 | met on the schematic |
| ref_settling | at most 0.1 | 0.029222 | LSB | fs_rc_high_hot | 0.029222 | 0.029222 | met on the schematic |
| ref_settling_700k | at most 0.1 | 0.044972 | LSB | fs_rc_high_hot | 0.044972 | 0.044972 | met on the schematic |

## 10 fs_rc_low_cold

The benches comparator, decision were run at the corner defined in records/crossings.toml as below.

```
name    = "fs_rc_low_cold"
process = "fs"
vdd     = 1.62
temp    = 0
res     = "low"
cap     = "low"
params  = {vddd = 1.62}
```

The rows read as follows.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| tail_headroom | at least 0.15 | 0.29251 | V | fs_rc_low_cold | 0.29251 | 0.29251 | met on the schematic |
| comparator_sign | at least 1 | 1 | pass | fs_rc_low_cold | 1 | 1 | met on the schematic |
| comparator_memory | at most 0.15 | 0 | mV | fs_rc_low_cold | 0 | 0 | met on the schematic |
| decision_margin | at least 50 | 84.388 | ns | fs_rc_low_cold | 84.388 | 84.388 | met on the schematic |

## 11 fs_rc_low_hot

The benches comparator, decision were run at the corner defined in records/crossings.toml as below.

```
name    = "fs_rc_low_hot"
process = "fs"
vdd     = 1.98
temp    = 70
res     = "low"
cap     = "low"
params  = {vddd = 1.98}
```

The rows read as follows.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| tail_headroom | at least 0.15 | 0.80815 | V | fs_rc_low_hot | 0.80815 | 0.80815 | met on the schematic |
| comparator_sign | at least 1 | 1 | pass | fs_rc_low_hot | 1 | 1 | met on the schematic |
| comparator_memory | at most 0.15 | 0.03125 | mV | fs_rc_low_hot | 0.03125 | 0.03125 | met on the schematic |
| decision_margin | at least 50 | 90.649 | ns | fs_rc_low_hot | 90.649 | 90.649 | met on the schematic |

## 12 sf_rc_high_cold

The benches comparator, decision were run at the corner defined in records/crossings.toml as below.

```
name    = "sf_rc_high_cold"
process = "sf"
vdd     = 1.62
temp    = 0
res     = "high"
cap     = "high"
params  = {vddd = 1.62}
```

The rows read as follows.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| tail_headroom | at least 0.15 | 0.18723 | V | sf_rc_high_cold | 0.18723 | 0.18723 | met on the schematic |
| comparator_sign | at least 1 | 1 | pass | sf_rc_high_cold | 1 | 1 | met on the schematic |
| comparator_memory | at most 0.15 | 0 | mV | sf_rc_high_cold | 0 | 0 | met on the schematic |
| decision_margin | at least 50 | 96.605 | ns | sf_rc_high_cold | 96.605 | 96.605 | met on the schematic |

## 13 sf_rc_high_hot

The benches comparator, decision, cdac were run at the corner defined in records/crossings.toml as below.

```
name    = "sf_rc_high_hot"
process = "sf"
vdd     = 1.98
temp    = 70
res     = "high"
cap     = "high"
params  = {vddd = 1.98}
```

The rows read as follows.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| tail_headroom | at least 0.15 | 0.70177 | V | sf_rc_high_hot | 0.70177 | 0.70177 | met on the schematic |
| comparator_sign | at least 1 | 1 | pass | sf_rc_high_hot | 1 | 1 | met on the schematic |
| comparator_memory | at most 0.15 | 0.03125 | mV | sf_rc_high_hot | 0.03125 | 0.03125 | met on the schematic |
| decision_margin | at least 50 | 106.7 | ns | sf_rc_high_hot | 106.7 | 106.7 | met on the schematic |
| fold_step | at most 0.2 | 0.020336 | LSB | sf_rc_high_hot | 0.020336 | 0.020336 | met on the schematic |
| ref_settling | at most 0.1 | 0.064958 | LSB | sf_rc_high_hot | 0.064958 | 0.064958 | met on the schematic |
| ref_settling_700k | at most 0.1 | 0.068525 | LSB | sf_rc_high_hot | 0.068525 | 0.068525 | met on the schematic |

## 14 sf_rc_low_cold

The benches comparator, decision were run at the corner defined in records/crossings.toml as below.

```
name    = "sf_rc_low_cold"
process = "sf"
vdd     = 1.62
temp    = 0
res     = "low"
cap     = "low"
params  = {vddd = 1.62}
```

The rows read as follows.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| tail_headroom | at least 0.15 | 0.18691 | V | sf_rc_low_cold | 0.18691 | 0.18691 | met on the schematic |
| comparator_sign | at least 1 | 1 | pass | sf_rc_low_cold | 1 | 1 | met on the schematic |
| comparator_memory | at most 0.15 | 0 | mV | sf_rc_low_cold | 0 | 0 | met on the schematic |
| decision_margin | at least 50 | 72.737 | ns | sf_rc_low_cold | 72.737 | 72.737 | met on the schematic |

## 15 sf_rc_low_hot

The benches comparator, decision were run at the corner defined in records/crossings.toml as below.

```
name    = "sf_rc_low_hot"
process = "sf"
vdd     = 1.98
temp    = 70
res     = "low"
cap     = "low"
params  = {vddd = 1.98}
```

The rows read as follows.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| tail_headroom | at least 0.15 | 0.70139 | V | sf_rc_low_hot | 0.70139 | 0.70139 | met on the schematic |
| comparator_sign | at least 1 | 1 | pass | sf_rc_low_hot | 1 | 1 | met on the schematic |
| comparator_memory | at most 0.15 | 0.03125 | mV | sf_rc_low_hot | 0.03125 | 0.03125 | met on the schematic |
| decision_margin | at least 50 | 80.423 | ns | sf_rc_low_hot | 80.423 | 80.423 | met on the schematic |

