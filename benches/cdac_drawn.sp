rdc_cdac drawn core fold step testbench

* ==============================================================================
* cdac_drawn.sp : fold step of the drawn core, gates driven from the bench
* ==============================================================================

.include cells/rdc_rref.spice

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
* The gate order follows rdc_cdac_drive, where the delayed TRK falls 250 ns
* after the hold edge. Later gates are spaced 10 ns apart, a little more
* than the few ns of the driver's delay taps. Each edge stands for a CLK_SAR
* edge, so a trial is read 10 ns before CLK rises, t_d ahead of the next
* edge (t_d is 150 to 185 ns over the three corners).

.param vh     = {vdd}
.param edge   = 0.5n
.param step   = 10n
.param period = 2u
.param t_d    = 190n
.param hold   = 8u
.param msb    = 10u
.param fold   = 12u
.param sample = {hold + 250n}

.csparam decide_msb  = {msb + period - t_d - 10n}
.csparam decide_fold = {fold + period - t_d - 10n}

* ------------------------------------------------------------------------------
* Options
* ------------------------------------------------------------------------------
* Gear integration, because the trapezoidal rule rings on REF when it is
* switched onto the array.

.options method=gear

* ------------------------------------------------------------------------------
* Sensor string
* ------------------------------------------------------------------------------
* R_SEN is four copies of the reference's segment string, so that V_SEN
* follows V_REF at every corner and the step is read at balance.

.subckt sensor_quarter top bottom body
xseg1  top   tap1    body  sky130_fd_pr__res_high_po_1p41  l=58.01
xseg2  tap1  tap2    body  sky130_fd_pr__res_high_po_1p41  l=58.01
xseg3  tap2  tap3    body  sky130_fd_pr__res_high_po_1p41  l=58.01
xseg4  tap3  tap4    body  sky130_fd_pr__res_high_po_1p41  l=58.01
xseg5  tap4  tap5    body  sky130_fd_pr__res_high_po_1p41  l=58.01
xseg6  tap5  tap6    body  sky130_fd_pr__res_high_po_1p41  l=58.01
xseg7  tap6  tap7    body  sky130_fd_pr__res_high_po_1p41  l=58.01
xseg8  tap7  bottom  body  sky130_fd_pr__res_high_po_1p41  l=58.01
.ends sensor_quarter

* ------------------------------------------------------------------------------
* Supplies, sensor and reference
* ------------------------------------------------------------------------------

vdda      vdda      0         {vdd}
vbias     vbias     0         {vdd}
isen      vbias     sen       dc 1u
xsen1     sen       sen1      0  sensor_quarter
xsen2     sen1      sen2      0  sensor_quarter
xsen3     sen2      sen3      0  sensor_quarter
xsen4     sen3      0         0  sensor_quarter
csen      sen       0         20p
iref      vbias     ref       dc 4u
xrref     ref       0         rdc_rref

* ------------------------------------------------------------------------------
* Comparator input load
* ------------------------------------------------------------------------------
* One preamp input device on each of A and X, as in the schematic bench.

vpre_src  pre_src   0         1.3
vpre_drn  pre_drn   0         0.5
xload_a   pre_drn   a         pre_src   pre_src   sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xload_x   pre_drn   x         pre_src   pre_src   sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* ------------------------------------------------------------------------------
* Switch gates
* ------------------------------------------------------------------------------
* Hold: the plates leave SEN and b leaves REF, then the top-plate switches
* open, then b returns to REF and the plates go to VSSA. MSB trial: every
* plate from VSSA to REF. Fold: b from REF to VSSA, every plate from REF to
* VSSA. Each switch that closes waits for its partner to open.

.param t1 = {sample}
.param t2 = {sample + step}
.param t3 = {sample + 2*step}
.param t4 = {msb + step}
.param t5 = {msb + 2*step}
.param t6 = {fold + step}
.param t7 = {fold + 2*step}

vtop_on     top_on_in    0  pwl(0 {vh} {t2} {vh} {t2+edge} 0)
vtop_off    top_off_in   0  pwl(0 0 {t2} 0 {t2+edge} {vh})
vsen_on     sen_on_in    0  pwl(0 {vh} {t1} {vh} {t1+edge} 0)
vb_ref_on   b_ref_on_in  0  pwl(0 {vh} {t1} {vh} {t1+edge} 0 {t3} 0 {t3+edge} {vh} {t6} {vh} {t6+edge} 0)
vb_ref_off  b_ref_off_in 0  pwl(0 0 {t1} 0 {t1+edge} {vh} {t3} {vh} {t3+edge} 0 {t6} 0 {t6+edge} {vh})
vb_vss_on   b_vss_on_in  0  pwl(0 0 {t7} 0 {t7+edge} {vh})
vref_on     ref_on_in    0  pwl(0 0 {t5} 0 {t5+edge} {vh} {t6} {vh} {t6+edge} 0)
vvss_on     vss_on_in    0  pwl(0 0 {t3} 0 {t3+edge} {vh} {t4} {vh} {t4+edge} 0 {t7} 0 {t7+edge} {vh})

rtop_on     top_on_in    top_on     1k
rtop_off    top_off_in   top_off    1k
rsen_on     sen_on_in    sen_on     1k
rb_ref_on   b_ref_on_in  b_ref_on   1k
rb_ref_off  b_ref_off_in b_ref_off  1k
rb_vss_on   b_vss_on_in  b_vss_on   1k

* every plate switches together in this sequence, each through its own 1 kOhm
rref_on7    ref_on_in    ref_on7    1k
rref_on6    ref_on_in    ref_on6    1k
rref_on5    ref_on_in    ref_on5    1k
rref_on4    ref_on_in    ref_on4    1k
rref_on3    ref_on_in    ref_on3    1k
rref_on2    ref_on_in    ref_on2    1k
rref_on1    ref_on_in    ref_on1    1k
rref_on0    ref_on_in    ref_on0    1k
rref_ondum  ref_on_in    ref_on_dum 1k
rvss_on7    vss_on_in    vss_on7    1k
rvss_on6    vss_on_in    vss_on6    1k
rvss_on5    vss_on_in    vss_on5    1k
rvss_on4    vss_on_in    vss_on4    1k
rvss_on3    vss_on_in    vss_on3    1k
rvss_on2    vss_on_in    vss_on2    1k
rvss_on1    vss_on_in    vss_on1    1k
rvss_on0    vss_on_in    vss_on0    1k
rvss_ondum  vss_on_in    vss_on_dum 1k

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------

xdut vdda 0 sen ref a x top_on top_off b_ref_on b_ref_off b_vss_on sen_on
+ ref_on7 ref_on6 ref_on5 ref_on4 ref_on3 ref_on2 ref_on1 ref_on0 ref_on_dum
+ vss_on7 vss_on6 vss_on5 vss_on4 vss_on3 vss_on2 vss_on1 vss_on0 vss_on_dum
+ rdc_cdac

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------

.control
set num_threads=1
save v(a) v(x) v(sen) v(ref)

op
let error_a = abs(v(a) - v(sen))
let error_x = abs(v(x) - v(sen))
let track_error = 1000*((error_a gt error_x)*error_a + (error_a le error_x)*error_x)
echo "track_error_mv = $&track_error"

tran 10n 14u
meas tran vref      find v(ref)        at=7.99u
meas tran trial_a   find v(a)          at=$&decide_msb
meas tran trial_x   find v(x)          at=$&decide_msb
meas tran fold_a    find v(a)          at=$&decide_fold
meas tran fold_x    find v(x)          at=$&decide_fold

* MSB trial residue against the fold residue, both at the decision
let lsb = vref/256
let fold_step = ((trial_a - trial_x) - (fold_a - fold_x))/lsb
let fold_step_abs = abs(fold_step)
echo "fold_step_lsb = $&fold_step"
echo "fold_step_abs_lsb = $&fold_step_abs"
rusage totaltime
.endc

.end
