sha gain error at 90 percent of full scale
* ============================================================================
* sha.sp -- SHA gain error, offset and memory, held output as RA1 samples it
* ============================================================================

* 1 Tohm from every node keeps the floating bootstrap wells and capacitor
* nodes defined at the operating point, which fails to converge without it.
.option rshunt=1e12
.include ../spice/sha.spice
.include ../spice/resamp.spice

* quarter = 1 with per = 100n runs slow mode, at the op-amps' quarter bias.
.param per=25n t0={per/2} vin=0.36
.param quarter=0

* ----------------------------------------------------------------------------
* Supplies, levels and bias
* ----------------------------------------------------------------------------
vdda  vdda 0 {vdd}
vddd  vddd 0 {vddd}
vcms  vcms 0 0.6
rcm   vcms vcm 100
vrps  vrps 0 0.8
rrp   vrps refp 100
vrns  vrns 0 0.4
rrn   vrns refn 100

ibias ibias 0 10u
ribias ibias 0 1meg
cibias ibias 0 0.5p
vslow slowbias 0 {quarter*vddd}
xbias vdda 0 vddd ibias slowbias vcmi vbp vbn vcp vcn full vrn vrp bias
* The bias cell has a second, dead operating point, which the solver finds at
* ss unless it starts near the live one.
.nodeset v(ibias)={vdd-0.5} v(vbn)=0.34 v(vbp)={vdd-0.5} v(vcp)={vdd-0.6}
.nodeset v(vcn)=0.67 v(vrp)={vdd-0.13} v(vrn)=0.15 v(vcmi)=0.5

* ----------------------------------------------------------------------------
* Clock, phases and drivers
* ----------------------------------------------------------------------------
vclk  clkin 0 pulse({vddd} 0 {t0} 100p 100p {per/2-100p} {per})
rclk  clkin clka 50
xclk  clk clka vddd 0 sg13g2_inv_4
xphase vddd 0 clk p1 p2 p1e p2e phasegen

* Cycle k has P1 from t0+k*per. The SHA tracks in the P1 of even cycles and
* RA1 samples it in the P1 of the next cycle, as in a conversion slot. Both
* controls move in P2, where the engine moves them.
vtrk  track 0 pulse({vddd} 0 {t0+per/2+2n} 100p 100p {per-200p} {2*per})
vsel  select 0 pulse(0 {vddd} {t0+per/2+2n} 100p 100p {per-200p} {2*per})
xdrv  vddd 0 p1 p2 p1e p2e select 0 track 0 0 dp1 dn1 0 0 c1clk c2clk
+     a_sha a_sha_n a_cal a_cal_n a_loop a_loop_n a_zero a_zero_n a_short a_short_n
+     a_cm a_cm_n a_up a_up_n a_down a_down_n
+     b_loop b_loop_n b_zero b_zero_n b_short b_short_n b_cm b_cm_n b_up b_up_n b_down b_down_n
+     h_track h_track_n h_zero h_zero_n h_flip h_flip_n drivers

* ----------------------------------------------------------------------------
* Input: +90% of full scale for samples 0 and 1, -90% for samples 2 and 3
* ----------------------------------------------------------------------------
* Samples 1 and 3 follow one of the same sign, as a DC input does, and give
* the gain and offset. Sample 2 follows one of the opposite sign and gives
* the memory of the previous held value.
vinp  sinp 0 pwl(0 {0.6+vin/2} {t0+3.5*per+2n} {0.6+vin/2} {t0+3.5*per+2.1n} {0.6-vin/2})
vinn  sinn 0 pwl(0 {0.6-vin/2} {t0+3.5*per+2n} {0.6-vin/2} {t0+3.5*per+2.1n} {0.6+vin/2})
rinp  sinp inp 100
rinn  sinn inn 100

xsha  vdda 0 inp inn outp outn vcmi vcm vbp vbn vcp vcn full vrn vrp
+     h_track h_track_n h_zero h_zero_n h_flip h_flip_n sha

* The SHA starts in hold and RA1 in its amplifying phase, where XP and XN
* float, so the operating point holds them near VCMI until the first reset.
* RA1's comparator evaluates its shorted input there and finds its own
* side: a nodeset on its latch stopped the operating point at ff with
* quarter bias, and the held figures are the same without it within
* 0.003 % at the other corners.
.ic v(xsha.xp)=0.5 v(xsha.xn)=0.5 v(xra1.xp)=0.5 v(xra1.xn)=0.5

* ----------------------------------------------------------------------------
* RA1 as the load, with its select switch, Cs, comparator and op-amp
* ----------------------------------------------------------------------------
* RA2's output stands at VCMI. RA1's own decisions switch its Cr.
xra1  vdda 0 outp outn vcm vcm vcmi vcmi vcm refp refn vcmi
+     ra1p ra1n vbp vbn vcp vcn full vrn vrp c1clk dp1 dn1 comp1 comp1_n
+     a_sha a_sha_n a_cal a_cal_n a_loop a_loop_n a_zero a_zero_n a_short a_short_n
+     a_cm a_cm_n a_up a_up_n a_down a_down_n resamp

.tran {per/100} {t0+7.6*per}

* ----------------------------------------------------------------------------
* Held output when RA1 samples it, at the P1E fall of cycles 3, 5 and 7
* ----------------------------------------------------------------------------
.meas tran vs1 find par('v(outp)-v(outn)') when v(p1e)={vddd/2} fall=1 td={t0+3*per}
.meas tran vs2 find par('v(outp)-v(outn)') when v(p1e)={vddd/2} fall=1 td={t0+5*per}
.meas tran vs3 find par('v(outp)-v(outn)') when v(p1e)={vddd/2} fall=1 td={t0+7*per}
.meas tran vcm1 find par('v(outp)+v(outn)') when v(p1e)={vddd/2} fall=1 td={t0+3*per}
.meas tran vcm3 find par('v(outp)+v(outn)') when v(p1e)={vddd/2} fall=1 td={t0+7*per}
.meas tran gain           param='(vs1-vs3)/(2*vin)'
.meas tran gain_error_pct param='100*(1-gain)'
.meas tran offset_mv      param='500*(vs1+vs3)'
.meas tran out_cm_mv      param='250*(vcm1+vcm3)'
.meas tran memory_pct     param='50*(gain-((vs1+vs3)/2-vs2)/vin)'
.meas tran gain_error_alt_pct param='gain_error_pct+2*memory_pct'

* What RA1's Cs holds, on its bottom plates as its top plates open
.meas tran vr1 find par('v(xra1.bsp)-v(xra1.bsn)') when v(p1e)={vddd/2} fall=1 td={t0+3*per}
.meas tran vr3 find par('v(xra1.bsp)-v(xra1.bsn)') when v(p1e)={vddd/2} fall=1 td={t0+7*per}
.meas tran ra1_error_pct  param='100*(1-(vr1-vr3)/(2*vin))'

* ----------------------------------------------------------------------------
* Split of the gain error
* ----------------------------------------------------------------------------
* The hold output is the bottom-plate voltage tracked when XP and XN open,
* plus the change of the op-amp's input from then to the read. At the open,
* that input carries what the op-amp has not settled in its reset phase.
.meas tran tb1 find par('v(xsha.bp)-v(xsha.bn)') when v(h_zero)={vddd/2} fall=1 td={t0+2*per}
.meas tran tb3 find par('v(xsha.bp)-v(xsha.bn)') when v(h_zero)={vddd/2} fall=1 td={t0+6*per}
.meas tran tx1 find par('v(xsha.xp)-v(xsha.xn)') when v(h_zero)={vddd/2} fall=1 td={t0+2*per}
.meas tran tx3 find par('v(xsha.xp)-v(xsha.xn)') when v(h_zero)={vddd/2} fall=1 td={t0+6*per}
.meas tran hx1 find par('v(xsha.xp)-v(xsha.xn)') when v(p1e)={vddd/2} fall=1 td={t0+3*per}
.meas tran hx3 find par('v(xsha.xp)-v(xsha.xn)') when v(p1e)={vddd/2} fall=1 td={t0+7*per}
.meas tran track_error_pct param='100*(1-(tb1-tb3)/(2*vin))'
.meas tran reset_error_pct param='100*(tx1-tx3)/(2*vin)'
.meas tran hold_error_pct  param='100*(hx3-hx1)/(2*vin)'

* One thread: parallel runs share the cores, where a second thread only spins.
* The .tran card above still runs once in batch mode.
.control
set num_threads=1
.endc

.end
