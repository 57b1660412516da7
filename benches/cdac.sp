rdc_cdac sampling, fold and settling testbench

* ==============================================================================
* cdac.sp : sampling capacitor and array through hold, fold and bit trials
* ==============================================================================

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
* R_SEN is set to 4 R_REF (436 kOhm) so that V_SEN equals V_REF. The fold step
* is then read at balance, where the voltage dependence of the comparator's
* gate capacitance cannot pose as a step. The trial code dbal balances the
* residue after the fold, and is 0 here and 155 in the 700 kOhm run.

.param rref   = 109k
.param rsen   = {4*rref}
.param fbal   = {min(1, floor(rsen/(4*rref) + 1e-6))}
.param dbal   = {max(0, min(255, floor(256*(rsen/(4*rref) - fbal) + 0.5)))}
.param vh     = {vddd}
.param b7     = {floor(dbal/128) - 2*floor(dbal/256)}
.param b6     = {floor(dbal/64)  - 2*floor(dbal/128)}
.param b5     = {floor(dbal/32)  - 2*floor(dbal/64)}
.param b4     = {floor(dbal/16)  - 2*floor(dbal/32)}
.param b3     = {floor(dbal/8)   - 2*floor(dbal/16)}
.param b2     = {floor(dbal/4)   - 2*floor(dbal/8)}
.param b1     = {floor(dbal/2)   - 2*floor(dbal/4)}
.param b0     = {dbal            - 2*floor(dbal/2)}

* ------------------------------------------------------------------------------
* Options
* ------------------------------------------------------------------------------
* Gear integration, because the trapezoidal rule rings point to point on REF,
* a 109 kOhm node with little capacitance that is switched onto the array.

.options method=gear

* ------------------------------------------------------------------------------
* Supplies and sensor
* ------------------------------------------------------------------------------
* The bench currents come from their own rail so that vdda carries the cell's
* current alone.

vdda      vdda      0         {vdd}
vbias     vbias     0         {vdd}
isen      vbias     sen       dc 1u
rsen      sen       0         {rsen}
csen      sen       0         20p
iref      vbias     ref       dc 4u

* Stand-in for rdc_rref until that cell is complete
rref      ref       0         {rref}

* ------------------------------------------------------------------------------
* Comparator input load
* ------------------------------------------------------------------------------
* One preamp input device on each of A and X approximates the preamp's input
* capacitance, including its change with gate voltage.

vpre_src  pre_src   0         1.3
vpre_drn  pre_drn   0         0.5
xload_a   pre_drn   a         pre_src   pre_src   sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xload_x   pre_drn   x         pre_src   pre_src   sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* ------------------------------------------------------------------------------
* Control sequence
* ------------------------------------------------------------------------------
* Edges every 2 us with the strobe 1 us later. Cycles: 0 to 3 track, 4 hold,
* 5 MSB trial (FF and dummy), 6 fold with 00, 7 fold with 80, 8 fold with
* dbal, 9 no fold with 00, 10 with 80, 11 with 40.

vtrk      trk_in    0         pwl(0 {vh} 8u {vh} 8.0001u 0)
vhold     hold_in   0         pwl(0 0 8u 0 8.0001u {vh} 10u {vh} 10.0001u 0)
vfold     fold_in   0         pwl(0 0 12u 0 12.0001u {vh} 16u {vh} 16.0001u {vh*fbal} 18u {vh*fbal} 18.0001u 0)
vdac7     dac7_in   0         pwl(0 0 10u 0 10.0001u {vh} 12u {vh} 12.0001u 0 14u 0 14.0001u {vh} 16u {vh} 16.0001u {vh*b7} 18u {vh*b7} 18.0001u 0 20u 0 20.0001u {vh} 22u {vh} 22.0001u 0)
vdac6     dac6_in   0         pwl(0 0 10u 0 10.0001u {vh} 12u {vh} 12.0001u 0 16u 0 16.0001u {vh*b6} 18u {vh*b6} 18.0001u 0 22u 0 22.0001u {vh})
vdac5     dac5_in   0         pwl(0 0 10u 0 10.0001u {vh} 12u {vh} 12.0001u 0 16u 0 16.0001u {vh*b5} 18u {vh*b5} 18.0001u 0)
vdac4     dac4_in   0         pwl(0 0 10u 0 10.0001u {vh} 12u {vh} 12.0001u 0 16u 0 16.0001u {vh*b4} 18u {vh*b4} 18.0001u 0)
vdac3     dac3_in   0         pwl(0 0 10u 0 10.0001u {vh} 12u {vh} 12.0001u 0 16u 0 16.0001u {vh*b3} 18u {vh*b3} 18.0001u 0)
vdac2     dac2_in   0         pwl(0 0 10u 0 10.0001u {vh} 12u {vh} 12.0001u 0 16u 0 16.0001u {vh*b2} 18u {vh*b2} 18.0001u 0)
vdac1     dac1_in   0         pwl(0 0 10u 0 10.0001u {vh} 12u {vh} 12.0001u 0 16u 0 16.0001u {vh*b1} 18u {vh*b1} 18.0001u 0)
vdac0     dac0_in   0         pwl(0 0 10u 0 10.0001u {vh} 12u {vh} 12.0001u 0 16u 0 16.0001u {vh*b0} 18u {vh*b0} 18.0001u 0)
vdum      dum_in    0         pwl(0 0 10u 0 10.0001u {vh} 12u {vh} 12.0001u 0)

rtrk      trk_in    trk       1k
rhold     hold_in   hold      1k
rfold     fold_in   fold      1k
rdac7     dac7_in   dac7      1k
rdac6     dac6_in   dac6      1k
rdac5     dac5_in   dac5      1k
rdac4     dac4_in   dac4      1k
rdac3     dac3_in   dac3      1k
rdac2     dac2_in   dac2      1k
rdac1     dac1_in   dac1      1k
rdac0     dac0_in   dac0      1k
rdum      dum_in    dum       1k

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------

xdut vdda 0 sen ref a x trk hold fold dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 dum rdc_cdac

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------

vcode     code      0         {fbal + dbal/256}

.control
save v(a) v(x) v(sen) v(ref) v(code) i(vdda)

* cycle k starts at sample 200 k; strobe at +100, end of cycle at +199
let run = 0
while run lt 2
  if run gt 0
    alterparam rsen = 700k
    reset
  end

  op
  let error_a = abs(v(a) - v(sen))
  let error_x = abs(v(x) - v(sen))
  let track_error = 1000*((error_a gt error_x)*error_a + (error_a le error_x)*error_x)
  if run eq 0
    echo "track_error_mv = $&track_error"
  else
    echo "track_error_700k_mv = $&track_error"
  end

  tran 10n 24u
  linearize v(a) v(x) v(sen) v(ref) v(code) i(vdda)
  let code = v(code)[0]
  let residue = v(a) - v(x)
  let vsen = v(sen)[799]
  let vref = v(ref)[799]
  let lsb = vref/256

  * array gain onto X, from the end of the hold and of the MSB trial
  let gain = (v(x)[1199] - v(x)[999])/vref

  * MSB trial against the fold with 00
  let fold_step = (residue[1100] - residue[1300])/lsb

  * sampling error, from the trial nearest balance
  let injection = 1000*(residue[1700] - (vsen - vref*code)*gain)

  let settle = 0
  foreach strobe 1100 1300 1500 1700 2100 2300
    let error = abs(residue[$strobe] - residue[$strobe + 99])/lsb
    if error gt settle
      let settle = error
    end
  end

  let current = -1e6*mean(i(vdda)[800,2399])

  if run eq 0
    echo "fold_step_lsb = $&fold_step"
    let fold_step_abs = abs(fold_step)
    echo "fold_step_abs_lsb = $&fold_step_abs"
    echo "injection_mv = $&injection"
    echo "settle_lsb = $&settle"
    echo "supply_current_ua = $&current"
  else
    echo "injection_700k_mv = $&injection"
    echo "settle_700k_lsb = $&settle"
  end
  let run = run + 1
end
rusage totaltime
.endc

.end
