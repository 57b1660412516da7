# Tail headroom while tracking, attempt 3

The input pair was drawn as 8 fingers of 30 by 0.2 um a side, with the
same gate area as the landed pair, and the comparator bench was run over 30
mismatch samples at ss_cold.

| figure                            | attempt 3 | limit           |
|-----------------------------------|-----------|-----------------|
| tail_vsd_track_v, ss_cold         | 0.197 V   | at least 0.15 V |
| offset sigma, 30 samples, ss_cold | 1.58 mV   | at most 2 mV    |
| offset_shift, sample 3            | 2.61 mV   | at most 0.15 mV |

In sample 3 the searches from above and below disagreed by 5.2 mV at
common mode 0.5 V and by 7.0 mV at 0.02 V, and one search found no
decision within 1 LSB either side of the offset. The pair was taken back.
Design failures, section 16, holds the account.
