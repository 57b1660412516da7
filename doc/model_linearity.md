# Linearity of the real-number model

Written by `make model-linearity`.

## 1 Full-code ramp

The model was fed from the block simulations of each mismatch sample and
converted a ramp from code 1 to 510 in steps of 1/64 LSB, without
noise. DNL and INL are in LSB of the mean code width over the ramp, INL
against the line through the first and last transition. The table gives the
worst sample of each corner.

| Corner | Samples | Worst DNL (LSB) | Worst INL (LSB) | DNL at the fold (LSB) | Missing codes |
|---|---|---|---|---|---|
| tt | 30 | -0.078 | 0.060 | -0.047 | 0 |
| ss_cold | 30 | -0.078 | -0.055 | -0.031 | 0 |
| ff_hot | 30 | -0.078 | 0.076 | -0.078 | 0 |
