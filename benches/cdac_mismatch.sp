rdc_cdac fold step and bit weights under mismatch

* ==============================================================================
* cdac_mismatch.sp : fold step and bit weights of one mismatch sample
* ==============================================================================

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
* R_SEN is set to 4 R_REF of this sample, found at the operating point, so
* that the full-scale trial and the fold are both read at balance as the
* converter reads them.

.param rsen   = 436k
.param vh     = {vddd}

* ------------------------------------------------------------------------------
* Options
* ------------------------------------------------------------------------------
* Gear integration, because the trapezoidal rule rings point to point on REF.

.options method=gear

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------

vdda      vdda      0         {vdd}

ibias     ibias     0         dc 1u
rbias     ibias     0         1g
cbias     ibias     0         1p

* ------------------------------------------------------------------------------
* Sensor, mirror and reference
* ------------------------------------------------------------------------------

rsen      sen       0         {rsen}
csen      sen       0         20p

xmirror   vdda  0  ibias  sen  ref  ptail  rdc_mirror
xrref     ref   0  rdc_rref

* ------------------------------------------------------------------------------
* Comparator
* ------------------------------------------------------------------------------
* CLK is held low, so the latch stays in reset and no decision kicks A or X
* between readings.

vclk      clk_src   0         0
rclk      clk_src   clk       100

xpreamp   vdda  0  ptail  a  x  outp  outn  rdc_preamp
xlatch    vdda  0  clk    outp  outn  comp  clk_sar  rdc_latch
ccomp     comp      0         7f
cclk_sar  clk_sar   0         5f

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------

cwa       a         0         20f
cwx       x         0         20f
cwref     ref       0         60f
cwsen     sen       0         60f
cwtail    ptail     0         20f
cwoutp    outp      0         5f
cwoutn    outn      0         5f

* ------------------------------------------------------------------------------
* Control sequence
* ------------------------------------------------------------------------------
* Cycles of 2 us: 0 track, 1 hold, 2 full scale (FF and dummy), 3 fold with
* 00. FOLD then stays high, and cycles 4 to 19 hold pairs of codes for bits
* 7 down to 0: the bit alone, then every lower bit and the dummy. The two
* codes of a pair put X at nearly the same level, so their difference is
* read where the preamp's input capacitance is the same for both. A bit
* stepped alone from 00 moves X far from A, where that capacitance differs
* from its value at balance by several percent.

vtrk      trk_in    0         pwl(0 {vh} 2u {vh} 2.0001u 0)
vhold     hold_in   0         pwl(0 0 2u 0 2.0001u {vh} 4u {vh} 4.0001u 0)
vfold     fold_in   0         pwl(0 0 6u 0 6.0001u {vh})
vdac7     dac7_in   0         pwl(0 0 4u 0 4.0001u {vh} 6u {vh} 6.0001u 0 8u 0 8.0001u {vh} 10u {vh} 10.0001u 0)
vdac6     dac6_in   0         pwl(0 0 4u 0 4.0001u {vh} 6u {vh} 6.0001u 0 10u 0 10.0001u {vh} 14u {vh} 14.0001u 0)
vdac5     dac5_in   0         pwl(0 0 4u 0 4.0001u {vh} 6u {vh} 6.0001u 0 10u 0 10.0001u {vh} 12u {vh} 12.0001u 0 14u 0 14.0001u {vh} 18u {vh} 18.0001u 0)
vdac4     dac4_in   0         pwl(0 0 4u 0 4.0001u {vh} 6u {vh} 6.0001u 0 10u 0 10.0001u {vh} 12u {vh} 12.0001u 0 14u 0 14.0001u {vh} 16u {vh} 16.0001u 0 18u 0 18.0001u {vh} 22u {vh} 22.0001u 0)
vdac3     dac3_in   0         pwl(0 0 4u 0 4.0001u {vh} 6u {vh} 6.0001u 0 10u 0 10.0001u {vh} 12u {vh} 12.0001u 0 14u 0 14.0001u {vh} 16u {vh} 16.0001u 0 18u 0 18.0001u {vh} 20u {vh} 20.0001u 0 22u 0 22.0001u {vh} 26u {vh} 26.0001u 0)
vdac2     dac2_in   0         pwl(0 0 4u 0 4.0001u {vh} 6u {vh} 6.0001u 0 10u 0 10.0001u {vh} 12u {vh} 12.0001u 0 14u 0 14.0001u {vh} 16u {vh} 16.0001u 0 18u 0 18.0001u {vh} 20u {vh} 20.0001u 0 22u 0 22.0001u {vh} 24u {vh} 24.0001u 0 26u 0 26.0001u {vh} 30u {vh} 30.0001u 0)
vdac1     dac1_in   0         pwl(0 0 4u 0 4.0001u {vh} 6u {vh} 6.0001u 0 10u 0 10.0001u {vh} 12u {vh} 12.0001u 0 14u 0 14.0001u {vh} 16u {vh} 16.0001u 0 18u 0 18.0001u {vh} 20u {vh} 20.0001u 0 22u 0 22.0001u {vh} 24u {vh} 24.0001u 0 26u 0 26.0001u {vh} 28u {vh} 28.0001u 0 30u 0 30.0001u {vh} 34u {vh} 34.0001u 0)
vdac0     dac0_in   0         pwl(0 0 4u 0 4.0001u {vh} 6u {vh} 6.0001u 0 10u 0 10.0001u {vh} 12u {vh} 12.0001u 0 14u 0 14.0001u {vh} 16u {vh} 16.0001u 0 18u 0 18.0001u {vh} 20u {vh} 20.0001u 0 22u 0 22.0001u {vh} 24u {vh} 24.0001u 0 26u 0 26.0001u {vh} 28u {vh} 28.0001u 0 30u 0 30.0001u {vh} 32u {vh} 32.0001u 0 34u 0 34.0001u {vh} 38u {vh} 38.0001u 0)
vdum      dum_in    0         pwl(0 0 4u 0 4.0001u {vh} 6u {vh} 6.0001u 0 10u 0 10.0001u {vh} 12u {vh} 12.0001u 0 14u 0 14.0001u {vh} 16u {vh} 16.0001u 0 18u 0 18.0001u {vh} 20u {vh} 20.0001u 0 22u 0 22.0001u {vh} 24u {vh} 24.0001u 0 26u 0 26.0001u {vh} 28u {vh} 28.0001u 0 30u 0 30.0001u {vh} 32u {vh} 32.0001u 0 34u 0 34.0001u {vh} 36u {vh} 36.0001u 0 38u 0 38.0001u {vh})

rtrk      trk_in    trk       1k
rhold     hold_in   hold      1k
rfold     fold_in   fold      1k
rdac7     dac7_in   dac7      1k
rdac6     dac6_in   dac6      1k
rdac5     dac5_in   dac5      1k
rdac4     dac4_in   dac4      1k
rdac3     dac3_in   dac3      1k
rdac2     dac2_in   dac2      1k
rdac1     dac1_in   dac1      1k
rdac0     dac0_in   dac0      1k
rdum      dum_in    dum       1k

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------

xdrive vdda 0 trk hold fold dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 dum
+ top_on top_off b_ref_on b_ref_off b_vss_on sen_on
+ ref_on7 ref_on6 ref_on5 ref_on4 ref_on3 ref_on2 ref_on1 ref_on0 ref_on_dum
+ vss_on7 vss_on6 vss_on5 vss_on4 vss_on3 vss_on2 vss_on1 vss_on0 vss_on_dum
+ rdc_cdac_drive
xdut vdda 0 sen ref a x top_on top_off b_ref_on b_ref_off b_vss_on sen_on
+ ref_on7 ref_on6 ref_on5 ref_on4 ref_on3 ref_on2 ref_on1 ref_on0 ref_on_dum
+ vss_on7 vss_on6 vss_on5 vss_on4 vss_on3 vss_on2 vss_on1 vss_on0 vss_on_dum
+ rdc_cdac

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------

.control
save v(a) v(x) v(sen) v(ref)

* 4 R_REF of this sample
op
let rbalance = 436k * v(ref) / v(sen)
set rbalance = "$&rbalance"
destroy all
alterparam rsen = $rbalance
reset

* Every level is read 10 ns before the edge that ends its cycle, at sample
* 200 k + 199 on the 10 ns grid. The step may grow to 200 ns where nothing
* moves, which halves the time points and moves the weights by 1e-4 LSB.
tran 10n 40u 0 200n
linearize v(a) v(x) v(sen) v(ref)
let residue = v(a) - v(x)

* The full scale is taken between the full-scale trial and the fold, where A
* and X are at balance both times.
let full_scale = v(x)[599] - v(x)[799]
let lsb = full_scale/256

* full-scale trial against the fold with 00
let fold_step = (residue[599] - residue[799])/lsb
echo "fold_step_lsb = $&fold_step"

* Shift of A as B drops and swing of X over the full scale, both against
* REF at the end of the full-scale trial, where B and every bottom plate of
* the array stand on it. They are 1/(1 + h_A) and 1/(1 + h_X).
let reference = v(ref)[599]
let a_shift_ratio = (v(a)[599] - v(a)[799])/reference
let x_swing_ratio = full_scale/reference
echo "a_shift_ratio = $&a_shift_ratio"
echo "x_swing_ratio = $&x_swing_ratio"

* Residue of the full-scale trial against (V_SEN - V_REF)/(1 + h_X), with
* V_SEN as sampled 10 ns before the hold. The difference comes from the charge
* that the hold leaves on A and X, which the model lacks.
let sampled = v(sen)[199]
let sampling_error = residue[599] - (sampled - reference)*x_swing_ratio
echo "sampling_error_v = $&sampling_error"

* Excess of each bit over its lower bits and the dummy, bit 7 first
let excess = vector(8)
let index = 0
while index lt 8
  let alone = 200*(4 + 2*index) + 199
  let excess[index] = (v(x)[alone] - v(x)[alone + 200])/lsb
  let index = index + 1
end

* Weights from the excesses, with every weight summing to full scale
let lower = 256
let index = 0
while index lt 8
  let lower = lower - 2^index*excess[index]
  let index = index + 1
end
let lower = lower/256
echo "weight_dummy = $&lower"
let weights = vector(8)
let index = 7
while index ge 0
  let weights[index] = lower + excess[index]
  let lower = lower + weights[index]
  let index = index - 1
end
let index = 0
foreach name weight7 weight6 weight5 weight4 weight3 weight2 weight1 weight0
  let weight = weights[index]
  echo "$name = $&weight"
  let index = index + 1
end
rusage totaltime
.endc

.end
