* ==============================================================================
* rdc_top.spice : converter with kit buffers and cosimulated SAR logic
* ==============================================================================

* The deck defines the models rdc_sar_logic (d_cosim), rdc_to_logic
* (adc_bridge) and rdc_from_logic (dac_bridge), because only the deck knows
* where the built logic lies.

.subckt rdc_top VDDA VSSA VDDD VSSD IBIAS SEN CLK RST_N START DONE
+ CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0

* ------------------------------------------------------------------------------
* Inputs to the logic
* ------------------------------------------------------------------------------

xbclk    CLK      VSSD VSSD VDDD VDDD clk_b      sky130_fd_sc_hd__buf_2
xbsar    clk_sar  VSSD VSSD VDDD VDDD clk_sar_b  sky130_fd_sc_hd__buf_2
xbrst    RST_N  VSSD VSSD VDDD VDDD rst_b    sky130_fd_sc_hd__buf_1
xbstart  START  VSSD VSSD VDDD VDDD start_b  sky130_fd_sc_hd__buf_1
xbcomp   comp   VSSD VSSD VDDD VDDD comp_b   sky130_fd_sc_hd__buf_1

abin [clk_sar_b rst_b start_b comp_b] [d_clk d_rst d_start d_comp] rdc_to_logic

* ------------------------------------------------------------------------------
* SAR logic
* ------------------------------------------------------------------------------

asar [d_clk d_rst d_start d_comp]
+ [d_trk_n d_hold d_fold d_dac7 d_dac6 d_dac5 d_dac4 d_dac3 d_dac2 d_dac1 d_dac0
+  d_dum d_done d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1
+  d_code0] rdc_sar_logic

about [d_trk_n d_hold d_fold d_dac7 d_dac6 d_dac5 d_dac4 d_dac3 d_dac2 d_dac1
+  d_dac0 d_dum d_done d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2
+  d_code1 d_code0]
+ [l_trk_n l_hold l_fold l_dac7 l_dac6 l_dac5 l_dac4 l_dac3 l_dac2 l_dac1 l_dac0
+  l_dum l_done l_code8 l_code7 l_code6 l_code5 l_code4 l_code3 l_code2 l_code1
+  l_code0] rdc_from_logic

* ------------------------------------------------------------------------------
* Switch controls
* ------------------------------------------------------------------------------

* TRK leaves the logic active low and is inverted here, so the operating
* point, where every cosimulated output is low, is tracking.
xitrk    l_trk_n VSSD VSSD VDDD VDDD trk   sky130_fd_sc_hd__inv_2
xbhold   l_hold  VSSD VSSD VDDD VDDD hold  sky130_fd_sc_hd__buf_2
xbfold   l_fold  VSSD VSSD VDDD VDDD fold  sky130_fd_sc_hd__buf_2
xbdac7   l_dac7  VSSD VSSD VDDD VDDD dac7  sky130_fd_sc_hd__buf_2
xbdac6   l_dac6  VSSD VSSD VDDD VDDD dac6  sky130_fd_sc_hd__buf_2
xbdac5   l_dac5  VSSD VSSD VDDD VDDD dac5  sky130_fd_sc_hd__buf_2
xbdac4   l_dac4  VSSD VSSD VDDD VDDD dac4  sky130_fd_sc_hd__buf_2
xbdac3   l_dac3  VSSD VSSD VDDD VDDD dac3  sky130_fd_sc_hd__buf_2
xbdac2   l_dac2  VSSD VSSD VDDD VDDD dac2  sky130_fd_sc_hd__buf_2
xbdac1   l_dac1  VSSD VSSD VDDD VDDD dac1  sky130_fd_sc_hd__buf_2
xbdac0   l_dac0  VSSD VSSD VDDD VDDD dac0  sky130_fd_sc_hd__buf_2
xbdum    l_dum   VSSD VSSD VDDD VDDD dum   sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Analog core
* ------------------------------------------------------------------------------

* The comparator decides on the rise of CLK, and the logic is clocked by
* CLK_SAR, that rise delayed in the latch cell.
xcore VDDA VSSA IBIAS SEN clk_b trk hold fold
+ dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 dum comp clk_sar  rdc_core

* ------------------------------------------------------------------------------
* Outputs
* ------------------------------------------------------------------------------

xbdone   l_done  VSSD VSSD VDDD VDDD DONE   sky130_fd_sc_hd__buf_1
xbcode8  l_code8 VSSD VSSD VDDD VDDD CODE8  sky130_fd_sc_hd__buf_1
xbcode7  l_code7 VSSD VSSD VDDD VDDD CODE7  sky130_fd_sc_hd__buf_1
xbcode6  l_code6 VSSD VSSD VDDD VDDD CODE6  sky130_fd_sc_hd__buf_1
xbcode5  l_code5 VSSD VSSD VDDD VDDD CODE5  sky130_fd_sc_hd__buf_1
xbcode4  l_code4 VSSD VSSD VDDD VDDD CODE4  sky130_fd_sc_hd__buf_1
xbcode3  l_code3 VSSD VSSD VDDD VDDD CODE3  sky130_fd_sc_hd__buf_1
xbcode2  l_code2 VSSD VSSD VDDD VDDD CODE2  sky130_fd_sc_hd__buf_1
xbcode1  l_code1 VSSD VSSD VDDD VDDD CODE1  sky130_fd_sc_hd__buf_1
xbcode0  l_code0 VSSD VSSD VDDD VDDD CODE0  sky130_fd_sc_hd__buf_1

.ends rdc_top
