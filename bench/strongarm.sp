strongarm threshold and decision time
* ============================================================================
* strongarm.sp -- comparator threshold, decision time against the phase gap
* ============================================================================

* 1 Tohm from every node lets the operating point converge with the phase
* generator and the comparators' floating latch nodes in the deck.
.option rshunt=1e12

.param per=25n t0={per/2}

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
vdda  vdda 0 {vdd}
vddd  vddd 0 {vddd}

* The RA inputs sit at VCMI, which the bias replica sets for each corner.
ibias ibias 0 10u
ribias ibias 0 1meg
cibias ibias 0 0.5p
xbias vdda 0 vddd ibias 0 vcmi vbp vbn vcp vcn full vrn vrp bias
* The bias cell has a second, dead operating point, which the solver finds at
* ss unless it starts near the live one.
.nodeset v(ibias)={vdd-0.5} v(vbn)=0.34 v(vbp)={vdd-0.5} v(vcp)={vdd-0.6}
.nodeset v(vcn)=0.67 v(vrp)={vdd-0.13} v(vrn)=0.15 v(vcmi)=0.5

* The comparators' kickback would move the replica's own node.
ecmi  cmi 0 vcmi 0 1

* ----------------------------------------------------------------------------
* Threshold: ramp of -12..+12 mV, 0.2 mV a decision, at VCMI and at 0.61 V
* ----------------------------------------------------------------------------
* The clock buffer stands for the driver's inverter on VDDD.
vclk  clkin 0 pulse({vddd} 0 0.5n 50p 50p 0.95n 2n)
rclk  clkin clka 50
xclk  clk clka vddd 0 sg13g2_inv_4

vramp ramp 0 pwl(0 -6m 5n -6m 245n 6m)
elp   slp cmi ramp 0 1
eln   sln cmi ramp 0 -1
vhp   shp 0 pwl(0 {0.61-6m} 5n {0.61-6m} 245n {0.61+6m})
vhn   shn 0 pwl(0 {0.61+6m} 5n {0.61+6m} 245n {0.61-6m})
rlp   slp ilp 100
rln   sln iln 100
rhp   shp ihp 100
rhn   shn ihn 100
xlo   vdda 0 clk ilp iln lo_op lo_on lo_dp lo_dn strongarm
xhi   vdda 0 clk ihp ihn hi_op hi_on hi_dp hi_dn strongarm

* ----------------------------------------------------------------------------
* Delay: 1 mV inputs at VCMI and at the SHA's 0.6 V
* ----------------------------------------------------------------------------
vap   sap cmi 0.5m
van   san cmi -0.5m
vbp   sbp 0 {0.61-0.5m}
vbn   sbn 0 {0.61+0.5m}
rap   sap iap 100
ran   san ian 100
rbp   sbp ibp 100
rbn   sbn ibn 100
xa    vdda 0 clk iap ian a_op a_on a_dp a_dn strongarm
xb    vdda 0 clk ibp ibn b_op b_on b_dp b_dn strongarm

* ----------------------------------------------------------------------------
* Decision: 10 uV of alternating sign, clocked like COMP1 from the phases
* ----------------------------------------------------------------------------
* The SHA and CAL inputs sit at VCM and the other amplifier's output near
* VCMI. The op-amps' output common mode lies up to about 40 mV off their
* reference (37 mV in the SHA's hold at tt), so VCMI-40m is the lowest common
* mode that the comparator meets at this corner. The plan's 0.45 V floor is
* run as well and printed apart.
* The comparators start in reset, with P1E high until its first fall at t0.
* The clock stops after four cycles, because the ramps need no phases.
vpclk pclkin 0 pwl(0 0 {t0} 0 {t0+0.1n} {vddd} {t0+0.5*per} {vddd} {t0+0.5*per+0.1n} 0
+     {t0+per} 0 {t0+per+0.1n} {vddd} {t0+1.5*per} {vddd} {t0+1.5*per+0.1n} 0
+     {t0+2*per} 0 {t0+2*per+0.1n} {vddd} {t0+2.5*per} {vddd} {t0+2.5*per+0.1n} 0
+     {t0+3*per} 0 {t0+3*per+0.1n} {vddd})
rpclk pclkin pclka 50
xpclk pclk pclka vddd 0 sg13g2_inv_4
xphase vddd 0 pclk p1 p2 p1e p2e phasegen

vsign sign 0 pulse(10u -10u {t0+per/2+1n} 10p 10p {per-20p} {2*per})
vcms  cms 0 0.6
vlows lows cmi -40m
vfls  fls 0 0.45
ecp   scp cms sign 0 0.5
ecn   scn cms sign 0 -0.5
eip   sip cmi sign 0 0.5
ein   sin cmi sign 0 -0.5
elwp  slwp lows sign 0 0.5
elwn  slwn lows sign 0 -0.5
rcp   scp icp 100
rcn   scn icn 100
rip   sip iip 100
rin   sin iin 100
efp   sfp fls sign 0 0.5
efn   sfn fls sign 0 -0.5
rlwp  slwp ilwp 100
rlwn  slwn ilwn 100
rfp   sfp ifp 100
rfn   sfn ifn 100

* Cs bottom plates, about 30 units a side
ccp   icp 0 0.6p
ccn   icn 0 0.6p
cip   iip 0 0.6p
cin   iin 0 0.6p
clwp  ilwp 0 0.6p
clwn  ilwn 0 0.6p
cfp   ifp 0 0.6p
cfn   ifn 0 0.6p

* Each comparator has its own clock inverter from P1E, as in the drivers.
xkc   kc p1e vddd 0 sg13g2_inv_4
xki   ki p1e vddd 0 sg13g2_inv_4
xkl   kl p1e vddd 0 sg13g2_inv_4
xkf   kf p1e vddd 0 sg13g2_inv_4
xc    vdda 0 kc icp icn c_op c_on c_dp c_dn strongarm
xi    vdda 0 ki iip iin i_op i_on i_dp i_dn strongarm
xw    vdda 0 kl ilwp ilwn w_op w_on w_dp w_dn strongarm
xf    vdda 0 kf ifp ifn f_op f_on f_dp f_dn strongarm

* ----------------------------------------------------------------------------
* Loads: one gate on every output, the Cr logic on DP and DN
* ----------------------------------------------------------------------------
xl1   l1 lo_op vddd 0 sg13g2_inv_1
xl2   l2 lo_on vddd 0 sg13g2_inv_1
xl3   l3 lo_dp vddd 0 sg13g2_inv_1
xl4   l4 lo_dn vddd 0 sg13g2_inv_1
xl5   l5 hi_op vddd 0 sg13g2_inv_1
xl6   l6 hi_on vddd 0 sg13g2_inv_1
xl7   l7 hi_dp vddd 0 sg13g2_inv_1
xl8   l8 hi_dn vddd 0 sg13g2_inv_1
xl9   l9 a_op vddd 0 sg13g2_inv_1
xl10  l10 a_on vddd 0 sg13g2_inv_1
xl11  l11 a_dp vddd 0 sg13g2_inv_1
xl12  l12 a_dn vddd 0 sg13g2_inv_1
xl13  l13 b_op vddd 0 sg13g2_inv_1
xl14  l14 b_on vddd 0 sg13g2_inv_1
xl15  l15 b_dp vddd 0 sg13g2_inv_1
xl16  l16 b_dn vddd 0 sg13g2_inv_1

xlc1  lc1 c_op vddd 0 sg13g2_inv_1
xlc2  lc2 c_on vddd 0 sg13g2_inv_1
xlc3  lc3 c_dp c_dn vddd 0 sg13g2_nor2_1
xlc4  lc4 c_dp lc3 vddd 0 sg13g2_and2_2
xlc5  lc5 c_dn lc3 vddd 0 sg13g2_and2_2
xli1  li1 i_op vddd 0 sg13g2_inv_1
xli2  li2 i_on vddd 0 sg13g2_inv_1
xli3  li3 i_dp i_dn vddd 0 sg13g2_nor2_1
xli4  li4 i_dp li3 vddd 0 sg13g2_and2_2
xli5  li5 i_dn li3 vddd 0 sg13g2_and2_2
xlw1  lw1 w_op vddd 0 sg13g2_inv_1
xlw2  lw2 w_on vddd 0 sg13g2_inv_1
xlw3  lw3 w_dp w_dn vddd 0 sg13g2_nor2_1
xlw4  lw4 w_dp lw3 vddd 0 sg13g2_and2_2
xlw5  lw5 w_dn lw3 vddd 0 sg13g2_and2_2
xlf1  lf1 f_op vddd 0 sg13g2_inv_1
xlf2  lf2 f_on vddd 0 sg13g2_inv_1
xlf3  lf3 f_dp f_dn vddd 0 sg13g2_nor2_1
xlf4  lf4 f_dp lf3 vddd 0 sg13g2_and2_2
xlf5  lf5 f_dn lf3 vddd 0 sg13g2_and2_2

.tran 0.1n 248n

* ----------------------------------------------------------------------------
* Threshold and 1 mV delay
* ----------------------------------------------------------------------------
.meas tran vlp      find v(ramp) when v(lo_op)={vdd/2} rise=1 from=5n
.meas tran vhp      find v(shp) when v(hi_op)={vdd/2} rise=1 from=5n
.meas tran vhn      find v(shn) when v(hi_op)={vdd/2} rise=1 from=5n
.meas tran offset_lo_mv param='2*vlp*1e3'
.meas tran offset_hi_mv param='(vhp-vhn)*1e3'
.meas tran offset_mv    param='max(abs(2*vlp), abs(vhp-vhn))*1e3'
.meas tran vcmi_v   find v(vcmi) at=240n

.meas tran tdec_lo  trig v(clk) val={vddd/2} rise=3 targ v(a_dp) val={vdd/2} rise=3
.meas tran tdec_hi  trig v(clk) val={vddd/2} rise=3 targ v(b_dn) val={vdd/2} rise=3
.meas tran decision_lo_ps param='tdec_lo*1e12'
.meas tran decision_hi_ps param='tdec_hi*1e12'
.meas tran tres_lo  trig v(clk) val={vddd/2} fall=3 targ v(a_dp) val={vdd/2} fall=3
.meas tran reset_ps param='tres_lo*1e12'

* ----------------------------------------------------------------------------
* 10 uV decision from the P1E fall, against the P2 rise
* ----------------------------------------------------------------------------
* The P1E fall near t0+2*per decides +10 uV (DP rises), the one near
* t0+3*per -10 uV (DN rises), each after an opposite decision. A wrong or
* missing decision is found a cycle later and reads far past the gap.
.meas tran te2  when v(p1e)={vddd/2} fall=1 td={t0+1.6*per}
.meas tran te3  when v(p1e)={vddd/2} fall=1 td={t0+2.6*per}
.meas tran tg2  when v(p2)={vddd/2} rise=1 td={t0+1.6*per}
.meas tran tg3  when v(p2)={vddd/2} rise=1 td={t0+2.6*per}
.meas tran tc2  when v(c_dp)={vdd/2} rise=1 td={t0+1.6*per}
.meas tran tc3  when v(c_dn)={vdd/2} rise=1 td={t0+2.6*per}
.meas tran ti2  when v(i_dp)={vdd/2} rise=1 td={t0+1.6*per}
.meas tran ti3  when v(i_dn)={vdd/2} rise=1 td={t0+2.6*per}
.meas tran tw2  when v(w_dp)={vdd/2} rise=1 td={t0+1.6*per}
.meas tran tw3  when v(w_dn)={vdd/2} rise=1 td={t0+2.6*per}
.meas tran tf2  when v(f_dp)={vdd/2} rise=1 td={t0+1.6*per}
.meas tran tf3  when v(f_dn)={vdd/2} rise=1 td={t0+2.6*per}
.meas tran decision_gap_ps  param='1e12*min(tg2-te2, tg3-te3)'
.meas tran decision_vcm_ps  param='1e12*max(tc2-te2, tc3-te3)'
.meas tran decision_vcmi_ps param='1e12*max(ti2-te2, ti3-te3)'
.meas tran decision_low_ps  param='1e12*max(tw2-te2, tw3-te3)'
.meas tran decision_ps      param='max(decision_vcm_ps, max(decision_vcmi_ps, decision_low_ps))'
.meas tran decision_margin_ps param='decision_gap_ps-decision_ps'
.meas tran decision_floor_ps  param='1e12*max(tf2-te2, tf3-te3)'

* One thread: parallel runs share the cores, where a second thread only spins.
* The .tran card above still runs once in batch mode.
.control
set num_threads=1
.endc

.end
