* ==============================================================================
* rdc_preamp.spice : PMOS preamplifier with replica-biased triode loads
* ==============================================================================

.subckt rdc_preamp VDDA VSSA PTAIL INP INN OUTP OUTN

* ------------------------------------------------------------------------------
* Tail, 8 x 1 uA
* ------------------------------------------------------------------------------
* No cascode, so that the tail keeps 0.2 V of V_SD with both inputs at
* 0.52 V at ss, 1.62 V and 0 C.
xtail1  common  PTAIL  VDDA  VDDA  sky130_fd_pr__pfet_01v8  w=4  l=4  ad=1.16  as=1.16  pd=8.58  ps=8.58  $ mirror unit
xtail2  common  PTAIL  VDDA  VDDA  sky130_fd_pr__pfet_01v8  w=4  l=4  ad=1.16  as=1.16  pd=8.58  ps=8.58
xtail3  common  PTAIL  VDDA  VDDA  sky130_fd_pr__pfet_01v8  w=4  l=4  ad=1.16  as=1.16  pd=8.58  ps=8.58
xtail4  common  PTAIL  VDDA  VDDA  sky130_fd_pr__pfet_01v8  w=4  l=4  ad=1.16  as=1.16  pd=8.58  ps=8.58
xtail5  common  PTAIL  VDDA  VDDA  sky130_fd_pr__pfet_01v8  w=4  l=4  ad=1.16  as=1.16  pd=8.58  ps=8.58
xtail6  common  PTAIL  VDDA  VDDA  sky130_fd_pr__pfet_01v8  w=4  l=4  ad=1.16  as=1.16  pd=8.58  ps=8.58
xtail7  common  PTAIL  VDDA  VDDA  sky130_fd_pr__pfet_01v8  w=4  l=4  ad=1.16  as=1.16  pd=8.58  ps=8.58
xtail8  common  PTAIL  VDDA  VDDA  sky130_fd_pr__pfet_01v8  w=4  l=4  ad=1.16  as=1.16  pd=8.58  ps=8.58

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

.ends rdc_preamp
