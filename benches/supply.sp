rdc supply change

* ==============================================================================
* supply.sp : one resistance converted at both supply limits
* ==============================================================================

* ==============================================================================
* Include
* ==============================================================================

.include cells/rdc_core.spice
.include cells/rdc_top.spice
.include benches/converter.inc
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* ==============================================================================
* Logic and bridges
* ==============================================================================

.model rdc_sar_logic  d_cosim simulation="$ROOT/build/rtl/rdc_sar_cosim.so"
.model rdc_to_logic   adc_bridge in_low={vddd/2} in_high={vddd/2}
.model rdc_from_logic dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2}
+ t_rise=0.3n t_fall=0.3n

* ==============================================================================
* Runs
* ==============================================================================

* VDDA and VDDD move together. States are numbered as in the sweep, so state
* s is cycle s + 5 of the architecture's table, starts at 5 us + 2 us (s + 4)
* and is decided as CLK rises at its end. Each supply gets its own transient
* from a DC operating point in track, and rdc.supply turns the records into
* figures. Each run stops 100 ns after CODE is read.

.control
save v(SEN) v(VDDD) v(xtop.xcore.a) v(xtop.xcore.x) v(xtop.xcore.ref)
+ v(CODE8) v(CODE7) v(CODE6) v(CODE5) v(CODE4) v(CODE3) v(CODE2) v(CODE1)
+ v(CODE0)

alterparam rsen = 450k
foreach supply 1.62 1.98
  alterparam vdd = $supply
  alterparam vddd = $supply
  reset
  tran 10n 42.1u
  linearize

  let vth = v(vddd)[0] / 2
  let track_a = abs(v(xtop.xcore.a)[0] - v(sen)[0])
  let track_x = abs(v(xtop.xcore.x)[0] - v(sen)[0])
  let vref0 = v(xtop.xcore.ref)[0]
  let sen0 = v(sen)[0]

  * CODE read 1 us into state 14, residues of the last two trials 10 ns
  * before CLK rises to decide them (samples 3900 and 4100)
  let code = 0
  let weight = 256
  foreach pin code8 code7 code6 code5 code4 code3 code2 code1 code0
    let level = v($pin)[4200]
    if level gt vth
      let code = code + weight
    end
    let weight = weight / 2
  end
  let residue = v(xtop.xcore.a) - v(xtop.xcore.x)
  let residue_bit1 = residue[3899]
  let residue_bit0 = residue[4099]
  echo "rdc supply $supply $&code $&residue_bit1 $&residue_bit0 $&vref0 $&sen0 $&track_a $&track_x"
  destroy all
end
echo "rdc end"
.endc

.end
