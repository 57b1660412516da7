rdc_preamp and rdc_latch decision margin testbench

* ==============================================================================
* decision.sp : a slow decision against the CLK_SAR edge that registers it
* ==============================================================================
* The latch decides on the rise of CLK, and CLK_SAR, that rise delayed by t_d
* in the latch cell, clocks the SAR. The deck finds the comparator's threshold
* at the MSB's common mode, then decides 0.1 LSB above and below it, where the
* latch regenerates slowest, and times COMP against CLK_SAR.

* ==============================================================================
* Parameters
* ==============================================================================
.param cm      = 0.5
.param rsource = 1k
.param tedge   = 200p

.csparam cm_run  = {cm}
.csparam vdd_run = {vdd}

* ==============================================================================
* Supplies and bias
* ==============================================================================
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
* As in comparator.sp: low for reset, high to decide, high for 1.3 us of 2 us
* (the duty limit, the shortest reset). Rising edges at 1 us, 3 us, 5 us and
* on; CLK_SAR follows each by t_d.
vclk  clk_source  0    pulse(0 {vdd} 1u 150p 150p {1.3u-150p} 2u)
rclk  clk_source  CLK  100

* ==============================================================================
* Inputs
* ==============================================================================
* As in comparator.sp: each input is a top plate with the capacitance of C_S
* behind a copy of the top-plate transmission gate, open from 100 ns before
* CLK rises until 50 ns after it falls, closed at the operating point.
vswitch   vdd_switch  0  {vdd}
vinp      inp_source  0  {cm}
vinn      inn_source  0  {cm}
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
save v(COMP) v(CLK) v(CLK_SAR) v(OUTP) v(OUTN) v(inp_source)

* ------------------------------------------------------------------------------
* Threshold of the preamp alone
* ------------------------------------------------------------------------------
* Five DC points of A about X, from -8 to +8 mV, give the line of the
* preamp's output difference, and where it crosses zero is the centre of the
* search. The comparator's threshold lies within a few tenths of a millivolt
* of it, off by the latch's offset over the preamp gain and by what the gates
* inject.
let sweep_from = cm_run - 8m
let sweep_to   = cm_run + 8m
alter vinn dc = $&cm_run
dc vinp $&sweep_from $&sweep_to 4m
let sweep_a   = v(inp_source) - cm_run
let sweep_out = v(OUTP) - v(OUTN)
let slope  = mean((sweep_a - mean(sweep_a))*(sweep_out - mean(sweep_out)))/mean((sweep_a - mean(sweep_a))^2)
let centre = mean(sweep_a) - mean(sweep_out)/slope
set centre_text = "$&centre"

* ------------------------------------------------------------------------------
* Plan
* ------------------------------------------------------------------------------
* The search bisects a window of +-1 mV about the preamp's threshold six
* times, to 31 uV. If it ends at an end of its window, it searches +-16 mV
* again in ten steps, and a threshold outside that span fails both trials.
* Then COMP must go from the search's last decision to the other side at
* 0.1 LSB about the threshold, and back at 0.1 LSB on the other side.
setplot const
let span      = 16m
let window    = 1m
let window_steps = 6
let steps     = 10
let lsb       = 1.56m
let period    = 2u
let threshold = vdd_run/2
let applications = window_steps + steps + 2

* One stop 0.4 us after every rising edge of CLK, 0.2 us or more after
* CLK_SAR. The input for the next decision is applied there, and its decision
* is read one period later from the waveform at that time: ngspice can pass
* over a stop and then runs on to the next one with the same input. Two spare
* cycles at the end leave room for that.
let stop_index = 0
while stop_index lt applications + 2
  let stop_time = 1.4u + period*stop_index
  stop when time = $&stop_time
  let stop_index = stop_index + 1
end
let end_time = 1.4u + period*(applications + 2) + 10n

alter vinp dc = $&cm_run
alter vinn dc = $&cm_run
tran 5n $&end_time 0 100n

* ------------------------------------------------------------------------------
* Threshold
* ------------------------------------------------------------------------------
let centre = $centre_text
let half   = window
let count  = window_steps
let attempt = 0
let found = 1
let searching = 1
while searching
  let low  = centre - half
  let high = centre + half
  let low_moved  = 0
  let high_moved = 0
  let trial = 0
  while trial lt count
    let differential = (low + high)/2
    let input_a = cm_run + differential/2
    let input_x = cm_run - differential/2
    alter vinp dc = $&input_a
    alter vinn dc = $&input_x
    let applied = time[length(time) - 1]
    resume
    let read_time = applied + period - 10n
    meas tran level find v(COMP) at=$&read_time > /dev/null
    let last_level = level gt threshold
    if last_level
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
      echo "note the threshold lies outside +-1 mV of the preamp's, searching +-16 mV"
      let centre  = 0
      let half    = span
      let count   = steps
      let attempt = 1
      let searching = 1
    else
      echo "note the threshold lies outside +-16 mV"
      let found = 0
    end
  end
end
let offset = (low + high)/2
let offset_mv = 1000*offset
let preamp_mv = 1000*$centre_text
echo "note threshold $&offset_mv mV, preamp alone $&preamp_mv mV"

* ------------------------------------------------------------------------------
* Slow decisions
* ------------------------------------------------------------------------------
* COMP goes first to the side that the search's last decision did not take,
* so that it moves in both trials. Each trial is timed from COMP settled,
* within 10 % of the rail it goes to, to the rise of CLK_SAR through half of
* VDDA. COMP must stay within that band until the read. A trial whose COMP is not settled on its side at
* CLK_SAR reads the time it settles after it, a negative margin, and one that
* does not settle by the read reads -1000 ns.
let rising_first = last_level eq 0
let margins = vector(2)
let delays  = vector(2)
let index = 0
while index lt 2
  let rising = (index eq 0)*rising_first + (index eq 1)*(rising_first eq 0)
  let differential = offset + (2*rising - 1)*0.1*lsb
  let input_a = cm_run + differential/2
  let input_x = cm_run - differential/2
  alter vinp dc = $&input_a
  alter vinn dc = $&input_x
  let applied = time[length(time) - 1]
  resume
  let read_time = applied + period - 10n
  meas tran clk_edge when v(CLK)=$&threshold rise=1 td=$&applied > /dev/null
  meas tran sar_edge when v(CLK_SAR)=$&threshold rise=1 td=$&applied > /dev/null
  * COMP outside its band between the rise of CLK and the read
  let band    = rising*(v(COMP) lt 0.9*vdd_run) + (1 - rising)*(v(COMP) gt 0.1*vdd_run)
  let window_points = (time ge clk_edge)*(time le read_time)
  let last_out = vecmax(time*band*window_points)
  if (last_out ge read_time - 1n) | (found eq 0)
    let margins[rising] = -1000
  else
    * the first point after it, back within the band
    let later = (time gt last_out)*window_points
    let settled = vecmin(time*later + 1*(later eq 0))
    let margins[rising] = 1e9*(sar_edge - settled)
  end
  let delays[index] = 1e9*(sar_edge - clk_edge)
  let index = index + 1
end

let fall_margin = margins[0]
let rise_margin = margins[1]
echo "note margin $&fall_margin ns with COMP falling, $&rise_margin ns rising"
let margin_ns = vecmin(margins)
let t_d_ns = mean(delays)
print margin_ns
print t_d_ns
.endc

.end
