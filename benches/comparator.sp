rdc_preamp and rdc_latch offset, headroom and sign testbench

* ==============================================================================
* comparator.sp : preamp and latch offset, common-mode shift, sign
* ==============================================================================

* ==============================================================================
* Parameters
* ==============================================================================
.param cm      = 0.25
.param rsource = 1k
.param tedge   = 200p

.csparam cm_run  = {cm}
.csparam vdd_run = {vdd}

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
* Inputs
* ==============================================================================
* Each input is a top plate as in the converter: one MIM block with the
* capacitance of C_S (2.40 pF at tt), behind a copy of the top-plate
* transmission gate. The gate opens 100 ns before CLK falls and closes 100 ns
* after CLK rises, so the kickback of a decision stays on the plate as it
* does while converting, and the next input is set while the switch is shut.
* The search alters the source values while the switches are open.
vswitch   vdd_switch  0  {vdd}
vinp      inp_source  0  {cm}
vinn      inn_source  0  {cm}
rinp      inp_source  inp_drive  {rsource}
rinn      inn_source  inn_drive  {rsource}

vtop_on   top_on_source   0  pulse({vdd} 0 0.9u {tedge} {tedge} {1.2u-tedge} 2u)
vtop_off  top_off_source  0  pulse(0 {vdd} 0.9u {tedge} {tedge} {1.2u-tedge} 2u)
rtop_on   top_on_source   top_on   100
rtop_off  top_off_source  top_off  100

xswitch_a    A  top_on   inp_drive  0           sky130_fd_pr__nfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58  $ as in rdc_cdac
xswitch_a_p  A  top_off  inp_drive  vdd_switch  sky130_fd_pr__pfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
xswitch_x    X  top_on   inn_drive  0           sky130_fd_pr__nfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
xswitch_x_p  X  top_off  inn_drive  vdd_switch  sky130_fd_pr__pfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58

xplate_a  A  0  sky130_fd_pr__cap_mim_m3_1  w=34.5  l=34.5  $ as 256 units of 2 by 2 um
xplate_x  X  0  sky130_fd_pr__cap_mim_m3_1  w=34.5  l=34.5

* estimated wire loads of rdc_core
cwire_a  A  0  20f
cwire_x  X  0  20f

* ==============================================================================
* Clock
* ==============================================================================
* High for reset, low to evaluate. Falling edges at 1 us, 3 us, 5 us and on.
vclk  clk_source  0    pulse({vdd} 0 1u 150p 150p 1u 2u)
rclk  clk_source  CLK  100

* ==============================================================================
* DUT
* ==============================================================================
xpreamp  vdd_preamp  0  PTAIL  A     X     OUTP  OUTN  rdc_preamp
xlatch   vdd_latch   0  CLK    OUTP  OUTN  COMP  rdc_latch

* kit buffer input and wire
ccomp  COMP  0  7f

* ==============================================================================
* Measurements
* ==============================================================================
.control
save v(COMP) v(CLK) v(vdd_preamp) v(xpreamp.common) i(vpreamp) i(vlatch)

* ------------------------------------------------------------------------------
* Tail headroom, both inputs at 0.52 V
* ------------------------------------------------------------------------------
alter vinp dc = 0.52
alter vinn dc = 0.52
op
let tail_vsd_v = v(vdd_preamp) - v(xpreamp.common)
print tail_vsd_v

* ------------------------------------------------------------------------------
* Tail headroom while tracking, both inputs at 0.70 V
* ------------------------------------------------------------------------------
alter vinp dc = 0.70
alter vinn dc = 0.70
op
let tail_vsd_track_v = v(vdd_preamp) - v(xpreamp.common)
print tail_vsd_track_v

* ------------------------------------------------------------------------------
* Search plan
* ------------------------------------------------------------------------------
* Each search first decides at one end of +-16 mV, then bisects ten times to a
* bracket of 31 uV. The search that starts high works on a grid shifted up by
* a quarter bracket and the one that starts low on a grid shifted down, so
* their mean has half the quantization of either.
setplot const
let span      = 16m
let steps     = 10
let shift     = span/2^steps/2
let lsb       = 1.56m
let threshold = vdd_run/2

* the common mode of this run first, then whichever end is still missing
let modes = vector(3)
let modes[0] = cm_run
let mode_count = 1
if abs(cm_run - 0.02) gt 1u
  let modes[mode_count] = 0.02
  let mode_count = mode_count + 1
end
if abs(cm_run - 0.5) gt 1u
  let modes[mode_count] = 0.5
  let mode_count = mode_count + 1
end
let offsets = vector(3)

* One stop 20 ns before every rising edge. COMP is read there and the next
* input applied, so each input settles for 1 us before its falling edge.
let decisions = 1 + 2*(steps + 1)*mode_count + 2 + 3
let stop_index = 1
while stop_index le decisions
  let stop_time = 2u*stop_index - 20n
  stop when time = $&stop_time
  let stop_index = stop_index + 1
end
* ngspice can pass over a stop (it passed over the one at 49.98 us in one
* mismatch sample), which moves every later input one cycle on; the end leaves two cycles for that,
* and the decision-time measures below start from the time each input is
* applied rather than from the count of stops.
let end_time = 2u*decisions + 4u + 100n

* ------------------------------------------------------------------------------
* Offset searches
* ------------------------------------------------------------------------------
alter vinp dc = $&cm_run
alter vinn dc = $&cm_run
tran 5n $&end_time 0 20n
let decision = 1

let mode = 0
while mode lt mode_count
  let common_mode = modes[mode]
  let estimates = vector(2)
  let direction = 0
  while direction lt 2
    let side  = 1 - 2*direction
    let low   = -span + side*shift
    let high  =  span + side*shift
    let trial = 0
    while trial le steps
      if trial eq 0
        let differential = (direction eq 0)*high + (direction eq 1)*low
      else
        let differential = (low + high)/2
      end
      let input_a = common_mode + differential/2
      let input_x = common_mode - differential/2
      alter vinp dc = $&input_a
      alter vinn dc = $&input_x
      resume
      let decision = decision + 1
      let last = length(v(COMP)) - 1
      let above = v(COMP)[last] gt threshold
      if trial eq 0
        if above ne (direction eq 0)
          echo "note search from $&differential V decided the other way"
        end
      else
        if above
          let high = differential
        else
          let low = differential
        end
      end
      let trial = trial + 1
    end
    let estimates[direction] = (low + high)/2
    let direction = direction + 1
  end
  let offsets[mode] = 1000*mean(estimates)
  let from_high = 1000*estimates[0]
  let from_low  = 1000*estimates[1]
  echo "note offset at cm $&common_mode V, $&from_high mV from above, $&from_low mV from below"
  let mode = mode + 1
end

let offset_mv = offsets[0]
let offset_low_cm  = offsets[0]
let offset_high_cm = offsets[0]
let mode = 1
while mode lt mode_count
  if abs(modes[mode] - 0.02) lt 1u
    let offset_low_cm = offsets[mode]
  end
  if abs(modes[mode] - 0.5) lt 1u
    let offset_high_cm = offsets[mode]
  end
  let mode = mode + 1
end
let offset_shift_mv = abs(offset_high_cm - offset_low_cm)

* ------------------------------------------------------------------------------
* Sign, open sensor and far below
* ------------------------------------------------------------------------------
let input_a = vdd_run - 0.1
alter vinp dc = $&input_a
alter vinn dc = 0.4
resume
let last = length(v(COMP)) - 1
let open_sensor = v(COMP)[last] gt threshold

alter vinp dc = 0.02
alter vinn dc = 0.5
resume
let last = length(v(COMP)) - 1
let far_below = v(COMP)[last] lt threshold
let sign_ok = open_sensor*far_below
let decision = decision + 2

* ------------------------------------------------------------------------------
* Decision time, 1 LSB either side of the offset
* ------------------------------------------------------------------------------
let overdrive = vector(3)
let overdrive[0] = -lsb
let overdrive[1] = lsb
let overdrive[2] = -lsb
let applied = vector(3)
let levels  = vector(3)
let index = 0
while index lt 3
  let input_a = cm_run + (offset_mv/1000 + overdrive[index])/2
  let input_x = cm_run - (offset_mv/1000 + overdrive[index])/2
  let applied[index] = time[length(time) - 1]
  alter vinp dc = $&input_a
  alter vinn dc = $&input_x
  resume
  let last = length(v(COMP)) - 1
  let levels[index] = v(COMP)[last] gt threshold
  let index = index + 1
end

* A comparator that misses either edge gets a full cycle, because a measure
* of an edge that never came would void the run.
let decision_ns = 2000
if (levels[0] eq 0) & (levels[1] eq 1) & (levels[2] eq 0)
  let rise_edge = applied[1]
  let fall_edge = applied[2]
  let comp_high = 0.9*vdd_run
  let comp_low  = 0.1*vdd_run
  meas tran clk_rise_edge when v(CLK)=$&threshold fall=1 td=$&rise_edge > /dev/null
  meas tran comp_rise     when v(COMP)=$&comp_high rise=1 td=$&rise_edge > /dev/null
  meas tran clk_fall_edge when v(CLK)=$&threshold fall=1 td=$&fall_edge > /dev/null
  meas tran comp_fall     when v(COMP)=$&comp_low fall=1 td=$&fall_edge > /dev/null
  let rise_ns = 1e9*(comp_rise - clk_rise_edge)
  let fall_ns = 1e9*(comp_fall - clk_fall_edge)
  let decision_ns = (rise_ns gt fall_ns)*rise_ns + (rise_ns le fall_ns)*fall_ns
else
  echo "note no decision 1 LSB either side of the offset"
end

* ------------------------------------------------------------------------------
* Supply current over the searches
* ------------------------------------------------------------------------------
let search_end = 2u*(1 + 2*(steps + 1)*mode_count)
meas tran preamp_current avg i(vpreamp) from=2u to=$&search_end > /dev/null
meas tran latch_current  avg i(vlatch)  from=2u to=$&search_end > /dev/null
let preamp_ua = -1e6*preamp_current
let latch_ua  = -1e6*latch_current
echo "note supply current $&preamp_ua uA preamp, $&latch_ua uA latch"

print offset_mv
print offset_shift_mv
print sign_ok
print decision_ns
rusage totaltime
.endc

.end
