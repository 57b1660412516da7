# Corner crossings

This document is written by records/crossings.sh (`make crossings`) from
the tables that signoff leaves for each run. The block benches are run once
at each crossing of transistor corner, passive corner, supply and
temperature that the specification's ranges allow, outside CI, on the
schematic at the nominal sample. Each row keeps the limit of
signoff/rdc.toml. Each crossing was run from the project's root as

    signoff sim records/crossings.toml mirror comparator cdac noise --samples 0 -j 2 --corner CROSSING --out build/crossings/CROSSING

## 1 tt

The corner is defined in records/crossings.toml as below.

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
| fold_step | at most 0.2 | 0.00057049 | LSB | tt | 0.00057049 | 0.00057049 | met on the schematic |
| noise | at most 0.47 | 0.27863 | mV | tt | 0.27863 | 0.27863 | met on the schematic |

## 2 ss_rc_low_cold

The corner is defined in records/crossings.toml as below.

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
| fold_step | at most 0.2 | 0.00091087 | LSB | ss_rc_low_cold | 0.00091087 | 0.00091087 | met on the schematic |
| noise | at most 0.47 | 0.29003 | mV | ss_rc_low_cold | 0.29003 | 0.29003 | met on the schematic |

## 3 ff_rc_high_hot

The corner is defined in records/crossings.toml as below.

```
name    = "ff_rc_high_hot"
process = "ff"
vdd     = 1.98
temp    = 70
res     = "high"
cap     = "high"
params  = {vddd = 1.98, cm = 0.52}
```

The rows read as follows.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| mirror_compliance | at most 0.1 | 0.0069969 | % | ff_rc_high_hot | 0.0069969 | 0.0069969 | met on the schematic |
| tail_headroom | at least 0.15 | 0.77677 | V | ff_rc_high_hot | 0.77677 | 0.77677 | met on the schematic |
| comparator_sign | at least 1 | 1 | pass | ff_rc_high_hot | 1 | 1 | met on the schematic |
| fold_step | at most 0.2 | 0.00037376 | LSB | ff_rc_high_hot | 0.00037376 | 0.00037376 | met on the schematic |
| noise | at most 0.47 | 0.27287 | mV | ff_rc_high_hot | 0.27287 | 0.27287 | met on the schematic |

## 4 ff_hot_low_supply

The corner is defined in records/crossings.toml as below.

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
| fold_step | at most 0.2 | 0.00053326 | LSB | ff_hot_low_supply | 0.00053326 | 0.00053326 | met on the schematic |
| noise | at most 0.47 | 0.30419 | mV | ff_hot_low_supply | 0.30419 | 0.30419 | met on the schematic |

## 5 tt_rc_low

The corner is defined in records/crossings.toml as below.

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
| fold_step | at most 0.2 | 0.0006909 | LSB | tt_rc_low | 0.0006909 | 0.0006909 | met on the schematic |
| noise | at most 0.47 | 0.29591 | mV | tt_rc_low | 0.29591 | 0.29591 | met on the schematic |

## 6 tt_rc_high

The corner is defined in records/crossings.toml as below.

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
| fold_step | at most 0.2 | 0.00048519 | LSB | tt_rc_high | 0.00048519 | 0.00048519 | met on the schematic |
| noise | at most 0.47 | 0.26592 | mV | tt_rc_high | 0.26592 | 0.26592 | met on the schematic |

