rdc noise estimate testbench

* ==============================================================================
* noise.sp : noise of mirror, bias sink, REF, sampling and comparator
* ==============================================================================
* These figures are .noise estimates of a clocked circuit. ngspice has no
* periodic noise analysis and its devices are silent in transient, so the
* mirror and the preamp are taken at their DC operating points, kT/C stands in
* for sampling, and kT/C of the integrating nodes stands in for the latch.
* Everything sampled on A and X or added by the comparator is referred to the
* input through the array gain, which the deck takes from its own capacitances.

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------

.param ibias     = 1u
.param rsensor   = 700k
.param csensor   = 20p

* REF load while converting: series array, C_S behind B and wiring. The drawn
* core puts 1.46 to 1.85 pF there, and the smaller value gives REF more noise.
.param cref_load = 1.1p

* Comparator inputs at the residue's level above the fold at 700 kOhm
.param input_cm  = 0.25

* ------------------------------------------------------------------------------
* Supplies and bias sink
* ------------------------------------------------------------------------------
* IBIAS is sunk by a 1:1 nfet_01v8 mirror with no filter on its gate, so the
* channel and flicker noise of both its devices reach the pin. Only its
* reference current is ideal.

vdda         VDDA        0           {vdd}

isink_ref    VDDA        sink_gate   dc {ibias} ac 1
xsink_diode  sink_gate   sink_gate   0  0  sky130_fd_pr__nfet_01v8  w=4  l=4  ad=1.16  as=1.16  pd=8.58  ps=8.58  $ W/L of one, saturated from about 0.15 V
xsink_out    sink_drain  sink_gate   0  0  sky130_fd_pr__nfet_01v8  w=4  l=4  ad=1.16  as=1.16  pd=8.58  ps=8.58
vsink_meter  IBIAS       sink_drain  0
cbias        IBIAS       0           1p

* comparator inputs and clock, latch held in reset
vinp  A    0  dc {input_cm}  ac 1
vinn  X    0  dc {input_cm}
vclk  CLK  0  0

* run temperature for kT/C
btemp  temperature  0  v = temper

* ------------------------------------------------------------------------------
* Mirror, sensor and reference
* ------------------------------------------------------------------------------

xmirror  VDDA  0  IBIAS  SEN  REF  PTAIL  rdc_mirror
xrref    REF   0  rdc_rref

rsen  SEN  0  {rsensor}
csen  SEN  0  {csensor}
cref  REF  0  {cref_load}

* ------------------------------------------------------------------------------
* Comparator
* ------------------------------------------------------------------------------

xpreamp  VDDA  0  PTAIL  A     X     OUTP  OUTN  rdc_preamp
xlatch   VDDA  0  CLK    OUTP  OUTN  COMP  CLK_SAR  rdc_latch
ccomp    COMP     0  7f
cclk_sar CLK_SAR  0  5f

* AC probe on the latch's integrating node, off except for its own analysis
iprobe_latch  0  xlatch.drain_p  dc 0 ac 0

* ------------------------------------------------------------------------------
* Top plate X while converting
* ------------------------------------------------------------------------------
* The top-plate switches, open, and the estimated wire load of rdc_core hang on
* X with the preamp. One MIM block with the capacitance of the array (256
* units of 2 by 2 um) sits on a probe of its own, so that both capacitances
* are read apart at this corner.

xswitch_x    X  0     SEN  0     sky130_fd_pr__nfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58  $ as in rdc_cdac
xswitch_x_p  X  VDDA  SEN  VDDA  sky130_fd_pr__pfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
cwire_x      X  0     20f

varray  array_probe  0  dc {input_cm}  ac 0
xarray  array_probe  0  sky130_fd_pr__cap_mim_m3_1  w=34.5  l=34.5

* ------------------------------------------------------------------------------
* Resistor noise probe
* ------------------------------------------------------------------------------
* A second R_REF fed by a noiseless source shows that the poly model makes
* thermal noise in .noise. Some kit resistor models are silent there.

iprobe  0      probe  dc 4u ac 1
xprobe  probe  0      rdc_rref
cprobe  probe  0      {cref_load}

* ------------------------------------------------------------------------------
* Ratio output
* ------------------------------------------------------------------------------
* The converter weighs V_SEN against k V_REF, with k = V_SEN / V_REF at the
* operating point. The gain of esen_ref is set to -k once that point is known.

esen      ratio_out  ratio_mid  SEN  0  1
esen_ref  ratio_mid  0          REF  0  -1

.csparam bias_current = {ibias}

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------

.control

* ------------------------------------------------------------------------------
* Ratio at 200 and 700 kOhm
* ------------------------------------------------------------------------------
* C_S holds V_SEN - V_REF from the hold, and the array weighs (k - 1) V_REF
* at each decision, so REF is taken at two instants t apart. The variance of
* the threshold is
*   M^2 - 2 c (R(0) - R(t)) + 2 c (C(0) - C(t)),  c = k - 1,
* where M is V_SEN - k V_REF at one instant, R the autocorrelation of REF and
* C the cross-correlation of SEN against REF. C needs cross-spectra, which
* .noise does not give, so its part is bounded by Cauchy-Schwarz from the
* SEN and REF spectra alone. Below the fold c is negative and REF's change
* adds, so 200 kOhm is run as well as 700 kOhm. Correlations come
* from each spectrum weighted by cos 2 pi f t, averaged over each frequency
* step because the step is far wider than 1/t at high frequency.

set ratio_var = 0
set ref_change_var = 0
foreach resistance 200k 700k
  alterparam rsensor = $resistance
  reset

  * sink reference trimmed once, so that IBIAS takes 1 uA
  op
  let reference = @isink_ref[dc] * bias_current / i(vsink_meter)
  alter @isink_ref[dc] = reference
  op
  set operating_plot = $curplot
  let k = v(SEN) / v(REF)
  let weight = k - 1
  set weight = "$&weight"
  alter @esen_ref[gain] = -k

  * mirror, sink and R_REF, 1 Hz to 1 GHz, with each device's share
  noise v(ratio_out) isink_ref dec 20 1 1g 1
  set mirror_plot = $curplot

  noise v(REF) isink_ref dec 20 1 1g
  set ref_plot = $curplot
  setplot previous
  set ref_spectrum_plot = $curplot

  noise v(SEN) isink_ref dec 20 1 1g
  set sen_plot = $curplot
  setplot previous
  set sen_spectrum_plot = $curplot

  setplot const
  let weight      = $weight
  let mirror_var  = {$mirror_plot}.onoise_total^2
  let ref_var     = {$ref_plot}.onoise_total^2
  let sen_var     = {$sen_plot}.onoise_total^2
  let spectrum_f  = real({$ref_spectrum_plot}.frequency)
  let points      = length(spectrum_f)
  let f_low       = spectrum_f[0, points - 2]
  let f_high      = spectrum_f[1, points - 1]
  let ref_density = {$ref_spectrum_plot}.onoise_spectrum^2
  let sen_density = {$sen_spectrum_plot}.onoise_spectrum^2
  let ref_power   = (ref_density[0, points - 2] + ref_density[1, points - 1]) / 2 * (f_high - f_low)
  let sen_power   = (sen_density[0, points - 2] + sen_density[1, points - 1]) / 2 * (f_high - f_low)

  * hold's sampling to the decisions of bits 7 to 0, CLK's rise less t_d
  * and the 250 ns sampling delay (0.45 us) before every second edge
  foreach interval 5.55e-6 7.55e-6 9.55e-6 11.55e-6 13.55e-6 15.55e-6 17.55e-6 19.55e-6
    let phase_low  = 2 * pi * f_low * $interval
    let phase_high = 2 * pi * f_high * $interval
    let mean_cos   = (sin(phase_high) - sin(phase_low)) / (phase_high - phase_low)
    let ref_change = 2 * mean(ref_power * (1 - mean_cos)) * length(ref_power)
    let sen_change = 2 * mean(sen_power * (1 - mean_cos)) * length(sen_power)
    let cross_sen  = sqrt(sen_change * ref_var)
    let cross_ref  = sqrt(sen_var * ref_change)
    let cross      = (cross_sen lt cross_ref) * cross_sen + (cross_sen ge cross_ref) * cross_ref
    let error_var  = mirror_var - weight * ref_change + 2 * abs(weight) * cross
    if error_var gt $ratio_var
      set ratio_var = "$&error_var"
    end
    if ref_change gt $ref_change_var
      set ref_change_var = "$&ref_change"
    end
  end
end

* ------------------------------------------------------------------------------
* Parts at 700 kOhm
* ------------------------------------------------------------------------------

* poly resistor alone
noise v(probe) iprobe dec 20 1 1g
set rref_plot = $curplot

* preamp, differential output
noise v(OUTP, OUTN) vinp dec 20 1 1g
set preamp_plot = $curplot
setplot previous
set preamp_spectrum_plot = $curplot

* Capacitance of drain_p at reset. The other AC drives are taken off so
* that only the probe excites the node.
alter @isink_ref[acmag] = 0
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

* Bias sink
let sink_vds_v  = {$operating_plot}.v(IBIAS)
let sink_ua     = 1e6 * {$operating_plot}.i(vsink_meter)

* Mirror, sink and REF
let mirror_mv     = 1000 * {$mirror_plot}.onoise_total
let sink_diode    = {$mirror_plot}.'onoise_total.m.xsink_diode.msky130_fd_pr__nfet_01v8'
let sink_out      = {$mirror_plot}.'onoise_total.m.xsink_out.msky130_fd_pr__nfet_01v8'
let sink_mv       = 1000 * sqrt(sink_diode^2 + sink_out^2)
let rref_mv       = 1000 * {$rref_plot}.onoise_total
let ref_mv        = 1000 * {$ref_plot}.onoise_total
let ref_change_mv = 1000 * sqrt($ref_change_var)
let ratio_mv      = 1000 * sqrt($ratio_var)

* Array gain, the share of a plate step that reaches X
let top_cap     = $top_cap
let array_cap   = $array_cap
let array_gain  = array_cap / (array_cap + top_cap)

* Sampling on C_S and on the array, which add. The bottom plate leaves
* its track node first and samples kT/C on the plate. The top-plate switch
* then opens on the top plate's own parasitic, and that charge is spread over
* plate and parasitic once the bottom plate is driven again.
let boltzmann   = 1.380649e-23
let temp_kelvin = {$operating_plot}.v(temperature) + 273.15
let bottom_var  = boltzmann * temp_kelvin / array_cap
let top_var     = boltzmann * temp_kelvin * top_cap / (array_cap + top_cap)^2
let sampling_mv = 1000 * sqrt(2 * (bottom_var + top_var))
let top_plate_pct = 100 * (sqrt(1 + top_var / bottom_var) - 1)

* Preamp output noise, 1 Hz to 1 GHz, over its gain at 1 Hz. The spectra are
* densities in V/sqrt(Hz), so their ratio is the gain itself.
let preamp_gain = {$preamp_spectrum_plot}.onoise_spectrum[0] / {$preamp_spectrum_plot}.inoise_spectrum[0]
let preamp_mv   = 1000 * {$preamp_plot}.onoise_total / preamp_gain

* The latch is taken as kT/C on each of its two integrating nodes, referred
* one to one to its inputs and then through the preamp gain. The integration
* gain of the latch's input pair is above one, so this reads high.
let latch_cap     = $latch_cap
let latch_mv      = 1000 * sqrt(2 * boltzmann * temp_kelvin / latch_cap) / preamp_gain
let comparator_mv = sqrt(preamp_mv^2 + latch_mv^2)

* The ratio term is already a noise of V_SEN against k V_REF. Sampling and
* comparator noise sit on A - X, where the residue arrives through the
* array gain, so they are divided by it.
let total_mv    = sqrt(ratio_mv^2 + (sampling_mv^2 + comparator_mv^2) / array_gain^2)

print sink_vds_v
print sink_ua
print mirror_mv
print sink_mv
print rref_mv
print ref_mv
print ref_change_mv
print ratio_mv
print sampling_mv
print top_plate_pct
print array_gain
print preamp_mv
print latch_mv
print comparator_mv
print total_mv
.endc

.end
