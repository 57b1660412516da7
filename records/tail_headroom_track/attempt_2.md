# Tail headroom while tracking, attempt 2

The input pair was drawn as 8 fingers of 40 by 0.15 um a side, with the
same gate area as the landed pair. The comparator bench at ss_cold read the
row met, and the sweep with the extracted core at every corner was then run
with it.

| figure                          | attempt 2             | limit           |
|---------------------------------|-----------------------|-----------------|
| tail_vsd_track_v, ss_cold       | 0.343 V               | at least 0.15 V |
| offset sigma, 30 samples, ss_cold | 1.23 mV             | at most 2 mV    |
| fit_error, ff_hot               | 9.6 LSB               | at most 1 LSB   |
| repeat, ff_hot                  | 0.76 LSB              | at most 0.5 LSB |
| ref_settling, ss_cold           | 0.102 LSB             | at most 0.1 LSB |

The converter failed three rows, so the pair was taken back. Design
failures, section 16, holds the account.
