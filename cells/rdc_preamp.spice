.subckt rdc_preamp VDDA VSSA PTAIL INP INN OUTP OUTN
.ends
