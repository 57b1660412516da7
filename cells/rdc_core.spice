* ==============================================================================
* rdc_core.spice : analog core of the resistance-to-digital converter
* ==============================================================================

.subckt rdc_core VDDA VSSA IBIAS SEN CLK TRK HOLD FOLD
+ DAC7 DAC6 DAC5 DAC4 DAC3 DAC2 DAC1 DAC0 DUM COMP CLK_SAR

* ------------------------------------------------------------------------------
* Bias and reference
* ------------------------------------------------------------------------------

xmirror  VDDA VSSA IBIAS SEN REF PTAIL  rdc_mirror
xrref    REF VSSA                      rdc_rref

* ------------------------------------------------------------------------------
* Sampling capacitor and array
* ------------------------------------------------------------------------------

xdrive   VDDA VSSA TRK HOLD FOLD DAC7 DAC6 DAC5 DAC4 DAC3 DAC2 DAC1 DAC0 DUM
+        top_on top_off b_ref_on b_ref_off b_vss_on sen_on
+        ref_on7 ref_on6 ref_on5 ref_on4 ref_on3 ref_on2 ref_on1 ref_on0 ref_on_dum
+        vss_on7 vss_on6 vss_on5 vss_on4 vss_on3 vss_on2 vss_on1 vss_on0 vss_on_dum
+        rdc_cdac_drive
xcdac    VDDA VSSA SEN REF A X top_on top_off b_ref_on b_ref_off b_vss_on sen_on
+        ref_on7 ref_on6 ref_on5 ref_on4 ref_on3 ref_on2 ref_on1 ref_on0 ref_on_dum
+        vss_on7 vss_on6 vss_on5 vss_on4 vss_on3 vss_on2 vss_on1 vss_on0 vss_on_dum
+        rdc_cdac

* ------------------------------------------------------------------------------
* Comparator
* ------------------------------------------------------------------------------

xpreamp  VDDA VSSA PTAIL A X OUTP OUTN    rdc_preamp
xlatch   VDDA VSSA CLK OUTP OUTN COMP CLK_SAR  rdc_latch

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
