* ==============================================================================
* converter.inc : supplies, sensor, clock and the converter for decks
* ==============================================================================

* ==============================================================================
* Parameters
* ==============================================================================

.param rsen   = 450k
.param tclk   = 2u
.param tedge  = 100p
.param tstart = 6.5u
.param duty   = 0.5

* ==============================================================================
* Options
* ==============================================================================

* KLU factors the converter's matrix faster than the default solver. Decks
* that include this file run transients only, and KLU must stay out of any
* .noise deck, where it breaks the analysis.
.option klu

* ==============================================================================
* Supplies and bias
* ==============================================================================

vdda   vdda_src 0 {vdd}
rvdda  vdda_src VDDA 2
cvdda  VDDA 0 100p
vddd   vddd_src 0 {vddd}
rvddd  vddd_src VDDD 2
cvddd  VDDD 0 100p

* 1 uA sink with the output resistance of an on-chip bias generator
ibias  IBIAS 0 1u
rbias  IBIAS 0 1g
cbias  IBIAS 0 1p

* ==============================================================================
* Sensor
* ==============================================================================

* Pad, ESD and lead capacitance across the electrodes
rsen   SEN 0 {rsen}
csen   SEN 0 20p

* ==============================================================================
* Clock, reset and start
* ==============================================================================

* Rising edges at 1, 3, 5 us, high for duty times the period. RST_N rises at
* 0.5 us and the logic's reset synchronizer lets go after the edge at 3 us,
* so the first edge that sees START is at 5 us.
vclk   clk_src 0 pulse(0 {vddd} {tclk/2} {tedge} {tedge} {tclk*duty-tedge} {tclk})
rclk   clk_src CLK 100
vrst   rst_src 0 pwl(0 0 0.5u 0 {0.5u+tedge} {vddd})
rrst   rst_src RST_N 100
vstart start_src 0 pwl(0 0 2u 0 {2u+tedge} {vddd} {tstart} {vddd} {tstart+tedge} 0)
rstart start_src START 100

* ==============================================================================
* DUT
* ==============================================================================

xtop VDDA 0 VDDD 0 IBIAS SEN CLK RST_N START DONE
+ CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 rdc_top

* Output pins drive a pad-side load
cdone  DONE  0 10f
ccode8 CODE8 0 10f
ccode7 CODE7 0 10f
ccode6 CODE6 0 10f
ccode5 CODE5 0 10f
ccode4 CODE4 0 10f
ccode3 CODE3 0 10f
ccode2 CODE2 0 10f
ccode1 CODE1 0 10f
ccode0 CODE0 0 10f

