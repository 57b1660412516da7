===============
Design failures
===============

Each failure met during design is kept here with its cause and fix, in the
order in which it was met.

1 Logic outputs low at the operating point
==========================================

The first converter deck found A and X floating at the DC operating point.
d_cosim holds every output of the cosimulated logic low until the transient
starts, whatever the logic's reset state, so a TRK output that is high in
reset was low at the operating point. TRK now leaves the logic active low
(trk_n) and is inverted by a kit inverter in rdc_top, so the operating point
is tracking.

2 Run counter lost between transients
=====================================

The first sweep deck mixed up the run numbers of its records, and three
sweep points were reported with the codes of other runs. A vector made with
let belongs to the plot that is current, and each transient makes a new
plot, so the counter read after a transient was not the one written before
it. The deck now takes the run number from a foreach list and the
resistance from a list variable indexed by it.

3 Zero-delay cosimulation
=========================

With delay=0 on the d_cosim instance ngspice reported impossible delays at
every clock edge. The instance now uses the default delay of 1 ns, which is
far below the 1 us between a clock edge and the next strobe.

4 Residue taken at full scale
=============================

The first converter sweep at typical reported 0.14 LSB of systematic error
after the endpoint fit, in steps at every code that changes bit 6. The
measurement was at fault, not the converter. The unquantized code divided
the bit-0 residue A - X by a full LSB, but the array reaches X attenuated
by the parasitic capacitance of X (the preamp's input pair, the top-plate
switch and the wire), about 14 % at typical. rdc.linearity now takes that
gain from the residues of the bit-1 and bit-0 trials, which lie exactly one
LSB apart, and the same run then reads 0.036 LSB.

5 Second conversion off by one LSB
==================================

With the four track cycles of the architecture's sequence, the first sweep
at typical read the second of two back-to-back conversions at 700 kOhm
1.11 LSB away from the first. When tracking starts again, A, X and the
bottom plates return to SEN from wherever the conversion left them, and
their parasitic capacitance (the preamp's input pair, the switches, the
bottom plates and the wires) takes its charge from the 20 pF across the
sensor. SEN then recovers with the sensor's own time constant, 15.4 us at
700 kOhm, and 8 us of tracking is not enough. The logic now tracks for nine
cycles (18 us), which keeps the conversion at the 20 cycles that the
specification allows; the same deck then reads 0.33 LSB.

6 REF still moving at the bit-7 strobe
======================================

The first whole run read the residue A - X at the bit-7 strobe 0.51 LSB
away from its value at the end of the cycle at ss_cold, worst at 700 kOhm,
and 0.19 LSB of unquantized error after the fit there. REF itself settles
in about 100 ns after the step that the bit-7 plate couples into it, but it
then sat 3 mV high and fell with a time constant near 1 us. The cause was
PTAIL, which sets both the 1 uA and the 4 uA. With the inputs at SEN and
REF at the MSB trial, the unclamped preamp drove one output to 1.4 V and
its pair and tail into triode; at the fold the common source fell by 0.4 V
and coupled through the tail gates into PTAIL, so the 4 uA of REF ran high
for a microsecond while SEN, behind 20 pF, hardly moved. Three changes
together hold PTAIL within 0.03 mV at that step in the same case: a clamp
across the preamp outputs, the tail gates behind 0.87 MOhm with their own
3.4 pF (about 3 us), and 5 pF on IBIAS, the cascode gates. A single
conversion at 700 kOhm, ss_cold, then read 0.013 LSB at the bit-7 strobe.

7 Sampling on the clock edge
============================

The supply bench read the unquantized code at 450 kOhm 0.77 LSB higher at
1.98 V than at 1.62 V, and the sweep showed an offset of 0.7 to 1.4 LSB and
a gain error that grew with R_SEN. Within 2 ns of the rising clock edge
that starts the hold cycle, the logic lines and the latch's reset kicked A
by 16 mV and B by the same, and B and the plates left REF and SEN in that
moment, at values that had not settled and that scale with the supply. The
fall of TRK now reaches the sampling switches about 250 ns after the edge,
through an RC delay in rdc_cdac, and B leaves REF on that delayed fall
rather than on HOLD alone. A single conversion at 450 kOhm at typical then
moved by 0.14 LSB between the two supplies.

8 Plates on VSSA just before tracking
=====================================

With the delayed fall of TRK of section 7, the second of two back-to-back
conversions at 700 kOhm read 1.46 to 1.59 LSB away from the first, where it
had read 0.32 to 0.45 LSB before. A transient of that one point at typical
showed SEN falling 7.5 mV when tracking started, against 1.2 mV before. The
delay chain also slowed the rise of the delayed TRK by about 4 ns, and in
those 4 ns the logic had already cleared DAC: the plates of an upper-half
code, which the last cycle puts on REF, went to VSSA and pulled X to 40 mV,
so SEN had to charge X and every bottom plate from 0 V instead of from
V_REF. The plate drivers' convert signal now also falls at once on the
undelayed TRK, so the plates let go of REF and wait for SEN. The same deck
then showed SEN falling 0.9 mV, and the sweep bench, run at each corner on
its own, read repeat_lsb 0.34 at tt, 0.44 at ss_cold and 0.39 at ff_hot.

9 Residue still moving at the bit-7 strobe at ff_hot (open)
===========================================================

The sweep bench at ff_hot reads the residue A - X at the bit-7 strobe
0.124 LSB away from its value at the end of the cycle, in the run just below
the fold (381.7 kOhm), where the bit-7 trial leaves 0.16 V of residue; the
row allows 0.1 LSB. Three attempts are recorded: the first whole run read
0.158 LSB at tt and 0.51 LSB at ss_cold; the clamp, tail filter and IBIAS
decap of section 6 brought the worst corner to 0.098 LSB at ff_hot; after
the delayed sampling edge of section 7 the same corner reads 0.124 LSB. A
transient of that run at ff_hot shows the cause: with X 0.16 V below A, the
preamp's X-side device carries most of the tail current in triode, the
clamped outputs settle slowly, and the common source still rises 5 mV
between 0.4 us and 2 us after the step. The gate of the conducting device
carries about a tenth of that into X, 0.18 mV, which is 0.1 % of the
residue. The movement scales with the residue, so a decision near its
threshold does not see it, but the row judges every trial and stays unmet.

10 Comparator bench lost its decision time in two samples
=========================================================

The whole run gave no decision time in 2 of 90 mismatch runs of the
comparator bench (tt sample 18, and cm 0.5 sample 12), so their offset and
offset-shift rows had no value. The offsets themselves were read. In
sample 18, whose stops were counted, ngspice had passed over one of the 72
stops (at 49.98 us), every later
input came one cycle later, the last input of the decision-time check fell
after the end of the transient, and the measure that timed it started from
the count of stops. The deck now ends two cycles later and times each
decision from the moment its input is applied; the comparator bench then
gave all three figures in all 90 runs.

11 Preamp tail kick in REF
==========================

At ss_cold and 700 kOhm the sweep read REF 1.18 mV above its operating
point at the MSB strobe (0.64 LSB) and 0.6 mV at the bit-7 strobe. While
tracking, A and X sit at 0.68 V and the preamp tail has 0.08 V of V_SD.
The hold step drops X and swings the common source by 0.46 V, the tail
gates carried the kick into PTAIL through their 0.87 MOhm filter, and
PTAIL also sets the 4 uA of REF. The tail gates now have their own PMOS
diode, fed with 1 uA from a mirror unit through an NMOS mirror, and the
filter is gone. The same conversion then read REF within 0.05 mV of its
operating point at every strobe. The tail itself still leaves saturation
while tracking at ss_cold (0.068 V at 0.70 V), which the pfet_01v8 input
pair's V_SG of 0.85 V leaves no room to change, so row
tail_headroom_track stays unmet.

12 REF at the bit-7 strobe with the drawn core
==============================================

With the extracted core, one conversion at the fold at ss_cold read REF
1.34 LSB off its operating point at the bit-7 strobe (0.41 LSB at tt). The
drawn array adds bottom-plate capacitance and plate-to-plate coupling, and
REF recovers from the bit-7 step with about 200 ns instead of 100 ns.
Three ways were weighed: a larger unit (3 by 3 um, which a study on the
schematic showed leaves REF 2.3 LSB off at the same strobe), a buffer on
REF (a feedback amplifier with its own stability row) and a later strobe.
The latch now evaluates only in the last 0.2 to 0.35 us of the low half of
CLK, behind an RC delay of its clock's fall, and the same runs read REF
within 0.03 LSB at every strobe and every corner. Because the latch has
then decided shortly before the end of the cycle, and its kick is still on
A and X there, the settled residue is no longer read at the end of the
cycle. The sweep reads the residue 400 ns, 200 ns and 10 ns before the
strobe, and rdc.linearity takes what is left to settle from the ratio of
the two steps. At ff_hot the run below the fold still reads 0.142 LSB
there, the drift of section 9.

13 Back-to-back conversions with the drawn core
===============================================

With the extracted core, two conversions back to back at 700 kOhm at tt
read 410.58 and 409.84 (0.74 LSB apart) where the schematic core reads
0.15 LSB. The same held with the strobe of section 12 taken out, so the
strobe is not the cause. After an upper-half conversion every bottom plate
goes from REF to SEN when tracking resumes, and the extraction gives the
array's plates about 210 fF to VSSA (plate_7 71 fF), whose charge comes
from SEN. Moving plates to SEN in the last cycle instead was worked
through and draws more charge, V_REF rather than V_SEN - V_REF. The array,
its tracks and its plate buses now lie over an n-well tied to SEN, and C_S
over an equal n-well tied to VSSA, so that the plates' coupling goes to the
node they return to. The plates' capacitance to VSSA fell from 207 fF to
27 fF, and the whole run then read repeat at 0.18 (tt), 0.11 (ss_cold)
and 0.31 LSB (ff_hot). The well under C_S stays on VSSA, because b returns
from VSSA to REF just before tracking and kicked SEN through its well in a
trial with both wells on SEN.

14 Bit weights of the drawn array
=================================

The first whole run with the extracted core read the unquantized error
after the endpoint fit at 0.141 LSB at ss_cold and 0.128 LSB at ff_hot,
against 0.1 (0.06 and 0.01 on the schematic). Besides the MIM units, the
extraction gives each bit's bottom-plate net a capacitance to X's straps
that is not in proportion to its units, from 8.26 % of the bit's MIM
capacitance for bit 6 to 8.79 % for bit 3, so the weights seen at X are
off by up to -0.055 LSB (bit 6) and -0.039 LSB (bit 7).

The X straps crossed the gaps between rows, where there is no metal3, and
coupled to the outer plate track of each row, so bits whose tracks ran in
the outer slots gained more. Every row gap now has a metal2 lining tied to
VSSA that screens the tracks from the straps, and the tracks of bits 7 and
6 are 0.3 um wide so that they take the same share as the small bits. The
weights then lie within 0.0105 LSB of binary (the dummy; bits 7 to 0
within 0.0082 LSB), and the sweep at ss_cold read the unquantized error
at 0.072 LSB. The lining adds load to the bottom plates (plate_7 to VSSA
from 9 to 73 fF, b from 194 to 333 fF), and the same run read REF at the
bit-7 strobe 0.115 LSB off its operating point, against 0.1, and repeat at
0.44 LSB. The whole run read repeat at 0.60 (tt), 0.44 (ss_cold) and
0.88 LSB (ff_hot), so that row is unmet again, and the unquantized error at
0.026, 0.072 and 0.033 LSB. The same run read strobe_residual within
0.089 LSB at every corner, so the drift of section 9 now stays under its
limit. Cutting the lining to short pieces under each strap crossing,
joined on metal1, should remove most of the added load and was not tried.


15 Lining load on SEN and REF
=============================

The metal2 lining of section 14 took over the coupling of each bottom
plate's edge, which had gone to the SEN well, and put it on VSSA, and it
added capacitance of its own: plate_7 had 9 fF to VSSA and 62 fF to SEN
without the lining, and 73 fF and 53 fF with it; b rose from 189 to
333 fF to VSSA. Short conversions at 200, 450 and 700 kOhm, with two back
to back at 700 kOhm, read repeat at 0.44 LSB (ss_cold) and 0.88 LSB
(ff_hot).

Under the array the lining is now tied to the far ring column, on the SEN
well, which moves plate_7's coupling to 11 fF on VSSA and 116 fF on SEN.
The bit weights do not change, since the lining's shape is the same. The
same short runs read repeat at 0.056 LSB (ss_cold) and 0.33 LSB (ff_hot).

REF at the strobe was worst below the fold, 0.111 and 0.115 LSB at 250
and 300 kOhm at ss_cold, in the trial after a rejected bit (state 8), and
at most 0.008 LSB above the fold. A transient at 300 kOhm shows REF
dipping by up to 70 LSB when the plates switch and recovering with a time
constant of 200 to 250 ns, longer for codes that leave about half the
array on REF. Below the fold b stays on REF, and its 333 fF to VSSA adds
to that load. Two ways were tried:

- The lining under C_S tied to REF, through a metal1 line beside the
  guard, so that b's coupling to it draws nothing while b sits on REF.
  REF then read 0.078 LSB at ss_cold, but strobe_residual at ff_hot read
  0.142 LSB in the run just below the fold, where the drift of section 9
  (the common source of the preamp still rising with 0.16 V of residue)
  met a REF overshoot of 0.02 LSB in the same direction, so that the
  residue moved steadily over the last 400 ns. The change was taken back.
- A later strobe, with the lining under C_S on VSSA: the latch's RC delay
  has 1.19 pF in place of 1.06 pF, and the latch strobes 0.73 us (ff_hot)
  to 0.90 us (ss_cold) after CLK falls, which leaves 0.1 us before CLK
  rises. The sweep at ss_cold read REF within 0.080 LSB at every strobe.

Two more inverters in the latch's clock path, to sharpen its fall, changed
no figure: the clock already falls in 20 ns, and the residue's last step
before the strobe comes from the drift of section 9, not from the latch.
The sweep at ff_hot reads strobe_residual at 0.090 LSB, close to its limit,
for the same reason.

16 Headroom of the preamp tail while tracking (unmet)
=====================================================

Row tail_headroom_track asks for 0.15 V of V_SD on the preamp tail with
both inputs at 0.70 V, the common mode that tracking reaches at 700 kOhm,
at ss_cold. The pfet_01v8 input pair (8 fingers of 17 by 0.35 um a side)
needs 0.85 V of V_SG there at 1 uA a device, which leaves the tail
0.068 V. The specification allows only nfet_01v8 and pfet_01v8, so a
low-threshold pair is out. Two attempts with the same gate area were run
on the comparator bench at ss_cold, and a third later:

- 8 fingers of 24 by 0.25 um a side: 0.140 V.
- 8 fingers of 40 by 0.15 um a side: 0.343 V, with an offset sigma of
  1.23 mV over 30 samples at ss_cold. The sweep with the extracted core
  then read fit_error 9.6 LSB and repeat 0.76 LSB at ff_hot, and REF at
  0.102 LSB at ss_cold, so the pair was taken back.
- 8 fingers of 30 by 0.2 um a side: 0.197 V, with an offset sigma of
  1.58 mV over 30 samples at ss_cold, but one sample (number 3) showed
  memory: the searches from above and below disagreed by 5.2 mV at
  common mode 0.5 V and by 7.0 mV at 0.02 V, so offset_shift read
  2.61 mV (at most 0.15 mV) and one search found no decision within
  1 LSB either side of the offset. The pair was taken back.

Three attempts are recorded. The best figure with the pair that meets
every other row stays 0.068 V.

The pair stays at 0.35 um and the row stays unmet. The tail then sits in
triode only while tracking, when the comparator does not decide, and the
kick this caused into REF is removed by the tail's own diode (section 11).

17 Model parameters ignored
===========================

The first runs of the model printed code 511 for every resistance. Icarus
13 matched no item of a ``case`` on a string variable, so no figure of the
parameter file was set, and vvp printed an error but went on. The names
are now compared in an if and else chain, and the benches fail on any
line of the model's output that they do not expect.

18 Model above the converter by half an LSB
===========================================

With the comparator's offsets from its own bench, the noiseless model read
0.41 to 0.53 LSB above the unquantized transistor codes at tt, and four of
the 11 codes differed. The converter's residue A - X carries the charge
that the hold leaves on A and X (-0.70 mV at tt, -0.48 mV at ss_cold),
which the model's ideal sampling lacks. The model's cdac deck now reads
that error at the full-scale trial, against (V_SEN - V_REF) / (1 + h_X),
and the model takes it off both comparator offsets. The model then read
0.03 LSB below to 0.10 LSB above the transistors. What stands behind the
two bottom plates moves the threshold by a further 0.1 to 0.2 mV in the
lower half (Design review, finding L3), and is symmetric near the
fold, so it is left out of the model.

19 First conversion after reset one cycle later
===============================================

The two-stage reset synchronizer holds the logic in reset for two rising
edges after RST_N rises. With RST_N released at 1.5 us as before, the
logic would leave reset only after the edge at 5 us, and START, which fell
at 4.5 us, would never be seen. The benches now
release RST_N at 0.5 us and hold START over the edge at 5 us, and every
read time moved by one cycle. The sweep at tt read the same figures as
before (repeat 0.147 LSB against 0.146 LSB).

20 Command benches and the converter's top
==========================================

signoff refuses a command bench that lists a cell and never reads
``$SIGNOFF_NETLIST``, so the logic's bench and its flow first listed
rdc_top, whose kit buffers set the ports' drivers and loads. A ``[[cell]]``
entry for rdc_top made signoff supply that netlist alone to every bench,
without the leaf cells and the kit's buffers, and the supply bench failed
on an unknown subcircuit. Both benches now list no cell, since they
simulate no SPICE, and the flow's constraints name the kit cells around the
logic directly.

21 Planted dummy fault leaves a narrow code
===========================================

With the dummy unit's driver tied to VSSA, the array bench still reads a
weight of 0.045 LSB for the dummy, which its coupling to the switched
plates lends it. Code 255 then stays a few hundredths of an LSB wide, so
missing_codes reads 0 while dnl_fold reads -0.95 to -0.97 LSB. The fault
is aimed at row dnl_fold.

22 Latch strobe past the rising edge under mismatch (closed)
============================================================

The record of the model's linearity (``make model-linearity``) read a DNL
of 4.7 LSB at the fold in three of 30 mismatch samples at ss_cold, from
comparator offsets of -8 to -13 mV. A search of the comparator in those
samples from above and from below disagreed by 8 to 12 mV, and in two of
them (samples 18 and 27) the comparator bench read sign_ok = 0 and no
decision time. The comparator decided correctly in short transients of
its own. Its strobe came 0.99 us after CLK fell in sample 18, so the
decision landed after the rising edge and every search read the decision
before it.

The strobe delay ends in an inverter that sees the slow ramp of the RC.
With minimum devices (0.42 by 0.15 um and 0.84 by 0.15 um) its threshold
spreads the delay with a sigma of 33 to 38 ns around 0.90 us at ss_cold,
and sample 14 of 30 has no strobe within the half cycle. Row strobe_delay
(strobe bench, 30 samples at every corner) now reads this, and stays
unmet. Widening the resistors changed nothing. Two attempts were run and
taken back:

- Inverter of 0.5 by 2 um and 2 by 0.5 um with a sixth resistor segment:
  sigma 6 to 7 ns, delay 0.85 to 0.88 us over the corners and 0.89 us at
  worst over 30 samples at ss_cold. A comparator run over 30 samples at
  ss_cold then read an offset sigma of 1.37 mV, sign_ok = 1 and
  offset_shift at most 0.016 mV in every sample. The whole CI run on
  commit 27feaee met every other row but offset_shift at tt, which read
  0.86 mV in sample 13 (four samples outside 0.15 mV): there the searches
  from above and below disagreed by up to 1.7 mV, while short transients
  of the same sample found one threshold near 0.3 mV.
- Inverter of 0.84 by 0.3 um and 1.68 by 0.3 um with a sixth segment of
  210 kOhm: sigma 10 to 15 ns, delay 0.84, 0.90 and 0.78 us (tt, ss_cold,
  ff_hot) and 0.92 us at worst at ss_cold. The comparator bench at tt over
  30 samples read offset_shift 0.78 mV (three samples outside).

The searches of the comparator bench run 60 decisions in one transient, so
some state that lasts many cycles follows the decisions once the strobe
moves by 20 to 40 ns at tt. It was not found. The latch keeps its minimum
inverter, and the converter can miss a decision at ss_cold in a few
mismatch samples of 30.

The late strobe was later found to miss the half cycle at the kit's fs
corner with high passives and no mismatch as well (1047 ns at 1.62 V and
0 C, 1064 ns at 1.8 V and 25 C, 1098 ns at 1.98 V and 70 C), and to depend
on the clock's duty cycle. It is retired with its RC (section 23).

23 Decision moved onto the rise of CLK
======================================

The latch's RC strobe had to land inside the last 100 ns of CLK's low
half, and its minimum inverter's trip point moved it out of that window at
fs and under mismatch at ss_cold (section 22). The comparator now evaluates
while CLK is high and resets while CLK is low, through one inverter, and
the SAR logic is clocked by CLK_SAR, the rise of CLK delayed by t_d through
350 kOhm of res_high_po into a 0.6 pF MOS capacitor and two inverters.
CLK_SAR falls with CLK at once. t_d must only exceed the slowest decision
plus the COMP path, and a longer t_d costs settling time alone, so nothing
lands inside a window. The latch's decided signal, the NAND of its set and
clear lines, was not used to clock the SAR, because it rises before COMP
leaves the SR latch.

Row strobe_delay and the strobe bench went with the RC that they measured.
Row decision_margin takes the row's place at the same corners and sample
count, from the decision bench: the time from COMP settled, with an input
0.1 LSB from the threshold, to the CLK_SAR edge that registers it. The
sweep counts the trials in which the latch had not decided at that edge
(row undecided_trials) and converts 450 kOhm with CLK high for 35 % and
65 % of its period (row duty_change).

The memory of section 22 was not traced to one device. With the decision
on CLK's rise the latch resets for a whole half period before each
decision, and the comparator bench finds the threshold right after a
decision at +16 mV equal to the one right after -16 mV, within the search's
bracket of 31 uV, in every one of 30 samples at tt, ss_cold and ff_hot (row
comparator_memory, at most 0.031 mV in the run that the README names). Row
offset_shift reads at most 0.030 mV at tt in that run.

24 Reset kick held on the preamp's load bias
=============================================

With the decision on CLK's rise, the sweep at tt read strobe_residual at
0.20 LSB against at most 0.1. The latch now resets on CLK's fall, 1 us
before the next decision, and its reset pulls both drains of its input
pair from VDDA to ground, which kicks the preamp outputs down by about
0.35 V in common mode. The eight triode loads hold 0.7 pF of channel
between load_gate and the outputs, so the kick reached load_gate, which is
fed by 1 uA alone and took about a microsecond to recover. The outputs
followed it, and through the input pair's overlap the plates moved by 20 uV
per 200 ns just before the decision (run 1, state 7). The settling estimate
reads a slow approach of that kind as up to 19 times its last step.

Two attempts were taken back. A reset device on the latch's tail left the
drift unchanged (0.0773 V of residue in run 1, state 7, read the same
steps to within 2 uV). Resetting the latch on CLK_SAR instead of CLK's fall
put the kick 1.8 us ahead of the decision and brought the residue's
estimate to 0.011 LSB over the first 11 runs, but in the comparator and
decision benches the latch's held decision then flipped in quiet stretches
before CLK_SAR in 18 to 26 of 30 samples at tt. That was not understood
and the latch keeps its reset on CLK's fall.

Four MOS capacitors of 0.88 pF now hold load_gate, so the kick that
reaches it is divided by six. In a conversion at 200 kOhm the residue's
last two steps at state 7 fell from 20 and 17 uV to 0.1 and 1.2 uV, and
strobe_residual reads 0.023, 0.032 and 0.026 LSB at tt, ss_cold and ff_hot
in the run that the README names.

25 CLK_SAR delay shortened for REF's settling
==============================================

The crossings record (doc/crossings.md) found REF at 700 kOhm 0.1025 LSB
from settled at the decision at ff with high passives and 70 C, against at
most 0.1, with t_d at 180 ns there. REF settles from the CLK_SAR edge until
CLK rises again, so every nanosecond of t_d beyond the decision is taken
from it. The delay's resistor is now 260 kOhm instead of 400 kOhm. At that
crossing t_d is 118 ns and REF reads 0.071 LSB, and at sf with low passives
and 0 C, where the delay is shortest, t_d is 81 ns and decision_margin
73 ns against at least 50.
