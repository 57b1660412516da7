rdc_mirror and rdc_rref currents and reference for the model

* ==============================================================================
* mirror.sp : sensor current, reference current and V_REF of one sample
* ==============================================================================

* ==============================================================================
* Include
* ==============================================================================
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* ==============================================================================
* Parameters
* ==============================================================================
* The sensor stands at 4 R_REF, where the fold is decided.
.param rsen  = 436k
.param vtail = 1.2

* ==============================================================================
* Sources
* ==============================================================================
vdda  VDDA  0  {vdd}

* bias sink with its own output resistance
ibias  IBIAS  0  dc 1u
rbias  IBIAS  0  1g
cbias  IBIAS  0  1p

* sensor current sensed by a zero-volt source
visen  SEN  sen_load  0
rsen   sen_load  0  {rsen}
csen   sen_load  0  20p

* REF current sensed by a zero-volt source
virefi  REF  ref_load  0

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
save v(REF) v(SEN) i(visen) i(virefi)
op
let i_sen  = i(visen)
let i_ref  = i(virefi)
let v_ref  = v(REF)
let v_sen  = v(SEN)
echo "i_sen = $&i_sen"
echo "i_ref = $&i_ref"
echo "v_ref = $&v_ref"
echo "v_sen = $&v_sen"
echo "mirror end"
.endc

.end
