* ==============================================================================
* rdc_core.spice : analog core of the resistance-to-digital converter
* ==============================================================================

.subckt rdc_core VDDA VSSA IBIAS SEN CLK TRK HOLD FOLD
+ DAC7 DAC6 DAC5 DAC4 DAC3 DAC2 DAC1 DAC0 DUM COMP

* ------------------------------------------------------------------------------
* Bias and reference
* ------------------------------------------------------------------------------

xmirror  VDDA VSSA IBIAS SEN REF PTAIL  rdc_mirror
xrref    REF VSSA                      rdc_rref

* ------------------------------------------------------------------------------
* Sampling capacitor and array
* ------------------------------------------------------------------------------

xcdac    VDDA VSSA SEN REF A X TRK HOLD FOLD
+        DAC7 DAC6 DAC5 DAC4 DAC3 DAC2 DAC1 DAC0 DUM  rdc_cdac

* ------------------------------------------------------------------------------
* Comparator
* ------------------------------------------------------------------------------

xpreamp  VDDA VSSA PTAIL A X OUTP OUTN    rdc_preamp
xlatch   VDDA VSSA CLK OUTP OUTN COMP     rdc_latch

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------

* A and X run as mirror images, so they get equal loads.
cwa      A      VSSA  20f
cwx      X      VSSA  20f
cwref    REF    VSSA  60f
cwsen    SEN    VSSA  60f
cwtail   PTAIL  VSSA  20f
cwoutp   OUTP   VSSA  5f
cwoutn   OUTN   VSSA  5f

.ends rdc_core
