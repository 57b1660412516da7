* ==============================================================================
* rdc_cdac_drive.spice : sampling delay, phase decode and switch drivers
* ==============================================================================

* ------------------------------------------------------------------------------
* Plate driver slice
* ------------------------------------------------------------------------------
* A plate goes to REF or VSSA only while converting, and each choice waits
* for the other switch's gate to fall, so REF is never shorted to VSSA.

.subckt rdc_cdac_slice VDDA VSSA CONVERT_B DAC REF_ON VSS_ON
xdac_inv_p  dac_b       DAC         VDDA        VDDA  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  $ twice n for balanced edges
xdac_inv_n  dac_b       DAC         VSSA        VSSA  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
xref_nor_p1 xref_nor_s1 CONVERT_B   VDDA        VDDA  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  $ minimum stack, edge not critical
xref_nor_p2 xref_nor_s2 dac_b       xref_nor_s1 VDDA  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xref_nor_p3 ref_req     VSS_ON      xref_nor_s2 VDDA  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xref_nor_n1 ref_req     CONVERT_B   VSSA        VSSA  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
xref_nor_n2 ref_req     dac_b       VSSA        VSSA  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
xref_nor_n3 ref_req     VSS_ON      VSSA        VSSA  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
xref_inv1_p ref_mid     ref_req     VDDA        VDDA  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xref_inv1_n ref_mid     ref_req     VSSA        VSSA  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
xref_inv2_p REF_ON      ref_mid     VDDA        VDDA  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xref_inv2_n REF_ON      ref_mid     VSSA        VSSA  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
xvss_nor_p1 xvss_nor_s1 CONVERT_B   VDDA        VDDA  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xvss_nor_p2 xvss_nor_s2 DAC         xvss_nor_s1 VDDA  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xvss_nor_p3 vss_req     REF_ON      xvss_nor_s2 VDDA  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xvss_nor_n1 vss_req     CONVERT_B   VSSA        VSSA  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
xvss_nor_n2 vss_req     DAC         VSSA        VSSA  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
xvss_nor_n3 vss_req     REF_ON      VSSA        VSSA  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
xvss_inv1_p vss_mid     vss_req     VDDA        VDDA  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xvss_inv1_n vss_mid     vss_req     VSSA        VSSA  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
xvss_inv2_p VSS_ON      vss_mid     VDDA        VDDA  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xvss_inv2_n VSS_ON      vss_mid     VSSA        VSSA  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
.ends rdc_cdac_slice

* ------------------------------------------------------------------------------
* Driver block
* ------------------------------------------------------------------------------

.subckt rdc_cdac_drive VDDA VSSA TRK HOLD FOLD DAC7 DAC6 DAC5 DAC4 DAC3 DAC2
+ DAC1 DAC0 DUM TOP_ON TOP_OFF B_REF_ON B_REF_OFF B_VSS_ON SEN_ON REF_ON7
+ REF_ON6 REF_ON5 REF_ON4 REF_ON3 REF_ON2 REF_ON1 REF_ON0 REF_ON_DUM VSS_ON7
+ VSS_ON6 VSS_ON5 VSS_ON4 VSS_ON3 VSS_ON2 VSS_ON1 VSS_ON0 VSS_ON_DUM

* ------------------------------------------------------------------------------
* Sampling delay
* ------------------------------------------------------------------------------
* Every logic line and the latch's reset switch on the rising edge of CLK,
* and their kick moves A, X, B, REF and SEN by up to 16 mV for some tens of
* ns. Sampling on that edge froze B and the plates at kicked values, which
* gave 1.3 mV of offset that moved 1.1 mV between 1.62 and 1.98 V. The fall
* of TRK is therefore delayed by about 250 ns, a 700 kOhm pull-up into
* 0.53 pF, before any plate or switch moves; its rise, which starts
* tracking, is not delayed.
xsample_pull_p   sample_mid    TRK           VDDA          VDDA  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xsample_r1       sample_mid    sample_r1     VSSA  sky130_fd_pr__res_high_po_0p35  l=175  $ 175 kOhm a segment
xsample_r2       sample_r1     sample_r2     VSSA  sky130_fd_pr__res_high_po_0p35  l=175
xsample_r3       sample_r2     sample_r3     VSSA  sky130_fd_pr__res_high_po_0p35  l=175
xsample_r4       sample_r3     sample_rc     VSSA  sky130_fd_pr__res_high_po_0p35  l=175
xsample_pull_n   sample_rc     TRK           VSSA          VSSA  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fast reset when TRK rises
xsample_cap      sample_rc     VDDA          sample_rc     VSSA  sky130_fd_pr__nfet_01v8  w=8    l=8    ad=2.32   as=2.32   pd=16.58 ps=16.58 $ inverted below 1 V, 0.53 pF
xsample_inv1_p   sample_1      sample_rc     VDDA          VDDA  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice n for balanced edges
xsample_inv1_n   sample_1      sample_rc     VSSA          VSSA  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xsample_inv2_p   trk_d_b       sample_1      VDDA          VDDA  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice n for balanced edges
xsample_inv2_n   trk_d_b       sample_1      VSSA          VSSA  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xsample_inv3_p   trk_d         trk_d_b       VDDA          VDDA  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice n for balanced edges
xsample_inv3_n   trk_d         trk_d_b       VSSA          VSSA  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* ------------------------------------------------------------------------------
* Track delay
* ------------------------------------------------------------------------------
* Two slow inverters, each pulled up by a long PMOS into a gate capacitor,
* delay the falling edge of the delayed TRK by a few ns at each tap. The
* first tap opens the top-plate switches, the second releases the bottom
* plates to REF and VSSA.

xdelay1_slow_p         trk_slow1     trk_d           VDDA          VDDA  sky130_fd_pr__pfet_01v8  w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, sets the delay
xdelay1_slow_n         trk_slow1     trk_d           VSSA          VSSA  sky130_fd_pr__nfet_01v8  w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, sets the rising delay
xdelay1_load           VSSA          trk_slow1     VSSA          VSSA  sky130_fd_pr__nfet_01v8  w=2    l=2    ad=0.58   as=0.58   pd=4.58 ps=4.58 $ gate capacitor, about 35 fF
xdelay1_out_p          trk_late1     trk_slow1     VDDA          VDDA  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice n for balanced edges
xdelay1_out_n          trk_late1     trk_slow1     VSSA          VSSA  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

xdelay2_slow_p         trk_slow2     trk_late1     VDDA          VDDA  sky130_fd_pr__pfet_01v8  w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, sets the delay
xdelay2_slow_n         trk_slow2     trk_late1     VSSA          VSSA  sky130_fd_pr__nfet_01v8  w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, sets the rising delay
xdelay2_load           VSSA          trk_slow2     VSSA          VSSA  sky130_fd_pr__nfet_01v8  w=2    l=2    ad=0.58   as=0.58   pd=4.58 ps=4.58 $ gate capacitor, about 35 fF
xdelay2_out_p          trk_late2     trk_slow2     VDDA          VDDA  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice n for balanced edges
xdelay2_out_n          trk_late2     trk_slow2     VSSA          VSSA  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* ------------------------------------------------------------------------------
* Phase decode
* ------------------------------------------------------------------------------

xtop_nor_p1            xtop_nor_s1   trk_d           VDDA          VDDA  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum stack, edge not critical
xtop_nor_p2            top_off       trk_late1     xtop_nor_s1   VDDA  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum stack, edge not critical
xtop_nor_n1            top_off       trk_d           VSSA          VSSA  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xtop_nor_n2            top_off       trk_late1     VSSA          VSSA  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xtop_inv_p             top_on        top_off       VDDA          VDDA  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice n for balanced edges
xtop_inv_n             top_on        top_off       VSSA          VSSA  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

xsen_nand_p1           sen_off       trk_d           VDDA          VDDA  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
xsen_nand_p2           sen_off       trk_late1     VDDA          VDDA  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
xsen_nand_n1           sen_off       trk_d           xsen_nand_s1  VSSA  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum stack, edge not critical
xsen_nand_n2           xsen_nand_s1  trk_late1     xsen_nand_s2          VSSA  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum stack, edge not critical
xsen_nand_p3           sen_off       plates_free   VDDA          VDDA  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
xsen_nand_n3           xsen_nand_s2  plates_free   VSSA          VSSA  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum stack, edge not critical
xsen_inv_p             sen_on        sen_off       VDDA          VDDA  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice n for balanced edges
xsen_inv_n             sen_on        sen_off       VSSA          VSSA  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* convert also falls at once when the undelayed TRK rises: the logic
* clears DAC on the same edge, and while trk_d lagged by a few ns the
* plates of an upper-half code went from REF to VSSA and pulled X to 0 V
* just before tracking, which drew 7 mV from SEN.
xconvert_nor_p0        xconvert_nor_s0 TRK           VDDA          VDDA  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum stack, edge not critical
xconvert_nor_p1        xconvert_nor_s1 trk_d         xconvert_nor_s0 VDDA  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum stack, edge not critical
xconvert_nor_p2        convert       trk_late2     xconvert_nor_s1 VDDA  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum stack, edge not critical
xconvert_nor_n0        convert       TRK           VSSA          VSSA  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xconvert_nor_n1        convert       trk_d         VSSA          VSSA  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xconvert_nor_n2        convert       trk_late2     VSSA          VSSA  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xconvert_inv_p         convert_b     convert       VDDA          VDDA  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice n for balanced edges
xconvert_inv_n         convert_b     convert       VSSA          VSSA  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* The plates return to SEN only after their REF and VSSA switches have let
* go: plates_free follows convert_b by four stages, one more than the path
* from convert_b to any plate switch's gate, so that a plate is never
* switched to SEN and to REF or VSSA at once when tracking starts.
xfree_inv1_p           free_1        convert_b     VDDA          VDDA  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice n for balanced edges
xfree_inv1_n           free_1        convert_b     VSSA          VSSA  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xfree_inv2_p           free_2        free_1        VDDA          VDDA  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice n for balanced edges
xfree_inv2_n           free_2        free_1        VSSA          VSSA  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xfree_inv3_p           free_3        free_2        VDDA          VDDA  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice n for balanced edges
xfree_inv3_n           free_3        free_2        VSSA          VSSA  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xfree_inv4_p           plates_free   free_3        VDDA          VDDA  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice n for balanced edges
xfree_inv4_n           plates_free   free_3        VSSA          VSSA  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* ------------------------------------------------------------------------------
* Driver of b
* ------------------------------------------------------------------------------
* b leaves REF in the hold cycle when the delayed TRK falls, with the
* plates, and returns when the bottom plates are released, after the
* top-plate switches have opened.

xfold_inv_p            fold_b        FOLD          VDDA          VDDA  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice n for balanced edges
xfold_inv_n            fold_b        FOLD          VSSA          VSSA  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xfloat_nand_p1         float_b       HOLD          VDDA          VDDA  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
xfloat_nand_p2         float_b       convert_b     VDDA          VDDA  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
xfloat_nand_n1         float_b       HOLD          xfloat_nand_s1 VSSA  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum stack, edge not critical
xfloat_nand_n2         xfloat_nand_s1 convert_b     xfloat_nand_s2          VSSA  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum stack, edge not critical
xfloat_nand_p3         float_b       trk_d_b       VDDA          VDDA  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
xfloat_nand_n3         xfloat_nand_s2 trk_d_b       VSSA          VSSA  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum stack, edge not critical
xfloat_inv_p           b_float       float_b       VDDA          VDDA  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice n for balanced edges
xfloat_inv_n           b_float       float_b       VSSA          VSSA  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

xb_ref_nor_p1          xb_ref_nor_s1 FOLD          VDDA          VDDA  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum stack, edge not critical
xb_ref_nor_p2          xb_ref_nor_s2 b_float       xb_ref_nor_s1 VDDA  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum stack, edge not critical
xb_ref_nor_p3          b_ref_req     b_vss_on      xb_ref_nor_s2 VDDA  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum stack, edge not critical
xb_ref_nor_n1          b_ref_req     FOLD          VSSA          VSSA  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xb_ref_nor_n2          b_ref_req     b_float       VSSA          VSSA  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xb_ref_nor_n3          b_ref_req     b_vss_on      VSSA          VSSA  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xb_ref_inv1_p          b_ref_off     b_ref_req     VDDA          VDDA  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice n for balanced edges
xb_ref_inv1_n          b_ref_off     b_ref_req     VSSA          VSSA  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xb_ref_inv2_p          b_ref_on      b_ref_off     VDDA          VDDA  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice n for balanced edges
xb_ref_inv2_n          b_ref_on      b_ref_off     VSSA          VSSA  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

xb_vss_nor_p1          xb_vss_nor_s1 fold_b        VDDA          VDDA  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum stack, edge not critical
xb_vss_nor_p2          b_vss_req     b_ref_on      xb_vss_nor_s1 VDDA  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum stack, edge not critical
xb_vss_nor_n1          b_vss_req     fold_b        VSSA          VSSA  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xb_vss_nor_n2          b_vss_req     b_ref_on      VSSA          VSSA  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xb_vss_inv1_p          b_vss_mid     b_vss_req     VDDA          VDDA  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice n for balanced edges
xb_vss_inv1_n          b_vss_mid     b_vss_req     VSSA          VSSA  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xb_vss_inv2_p          b_vss_on      b_vss_mid     VDDA          VDDA  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice n for balanced edges
xb_vss_inv2_n          b_vss_on      b_vss_mid     VSSA          VSSA  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* ------------------------------------------------------------------------------
* Plate drivers
* ------------------------------------------------------------------------------

xslice7    VDDA  VSSA  convert_b  DAC7  REF_ON7     VSS_ON7     rdc_cdac_slice
xslice6    VDDA  VSSA  convert_b  DAC6  REF_ON6     VSS_ON6     rdc_cdac_slice
xslice5    VDDA  VSSA  convert_b  DAC5  REF_ON5     VSS_ON5     rdc_cdac_slice
xslice4    VDDA  VSSA  convert_b  DAC4  REF_ON4     VSS_ON4     rdc_cdac_slice
xslice3    VDDA  VSSA  convert_b  DAC3  REF_ON3     VSS_ON3     rdc_cdac_slice
xslice2    VDDA  VSSA  convert_b  DAC2  REF_ON2     VSS_ON2     rdc_cdac_slice
xslice1    VDDA  VSSA  convert_b  DAC1  REF_ON1     VSS_ON1     rdc_cdac_slice
xslice0    VDDA  VSSA  convert_b  DAC0  REF_ON0     VSS_ON0     rdc_cdac_slice
xslice_dum VDDA  VSSA  convert_b  DUM   REF_ON_DUM  VSS_ON_DUM  rdc_cdac_slice

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
* Gate lines run from the driver row into the drawn core's switch row.

cwire_top_on   TOP_ON     VSSA  5f
cwire_top_off  TOP_OFF    VSSA  5f
cwire_sen_on   SEN_ON     VSSA  10f
cwire_b_ref    B_REF_ON   VSSA  3f
cwire_b_ref_p  B_REF_OFF  VSSA  3f
cwire_b_vss    B_VSS_ON   VSSA  3f

.ends rdc_cdac_drive
