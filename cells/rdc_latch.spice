.subckt rdc_latch VDDA VSSA CLK INP INN COMP
.ends
