* ==============================================================================
* rdc_preamp.spice : PMOS preamplifier with replica-biased triode loads
* ==============================================================================

.subckt rdc_preamp VDDA VSSA PTAIL INP INN OUTP OUTN

* ------------------------------------------------------------------------------
* Tail, 8 x 1 uA
* ------------------------------------------------------------------------------
* No cascode, so that the tail keeps 0.2 V of V_SD with both inputs at
* 0.52 V at ss, 1.62 V and 0 C. While tracking at 700 kOhm the tail is in
* triode, and the common source swings by 0.46 V at the hold step, so the
* tail gates have their own diode below and never share PTAIL, which also
* sets the 4 uA of REF.
xtail1  common  tail_gate  VDDA  VDDA  sky130_fd_pr__pfet_01v8  w=4  l=4  ad=1.16  as=1.16  pd=8.58  ps=8.58  $ mirror unit
xtail2  common  tail_gate  VDDA  VDDA  sky130_fd_pr__pfet_01v8  w=4  l=4  ad=1.16  as=1.16  pd=8.58  ps=8.58
xtail3  common  tail_gate  VDDA  VDDA  sky130_fd_pr__pfet_01v8  w=4  l=4  ad=1.16  as=1.16  pd=8.58  ps=8.58
xtail4  common  tail_gate  VDDA  VDDA  sky130_fd_pr__pfet_01v8  w=4  l=4  ad=1.16  as=1.16  pd=8.58  ps=8.58
xtail5  common  tail_gate  VDDA  VDDA  sky130_fd_pr__pfet_01v8  w=4  l=4  ad=1.16  as=1.16  pd=8.58  ps=8.58
xtail6  common  tail_gate  VDDA  VDDA  sky130_fd_pr__pfet_01v8  w=4  l=4  ad=1.16  as=1.16  pd=8.58  ps=8.58
xtail7  common  tail_gate  VDDA  VDDA  sky130_fd_pr__pfet_01v8  w=4  l=4  ad=1.16  as=1.16  pd=8.58  ps=8.58
xtail8  common  tail_gate  VDDA  VDDA  sky130_fd_pr__pfet_01v8  w=4  l=4  ad=1.16  as=1.16  pd=8.58  ps=8.58

* ------------------------------------------------------------------------------
* Input pair
* ------------------------------------------------------------------------------
* The n-well is on the common source, so the threshold does not follow the
* input common mode. INP and INN fingers alternate for a common-centroid row.
xinp1  OUTP  INP  common  common  sky130_fd_pr__pfet_01v8  w=17  l=0.35  ad=4.93  as=4.93  pd=34.58  ps=34.58  $ 47.6 um2 a side, 1.2 mV sigma
xinn1  OUTN  INN  common  common  sky130_fd_pr__pfet_01v8  w=17  l=0.35  ad=4.93  as=4.93  pd=34.58  ps=34.58
xinp2  OUTP  INP  common  common  sky130_fd_pr__pfet_01v8  w=17  l=0.35  ad=4.93  as=4.93  pd=34.58  ps=34.58  $ short for V_SG at ss, 0 C
xinn2  OUTN  INN  common  common  sky130_fd_pr__pfet_01v8  w=17  l=0.35  ad=4.93  as=4.93  pd=34.58  ps=34.58
xinp3  OUTP  INP  common  common  sky130_fd_pr__pfet_01v8  w=17  l=0.35  ad=4.93  as=4.93  pd=34.58  ps=34.58
xinn3  OUTN  INN  common  common  sky130_fd_pr__pfet_01v8  w=17  l=0.35  ad=4.93  as=4.93  pd=34.58  ps=34.58
xinp4  OUTP  INP  common  common  sky130_fd_pr__pfet_01v8  w=17  l=0.35  ad=4.93  as=4.93  pd=34.58  ps=34.58
xinn4  OUTN  INN  common  common  sky130_fd_pr__pfet_01v8  w=17  l=0.35  ad=4.93  as=4.93  pd=34.58  ps=34.58
xinp5  OUTP  INP  common  common  sky130_fd_pr__pfet_01v8  w=17  l=0.35  ad=4.93  as=4.93  pd=34.58  ps=34.58
xinn5  OUTN  INN  common  common  sky130_fd_pr__pfet_01v8  w=17  l=0.35  ad=4.93  as=4.93  pd=34.58  ps=34.58
xinp6  OUTP  INP  common  common  sky130_fd_pr__pfet_01v8  w=17  l=0.35  ad=4.93  as=4.93  pd=34.58  ps=34.58
xinn6  OUTN  INN  common  common  sky130_fd_pr__pfet_01v8  w=17  l=0.35  ad=4.93  as=4.93  pd=34.58  ps=34.58
xinp7  OUTP  INP  common  common  sky130_fd_pr__pfet_01v8  w=17  l=0.35  ad=4.93  as=4.93  pd=34.58  ps=34.58
xinn7  OUTN  INN  common  common  sky130_fd_pr__pfet_01v8  w=17  l=0.35  ad=4.93  as=4.93  pd=34.58  ps=34.58
xinp8  OUTP  INP  common  common  sky130_fd_pr__pfet_01v8  w=17  l=0.35  ad=4.93  as=4.93  pd=34.58  ps=34.58
xinn8  OUTN  INN  common  common  sky130_fd_pr__pfet_01v8  w=17  l=0.35  ad=4.93  as=4.93  pd=34.58  ps=34.58

* ------------------------------------------------------------------------------
* Load bias
* ------------------------------------------------------------------------------
* A ninth mirror unit feeds two NMOS in series with their gates on load_gate.
* The lower one is a load unit in triode, so every load unit carrying 1 uA
* sits at the same V_DS (0.32 to 0.44 V over supply, process and
* temperature). Gates on VDDA would let that V_DS double from 0 C to 70 C
* and starve the pair at an input common mode of 0.02 V.
xbias         load_gate  PTAIL      VDDA     VDDA  sky130_fd_pr__pfet_01v8  w=4    l=4   ad=1.16   as=1.16   pd=8.58  ps=8.58  $ mirror unit, 1 uA
xbias_top     load_gate  load_gate  replica  VSSA  sky130_fd_pr__nfet_01v8  w=0.5  l=4   ad=0.145  as=0.145  pd=1.58  ps=1.58  $ sets V_DS of the lower device
xbias_bottom  replica    load_gate  VSSA     VSSA  sky130_fd_pr__nfet_01v8  w=0.5  l=20  ad=0.145  as=0.145  pd=1.58  ps=1.58  $ one load unit

* The eight loads hold 0.7 pF of channel between load_gate and the outputs,
* so the latch's reset kick reached load_gate and took a microsecond to leave
* it, moving the outputs, and through the pair the plates, until the next
* decision. Four MOS capacitors hold load_gate still.
xdecap_load1  VSSA  load_gate  VSSA  VSSA  sky130_fd_pr__nfet_01v8  w=10  l=10  ad=2.9  as=2.9  pd=20.58  ps=20.58  $ 0.88 pF each, inverted at 1.2 V
xdecap_load2  VSSA  load_gate  VSSA  VSSA  sky130_fd_pr__nfet_01v8  w=10  l=10  ad=2.9  as=2.9  pd=20.58  ps=20.58
xdecap_load3  VSSA  load_gate  VSSA  VSSA  sky130_fd_pr__nfet_01v8  w=10  l=10  ad=2.9  as=2.9  pd=20.58  ps=20.58
xdecap_load4  VSSA  load_gate  VSSA  VSSA  sky130_fd_pr__nfet_01v8  w=10  l=10  ad=2.9  as=2.9  pd=20.58  ps=20.58

* ------------------------------------------------------------------------------
* Loads, 4 x 1 uA a side
* ------------------------------------------------------------------------------
xloadp1  OUTP  load_gate  VSSA  VSSA  sky130_fd_pr__nfet_01v8  w=0.5  l=20  ad=0.145  as=0.145  pd=1.58  ps=1.58  $ gain 8.5 to 10.6
xloadn1  OUTN  load_gate  VSSA  VSSA  sky130_fd_pr__nfet_01v8  w=0.5  l=20  ad=0.145  as=0.145  pd=1.58  ps=1.58
xloadp2  OUTP  load_gate  VSSA  VSSA  sky130_fd_pr__nfet_01v8  w=0.5  l=20  ad=0.145  as=0.145  pd=1.58  ps=1.58
xloadn2  OUTN  load_gate  VSSA  VSSA  sky130_fd_pr__nfet_01v8  w=0.5  l=20  ad=0.145  as=0.145  pd=1.58  ps=1.58
xloadp3  OUTP  load_gate  VSSA  VSSA  sky130_fd_pr__nfet_01v8  w=0.5  l=20  ad=0.145  as=0.145  pd=1.58  ps=1.58
xloadn3  OUTN  load_gate  VSSA  VSSA  sky130_fd_pr__nfet_01v8  w=0.5  l=20  ad=0.145  as=0.145  pd=1.58  ps=1.58
xloadp4  OUTP  load_gate  VSSA  VSSA  sky130_fd_pr__nfet_01v8  w=0.5  l=20  ad=0.145  as=0.145  pd=1.58  ps=1.58
xloadn4  OUTN  load_gate  VSSA  VSSA  sky130_fd_pr__nfet_01v8  w=0.5  l=20  ad=0.145  as=0.145  pd=1.58  ps=1.58

* ------------------------------------------------------------------------------
* Tail bias
* ------------------------------------------------------------------------------
* A tenth mirror unit sends 1 uA down an NMOS mirror into a diode of its
* own. What the common source couples into tail_gate ends in that diode
* and reaches PTAIL only through two drain overlaps.
xtail_copy    tail_sink  PTAIL      VDDA  VDDA  sky130_fd_pr__pfet_01v8  w=4  l=4  ad=1.16  as=1.16  pd=8.58  ps=8.58  $ mirror unit, 1 uA
xsink_diode   tail_sink  tail_sink  VSSA  VSSA  sky130_fd_pr__nfet_01v8  w=2  l=4  ad=0.58  as=0.58  pd=4.58  ps=4.58  $ long, 1:1 match not critical
xsink_out     tail_gate  tail_sink  VSSA  VSSA  sky130_fd_pr__nfet_01v8  w=2  l=4  ad=0.58  as=0.58  pd=4.58  ps=4.58
xtail_diode   tail_gate  tail_gate  VDDA  VDDA  sky130_fd_pr__pfet_01v8  w=4  l=4  ad=1.16  as=1.16  pd=8.58  ps=8.58  $ tail unit, sets 8 x 1 uA
xdecap_tail1  tail_gate  VDDA  tail_gate  tail_gate  sky130_fd_pr__pfet_01v8  w=10  l=10  ad=2.9  as=2.9  pd=20.58  ps=20.58  $ 0.82 pF in accumulation
xdecap_tail2  tail_gate  VDDA  tail_gate  tail_gate  sky130_fd_pr__pfet_01v8  w=10  l=10  ad=2.9  as=2.9  pd=20.58  ps=20.58
xdecap_tail3  tail_gate  VDDA  tail_gate  tail_gate  sky130_fd_pr__pfet_01v8  w=10  l=10  ad=2.9  as=2.9  pd=20.58  ps=20.58

* ------------------------------------------------------------------------------
* Output clamp
* ------------------------------------------------------------------------------
* Two diodes hold the differential output within about 0.8 V. Unclamped, a
* large residue drove one output to 1.4 V, the pair and the tail into
* triode, and the common source through 0.4 V at the fold. The clamps are
* off near balance, where the decisions are made.
xclamp_p  OUTP  OUTP  OUTN  VSSA  sky130_fd_pr__nfet_01v8  w=1  l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58  $ sinks the full 8 uA
xclamp_n  OUTN  OUTN  OUTP  VSSA  sky130_fd_pr__nfet_01v8  w=1  l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58

.ends rdc_preamp
