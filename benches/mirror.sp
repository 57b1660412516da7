* ==============================================================================
* mirror.sp : rdc_mirror compliance and ratio testbench
* ==============================================================================

* ==============================================================================
* Parameters
* ==============================================================================
.param ibias = 1u
.param vtail = 1.2

* ==============================================================================
* Sources
* ==============================================================================
vdda  VDDA  0  {vdd}

* bias sink with its own output resistance
ibias  IBIAS  0  {ibias}
rbias  IBIAS  0  1g
cbias  IBIAS  0  1p

* sensor node forced through a small series resistance
vsen   sen_force  0    0.2
rsen   sen_force  SEN  1k

* REF current sensed by a zero-volt source
vrefi  REF  ref_load  0

* preamp tail drains near their operating point
vtail  tail  0  {vtail}

* ==============================================================================
* DUT
* ==============================================================================
xmirror  VDDA  0  IBIAS  SEN  REF  PTAIL  rdc_mirror
xrref    ref_load  0  rdc_rref

* preamp tail, eight units on PTAIL
xtail1  tail  PTAIL  VDDA  VDDA  sky130_fd_pr__pfet_01v8  w=4  l=4  ad=1.16  as=1.16  pd=8.58  ps=8.58
xtail2  tail  PTAIL  VDDA  VDDA  sky130_fd_pr__pfet_01v8  w=4  l=4  ad=1.16  as=1.16  pd=8.58  ps=8.58
xtail3  tail  PTAIL  VDDA  VDDA  sky130_fd_pr__pfet_01v8  w=4  l=4  ad=1.16  as=1.16  pd=8.58  ps=8.58
xtail4  tail  PTAIL  VDDA  VDDA  sky130_fd_pr__pfet_01v8  w=4  l=4  ad=1.16  as=1.16  pd=8.58  ps=8.58
xtail5  tail  PTAIL  VDDA  VDDA  sky130_fd_pr__pfet_01v8  w=4  l=4  ad=1.16  as=1.16  pd=8.58  ps=8.58
xtail6  tail  PTAIL  VDDA  VDDA  sky130_fd_pr__pfet_01v8  w=4  l=4  ad=1.16  as=1.16  pd=8.58  ps=8.58
xtail7  tail  PTAIL  VDDA  VDDA  sky130_fd_pr__pfet_01v8  w=4  l=4  ad=1.16  as=1.16  pd=8.58  ps=8.58
xtail8  tail  PTAIL  VDDA  VDDA  sky130_fd_pr__pfet_01v8  w=4  l=4  ad=1.16  as=1.16  pd=8.58  ps=8.58

* ==============================================================================
* Measurements
* ==============================================================================
.control
save v(REF) i(vsen) i(vrefi)

* compliance sweep
dc vsen 0.2 0.9 0.01
let isen      = i(vsen)
let isen_low  = isen[0]
let compliance_pct = 100 * (vecmax(isen) - vecmin(isen)) / abs(isen_low)
print compliance_pct

* ratio over the sensor range, 0.2 to 0.7 V
let ratio_sweep     = i(vrefi)[0,50] / isen[0,50]
let ratio_error_pct = 100 * vecmax(abs(ratio_sweep / 4 - 1))
print ratio_error_pct

* ratio at mid-range sensor voltage
alter vsen dc = 0.45
op
let ratio     = i(vrefi) / i(vsen)
let vref_v    = v(REF)
let rref_kohm = v(REF) / i(vrefi) / 1000
print ratio
print vref_v
print rref_kohm
.endc

.end
