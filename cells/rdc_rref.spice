* ==============================================================================
* rdc_rref.spice : 109 kOhm reference resistor, res_high_po
* ==============================================================================

.subckt rdc_rref REF VSSA

* ------------------------------------------------------------------------------
* Active segments
* ------------------------------------------------------------------------------
* Eight equal segments of 58.01 um give 109.0 kOhm at tt, 25 C. The width is
* 1.41 um because narrower poly adds the corner's width spread to the sheet's.
xseg1  REF   tap1  VSSA  sky130_fd_pr__res_high_po_1p41  l=58.01   $ 13.6 kOhm each
xseg2  tap1  tap2  VSSA  sky130_fd_pr__res_high_po_1p41  l=58.01   $ 13.6 kOhm each
xseg3  tap2  tap3  VSSA  sky130_fd_pr__res_high_po_1p41  l=58.01   $ 13.6 kOhm each
xseg4  tap3  tap4  VSSA  sky130_fd_pr__res_high_po_1p41  l=58.01   $ 13.6 kOhm each
xseg5  tap4  tap5  VSSA  sky130_fd_pr__res_high_po_1p41  l=58.01   $ 13.6 kOhm each
xseg6  tap5  tap6  VSSA  sky130_fd_pr__res_high_po_1p41  l=58.01   $ 13.6 kOhm each
xseg7  tap6  tap7  VSSA  sky130_fd_pr__res_high_po_1p41  l=58.01   $ 13.6 kOhm each
xseg8  tap7  VSSA  VSSA  sky130_fd_pr__res_high_po_1p41  l=58.01   $ 13.6 kOhm each

* ------------------------------------------------------------------------------
* Dummy ends
* ------------------------------------------------------------------------------
xdummy1  VSSA  VSSA  VSSA  sky130_fd_pr__res_high_po_1p41  l=58.01   $ same etch as the outer segments
xdummy2  VSSA  VSSA  VSSA  sky130_fd_pr__res_high_po_1p41  l=58.01   $ same etch as the outer segments

.ends rdc_rref
