* ==============================================================================
* rdc_cdac.spice : sampling capacitor, binary array and their switches
* ==============================================================================

* ------------------------------------------------------------------------------
* Unit groups
* ------------------------------------------------------------------------------
* Every unit is its own kit instance, so mismatch is drawn unit by unit even
* where a group is instanced many times. Nothing here says where a unit lies;
* the layout script's centroid map does.

.subckt rdc_cdac_quad TOP BOTTOM
xunit1  TOP  BOTTOM  sky130_fd_pr__cap_mim_m3_1  w=2  l=2  $ smallest kit unit, 1.4 % sigma
xunit2  TOP  BOTTOM  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
xunit3  TOP  BOTTOM  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
xunit4  TOP  BOTTOM  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
.ends rdc_cdac_quad

.subckt rdc_cdac_row TOP BOTTOM
xquad1  TOP  BOTTOM  rdc_cdac_quad
xquad2  TOP  BOTTOM  rdc_cdac_quad
xquad3  TOP  BOTTOM  rdc_cdac_quad
xquad4  TOP  BOTTOM  rdc_cdac_quad
.ends rdc_cdac_row

* ------------------------------------------------------------------------------
* Drawn core
* ------------------------------------------------------------------------------

.subckt rdc_cdac VDDA VSSA SEN REF A X TOP_ON TOP_OFF B_REF_ON B_REF_OFF
+ B_VSS_ON SEN_ON REF_ON7 REF_ON6 REF_ON5 REF_ON4 REF_ON3 REF_ON2 REF_ON1
+ REF_ON0 REF_ON_DUM VSS_ON7 VSS_ON6 VSS_ON5 VSS_ON4 VSS_ON3 VSS_ON2 VSS_ON1
+ VSS_ON0 VSS_ON_DUM

* ------------------------------------------------------------------------------
* Sampling capacitor C_S, 16 x 16 units
* ------------------------------------------------------------------------------
* Top plate A, bottom plate b. The block mirrors the array block about the
* comparator.

xsample1   A  b  rdc_cdac_row
xsample2   A  b  rdc_cdac_row
xsample3   A  b  rdc_cdac_row
xsample4   A  b  rdc_cdac_row
xsample5   A  b  rdc_cdac_row
xsample6   A  b  rdc_cdac_row
xsample7   A  b  rdc_cdac_row
xsample8   A  b  rdc_cdac_row
xsample9   A  b  rdc_cdac_row
xsample10  A  b  rdc_cdac_row
xsample11  A  b  rdc_cdac_row
xsample12  A  b  rdc_cdac_row
xsample13  A  b  rdc_cdac_row
xsample14  A  b  rdc_cdac_row
xsample15  A  b  rdc_cdac_row
xsample16  A  b  rdc_cdac_row

* ------------------------------------------------------------------------------
* Binary array, 16 x 16 units
* ------------------------------------------------------------------------------
* Bit k holds 2^k units, and the dummy one unit, so the array equals C_S.

xbit7_1   X  plate_7      rdc_cdac_row
xbit7_2   X  plate_7      rdc_cdac_row
xbit7_3   X  plate_7      rdc_cdac_row
xbit7_4   X  plate_7      rdc_cdac_row
xbit7_5   X  plate_7      rdc_cdac_row
xbit7_6   X  plate_7      rdc_cdac_row
xbit7_7   X  plate_7      rdc_cdac_row
xbit7_8   X  plate_7      rdc_cdac_row
xbit6_1   X  plate_6      rdc_cdac_row
xbit6_2   X  plate_6      rdc_cdac_row
xbit6_3   X  plate_6      rdc_cdac_row
xbit6_4   X  plate_6      rdc_cdac_row
xbit5_1   X  plate_5      rdc_cdac_row
xbit5_2   X  plate_5      rdc_cdac_row
xbit4     X  plate_4      rdc_cdac_row
xbit3_1   X  plate_3      rdc_cdac_quad
xbit3_2   X  plate_3      rdc_cdac_quad
xbit2     X  plate_2      rdc_cdac_quad
xbit1_1   X  plate_1      sky130_fd_pr__cap_mim_m3_1  w=2  l=2
xbit1_2   X  plate_1      sky130_fd_pr__cap_mim_m3_1  w=2  l=2
xbit0     X  plate_0      sky130_fd_pr__cap_mim_m3_1  w=2  l=2
xdummy    X  plate_dummy  sky130_fd_pr__cap_mim_m3_1  w=2  l=2  $ completes 256 units, on REF for the MSB trial

* ------------------------------------------------------------------------------
* Dummy rings
* ------------------------------------------------------------------------------
* One ring of 68 units round each block, both plates on VSSA, so the outer
* units of C_S and of the array etch like the inner ones.

xring_sample1  VSSA  VSSA  rdc_cdac_row
xring_sample2  VSSA  VSSA  rdc_cdac_row
xring_sample3  VSSA  VSSA  rdc_cdac_row
xring_sample4  VSSA  VSSA  rdc_cdac_row
xring_sample5  VSSA  VSSA  rdc_cdac_quad
xring_array1   VSSA  VSSA  rdc_cdac_row
xring_array2   VSSA  VSSA  rdc_cdac_row
xring_array3   VSSA  VSSA  rdc_cdac_row
xring_array4   VSSA  VSSA  rdc_cdac_row
xring_array5   VSSA  VSSA  rdc_cdac_quad

* ------------------------------------------------------------------------------
* Top-plate switches
* ------------------------------------------------------------------------------
* S_A and S_X are exact copies with the same gate nets, so their injection
* and junction load cancel in A - X. The PMOS halves conduct only when SEN
* rises past about 0.8 V (an open sensor), where the NMOS alone would stop.

xswitch_a    A  TOP_ON   SEN  VSSA  sky130_fd_pr__nfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58  $ 20 kOhm at SEN 0.7 V, ss, 0 C
xswitch_a_p  A  TOP_OFF  SEN  VDDA  sky130_fd_pr__pfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58  $ same size, injection partly cancels
xswitch_x    X  TOP_ON   SEN  VSSA  sky130_fd_pr__nfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58  $ copy of xswitch_a
xswitch_x_p  X  TOP_OFF  SEN  VDDA  sky130_fd_pr__pfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58  $ copy of xswitch_a_p

* ------------------------------------------------------------------------------
* Bottom-plate switches
* ------------------------------------------------------------------------------

xswitch_b_ref    b  B_REF_ON   REF   VSSA  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  $ minimum, C_S sees only A's load
xswitch_b_ref_p  b  B_REF_OFF  REF   VDDA  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  $ conducts where B_REF_ON is weak
xswitch_b_vss    b  B_VSS_ON   VSSA  VSSA  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  $ minimum, C_S sees only A's load

xswitch_sen7    plate_7      SEN_ON      SEN   VSSA  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  $ minimum, plates track for 18 us
xswitch_ref7    plate_7      REF_ON7     REF   VSSA  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  $ 7 kOhm, far below R_REF
xswitch_vss7    plate_7      VSS_ON7     VSSA  VSSA  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  $ minimum, full gate drive
xswitch_sen6    plate_6      SEN_ON      SEN   VSSA  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
xswitch_ref6    plate_6      REF_ON6     REF   VSSA  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
xswitch_vss6    plate_6      VSS_ON6     VSSA  VSSA  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
xswitch_sen5    plate_5      SEN_ON      SEN   VSSA  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
xswitch_ref5    plate_5      REF_ON5     REF   VSSA  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
xswitch_vss5    plate_5      VSS_ON5     VSSA  VSSA  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
xswitch_sen4    plate_4      SEN_ON      SEN   VSSA  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
xswitch_ref4    plate_4      REF_ON4     REF   VSSA  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
xswitch_vss4    plate_4      VSS_ON4     VSSA  VSSA  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
xswitch_sen3    plate_3      SEN_ON      SEN   VSSA  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
xswitch_ref3    plate_3      REF_ON3     REF   VSSA  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
xswitch_vss3    plate_3      VSS_ON3     VSSA  VSSA  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
xswitch_sen2    plate_2      SEN_ON      SEN   VSSA  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
xswitch_ref2    plate_2      REF_ON2     REF   VSSA  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
xswitch_vss2    plate_2      VSS_ON2     VSSA  VSSA  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
xswitch_sen1    plate_1      SEN_ON      SEN   VSSA  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
xswitch_ref1    plate_1      REF_ON1     REF   VSSA  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
xswitch_vss1    plate_1      VSS_ON1     VSSA  VSSA  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
xswitch_sen0    plate_0      SEN_ON      SEN   VSSA  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
xswitch_ref0    plate_0      REF_ON0     REF   VSSA  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
xswitch_vss0    plate_0      VSS_ON0     VSSA  VSSA  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
xswitch_sen_dum plate_dummy  SEN_ON      SEN   VSSA  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
xswitch_ref_dum plate_dummy  REF_ON_DUM  REF   VSSA  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
xswitch_vss_dum plate_dummy  VSS_ON_DUM  VSSA  VSSA  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42

.ends rdc_cdac
