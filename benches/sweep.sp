rdc resistor sweep

* ==============================================================================
* sweep.sp : resistor sweep through the whole converter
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

* Every point is its own transient from a DC operating point in track. The
* records "rdc ..." are turned into figures by rdc.sweep. The logic tracks
* for nine cycles, five more than the four of the architecture's table, so
* state s of that table starts at 5 us + 2 us (s + 4), CLK falls 1 us later
* and the latch strobes a set delay after that. A conversion takes 40 us.

.control
save v(SEN) v(VDDD) v(xtop.xcore.a) v(xtop.xcore.x) v(xtop.xcore.ref) i(vdda)
+ v(xtop.xcore.xlatch.clock)
+ v(DONE) v(CODE8) v(CODE7) v(CODE6) v(CODE5) v(CODE4) v(CODE3) v(CODE2)
+ v(CODE1) v(CODE0)

* ------------------------------------------------------------------------------
* Fold points
* ------------------------------------------------------------------------------
* 4 R_REF is found from the operating point at 436 kOhm, where the mirror
* ratio and R_REF are those of this corner.

alterparam rsen = 436k
reset
op
let rfold = 436k * v(xtop.xcore.ref) / v(sen)
let fold_low = rfold * (1 - 1.5 / 256)
let fold_high = rfold * (1 + 1.5 / 256)
set rlow = "$&fold_low"
set rhigh = "$&fold_high"
destroy all

* ------------------------------------------------------------------------------
* Conversions
* ------------------------------------------------------------------------------
* Runs 1 to 11 are the sweep, 12 and 13 the fold points, and run 14 holds
* START high at 700 kOhm for two conversions back to back. Waveforms are
* linearized on a 10 ns grid, so sample n is at n times 10 ns.

set points = ( 200k 250k 300k 350k 400k 450k 500k 550k 600k 650k 700k $rlow $rhigh 700k )
foreach run 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  set rs = $points[$run]
  if $run lt 14
    set conversions = 1
    alterparam tstart = 6.5u
  else
    set conversions = 2
    alterparam tstart = 100u
  end
  alterparam rsen = $rs
  reset
  let tstop = 3u + 40u * $conversions
  tran 10n $&tstop
  linearize

  let vth = v(vddd)[0] / 2

  * The latch decides when its own clock falls, a set delay after CLK falls.
  * The delay is taken at the MSB strobe and held for every later trial.
  meas tran strobe_time when v(xtop.xcore.xlatch.clock)=$&vth fall=1 td=23.5u
  let strobe_delay = floor((strobe_time - 24u) / 10n + 1e-6)
  let strobe_seconds = strobe_delay * 10n

  let track_a = abs(v(xtop.xcore.a)[0] - v(sen)[0])
  let track_x = abs(v(xtop.xcore.x)[0] - v(sen)[0])
  let vref0 = v(xtop.xcore.ref)[0]
  let sen0 = v(sen)[0]
  echo "rdc run $run rsen $rs conversions $conversions vref $&vref0 sen $&sen0 track_a $&track_a track_x $&track_x strobe $&strobe_seconds"
  let residue = v(xtop.xcore.a) - v(xtop.xcore.x)
  let reference = v(xtop.xcore.ref)

  let conversion = 1
  while conversion le $conversions
    let base = 1500 + 4000 * (conversion - 1)

    * CODE is valid from the start of state 14, read 1 us into it
    let read = base + 2700
    let code = 0
    let weight = 256
    foreach pin code8 code7 code6 code5 code4 code3 code2 code1 code0
      let level = v($pin)[read]
      if level gt vth
        let code = code + weight
      end
      let weight = weight / 2
    end
    echo "rdc code $run $&conversion $&code"

    * Residue 400 ns, 200 ns and 10 ns before the strobe, REF at the strobe.
    * The end of the cycle is no reference for settling, because the latch
    * has decided 0.1 to 0.27 us before it and its kick is still on A and X.
    let state = 5
    while state le 13
      let strobe = base + 200 * (state - 1) + 100 + strobe_delay - 1
      let at_strobe = residue[strobe]
      let early = residue[strobe - 40]
      let middle = residue[strobe - 20]
      echo "rdc residue $run $&conversion $&state $&early $&middle $&at_strobe"
      let ref_strobe = reference[strobe]
      echo "rdc reference $run $&conversion $&state $&ref_strobe"
      let state = state + 1
    end
    let conversion = conversion + 1
  end

  meas tran done_first when v(done)=$&vth rise=1
  echo "rdc done $run 1 $&done_first"
  if $conversions gt 1
    meas tran done_second when v(done)=$&vth rise=2
    echo "rdc done $run 2 $&done_second"
    meas tran idda avg i(vdda) from=5u to=45u
    let idda_ua = -1e6 * idda
    echo "rdc current $run $&idda_ua"
  end
  destroy all
end
echo "rdc end"
.endc

.end
