rdc conversion of one resistance for the model comparison

* ==============================================================================
* conversion.sp : one conversion through the whole converter
* ==============================================================================

* ==============================================================================
* Include
* ==============================================================================
* settings.spice sets rsen_run and the d_cosim model rdc_sar_logic, whose
* path to the built logic must be absolute. $ROOT is the project's root.

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/cells/rdc_core.spice
.include $ROOT/cells/rdc_top.spice
.include $ROOT/benches/converter.inc
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include settings.spice

* ==============================================================================
* Bridges
* ==============================================================================

.model rdc_to_logic   adc_bridge in_low={vddd/2} in_high={vddd/2}
.model rdc_from_logic dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2}
+ t_rise=0.3n t_fall=0.3n

.csparam rsen_value = {rsen_run}

* ==============================================================================
* Run
* ==============================================================================
* A transient from a DC operating point in track, as in the resistor sweep:
* START is taken by the edge at 5 us, the MSB is decided when CLK rises at
* 25 us and CODE is read at 42 us. The records "rdc ..." are those of the
* sweep, for run 1, and are read by rdc.model.

.control
save v(SEN) v(VDDD) v(xtop.xcore.a) v(xtop.xcore.x) v(xtop.xcore.ref)
+ v(DONE) v(CODE8) v(CODE7) v(CODE6) v(CODE5) v(CODE4) v(CODE3) v(CODE2)
+ v(CODE1) v(CODE0)

set rs = "$&rsen_value"
alterparam rsen = $rs
alterparam tstart = 6.5u
reset
tran 10n 43u
linearize

let vth = v(vddd)[0] / 2

* ------------------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------------------
* A and X must track SEN at the operating point, or the conversion starts
* from a charged array and reads off. The limit is that of the row op_track.

let track_a = abs(v(xtop.xcore.a)[0] - v(sen)[0])
let track_x = abs(v(xtop.xcore.x)[0] - v(sen)[0])
if (track_a gt 0.1m) | (track_x gt 0.1m)
  echo "error: A or X stands more than 0.1 mV from SEN at the operating point"
  quit 1
end

* ------------------------------------------------------------------------------
* Records
* ------------------------------------------------------------------------------
let vref0 = v(xtop.xcore.ref)[0]
let sen0 = v(sen)[0]
echo "rdc run 1 rsen $rs conversions 1 duty 0.5 vref $&vref0 sen $&sen0 track_a $&track_a track_x $&track_x"
let residue = v(xtop.xcore.a) - v(xtop.xcore.x)
let reference = v(xtop.xcore.ref)

* CODE is read 1 us into the last state
let read = 4200
let code = 0
let weight = 256
foreach pin code8 code7 code6 code5 code4 code3 code2 code1 code0
  let level = v($pin)[read]
  if level gt vth
    let code = code + weight
  end
  let weight = weight / 2
end
echo "rdc code 1 1 $&code"

* residue 400 ns, 200 ns and 10 ns before CLK rises, REF 10 ns before
let state = 5
while state le 13
  let decision = 1500 + 200 * state - 1
  let at_decision = residue[decision]
  let early = residue[decision - 40]
  let middle = residue[decision - 20]
  echo "rdc residue 1 1 $&state $&early $&middle $&at_decision"
  let ref_decision = reference[decision]
  echo "rdc reference 1 1 $&state $&ref_decision"
  let state = state + 1
end

meas tran done_first when v(done)=$&vth rise=1
echo "rdc done 1 1 $&done_first"
echo "rdc end"
.endc

.end
