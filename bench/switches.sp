switches on-resistance over the node range
* ============================================================================
* switches.sp -- on-resistance of every switch over its node range
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies and levels
* ----------------------------------------------------------------------------
vdda  vdda 0 {vdd}
vddd  vddd 0 {vddd}
vcm   vcm  0 0.6
vrefp refp 0 0.8
vrefn refn 0 0.4
vcmi  vcmi 0 0.5

* Four windows of 70 ns. In each the node ramps 0.2..0.8 V from 10 ns on, and
* the far side of every switch is held 10 mV away, so R = 10 mV / I.
vr    r 0 pwl(0 0.2 10n 0.2 70n 0.8 71n 0.2 80n 0.2 140n 0.8 141n 0.2 150n 0.2 210n 0.8
+             211n 0.2 220n 0.2 280n 0.8)

* ----------------------------------------------------------------------------
* Controls through kit gates
* ----------------------------------------------------------------------------
.subckt control vddd out out_n start=1n stop=2n
vpulse a 0 pwl(0 0 {start} 0 {start+0.1n} {vddd} {stop} {vddd} {stop+0.1n} 0)
x1 out_n a vddd 0 sg13g2_inv_1
x2 out out_n vddd 0 sg13g2_inv_1
.ends

xk1 vddd sel_sha  sel_sha_n  control start=1n   stop=70n
xk2 vddd zero     zero_n     control start=1n   stop=70n
xk3 vddd cr_cm    cr_cm_n    control start=1n   stop=70n
xk4 vddd sel_cal  sel_cal_n  control start=71n  stop=140n
xk5 vddd cr_up    cr_up_n    control start=71n  stop=140n
xk6 vddd sel_loop sel_loop_n control start=141n stop=210n
xk7 vddd cr_down  cr_down_n  control start=141n stop=210n
xk8 vddd short    short_n    control start=211n stop=280n
xk9 vddd track    track_n    control start=1n   stop=70n
xk10 vddd hzero   hzero_n    control start=1n   stop=70n
xk11 vddd flip    flip_n     control start=71n  stop=140n

* ----------------------------------------------------------------------------
* Residue amplifier switches
* ----------------------------------------------------------------------------
e1    shap  0 r 0 1
e2    shan  0 r 0 1
e3    calp  0 r 0 1
e4    caln  0 r 0 1
e5    loopp 0 r 0 1
e6    loopn 0 r 0 1
e7    outp  0 r 0 1
e8    outn  0 r 0 1
ebsp  bsp1  0 r 0 1
vbsp  bsp1 bsp 10m
ebsn  bsn1  0 r 0 1
vbsn  bsn bsn1 10m
exp   xp1   0 r 0 1
vxp   xp1 xp 10m
exn   xn1   0 r 0 1
vxn   xn1 xn 10m
vbrp  brp 0 pwl(0 0.61 70n 0.61 71n 0.79 140n 0.79 141n 0.41 280n 0.41)
vbrn  brn 0 pwl(0 0.61 70n 0.61 71n 0.41 140n 0.41 141n 0.79 280n 0.79)

xra   vdda 0 shap shan calp caln loopp loopn vcm refp refn xp xn outp outn bsp bsn brp brn
+     sel_sha sel_sha_n sel_cal sel_cal_n sel_loop sel_loop_n zero zero_n short short_n
+     cr_cm cr_cm_n cr_up cr_up_n cr_down cr_down_n ra_switches

* ----------------------------------------------------------------------------
* SHA switches
* ----------------------------------------------------------------------------
e11   inp   0 r 0 1
e12   inn   0 r 0 1
e13   houtp 0 r 0 1
e14   houtn 0 r 0 1
ebp   bp1   0 r 0 1
vbp   bp1 bp 10m
ebn   bn1   0 r 0 1
vbn   bn1 bn 10m
ehxp  hxp1  0 r 0 1
vhxp  hxp1 hxp 10m
ehxn  hxn1  0 r 0 1
vhxn  hxn1 hxn 10m
vcmr  cmref 0 pwl(0 0.51 70n 0.51 71n 0.61 140n 0.61)

xsha  vdda 0 inp inn bp bn hxp hxn houtp houtn cmref vcmi vcm
+     track track_n hzero hzero_n flip flip_n sha_switches

.tran 0.2n 280n

* ----------------------------------------------------------------------------
* Figures: worst resistance in each window
* ----------------------------------------------------------------------------
.control
* One thread: parallel runs share the cores, where a second thread only spins
set num_threads=1
run
let rbsp  = 0.01/abs(i(vbsp))
let rbsn  = 0.01/abs(i(vbsn))
let rxp   = 0.01/abs(i(vxp))
let rxn   = 0.01/abs(i(vxn))
let rbrp  = 0.01/abs(i(vbrp))
let rbrn  = 0.01/abs(i(vbrn))
let rbp   = 0.01/abs(i(vbp))
let rbn   = 0.01/abs(i(vbn))
let rhxp  = 0.01/abs(i(vhxp))
let rhxn  = 0.01/abs(i(vhxn))
let rcmr  = 0.01/abs(i(vcmr))
meas tran sha_p   max rbsp from=12n  to=69n
meas tran sha_n   max rbsn from=12n  to=69n
meas tran cal_p   max rbsp from=82n  to=139n
meas tran cal_n   max rbsn from=82n  to=139n
meas tran loop_p  max rbsp from=152n to=209n
meas tran loop_n  max rbsn from=152n to=209n
meas tran short_pn max rbsp from=222n to=279n
meas tran zero_p  max rxp  from=12n  to=69n
meas tran zero_n  max rxn  from=12n  to=69n
meas tran cm_p    max rbrp from=12n  to=69n
meas tran cm_n    max rbrn from=12n  to=69n
meas tran up_p    max rbrp from=82n  to=139n
meas tran up_n    max rbrn from=82n  to=139n
meas tran down_p  max rbrp from=152n to=209n
meas tran down_n  max rbrn from=152n to=209n
meas tran trk_p   max rbp  from=12n  to=69n
meas tran trk_n   max rbn  from=12n  to=69n
meas tran hz_p    max rhxp from=12n  to=69n
meas tran hz_n    max rhxn from=12n  to=69n
meas tran flip_p  max rbp  from=82n  to=139n
meas tran flip_n  max rbn  from=82n  to=139n
meas tran cmr_t   max rcmr from=12n  to=69n
meas tran cmr_h   max rcmr from=82n  to=139n
let sel_sha_ohm   = max(sha_p, sha_n)
let sel_cal_ohm   = max(cal_p, cal_n)
let sel_loop_ohm  = max(loop_p, loop_n)
let short_ohm     = short_pn*2
let zero_ohm      = max(zero_p, zero_n)
let cr_cm_ohm     = max(cm_p, cm_n)
let cr_up_ohm     = max(up_p, up_n)
let cr_down_ohm   = max(down_p, down_n)
let sha_track_ohm = max(trk_p, trk_n)
let sha_zero_ohm  = max(hz_p, hz_n)
let sha_flip_ohm  = max(flip_p, flip_n)
let cmref_ohm     = max(cmr_t, cmr_h)
* Cs with the comparator input and wiring is about 740 fF.
let sample_tau_ps = max(sel_sha_ohm, max(sel_cal_ohm, sel_loop_ohm))*740e-15*1e12
echo "sel_sha_ohm = $&sel_sha_ohm"
echo "sel_cal_ohm = $&sel_cal_ohm"
echo "sel_loop_ohm = $&sel_loop_ohm"
echo "short_ohm = $&short_ohm"
echo "zero_ohm = $&zero_ohm"
echo "cr_cm_ohm = $&cr_cm_ohm"
echo "cr_up_ohm = $&cr_up_ohm"
echo "cr_down_ohm = $&cr_down_ohm"
echo "sha_track_ohm = $&sha_track_ohm"
echo "sha_zero_ohm = $&sha_zero_ohm"
echo "sha_flip_ohm = $&sha_flip_ohm"
echo "cmref_ohm = $&cmref_ohm"
echo "sample_tau_ps = $&sample_tau_ps"
.endc

.end
