# Tail headroom while tracking, attempt 1

The preamp's input pair was redrawn with the same gate area as the landed
pair (8 fingers of 17 by 0.35 um a side) as 8 fingers of 24 by 0.25 um a
side, and the comparator bench was run at ss_cold (1.62 V, 0 C, ss) on the
schematic at the nominal sample.

| figure                      | landed pair | attempt 1 | limit        |
|-----------------------------|-------------|-----------|--------------|
| tail_vsd_track_v (0.70 V)   | 0.068 V     | 0.140 V   | at least 0.15 V |

The row stayed unmet and the pair was taken back. Design failures,
section 16, holds the account.
