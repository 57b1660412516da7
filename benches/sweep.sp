* rdc sweep : resistor sweep through the whole converter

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

* Every point is its own transient from a DC operating point in track. The
* records "rdc ..." are turned into figures by rdc.sweep. State s of a
* conversion starts at the rising edge 3 us + 2 us (s - 1); the comparator
* strobes on the falling edge 1 us later.

.control
set num_threads=1
save v(SEN) v(VDDD) v(xtop.xcore.a) v(xtop.xcore.x) v(xtop.xcore.ref) i(vdda)
+ v(DONE) v(CODE8) v(CODE7) v(CODE6) v(CODE5) v(CODE4) v(CODE3) v(CODE2)
+ v(CODE1) v(CODE0)

* Fold points, from the operating point at 436 kOhm
alterparam rsen = 436k
reset
op
let rfold = 436k * v(xtop.xcore.ref) / v(sen)
let fold_lo = rfold * (1 - 1.5 / 256)
let fold_hi = rfold * (1 + 1.5 / 256)
set rlo = "$&fold_lo"
set rhi = "$&fold_hi"
destroy all

* Eleven sweep points and two fold points convert once. The last run holds
* START high at 700 kOhm for two conversions back to back.
set points = ( 200k 250k 300k 350k 400k 450k 500k 550k 600k 650k 700k $rlo $rhi 700k )
let run = 0
foreach rs $points
  let run = run + 1
  if run < 14
    let conversions = 1
    alterparam tstart = 4.5u
  else
    let conversions = 2
    alterparam tstart = 100u
  end
  alterparam rsen = $rs
  reset
  let tstop = 1u + 30u * conversions
  tran 10n $&tstop

  let vth = v(vddd)[0] / 2
  let track_a = abs(v(xtop.xcore.a)[0] - v(sen)[0])
  let track_x = abs(v(xtop.xcore.x)[0] - v(sen)[0])
  let vref0 = v(xtop.xcore.ref)[0]
  let sen0 = v(sen)[0]
  echo "rdc run $&run rsen $rs conversions $&conversions vref $&vref0 sen $&sen0 track_a $&track_a track_x $&track_x"

  let conv = 1
  while conv <= conversions
    let base = 3u + 30u * (conv - 1)
    let tread = base + 27u
    let code = 0
    let weight = 256
    foreach pin code8 code7 code6 code5 code4 code3 code2 code1 code0
      meas tran level find v($pin) at=$&tread
      if level > vth
        let code = code + weight
      end
      let weight = weight / 2
    end
    echo "rdc code $&run $&conv $&code"

    let state = 5
    while state <= 13
      let tstrobe = base + 2u * (state - 1) + 1u - 2n
      let tsettle = base + 2u * state - 2n
      meas tran astrobe find v(xtop.xcore.a) at=$&tstrobe
      meas tran xstrobe find v(xtop.xcore.x) at=$&tstrobe
      meas tran asettle find v(xtop.xcore.a) at=$&tsettle
      meas tran xsettle find v(xtop.xcore.x) at=$&tsettle
      let rstrobe = astrobe - xstrobe
      let rsettle = asettle - xsettle
      echo "rdc residue $&run $&conv $&state $&rstrobe $&rsettle"
      let state = state + 1
    end
    let conv = conv + 1
  end

  meas tran tdone1 when v(done)=$&vth rise=1
  echo "rdc done $&run 1 $&tdone1"
  if conversions > 1
    meas tran tdone2 when v(done)=$&vth rise=2
    echo "rdc done $&run 2 $&tdone2"
    meas tran idda avg i(vdda) from=3u to=33u
    let idda_ua = -1e6 * idda
    echo "rdc current $&run $&idda_ua"
  end
  destroy all
end
echo "rdc end"
.endc

.end
