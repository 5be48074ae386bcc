resamp effective gain of RA1 and RA2
* ============================================================================
* resamp.sp -- effective gain and sampled-charge error of both amplifiers
* ============================================================================

* 1 Tohm from every node keeps the floating bootstrap wells and capacitor
* nodes defined at the operating point, which fails to converge without it.
.option rshunt=1e12
.include ../spice/resamp.spice

.param per=25n t0={per/2} slowlevel=0

* Modes to run: 0 is full bias at 40 MHz, 1 quarter bias at 10 MHz.
.param first_mode=0 last_mode=1
.csparam first_mode={first_mode}
.csparam last_mode={last_mode}
.param vina=0.2213 vinb=0.392

* ----------------------------------------------------------------------------
* Supplies, references and bias
* ----------------------------------------------------------------------------
vdda  vdda 0 {vdd}
vddd  vddd 0 {vddd}
vcms  vcms  0 0.6
vrefps refps 0 0.8
vrefns refns 0 0.4
rcm   vcms vcm 100
rrefp refps refp 100
rrefn refns refn 100

ibias ibias 0 10u
ribias ibias 0 1meg
cibias ibias 0 0.5p
vslow slow 0 {slowlevel*vddd}
xbias vdda 0 vddd ibias slow vcmi vbp vbn vcp vcn full vrn vrp bias

* ----------------------------------------------------------------------------
* Clock, phases and drivers
* ----------------------------------------------------------------------------
* CLK is low for the first half period, then P1 of cycle 0 starts at t0.
vclk  clkin 0 pulse({vddd} 0 {t0} 100p 100p {per/2-100p} {per})
rclk  clkin clka 50
xclk  clk clka vddd 0 sg13g2_inv_4
xphase vddd 0 clk p1 p2 p1e p2e phasegen

* RA1 takes the SHA input in even cycles and RA2's output in odd ones. The
* select is latched while P2 is high, so it changes 2 ns into each P2.
vsel  sel 0 pulse({vddd} 0 {t0+per/2+2n} 100p 100p {per-200p} {2*per})

xdrv  vddd 0 p1 p2 p1e p2e sel 0 0 0 0 dp1 dn1 dp2 dn2 c1clk c2clk
+     a_sha a_sha_n a_cal a_cal_n a_loop a_loop_n a_zero a_zero_n a_short a_short_n
+     a_cm a_cm_n a_up a_up_n a_down a_down_n
+     b_loop b_loop_n b_zero b_zero_n b_short b_short_n b_cm b_cm_n b_up b_up_n b_down b_down_n
+     h_track h_track_n h_zero h_zero_n h_flip h_flip_n drivers

* ----------------------------------------------------------------------------
* Input: two levels that put RA1's residue at 10% and 90% of range
* ----------------------------------------------------------------------------
vinp  sinp 0 pulse({0.6+vina/2} {0.6+vinb/2} {t0+1.5*per} 100p 100p {2*per-200p} {4*per})
vinn  sinn 0 pulse({0.6-vina/2} {0.6-vinb/2} {t0+1.5*per} 100p 100p {2*per-200p} {4*per})
rinp  sinp shap 100
rinn  sinn shan 100
rcalp vcms calp 100
rcaln vcms caln 100

* ----------------------------------------------------------------------------
* The two residue amplifiers
* ----------------------------------------------------------------------------
xra1  vdda 0 shap shan calp caln out2p out2n vcm refp refn vcmi out1p out1n
+     vbp vbn vcp vcn full vrn vrp c1clk dp1 dn1 d1 d1n
+     a_sha a_sha_n a_cal a_cal_n a_loop a_loop_n a_zero a_zero_n
+     a_short a_short_n a_cm a_cm_n a_up a_up_n a_down a_down_n resamp

* RA2's input select keeps RA1's junctions as dummies, held off.
xra2  vdda 0 vcm vcm vcm vcm out1p out1n vcm refp refn vcmi out2p out2n
+     vbp vbn vcp vcn full vrn vrp c2clk dp2 dn2 d2 d2n
+     0 vddd 0 vddd b_loop b_loop_n b_zero b_zero_n
+     b_short b_short_n b_cm b_cm_n b_up b_up_n b_down b_down_n resamp

* RA1 starts in its amplifying phase, where XP and XN float, so the operating
* point holds them near VCMI until the first sampling phase resets them. COMP1
* evaluates a shorted input there, so its latch is set to one side.
.ic v(xra1.xp)=0.5 v(xra1.xn)=0.5 v(xra1.xcomp.ln)={vdd} v(xra1.xcomp.lp)=0

* Latched decisions go to the engine.
xe1   e1 d1 vddd 0 sg13g2_inv_1
xe2   e2 d2 vddd 0 sg13g2_inv_1

* ----------------------------------------------------------------------------
* Sampled values: RA2's Cs samples RA1 when P2E falls, and RA1's Cs samples
* RA2 when P1E falls. Cycles 4 and 5 carry level A, cycles 6 and 7 level B.
* ----------------------------------------------------------------------------
.control
* One thread: parallel runs share the cores, where a second thread only spins
set num_threads=1
let half = 0.5*@vddd[dc]
let g1 = vector(2)
let g2 = vector(2)
let r1 = vector(2)
let r2 = vector(2)
let e10 = vector(2)
let e90 = vector(2)
let margin = vector(2)
let mode = first_mode

while mode <= last_mode
  let per = 25e-9
  if mode = 1
    let per = 100e-9
    alterparam per=100n
    alterparam slowlevel=1
    reset
  end
  let t0 = per/2
  let tstop = t0 + 7.6*per
  let tstep = per/100
  tran $&tstep $&tstop

  * level A: RA1 out in cycle 4, RA2 out in cycle 5
  let td = t0 + 4*per
  meas tran tia when v(p1e)=$&half fall=1 td=$&td
  meas tran via_p find v(xra1.bsp) at=$&tia
  meas tran via_n find v(xra1.bsn) at=$&tia
  let td = t0 + 4.5*per
  meas tran ta1 when v(p2e)=$&half fall=1 td=$&td
  meas tran va1_p find v(xra2.bsp) at=$&ta1
  meas tran va1_n find v(xra2.bsn) at=$&ta1
  let td = t0 + 5*per
  meas tran ta2 when v(p1e)=$&half fall=1 td=$&td
  meas tran va2_p find v(xra1.bsp) at=$&ta2
  meas tran va2_n find v(xra1.bsn) at=$&ta2

  * level B: cycles 6 and 7
  let td = t0 + 6*per
  meas tran tib when v(p1e)=$&half fall=1 td=$&td
  meas tran vib_p find v(xra1.bsp) at=$&tib
  meas tran vib_n find v(xra1.bsn) at=$&tib
  let td = t0 + 6.5*per
  meas tran tb1 when v(p2e)=$&half fall=1 td=$&td
  meas tran vb1_p find v(xra2.bsp) at=$&tb1
  meas tran vb1_n find v(xra2.bsn) at=$&tb1
  let td = t0 + 7*per
  meas tran tb2 when v(p1e)=$&half fall=1 td=$&td
  meas tran vb2_p find v(xra1.bsp) at=$&tb2
  meas tran vb2_n find v(xra1.bsn) at=$&tb2

  * Cr must reach its reference before RA1's amplifying phase begins.
  meas tran tup when v(a_up)=$&half rise=1 td=$&tib
  meas tran tp2 when v(p2)=$&half rise=1 td=$&tib
  let margin[mode] = (tp2 - tup)*1e12

  let via = via_p - via_n
  let vib = vib_p - vib_n
  let va1 = va1_p - va1_n
  let vb1 = vb1_p - vb1_n
  let va2 = va2_p - va2_n
  let vb2 = vb2_p - vb2_n
  echo "residues: in $&via $&vib  ra1 $&va1 $&vb1  ra2 $&va2 $&vb2"
  let g1[mode] = (vb1 - va1)/(vib - via)
  let g2[mode] = (vb2 - va2)/(vb1 - va1)
  * Reference gain from the intercept, both levels deciding d = +1
  let r1[mode] = (g1[mode]*via - va1)/0.4
  let r2[mode] = (g2[mode]*va1 - va2)/0.4
  * Error against the ideal 30/16 gain and 15/16 reference step, d = +1.
  let e10[mode] = 100*(1 - va1/(1.875*via - 0.9375*0.4))
  let e90[mode] = 100*(1 - vb1/(1.875*vib - 0.9375*0.4))

  let mode = mode + 1
end

* Only the modes that were run are printed.
if first_mode = 0
  let g1_fast = g1[0]
  let g2_fast = g2[0]
  let split_fast_pct = 100*(g1[0] - g2[0])/g1[0]
  let error10_fast_pct = e10[0]
  let error90_fast_pct = e90[0]
  let cr_margin_fast_ps = margin[0]
  echo "g1_fast = $&g1_fast"
  echo "g2_fast = $&g2_fast"
  let r1_fast = r1[0]
  let r2_fast = r2[0]
  echo "r1_fast = $&r1_fast"
  echo "r2_fast = $&r2_fast"
  echo "split_fast_pct = $&split_fast_pct"
  echo "error10_fast_pct = $&error10_fast_pct"
  echo "error90_fast_pct = $&error90_fast_pct"
  echo "cr_margin_fast_ps = $&cr_margin_fast_ps"
end
if last_mode = 1
  let g1_slow = g1[1]
  let g2_slow = g2[1]
  let split_slow_pct = 100*(g1[1] - g2[1])/g1[1]
  let error10_slow_pct = e10[1]
  let error90_slow_pct = e90[1]
  let cr_margin_slow_ps = margin[1]
  echo "g1_slow = $&g1_slow"
  echo "g2_slow = $&g2_slow"
  let r1_slow = r1[1]
  let r2_slow = r2[1]
  echo "r1_slow = $&r1_slow"
  echo "r2_slow = $&r2_slow"
  echo "split_slow_pct = $&split_slow_pct"
  echo "error10_slow_pct = $&error10_slow_pct"
  echo "error90_slow_pct = $&error90_slow_pct"
  echo "cr_margin_slow_ps = $&cr_margin_slow_ps"
end
.endc

.end
