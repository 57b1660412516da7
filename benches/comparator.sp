rdc_preamp and rdc_latch offset, memory, headroom and sign testbench

* ==============================================================================
* comparator.sp : preamp and latch offset, common-mode shift, memory, sign
* ==============================================================================
* The latch decides on the rise of CLK and CLK_SAR registers COMP t_d later,
* as in the converter. Each input is applied while the latch is in reset and
* read after CLK_SAR has risen. The reset is the shortest that the datasheet
* allows, CLK low for 0.7 us of 2 us, so that what a decision leaves behind
* has the least time to die away.
*
* cm chooses the run. A run with cm at zero or above searches that common mode
* alone and prints offset_mv alone, the one figure that the offset row judges
* at 0.02 and 0.5 V. The default run, cm below zero, searches the MSB's common
* mode cm_msb with every step after a decision of each sign (memory_mv, and
* their mean is offset_mv), then the common mode above the fold, cm_fold,
* plainly (offset_shift_mv). It also reads the tail headroom and the sign and
* times the decision, unless checks is 0, as the real-number model sets it.
* It prints the model's four figures as well, in volts.

* ==============================================================================
* Parameters
* ==============================================================================
.param cm      = -1
.param cm_msb  = 0.5
.param cm_fold = 0.02
.param checks  = 1
.param rsource = 1k
.param tedge   = 200p

.csparam cm_run      = {cm}
.csparam cm_msb_run  = {cm_msb}
.csparam cm_fold_run = {cm_fold}
.csparam checks_run  = {checks}
.csparam vdd_run     = {vdd}

* ==============================================================================
* Supplies and bias
* ==============================================================================
* Each block has its own rail so that its current can be read alone.
vmirror  vdd_mirror  0  {vdd}
vpreamp  vdd_preamp  0  {vdd}
vlatch   vdd_latch   0  {vdd}

* bias sink with its own output resistance
ibias  IBIAS  0  dc 1u
rbias  IBIAS  0  1g
cbias  IBIAS  0  1p

xmirror  vdd_mirror  0  IBIAS  SEN  REF  PTAIL  rdc_mirror
xrref    REF         0  rdc_rref
rsen     SEN         0  450k
csen     SEN         0  20p

* ==============================================================================
* Clock
* ==============================================================================
* Low for reset, high to decide, high for 1.3 us of 2 us (65 %, the duty
* limit). Rising edges at 1 us, 3 us, 5 us and on; CLK_SAR follows each by t_d.
vclk  clk_source  0    pulse(0 {vdd} 1u 150p 150p {1.3u-150p} 2u)
rclk  clk_source  CLK  100

* ==============================================================================
* Inputs
* ==============================================================================
* Each input is a top plate as in the converter: one MIM block with the
* capacitance of C_S (2.40 pF at tt), behind a copy of the top-plate
* transmission gate. The gate stays open from 100 ns before CLK rises until
* 50 ns after CLK falls, over the decision and the read, so that the
* decision's kickback stays on the plates as it does while converting. It is
* closed for the rest of the reset (0.55 us), when the next input reaches the
* plates.
* The search alters the source values while the gates are open; the gates are
* closed at the operating point.
vswitch   vdd_switch  0  {vdd}
vinp      inp_source  0  0.5
vinn      inn_source  0  0.5
rinp      inp_source  inp_drive  {rsource}
rinn      inn_source  inn_drive  {rsource}

vtop_on   top_on_source   0  pulse({vdd} 0 0.9u {tedge} {tedge} {1.45u-tedge} 2u)
vtop_off  top_off_source  0  pulse(0 {vdd} 0.9u {tedge} {tedge} {1.45u-tedge} 2u)
rtop_on   top_on_source   top_on   100
rtop_off  top_off_source  top_off  100

xswitch_a    A  top_on   inp_drive  0           sky130_fd_pr__nfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58  $ as in rdc_cdac
xswitch_a_p  A  top_off  inp_drive  vdd_switch  sky130_fd_pr__pfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
xswitch_x    X  top_on   inn_drive  0           sky130_fd_pr__nfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
xswitch_x_p  X  top_off  inn_drive  vdd_switch  sky130_fd_pr__pfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58

xplate_a  A  0  sky130_fd_pr__cap_mim_m3_1  w=34.5  l=34.5  $ as 256 units of 2 by 2 um
xplate_x  X  0  sky130_fd_pr__cap_mim_m3_1  w=34.5  l=34.5

* ==============================================================================
* DUT
* ==============================================================================
xpreamp  vdd_preamp  0  PTAIL  A     X     OUTP  OUTN     rdc_preamp
xlatch   vdd_latch   0  CLK    OUTP  OUTN  COMP  CLK_SAR  rdc_latch

* estimated wire loads of rdc_core
cwire_a     A     0  20f
cwire_x     X     0  20f
cwire_outp  OUTP  0  5f
cwire_outn  OUTN  0  5f

* kit buffer inputs and wire
ccomp     COMP     0  7f
cclk_sar  CLK_SAR  0  7f

* ==============================================================================
* Measurements
* ==============================================================================
.control
save v(COMP) v(CLK) v(OUTP) v(OUTN) v(inp_source) v(vdd_preamp) v(xpreamp.common) i(vpreamp) i(vlatch)

setplot const
let full   = cm_run lt 0
let checks = full & (checks_run ne 0)

* ------------------------------------------------------------------------------
* Tail headroom, both inputs at 0.52 V
* ------------------------------------------------------------------------------
if checks
  alter vinp dc = 0.52
  alter vinn dc = 0.52
  op
  let tail_vsd_v = v(vdd_preamp) - v(xpreamp.common)
  print tail_vsd_v
end

* ------------------------------------------------------------------------------
* Tail headroom while tracking, both inputs at 0.70 V
* ------------------------------------------------------------------------------
if checks
  alter vinp dc = 0.70
  alter vinn dc = 0.70
  op
  let tail_vsd_track_v = v(vdd_preamp) - v(xpreamp.common)
  print tail_vsd_track_v
end

* ------------------------------------------------------------------------------
* Threshold of the preamp alone
* ------------------------------------------------------------------------------
* At each common mode searched, five DC points of A about X from -8 to +8 mV
* give the line of the preamp's output difference, and where it crosses zero
* is the centre of the search's window. The comparator's threshold lies
* within a few tenths of a millivolt of it, off by the latch's offset over the
* preamp gain and by what the gates inject.
setplot const
let dc_modes = vector(2)
if full
  let dc_modes[0] = cm_fold_run
  let dc_modes[1] = cm_msb_run
else
  let dc_modes[0] = cm_run
end
let dc_index = 0
while dc_index lt 1 + full
  setplot const
  let dc_mode    = dc_modes[dc_index]
  let sweep_from = dc_mode - 8m
  let sweep_to   = dc_mode + 8m
  alter vinn dc = $&dc_mode
  dc vinp $&sweep_from $&sweep_to 4m
  let sweep_a   = v(inp_source) - dc_mode
  let sweep_out = v(OUTP) - v(OUTN)
  let slope  = mean((sweep_a - mean(sweep_a))*(sweep_out - mean(sweep_out)))/mean((sweep_a - mean(sweep_a))^2)
  let centre = mean(sweep_a) - mean(sweep_out)/slope
  set centre_{$&dc_index} = "$&centre"
  let dc_index = dc_index + 1
end

* ------------------------------------------------------------------------------
* Plan
* ------------------------------------------------------------------------------
* Every search first bisects a window of +-1 mV about the preamp's threshold
* six times, to a bracket of 31 uV; both searches at cm_msb share one grid, so
* that two searches that meet one threshold end in the same bracket. A search
* that ends at an end of its window searches +-16 mV again in ten steps, on a
* grid of the same pitch. A threshold outside that span leaves one end of the
* bracket where it started, and the run then prints failing figures rather
* than that end.
setplot const
let span         = 16m
let window       = 1m
let window_steps = 6
let steps        = 10
let lsb          = 1.56m
let period       = 2u
let threshold    = vdd_run/2
if full
  let searches = 3
else
  let searches = 1
end

* Inputs applied, at most: the searches, each with its second attempt, and
* where the run checks, two for the sign and two for the decision time.
let search_applications = (window_steps + steps)*(1 + 4*full)
let applications = search_applications + 4*checks

* One stop 0.4 us after every rising edge of CLK, so 0.2 us or more after
* CLK_SAR. The input for the next decision is applied there, and its decision
* is read one period later from the waveform at that time, not from the last
* point: ngspice can pass over a stop (it passed over one at 49.98 us in one
* mismatch sample of the earlier deck), and the simulation then runs on to the
* next one with the same input. Two spare cycles at the end leave room for
* that. The simulation ends at the last stop reached, so stops and time kept
* for second attempts that are not needed cost nothing.
let stop_index = 0
while stop_index lt applications + 2
  let stop_time = 1.4u + period*stop_index
  stop when time = $&stop_time
  let stop_index = stop_index + 1
end
let end_time = 1.4u + period*(applications + 2) + 10n

if full
  let first_mode = cm_fold_run
else
  let first_mode = cm_run
end
alter vinp dc = $&first_mode
alter vinn dc = $&first_mode
tran 5n $&end_time 0 100n

* ------------------------------------------------------------------------------
* Searches
* ------------------------------------------------------------------------------
* In the default run, search 0 is plain at cm_fold, and searches 1 and 2
* decide at +16 mV and at -16 mV before every step, at cm_msb. In a run with
* cm set, search 0 is plain at cm.
let estimates = vector(3)
let outside   = 0
let search = 0
while search lt searches
  if search eq 0
    let centre = $centre_0
    if full
      let common_mode = cm_fold_run
    else
      let common_mode = cm_run
    end
  else
    let centre = $centre_1
    let common_mode = cm_msb_run
  end
  let preceding = (search eq 1)*span - (search eq 2)*span
  let passes    = 1 + (search gt 0)
  let half    = window
  let count   = window_steps
  let attempt = 0
  let searching = 1
  while searching
    let low  = centre - half
    let high = centre + half
    let low_moved  = 0
    let high_moved = 0
    let trial = 0
    while trial lt count
      let pass = 0
      while pass lt passes
        if pass lt passes - 1
          let differential = preceding
        else
          let differential = (low + high)/2
        end
        let input_a = common_mode + differential/2
        let input_x = common_mode - differential/2
        alter vinp dc = $&input_a
        alter vinn dc = $&input_x
        let applied = time[length(time) - 1]
        resume
        let read_time = applied + period - 10n
        meas tran level find v(COMP) at=$&read_time > /dev/null
        let pass = pass + 1
      end
      if level gt threshold
        let high = differential
        let high_moved = 1
      else
        let low = differential
        let low_moved = 1
      end
      let trial = trial + 1
    end
    let searching = 0
    if (low_moved eq 0) | (high_moved eq 0)
      if attempt eq 0
        echo "note search $&search at cm $&common_mode V left its window, searching +-16 mV"
        let centre  = 0
        let half    = span
        let count   = steps
        let attempt = 1
        let searching = 1
      else
        echo "note search $&search at cm $&common_mode V ended at the end of the span"
        let outside = 1
      end
    end
  end
  let estimates[search] = (low + high)/2
  let search = search + 1
end

if full
  let offset_fold = estimates[0]
  let offset_msb  = (estimates[1] + estimates[2])/2
  let offset_mv       = 1000*offset_msb
  let offset_shift_mv = 1000*abs(offset_msb - offset_fold)
  let memory_mv       = 1000*abs(estimates[1] - estimates[2])
  let after_high = 1000*estimates[1]
  let after_low  = 1000*estimates[2]
  let fold_mv    = 1000*offset_fold
  echo "note offset at cm $&cm_msb_run V: $&after_high mV after +16 mV, $&after_low mV after -16 mV"
  echo "note offset at cm $&cm_fold_run V: $&fold_mv mV"
  if outside
    let offset_mv       = 99
    let offset_shift_mv = 99
    let memory_mv       = 99
  end
else
  let offset_mv = 1000*estimates[0]
  if outside
    let offset_mv = 99
  end
end

* ------------------------------------------------------------------------------
* Sign, open sensor and far below
* ------------------------------------------------------------------------------
if checks
  let signs = vector(2)
  let index = 0
  while index lt 2
    if index eq 0
      let input_a = vdd_run - 0.1
      let input_x = 0.4
    else
      let input_a = 0.02
      let input_x = 0.5
    end
    alter vinp dc = $&input_a
    alter vinn dc = $&input_x
    let applied = time[length(time) - 1]
    resume
    let read_time = applied + period - 10n
    meas tran level find v(COMP) at=$&read_time > /dev/null
    let signs[index] = level gt threshold
    let index = index + 1
  end
  let sign_ok = signs[0]*(signs[1] eq 0)
end

* ------------------------------------------------------------------------------
* Decision time, 1 LSB either side of the offset at cm_msb
* ------------------------------------------------------------------------------
* After the sign's 0, COMP must rise at 1 LSB above the offset and fall at
* 1 LSB below it. Each is timed from the rise of CLK to COMP within 10 % of
* the rail it goes to. A comparator that is not at the right level at the
* read gets a full cycle, because a measure of an edge that never came would
* void the run.
if checks
  let overdrive = vector(2)
  let overdrive[0] = lsb
  let overdrive[1] = -lsb
  let applied_at = vector(2)
  let levels     = vector(2)
  let index = 0
  while index lt 2
    let input_a = cm_msb_run + (offset_msb + overdrive[index])/2
    let input_x = cm_msb_run - (offset_msb + overdrive[index])/2
    alter vinp dc = $&input_a
    alter vinn dc = $&input_x
    let applied = time[length(time) - 1]
    let applied_at[index] = applied
    resume
    let read_time = applied + period - 10n
    meas tran level find v(COMP) at=$&read_time > /dev/null
    let levels[index] = level gt threshold
    let index = index + 1
  end

  let decision_ns = 2000
  if (signs[1] eq 0) & (levels[0] eq 1) & (levels[1] eq 0)
    let rise_from = applied_at[0]
    let fall_from = applied_at[1]
    let comp_high = 0.9*vdd_run
    let comp_low  = 0.1*vdd_run
    meas tran clk_for_rise when v(CLK)=$&threshold rise=1 td=$&rise_from > /dev/null
    meas tran comp_rise    when v(COMP)=$&comp_high rise=1 td=$&rise_from > /dev/null
    meas tran clk_for_fall when v(CLK)=$&threshold rise=1 td=$&fall_from > /dev/null
    meas tran comp_fall    when v(COMP)=$&comp_low fall=1 td=$&fall_from > /dev/null
    let rise_ns = 1e9*(comp_rise - clk_for_rise)
    let fall_ns = 1e9*(comp_fall - clk_for_fall)
    let decision_ns = (rise_ns gt fall_ns)*rise_ns + (rise_ns le fall_ns)*fall_ns
  else
    echo "note no decision 1 LSB either side of the offset"
  end
end

* ------------------------------------------------------------------------------
* Supply current
* ------------------------------------------------------------------------------
* Over the first six decisions, which every run makes.
let current_to = 1.4u + 6*period
meas tran preamp_current avg i(vpreamp) from=1.4u to=$&current_to > /dev/null
meas tran latch_current  avg i(vlatch)  from=1.4u to=$&current_to > /dev/null
let preamp_ua = -1e6*preamp_current
let latch_ua  = -1e6*latch_current
echo "note supply current $&preamp_ua uA preamp, $&latch_ua uA latch"

print offset_mv
if checks
  print sign_ok
end
if full
  print offset_shift_mv
  print memory_mv
end
if checks
  print decision_ns
end
* the real-number model's figures, in volts, which it reads with no search
* outside its span
if full & (outside eq 0)
  echo "offset_msb = $&offset_msb"
  echo "common_msb = $&cm_msb_run"
  echo "offset_fold = $&offset_fold"
  echo "common_fold = $&cm_fold_run"
end
.endc

.end
