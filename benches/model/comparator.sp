rdc_preamp and rdc_latch offset at two common modes for the model

* ==============================================================================
* comparator.sp : comparator offset at V_REF and near ground, one sample
* ==============================================================================

* ==============================================================================
* Include
* ==============================================================================
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include settings.spice

* ==============================================================================
* Parameters
* ==============================================================================
* settings.spice gives cm_msb, V_REF of this sample, where the MSB is decided.
* The decisions just above the fold are taken at 0.02 V.
.param cm_fold = 0.02
.param cm      = {cm_msb}
.param rsource = 1k
.param tedge   = 200p

.csparam cm_msb_run  = {cm_msb}
.csparam cm_fold_run = {cm_fold}
.csparam vdd_run     = {vdd}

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
save v(COMP)

* ------------------------------------------------------------------------------
* Search plan
* ------------------------------------------------------------------------------
* Each search bisects the span of +-16 mV nine times, to a bracket of 62.5 uV,
* and takes its middle. An offset outside the span leaves one end of the
* bracket where it started, and the run then fails rather than report that end.
setplot const
let span      = 16m
let steps     = 9
let threshold = vdd_run/2
let modes     = vector(2)
let modes[0]  = cm_msb_run
let modes[1]  = cm_fold_run

* One stop 20 ns before every rising edge. COMP is read there and the next
* input applied, so each input settles for 1 us before its falling edge.
* ngspice can pass over a stop, which moves every later input one cycle on,
* so two spare stops follow the last decision.
let decisions = 1 + 2*steps
let stop_index = 1
while stop_index le decisions + 2
  let stop_time = 2u*stop_index - 20n
  stop when time = $&stop_time
  let stop_index = stop_index + 1
end
let end_time = 2u*(decisions + 2) + 100n

* ------------------------------------------------------------------------------
* Offset searches
* ------------------------------------------------------------------------------
tran 5n $&end_time 0 20n

let mode = 0
while mode lt 2
  let common_mode = modes[mode]
  let low   = -span
  let high  =  span
  let trial = 0
  while trial lt steps
    let differential = (low + high)/2
    let input_a = common_mode + differential/2
    let input_x = common_mode - differential/2
    alter vinp dc = $&input_a
    alter vinn dc = $&input_x
    resume
    let last = length(v(COMP)) - 1
    if v(COMP)[last] gt threshold
      let high = differential
    else
      let low = differential
    end
    let trial = trial + 1
  end
  if (low le -span) | (high ge span)
    echo "error: offset at cm $&common_mode V lies outside +-16 mV"
    quit 1
  end
  let offset = (low + high)/2
  if mode eq 0
    echo "offset_msb = $&offset"
    echo "common_msb = $&common_mode"
  else
    echo "offset_fold = $&offset"
    echo "common_fold = $&common_mode"
  end
  let mode = mode + 1
end

echo "comparator end"
.endc

.end
