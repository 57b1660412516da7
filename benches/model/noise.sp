rdc noise estimate for the model

* ==============================================================================
* noise.sp : input-referred noise estimate of one sample
* ==============================================================================
* These figures are .noise estimates of a clocked circuit. ngspice has no
* periodic noise analysis and its devices are silent in transient, so the
* mirror and the preamp are taken at their DC operating points, kT/C stands in
* for sampling, and kT/C of the integrating nodes stands in for the latch.
* Everything sampled on A and X or added by the comparator is referred to the
* input through the array gain, which the deck takes from its own capacitances.

* ==============================================================================
* Include
* ==============================================================================
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* ==============================================================================
* Parameters
* ==============================================================================
.param ibias     = 1u
.param rsensor   = 700k
.param csensor   = 20p

* REF load while converting: series array, C_S behind A and wiring. It stands in
* for rdc_cdac until that cell is part of this deck.
.param cref_load = 1.1p

* Comparator inputs at the residue's level above the fold at 700 kOhm
.param input_cm  = 0.25


* ==============================================================================
* Sources
* ==============================================================================
vdda  VDDA  0  {vdd}

* bias sink with its own output resistance
ibias  IBIAS  0  dc {ibias} ac 1
rbias  IBIAS  0  1g
cbias  IBIAS  0  1p

* comparator inputs and clock, latch held in reset
vinp  A    0  dc {input_cm}  ac 1
vinn  X    0  dc {input_cm}
vclk  CLK  0  {vdd}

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

* ==============================================================================
* Comparator
* ==============================================================================
xpreamp  VDDA  0  PTAIL  A     X     OUTP  OUTN  rdc_preamp
xlatch   VDDA  0  CLK    OUTP  OUTN  COMP  rdc_latch
ccomp    COMP  0  7f

* AC probe on the latch's integrating node, off except for its own analysis
iprobe_latch  0  xlatch.drain_p  dc 0 ac 0

* ==============================================================================
* Top plate X while converting
* ==============================================================================
* The top-plate switches, open, and the estimated wire load of rdc_core hang on
* X with the preamp. One MIM block with the capacitance of the array (256
* units of 2 by 2 um) sits on a probe of its own, so that both capacitances
* are read apart at this corner.
xswitch_x    X  0     SEN  0     sky130_fd_pr__nfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58  $ as in rdc_cdac
xswitch_x_p  X  VDDA  SEN  VDDA  sky130_fd_pr__pfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
cwire_x      X  0     20f

varray  array_probe  0  dc {input_cm}  ac 0
xarray  array_probe  0  sky130_fd_pr__cap_mim_m3_1  w=34.5  l=34.5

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

* preamp, differential output
noise v(OUTP, OUTN) vinp dec 20 1 1g

* Capacitance of drain_p at reset. The other AC drives are taken off so
* that only the probe excites the node.
alter @ibias[acmag] = 0
alter @vinp[acmag] = 0
alter @iprobe_latch[acmag] = 1
ac lin 1 100meg 100meg
let cap = imag(1 / v(xlatch.drain_p)) / (2 * pi * 100e6)
set latch_cap = "$&cap"

* Capacitance of X without the array, and of the array alone
alter @iprobe_latch[acmag] = 0
alter @vinn[acmag] = 1
alter @varray[acmag] = 1
ac lin 1 1meg 1meg
let cap_top = abs(imag(i(vinn))) / (2 * pi * 1e6)
let cap_array = abs(imag(i(varray))) / (2 * pi * 1e6)
set top_cap = "$&cap_top"
set array_cap = "$&cap_array"

setplot const
let mirror_mv   = 1000 * noise2.onoise_total
let rref_mv     = 1000 * noise4.onoise_total

* Array gain, the share of a plate step that reaches X
let top_cap     = $top_cap
let array_cap   = $array_cap
let array_gain  = array_cap / (array_cap + top_cap)

* Sampling on C_S and on the array, which add. The bottom plate leaves
* its track node first and samples kT/C on the plate. The top-plate switch
* then opens on the top plate's own parasitic, and that charge is spread over
* plate and parasitic once the bottom plate is driven again.
let boltzmann   = 1.380649e-23
let temp_kelvin = op1.v(temperature) + 273.15
let bottom_var  = boltzmann * temp_kelvin / array_cap
let top_var     = boltzmann * temp_kelvin * top_cap / (array_cap + top_cap)^2
let sampling_mv = 1000 * sqrt(2 * (bottom_var + top_var))
let top_plate_pct = 100 * (sqrt(1 + top_var / bottom_var) - 1)

* Preamp output noise, 1 Hz to 1 GHz, over its gain at 1 Hz. The spectra are
* densities in V/sqrt(Hz), so their ratio is the gain itself.
let preamp_gain = noise5.onoise_spectrum[0] / noise5.inoise_spectrum[0]
let preamp_mv   = 1000 * noise6.onoise_total / preamp_gain

* The latch is taken as kT/C on each of its two integrating nodes, referred
* one to one to its inputs and then through the preamp gain. The integration
* gain of the latch's input pair is above one, so this reads high.
let latch_cap     = $latch_cap
let latch_mv      = 1000 * sqrt(2 * boltzmann * temp_kelvin / latch_cap) / preamp_gain
let comparator_mv = sqrt(preamp_mv^2 + latch_mv^2)

* The mirror term is already a noise of V_SEN against k V_REF. Sampling and
* comparator noise sit on A - X, where the residue arrives through the array
* gain, so they are divided by it.
let total_mv    = sqrt(mirror_mv^2 + (sampling_mv^2 + comparator_mv^2) / array_gain^2)

print mirror_mv
print rref_mv
print sampling_mv
print top_plate_pct
print array_gain
print preamp_mv
print latch_mv
print comparator_mv
print total_mv
echo "noise end"
.endc

.end
