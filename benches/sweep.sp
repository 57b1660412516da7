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
* records "rdc ..." are turned into figures by rdc.sweep. START is seen on
* the CLK edge at 5 us, and the logic tracks for nine cycles. The records
* number the states from the hold, state 4, so state s is cycle s + 5 of the
* architecture's table and starts at 5 us + 2 us (s + 4). The latch decides as
* CLK rises at the end of the state, and the logic registers COMP on CLK_SAR,
* t_d later. A conversion takes 40 us.

.control
save v(SEN) v(VDDD) v(CLK) v(xtop.xcore.a) v(xtop.xcore.x) v(xtop.xcore.ref) i(vdda)
+ v(xtop.clk_sar_b) v(xtop.comp_b) v(xtop.xcore.xlatch.set_n) v(xtop.xcore.xlatch.clear_n)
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
* Runs 1 to 11 are the sweep, and run 11 holds START high at 700 kOhm for a
* second conversion back to back. Runs 12 and 13 are the fold points, and
* runs 14 and 15 convert 450 kOhm with CLK high for 35 % and 65 % of its
* period. Waveforms are linearized on a 10 ns grid, so sample n is at n times
* 10 ns. Each run stops 100 ns after its last CODE read. The time step is
* held to the 10 ns of the grid: a longer step moves the residues by about
* 10 uV, which flips a code that lies that close to a decision.

set points = ( 200k 250k 300k 350k 400k 450k 500k 550k 600k 650k 700k $rlow $rhigh 450k 450k )
set duties = ( 0.5 0.5 0.5 0.5 0.5 0.5 0.5 0.5 0.5 0.5 0.5 0.5 0.5 0.35 0.65 )
foreach run 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  set rs = $points[$run]
  set duty = $duties[$run]
  if $run eq 11
    set conversions = 2
    alterparam tstart = 100u
  else
    set conversions = 1
    alterparam tstart = 6.5u
  end
  alterparam rsen = $rs
  alterparam duty = $duty
  reset
  let tstop = 2.1u + 40u * $conversions
  tran 10n $&tstop
  linearize

  let vth = v(vddd)[0] / 2
  let track_a = abs(v(xtop.xcore.a)[0] - v(sen)[0])
  let track_x = abs(v(xtop.xcore.x)[0] - v(sen)[0])
  let vref0 = v(xtop.xcore.ref)[0]
  let sen0 = v(sen)[0]
  echo "rdc run $run rsen $rs conversions $conversions duty $duty vref $&vref0 sen $&sen0 track_a $&track_a track_x $&track_x"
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

    * Residue 400 ns, 200 ns and 10 ns before CLK rises, and REF 10 ns
    * before. At the CLK_SAR edge that registers COMP, exactly one of the
    * latch's set and clear lines must be low and COMP, at the logic's
    * buffer, must agree with it.
    let state = 5
    while state le 13
      let clock_sample = base + 200 * state
      let decision = clock_sample - 1
      let at_decision = residue[decision]
      let early = residue[decision - 40]
      let middle = residue[decision - 20]
      echo "rdc residue $run $&conversion $&state $&early $&middle $&at_decision"
      let ref_decision = reference[decision]
      echo "rdc reference $run $&conversion $&state $&ref_decision"

      * A measure whose td lies just before the crossing reads nonsense on
      * the linearized grid, so both start 50 ns before the edge.
      let search_from = (clock_sample - 5) * 10n
      meas tran clk_edge when v(clk)=$&vth rise=1 td=$&search_from
      meas tran sar_edge when v(xtop.clk_sar_b)=$&vth rise=1 td=$&search_from
      let delay = sar_edge - clk_edge
      let registered = floor(sar_edge / 10n + 1e-6)
      let set_low = v(xtop.xcore.xlatch.set_n)[registered] lt vth
      let clear_low = v(xtop.xcore.xlatch.clear_n)[registered] lt vth
      let comp_high = v(xtop.comp_b)[registered] gt vth
      let decided = ((set_low + clear_low) eq 1) & (comp_high eq set_low)
      echo "rdc trial $run $&conversion $&state $&delay $&decided"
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
