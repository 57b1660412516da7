* ==============================================================================
* noise.sp : noise of mirror, R_REF, sampling and comparator
* ==============================================================================
* These figures are .noise estimates of a clocked circuit. ngspice has no
* periodic noise analysis and its devices are silent in transient, so the
* mirror and the preamp are taken at their DC operating points, kT/C stands in
* for sampling, and kT/C of the integrating nodes stands in for the latch.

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

.param csample   = 2.37p
.csparam sample_cap        = {csample}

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

setplot const
let mirror_mv   = 1000 * noise2.onoise_total
let rref_mv     = 1000 * noise4.onoise_total

* kT/C of C_S and of the array, added
let boltzmann   = 1.380649e-23
let temp_kelvin = op1.v(temperature) + 273.15
let sampling_mv = 1000 * sqrt(2 * boltzmann * temp_kelvin / sample_cap)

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

let total_mv    = sqrt(mirror_mv^2 + sampling_mv^2 + comparator_mv^2)

print mirror_mv
print rref_mv
print sampling_mv
print preamp_mv
print latch_mv
print comparator_mv
print total_mv
.endc

.end
