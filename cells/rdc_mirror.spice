* ==============================================================================
* rdc_mirror.spice : wide-swing cascoded PMOS current mirror
* ==============================================================================

.subckt rdc_mirror VDDA VSSA IBIAS SEN REF PTAIL

* ------------------------------------------------------------------------------
* Input branch
* ------------------------------------------------------------------------------
* The cascode gates sit one bias-resistor drop (about 0.2 V) below PTAIL, so
* every main device gets the same V_SD of about 0.27 V whatever its threshold.
* IBIAS itself is the cascode gate and reaches 0.18 V at ss, 1.62 V, 0 C.
xmain_in  input_drain  PTAIL  VDDA         VDDA  sky130_fd_pr__pfet_01v8  w=4  l=4  ad=1.16  as=1.16  pd=8.58  ps=8.58  $ unit, shared with the preamp tail
xcasc_in  PTAIL        IBIAS  input_drain  VDDA  sky130_fd_pr__pfet_01v8  w=4  l=1  ad=1.16  as=1.16  pd=8.58  ps=8.58  $ lower V_SG than the unit, adds to V_SD

xbias1  PTAIL     bias_mid  VSSA  sky130_fd_pr__res_high_po_0p69  l=200   $ 95 kOhm, 0.1 V at 1 uA, value not critical
xbias2  bias_mid  IBIAS     VSSA  sky130_fd_pr__res_high_po_0p69  l=200   $ 95 kOhm, 0.1 V at 1 uA, value not critical

* ------------------------------------------------------------------------------
* Sensor output, 1 uA
* ------------------------------------------------------------------------------
xmain_sen_top1  main_sen_mid1  PTAIL  VDDA  VDDA  sky130_fd_pr__pfet_01v8  w=4  l=4  ad=1.16  as=1.16  pd=8.58  ps=8.58
xmain_sen_bot1  sense_drain  PTAIL  main_sen_mid1  VDDA  sky130_fd_pr__pfet_01v8  w=4  l=4  ad=1.16  as=1.16  pd=8.58  ps=8.58
xmain_sen_top2  main_sen_mid2  PTAIL  VDDA  VDDA  sky130_fd_pr__pfet_01v8  w=4  l=4  ad=1.16  as=1.16  pd=8.58  ps=8.58
xmain_sen_bot2  sense_drain  PTAIL  main_sen_mid2  VDDA  sky130_fd_pr__pfet_01v8  w=4  l=4  ad=1.16  as=1.16  pd=8.58  ps=8.58
xcasc_sen  SEN          IBIAS  sense_drain  VDDA  sky130_fd_pr__pfet_01v8  w=4  l=1  ad=1.16  as=1.16  pd=8.58  ps=8.58  $ saturated to SEN = 0.9 V at 1.62 V

* ------------------------------------------------------------------------------
* Reference output, 4 x 1 uA
* ------------------------------------------------------------------------------
xmain_ref1_top1  main_ref1_mid1  PTAIL  VDDA  VDDA  sky130_fd_pr__pfet_01v8  w=4  l=4  ad=1.16  as=1.16  pd=8.58  ps=8.58
xmain_ref1_bot1  ref_drain1  PTAIL  main_ref1_mid1  VDDA  sky130_fd_pr__pfet_01v8  w=4  l=4  ad=1.16  as=1.16  pd=8.58  ps=8.58
xmain_ref1_top2  main_ref1_mid2  PTAIL  VDDA  VDDA  sky130_fd_pr__pfet_01v8  w=4  l=4  ad=1.16  as=1.16  pd=8.58  ps=8.58
xmain_ref1_bot2  ref_drain1  PTAIL  main_ref1_mid2  VDDA  sky130_fd_pr__pfet_01v8  w=4  l=4  ad=1.16  as=1.16  pd=8.58  ps=8.58
xcasc_ref1  REF         IBIAS  ref_drain1  VDDA  sky130_fd_pr__pfet_01v8  w=4  l=1  ad=1.16  as=1.16  pd=8.58  ps=8.58  $ same as the sensor cascode
xmain_ref2_top1  main_ref2_mid1  PTAIL  VDDA  VDDA  sky130_fd_pr__pfet_01v8  w=4  l=4  ad=1.16  as=1.16  pd=8.58  ps=8.58
xmain_ref2_bot1  ref_drain2  PTAIL  main_ref2_mid1  VDDA  sky130_fd_pr__pfet_01v8  w=4  l=4  ad=1.16  as=1.16  pd=8.58  ps=8.58
xmain_ref2_top2  main_ref2_mid2  PTAIL  VDDA  VDDA  sky130_fd_pr__pfet_01v8  w=4  l=4  ad=1.16  as=1.16  pd=8.58  ps=8.58
xmain_ref2_bot2  ref_drain2  PTAIL  main_ref2_mid2  VDDA  sky130_fd_pr__pfet_01v8  w=4  l=4  ad=1.16  as=1.16  pd=8.58  ps=8.58
xcasc_ref2  REF         IBIAS  ref_drain2  VDDA  sky130_fd_pr__pfet_01v8  w=4  l=1  ad=1.16  as=1.16  pd=8.58  ps=8.58  $ same as the sensor cascode
xmain_ref3_top1  main_ref3_mid1  PTAIL  VDDA  VDDA  sky130_fd_pr__pfet_01v8  w=4  l=4  ad=1.16  as=1.16  pd=8.58  ps=8.58
xmain_ref3_bot1  ref_drain3  PTAIL  main_ref3_mid1  VDDA  sky130_fd_pr__pfet_01v8  w=4  l=4  ad=1.16  as=1.16  pd=8.58  ps=8.58
xmain_ref3_top2  main_ref3_mid2  PTAIL  VDDA  VDDA  sky130_fd_pr__pfet_01v8  w=4  l=4  ad=1.16  as=1.16  pd=8.58  ps=8.58
xmain_ref3_bot2  ref_drain3  PTAIL  main_ref3_mid2  VDDA  sky130_fd_pr__pfet_01v8  w=4  l=4  ad=1.16  as=1.16  pd=8.58  ps=8.58
xcasc_ref3  REF         IBIAS  ref_drain3  VDDA  sky130_fd_pr__pfet_01v8  w=4  l=1  ad=1.16  as=1.16  pd=8.58  ps=8.58  $ same as the sensor cascode
xmain_ref4_top1  main_ref4_mid1  PTAIL  VDDA  VDDA  sky130_fd_pr__pfet_01v8  w=4  l=4  ad=1.16  as=1.16  pd=8.58  ps=8.58
xmain_ref4_bot1  ref_drain4  PTAIL  main_ref4_mid1  VDDA  sky130_fd_pr__pfet_01v8  w=4  l=4  ad=1.16  as=1.16  pd=8.58  ps=8.58
xmain_ref4_top2  main_ref4_mid2  PTAIL  VDDA  VDDA  sky130_fd_pr__pfet_01v8  w=4  l=4  ad=1.16  as=1.16  pd=8.58  ps=8.58
xmain_ref4_bot2  ref_drain4  PTAIL  main_ref4_mid2  VDDA  sky130_fd_pr__pfet_01v8  w=4  l=4  ad=1.16  as=1.16  pd=8.58  ps=8.58
xcasc_ref4  REF         IBIAS  ref_drain4  VDDA  sky130_fd_pr__pfet_01v8  w=4  l=1  ad=1.16  as=1.16  pd=8.58  ps=8.58  $ same as the sensor cascode

* ------------------------------------------------------------------------------
* PTAIL decoupling, 4.9 pF
* ------------------------------------------------------------------------------
* The gate is on VDDA and the n-well on PTAIL. Accumulation holds the full gate
* capacitance at every corner, where inversion would lose a third of it at ss.
* This narrows the band in which the input diode's noise reaches REF alone.
xdecap1  PTAIL  VDDA  PTAIL  PTAIL  sky130_fd_pr__pfet_01v8  w=10  l=10  ad=2.9  as=2.9  pd=20.58  ps=20.58  $ 0.82 pF
xdecap2  PTAIL  VDDA  PTAIL  PTAIL  sky130_fd_pr__pfet_01v8  w=10  l=10  ad=2.9  as=2.9  pd=20.58  ps=20.58  $ 0.82 pF
xdecap3  PTAIL  VDDA  PTAIL  PTAIL  sky130_fd_pr__pfet_01v8  w=10  l=10  ad=2.9  as=2.9  pd=20.58  ps=20.58  $ 0.82 pF
xdecap4  PTAIL  VDDA  PTAIL  PTAIL  sky130_fd_pr__pfet_01v8  w=10  l=10  ad=2.9  as=2.9  pd=20.58  ps=20.58  $ 0.82 pF
xdecap5  PTAIL  VDDA  PTAIL  PTAIL  sky130_fd_pr__pfet_01v8  w=10  l=10  ad=2.9  as=2.9  pd=20.58  ps=20.58  $ 0.82 pF
xdecap6  PTAIL  VDDA  PTAIL  PTAIL  sky130_fd_pr__pfet_01v8  w=10  l=10  ad=2.9  as=2.9  pd=20.58  ps=20.58  $ 0.82 pF

* ------------------------------------------------------------------------------
* IBIAS decoupling, 5 pF
* ------------------------------------------------------------------------------
* IBIAS is the gate of every cascode. Each step of REF couples into it
* through the cascodes' overlap, and the resistors pass that on to PTAIL.
* NMOS with the gate on VDDA and the channel on IBIAS stay inverted, and
* keep their full gate capacitance, while IBIAS is a threshold below VDDA.
xdecap_bias1  IBIAS  VDDA  IBIAS  VSSA  sky130_fd_pr__nfet_01v8  w=10  l=10  ad=2.9  as=2.9  pd=20.58  ps=20.58  $ 0.85 pF
xdecap_bias2  IBIAS  VDDA  IBIAS  VSSA  sky130_fd_pr__nfet_01v8  w=10  l=10  ad=2.9  as=2.9  pd=20.58  ps=20.58
xdecap_bias3  IBIAS  VDDA  IBIAS  VSSA  sky130_fd_pr__nfet_01v8  w=10  l=10  ad=2.9  as=2.9  pd=20.58  ps=20.58
xdecap_bias4  IBIAS  VDDA  IBIAS  VSSA  sky130_fd_pr__nfet_01v8  w=10  l=10  ad=2.9  as=2.9  pd=20.58  ps=20.58
xdecap_bias5  IBIAS  VDDA  IBIAS  VSSA  sky130_fd_pr__nfet_01v8  w=10  l=10  ad=2.9  as=2.9  pd=20.58  ps=20.58
xdecap_bias6  IBIAS  VDDA  IBIAS  VSSA  sky130_fd_pr__nfet_01v8  w=10  l=10  ad=2.9  as=2.9  pd=20.58  ps=20.58

.ends rdc_mirror
