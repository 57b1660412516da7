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
