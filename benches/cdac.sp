rdc_cdac sampling, fold and settling testbench

* ==============================================================================
* cdac.sp : sampling capacitor and array through hold, fold and bit trials
* ==============================================================================

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
* The first run sets R_SEN to 4 R_REF as found at the operating point of the
* corner (rfold), so that V_SEN equals V_REF. The fold step is then read at
* balance, where the voltage dependence of the comparator's gate capacitance
* cannot pose as a step. The trial code dbal balances the residue after the
* fold, and is 0 there and near 155 in the 700 kOhm run.

.param rfold  = 436k
.param rsen   = 436k
.param fbal   = {min(1, floor(rsen/rfold + 1e-6))}
.param dbal   = {max(0, min(255, floor(256*(rsen/rfold - fbal) + 0.5)))}
.param vh     = {vddd}
.param b7     = {floor(dbal/128) - 2*floor(dbal/256)}
.param b6     = {floor(dbal/64)  - 2*floor(dbal/128)}
.param b5     = {floor(dbal/32)  - 2*floor(dbal/64)}
.param b4     = {floor(dbal/16)  - 2*floor(dbal/32)}
.param b3     = {floor(dbal/8)   - 2*floor(dbal/16)}
.param b2     = {floor(dbal/4)   - 2*floor(dbal/8)}
.param b1     = {floor(dbal/2)   - 2*floor(dbal/4)}
.param b0     = {dbal            - 2*floor(dbal/2)}

* CLK rises clock_lead before each control edge, which stands for the
* CLK_SAR edge that the rise causes. The deck sets clock_lead from the t_d
* that it measures on the latch.
.param    period          = 2u
.param    edge            = 100p
.param    clock_lead      = 0
.param    clock_high      = 1u
.param    clock_on        = 1
.csparam  clock_threshold = {vddd/2}
.csparam  grid            = 10n

* ------------------------------------------------------------------------------
* Options
* ------------------------------------------------------------------------------
* Gear integration, because the trapezoidal rule rings point to point on REF,
* a 109 kOhm node with little capacitance that is switched onto the array.

.options method=gear

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
* The mirror, the preamp and the latch have their own rail, so that vdda
* carries the current of the array and its drivers alone.

vdda      vdda      0         {vdd}
vload     vdd_load  0         {vdd}

ibias     ibias     0         dc 1u
rbias     ibias     0         1g
cbias     ibias     0         1p

* ------------------------------------------------------------------------------
* Sensor, mirror and reference
* ------------------------------------------------------------------------------

rsen      sen       0         {rsen}
csen      sen       0         20p

xmirror   vdd_load  0  ibias  sen  ref  ptail  rdc_mirror
xrref     ref       0  rdc_rref

* ------------------------------------------------------------------------------
* Comparator
* ------------------------------------------------------------------------------
* The latch decides while CLK is high. clock_on = 0 holds CLK low, so that
* the latch stays in reset and never kicks A or X.

vclk      clk_src   0         pulse(0 {vddd*clock_on} {period - clock_lead} {edge} {edge} {clock_high - edge} {period})
rclk      clk_src   clk       100

xpreamp   vdd_load  0  ptail  a  x  outp  outn  rdc_preamp
xlatch    vdd_load  0  clk    outp  outn  comp  clk_sar  rdc_latch

* kit buffer inputs and wire
ccomp     comp      0         7f
cclk_sar  clk_sar   0         5f

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
* Same as in the analog core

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
* One edge a period. Cycles: 0 to 3 track, 4 hold, 5 MSB trial (FF and
* dummy), 6 fold with 00, 7 fold with 80, 8 fold with dbal, 9 no fold with
* 00, 10 with 80, 11 with 40.

vtrk      trk_in    0  pwl(0 {vh} {4*period} {vh} {4*period + edge} 0)
vhold     hold_in   0  pwl(0 0 {4*period} 0 {4*period + edge} {vh} {5*period} {vh} {5*period + edge} 0)
vfold     fold_in   0  pwl(0 0 {6*period} 0 {6*period + edge} {vh} {8*period} {vh} {8*period + edge} {vh*fbal} {9*period} {vh*fbal} {9*period + edge} 0)
vdac7     dac7_in   0  pwl(0 0 {5*period} 0 {5*period + edge} {vh} {6*period} {vh} {6*period + edge} 0 {7*period} 0 {7*period + edge} {vh} {8*period} {vh} {8*period + edge} {vh*b7} {9*period} {vh*b7} {9*period + edge} 0 {10*period} 0 {10*period + edge} {vh} {11*period} {vh} {11*period + edge} 0)
vdac6     dac6_in   0  pwl(0 0 {5*period} 0 {5*period + edge} {vh} {6*period} {vh} {6*period + edge} 0 {8*period} 0 {8*period + edge} {vh*b6} {9*period} {vh*b6} {9*period + edge} 0 {11*period} 0 {11*period + edge} {vh})
vdac5     dac5_in   0  pwl(0 0 {5*period} 0 {5*period + edge} {vh} {6*period} {vh} {6*period + edge} 0 {8*period} 0 {8*period + edge} {vh*b5} {9*period} {vh*b5} {9*period + edge} 0)
vdac4     dac4_in   0  pwl(0 0 {5*period} 0 {5*period + edge} {vh} {6*period} {vh} {6*period + edge} 0 {8*period} 0 {8*period + edge} {vh*b4} {9*period} {vh*b4} {9*period + edge} 0)
vdac3     dac3_in   0  pwl(0 0 {5*period} 0 {5*period + edge} {vh} {6*period} {vh} {6*period + edge} 0 {8*period} 0 {8*period + edge} {vh*b3} {9*period} {vh*b3} {9*period + edge} 0)
vdac2     dac2_in   0  pwl(0 0 {5*period} 0 {5*period + edge} {vh} {6*period} {vh} {6*period + edge} 0 {8*period} 0 {8*period + edge} {vh*b2} {9*period} {vh*b2} {9*period + edge} 0)
vdac1     dac1_in   0  pwl(0 0 {5*period} 0 {5*period + edge} {vh} {6*period} {vh} {6*period + edge} 0 {8*period} 0 {8*period + edge} {vh*b1} {9*period} {vh*b1} {9*period + edge} 0)
vdac0     dac0_in   0  pwl(0 0 {5*period} 0 {5*period + edge} {vh} {6*period} {vh} {6*period + edge} 0 {8*period} 0 {8*period + edge} {vh*b0} {9*period} {vh*b0} {9*period + edge} 0)
vdum      dum_in    0  pwl(0 0 {5*period} 0 {5*period + edge} {vh} {6*period} {vh} {6*period + edge} 0)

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

vcode     code      0         {fbal + dbal/256}

.control
save v(a) v(x) v(sen) v(ref) v(code) i(vdda) v(clk) v(clk_sar)

* 4 R_REF at this corner, from the operating point at 436 kOhm
op
let rfold = 436k * v(ref) / v(sen)
set rbalance = "$&rfold"
let rfold_kohm = rfold/1k
echo "rfold_kohm = $&rfold_kohm"
destroy all

* t_d at this corner, from the first rise of CLK at one period
alterparam rfold = $rbalance
alterparam rsen = $rbalance
reset
tran 1n 3u
meas tran clock_rise when v(clk)=$&clock_threshold rise=1
meas tran sar_rise when v(clk_sar)=$&clock_threshold rise=1
let t_d = sar_rise - clock_rise
let t_d_ns = 1e9*t_d
echo "t_d_ns = $&t_d_ns"

* The control lines follow CLK_SAR through the logic's buffers and
* registers by a few ns, so the lead is t_d rounded up to the 10 ns grid
* with one more grid step.
let lead = grid*(floor(t_d/grid) + 2)
set lead = "$&lead"
let lead_steps = floor(lead/grid + 0.5)
set lead_steps = "$&lead_steps"
destroy all

* Cycle k starts at sample 200 k, and the latch decides on the trial of
* cycle k when CLK rises lead_steps samples before cycle k + 1. The residue
* and REF are read one sample before that rise. The settled residue is read
* one sample before the next edge in a second transient whose latch never
* decides.
let run = 0
while run lt 2
  alterparam rfold = $rbalance
  alterparam clock_lead = $lead
  alterparam clock_on = 1
  if run eq 0
    alterparam rsen = $rbalance
  else
    alterparam rsen = 700k
  end
  reset

  op
  let error_a = abs(v(a) - v(sen))
  let error_x = abs(v(x) - v(sen))
  let track_error = 1000*((error_a gt error_x)*error_a + (error_a le error_x)*error_x)
  let ref_dc = v(ref)
  set ref_dc = "$&ref_dc"
  if run eq 0
    echo "track_error_mv = $&track_error"
  else
    echo "track_error_700k_mv = $&track_error"
  end

  * settled residues, latch held in reset
  alterparam clock_on = 0
  reset
  tran 10n 24u
  linearize v(a) v(x)
  set settled_plot = $curplot

  alterparam clock_on = 1
  reset
  tran 10n 24u
  linearize v(a) v(x) v(sen) v(ref) v(code) i(vdda)
  let strobe_1 = 1199 - $lead_steps
  let code = v(code)[0]
  let residue = v(a) - v(x)
  let settled = {$settled_plot}.v(a) - {$settled_plot}.v(x)
  let vsen = v(sen)[799]
  let vref = v(ref)[799]
  let lsb = vref/256

  * array gain onto X, from the end of the hold and of the MSB trial
  let gain = ({$settled_plot}.v(x)[1199] - {$settled_plot}.v(x)[999])/vref

  * MSB trial against the fold with 00
  let fold_step = (residue[strobe_1] - residue[strobe_1 + 200])/lsb

  * sampling error, from the trial nearest balance
  let injection = 1000*(residue[strobe_1 + 600] - (vsen - vref*code)*gain)

  let settle = 0
  let ref_error = 0
  foreach cycle 5 6 7 8 10 11
    let strobe = strobe_1 + 200*($cycle - 5)
    let error = abs(residue[strobe] - settled[200*$cycle + 199])/lsb
    if error gt settle
      let settle = error
    end
    let error = abs(v(ref)[strobe] - $ref_dc)/lsb
    if error gt ref_error
      let ref_error = error
    end
  end

  let current = -1e6*mean(i(vdda)[800,2399])

  if run eq 0
    echo "fold_step_lsb = $&fold_step"
    let fold_step_abs = abs(fold_step)
    echo "fold_step_abs_lsb = $&fold_step_abs"
    echo "injection_mv = $&injection"
    echo "settle_lsb = $&settle"
    echo "ref_error_lsb = $&ref_error"
    echo "supply_current_ua = $&current"
  else
    echo "injection_700k_mv = $&injection"
    echo "settle_700k_lsb = $&settle"
    echo "ref_error_700k_lsb = $&ref_error"
  end
  destroy all
  let run = run + 1
end
rusage totaltime
.endc

.end
