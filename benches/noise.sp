* ==============================================================================
* noise.sp : ratio noise of mirror, R_REF and sampling
* ==============================================================================
* These figures are .noise estimates of a clocked circuit. ngspice has no
* periodic noise analysis and its devices are silent in transient, so the
* mirror is taken at its DC operating point and kT/C stands in for sampling.

* ==============================================================================
* Parameters
* ==============================================================================
.param ibias     = 1u
.param vtail     = 1.2
.param rsensor   = 700k
.param csensor   = 20p

* REF load while converting: series array, C_S behind A and wiring. It stands in
* for rdc_cdac until that cell is part of this deck.
.param cref_load = 1.1p

* Budget value, used until the preamp's own .noise result is merged here.
.param comparator_mv = 0.30

.param csample   = 2.37p
.csparam comparator_budget = {comparator_mv}
.csparam sample_cap        = {csample}

* ==============================================================================
* Sources
* ==============================================================================
vdda  VDDA  0  {vdd}

* bias sink with its own output resistance
ibias  IBIAS  0  dc {ibias} ac 1
rbias  IBIAS  0  1g
cbias  IBIAS  0  1p

* preamp tail drains near their operating point
vtail  tail  0  {vtail}

* run temperature for kT/C
btemp  temperature  0  v = temper

* ==============================================================================
* DUT
* ==============================================================================
xmirror  VDDA  0  IBIAS  SEN  REF  PTAIL  rdc_mirror
xrref    REF   0  rdc_rref

rsen  SEN  0  {rsensor}
csen  SEN  0  {csensor}
cref  REF  0  {cref_load}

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
* Resistor noise probe
* ==============================================================================
* A second R_REF fed by a noiseless source shows that the poly model makes
* thermal noise in .noise. Some kit resistor models are silent there.
iprobe  0      probe  dc 4u ac 1
xprobe  probe  0      rdc_rref
cprobe  probe  0      {cref_load}

* ==============================================================================
* Measurements
* ==============================================================================
* The converter weighs V_SEN against k V_REF, with k = V_SEN / V_REF at the
* operating point. The gain of esen_ref is set to -k once that point is known.
esen      ratio_out  ratio_mid  SEN  0  1
esen_ref  ratio_mid  0          REF  0  -1

.control
save v(SEN) v(REF) v(temperature)
op
let k = v(SEN) / v(REF)
alter @esen_ref[gain] = -k

* .noise stores nothing while a save list is active, so the list is cleared
delete all

* mirror and R_REF, 1 Hz to 1 GHz
noise v(ratio_out) ibias dec 20 1 1g

* poly resistor alone
noise v(probe) iprobe dec 20 1 1g

setplot const
let mirror_mv   = 1000 * noise2.onoise_total
let rref_mv     = 1000 * noise4.onoise_total

* kT/C of C_S and of the array, added
let temp_kelvin = op1.v(temperature) + 273.15
let sampling_mv = 1000 * sqrt(2 * 1.380649e-23 * temp_kelvin / sample_cap)

let total_mv    = sqrt(mirror_mv^2 + sampling_mv^2 + comparator_budget^2)

print mirror_mv
print rref_mv
print sampling_mv
print total_mv
.endc

.end
