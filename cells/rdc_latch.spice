* ==============================================================================
* rdc_latch.spice : PMOS StrongARM latch and NAND SR latch
* ==============================================================================

.subckt rdc_latch VDDA VSSA CLK INP INN COMP CLK_SAR

* ------------------------------------------------------------------------------
* Latch clock
* ------------------------------------------------------------------------------
* One inverter, so the latch evaluates while CLK is high and resets while it
* is low.
xclock_n  clock  CLK  VSSA  VSSA  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  $ drives tail, 4 reset gates and the delay
xclock_p  clock  CLK  VDDA  VDDA  sky130_fd_pr__pfet_01v8  w=1.68  l=0.15  ad=0.4872  as=0.4872  pd=3.94  ps=3.94

* ------------------------------------------------------------------------------
* SAR clock
* ------------------------------------------------------------------------------
* CLK_SAR rises t_d after CLK, through 260 kOhm into 0.6 pF, so the SAR
* registers COMP only after the slowest decision has left the SR latch. Its
* fall follows CLK at once. t_d need only exceed the decision by the 50 ns of
* row decision_margin, and a longer one costs settling time alone: it runs
* from 81 ns (sf, low passives, 0 C) to 123 ns (fs, high passives, 70 C).
* With 400 kOhm, REF at 700 kOhm was 0.10 LSB from settled at ff with high
* passives and 70 C. The first inverter sees the slow ramp of the RC, so its
* threshold sets the spread: with minimum devices it moved t_d by 9 ns
* (sigma) at tt and by a third between the fs and sf corners. Devices of
* 1 um long hold the sigma near 1 ns.
xsar_pull_p  sar_mid  clock   VDDA  VDDA  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ minimum
xsar_r1      sar_mid  sar_r1  VSSA  sky130_fd_pr__res_high_po_0p35  l=130  $ 130 kOhm a segment
xsar_r2      sar_r1   sar_rc  VSSA  sky130_fd_pr__res_high_po_0p35  l=130
xsar_pull_n  sar_rc   clock   VSSA  VSSA  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ fast reset when CLK falls
xsar_cap     sar_rc   VDDA    sar_rc  VSSA  sky130_fd_pr__nfet_01v8  w=8     l=9     ad=2.32    as=2.32    pd=16.58  ps=16.58  $ inverted below 1 V, 0.60 pF
xsar_inv1_n  sar_b    sar_rc  VSSA  VSSA  sky130_fd_pr__nfet_01v8  w=1     l=1     ad=0.29    as=0.29    pd=2.58   ps=2.58   $ 1 um long, for the threshold's mismatch
xsar_inv1_p  sar_b    sar_rc  VDDA  VDDA  sky130_fd_pr__pfet_01v8  w=2     l=1     ad=0.58    as=0.58    pd=4.58   ps=4.58
xsar_inv2_n  CLK_SAR  sar_b   VSSA  VSSA  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ buf_2 input and wire
xsar_inv2_p  CLK_SAR  sar_b   VDDA  VDDA  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26

* ------------------------------------------------------------------------------
* StrongARM latch
* ------------------------------------------------------------------------------
* PMOS inputs, because the preamp outputs sit at 0.32 to 0.44 V. The side
* whose input is lower pulls its output high, so COMP is 1 when INP is below
* INN, that is when the preamp's INP is above its INN.
xtail      tail     clock  VDDA     VDDA  sky130_fd_pr__pfet_01v8  w=4  l=0.5  ad=1.16  as=1.16  pd=8.58   ps=8.58   $ sets the integration time
xinp1      drain_p  INP    tail     VDDA  sky130_fd_pr__pfet_01v8  w=8  l=0.5  ad=2.32  as=2.32  pd=16.58  ps=16.58  $ 24 um2 a side, 0.2 mV after the preamp gain
xinn1      drain_n  INN    tail     VDDA  sky130_fd_pr__pfet_01v8  w=8  l=0.5  ad=2.32  as=2.32  pd=16.58  ps=16.58
xinp2      drain_p  INP    tail     VDDA  sky130_fd_pr__pfet_01v8  w=8  l=0.5  ad=2.32  as=2.32  pd=16.58  ps=16.58
xinn2      drain_n  INN    tail     VDDA  sky130_fd_pr__pfet_01v8  w=8  l=0.5  ad=2.32  as=2.32  pd=16.58  ps=16.58
xinp3      drain_p  INP    tail     VDDA  sky130_fd_pr__pfet_01v8  w=8  l=0.5  ad=2.32  as=2.32  pd=16.58  ps=16.58
xinn3      drain_n  INN    tail     VDDA  sky130_fd_pr__pfet_01v8  w=8  l=0.5  ad=2.32  as=2.32  pd=16.58  ps=16.58
xinp4      drain_p  INP    tail     VDDA  sky130_fd_pr__pfet_01v8  w=8  l=0.5  ad=2.32  as=2.32  pd=16.58  ps=16.58
xinn4      drain_n  INN    tail     VDDA  sky130_fd_pr__pfet_01v8  w=8  l=0.5  ad=2.32  as=2.32  pd=16.58  ps=16.58
xinp5      drain_p  INP    tail     VDDA  sky130_fd_pr__pfet_01v8  w=8  l=0.5  ad=2.32  as=2.32  pd=16.58  ps=16.58
xinn5      drain_n  INN    tail     VDDA  sky130_fd_pr__pfet_01v8  w=8  l=0.5  ad=2.32  as=2.32  pd=16.58  ps=16.58
xinp6      drain_p  INP    tail     VDDA  sky130_fd_pr__pfet_01v8  w=8  l=0.5  ad=2.32  as=2.32  pd=16.58  ps=16.58
xinn6      drain_n  INN    tail     VDDA  sky130_fd_pr__pfet_01v8  w=8  l=0.5  ad=2.32  as=2.32  pd=16.58  ps=16.58
xcross_pp  out_p    out_n  drain_p  VDDA  sky130_fd_pr__pfet_01v8  w=4  l=0.5  ad=1.16  as=1.16  pd=8.58   ps=8.58   $ next to the pair in offset
xcross_pn  out_n    out_p  drain_n  VDDA  sky130_fd_pr__pfet_01v8  w=4  l=0.5  ad=1.16  as=1.16  pd=8.58   ps=8.58
xcross_np  out_p    out_n  VSSA     VSSA  sky130_fd_pr__nfet_01v8  w=2  l=0.5  ad=0.58  as=0.58  pd=4.58   ps=4.58   $ regeneration, minor in offset
xcross_nn  out_n    out_p  VSSA     VSSA  sky130_fd_pr__nfet_01v8  w=2  l=0.5  ad=0.58  as=0.58  pd=4.58   ps=4.58

* ------------------------------------------------------------------------------
* Reset switches
* ------------------------------------------------------------------------------
xreset_drain_p  drain_p  clock  VSSA  VSSA  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  $ minimum
xreset_drain_n  drain_n  clock  VSSA  VSSA  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
xreset_out_p    out_p    clock  VSSA  VSSA  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
xreset_out_n    out_n    clock  VSSA  VSSA  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42

* ------------------------------------------------------------------------------
* Output inverters
* ------------------------------------------------------------------------------
* Both outputs rise together before they split. A weak NMOS puts the
* threshold above mid-supply, so only the winning side sets the SR latch.
xset_p    set_n    out_p  VDDA  VDDA  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58  $ strong pull-up
xset_n    set_n    out_p  VSSA  VSSA  sky130_fd_pr__nfet_01v8  w=0.42  l=0.5   ad=0.1218  as=0.1218  pd=1.42  ps=1.42  $ weak pull-down
xclear_p  clear_n  out_n  VDDA  VDDA  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58
xclear_n  clear_n  out_n  VSSA  VSSA  sky130_fd_pr__nfet_01v8  w=0.42  l=0.5   ad=0.1218  as=0.1218  pd=1.42  ps=1.42

* ------------------------------------------------------------------------------
* NAND SR latch
* ------------------------------------------------------------------------------
* Holds the decision through the reset phase.
xq_pa    q        set_n    VDDA     VDDA  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xq_pb    q        q_n      VDDA     VDDA  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xq_na    q        set_n    q_mid    VSSA  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xq_nb    q_mid    q_n      VSSA     VSSA  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xq_n_pa  q_n      clear_n  VDDA     VDDA  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xq_n_pb  q_n      q        VDDA     VDDA  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xq_n_na  q_n      clear_n  q_n_mid  VSSA  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xq_n_nb  q_n_mid  q        VSSA     VSSA  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26

* ------------------------------------------------------------------------------
* Output driver
* ------------------------------------------------------------------------------
xcomp_p  COMP  q_n  VDDA  VDDA  sky130_fd_pr__pfet_01v8  w=1.26  l=0.15  ad=0.3654  as=0.3654  pd=3.1   ps=3.1   $ buf_1 input and wire, 7 fF
xcomp_n  COMP  q_n  VSSA  VSSA  sky130_fd_pr__nfet_01v8  w=0.63  l=0.15  ad=0.1827  as=0.1827  pd=1.84  ps=1.84

.ends rdc_latch
