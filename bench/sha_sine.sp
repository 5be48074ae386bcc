sha tracking distortion on a full-scale sine
* ============================================================================
* sha_sine.sp -- SHA samples of a 2.9 MHz sine at twelve phases
* ============================================================================

* 1 Tohm from every node keeps the floating bootstrap wells and capacitor
* nodes defined at the operating point, which fails to converge without it.
.option rshunt=1e12
.include ../spice/sha.spice

* The sine runs at the model's record frequency, 1781 cycles in 4096 samples
* of 6 master cycles. quarter = 1 with per = 100n runs slow mode.
.param per=25n t0={per/2}
.param quarter=0
.param amp=0.38 fsig={1781/(4096*6*per)} phase=-2.0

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
* Clock, phases and SHA controls
* ----------------------------------------------------------------------------
* The SHA tracks in every P1 and holds in every P2. Its controls follow the
* phases through ideal buffers in place of the drivers, whose standard cells
* would take two thirds of the run time.
vclk  clkin 0 pulse({vddd} 0 {t0} 100p 100p {per/2-100p} {per})
rclk  clkin clka 50
xclk  clk clka vddd 0 sg13g2_inv_4
xphase vddd 0 clk p1 p2 p1e p2e phasegen
etrack  h_track   0 p1 0 1
etrackn h_track_n 0 vol='vddd-v(p1)'
ezero   h_zero    0 p1e 0 1
ezeron  h_zero_n  0 vol='vddd-v(p1e)'
eflip   h_flip    0 vol='vddd-v(p1)'
eflipn  h_flip_n  0 p1 0 1

* ----------------------------------------------------------------------------
* Input: sine of 0.38 V differential amplitude about 0.6 V
* ----------------------------------------------------------------------------
* From one P1 to the next the sine moves 26 degrees, so the twelve samples
* cover 287 degrees of its cycle.
vinp  sinp 0 sin(0.6 {amp/2} {fsig} 0 0 {phase*57.29577951308232})
vinn  sinn 0 sin(0.6 {-amp/2} {fsig} 0 0 {phase*57.29577951308232})
rinp  sinp inp 100
rinn  sinn inn 100

xsha  vdda 0 inp inn outp outn vcmi vcm vbp vbn vcp vcn full vrn vrp
+     h_track h_track_n h_zero h_zero_n h_flip h_flip_n sha

* RA1's select switches stand off the outputs in hold
cload outp outn 50f

* The SHA starts in hold, where XP and XN float, so the operating point holds
* them near VCMI until the first reset.
.ic v(xsha.xp)=0.5 v(xsha.xn)=0.5

.tran {per/100} {t0+13.2*per}

* ----------------------------------------------------------------------------
* Sampling instants and held outputs
* ----------------------------------------------------------------------------
* A sample is taken as the top plates open at the fall of H_ZERO in the P1
* of cycles 1 to 12, and read at the fall of P2E that ends its hold, near
* the start of the next cycle.
.meas tran ts1 when v(h_zero)={vddd/2} fall=1 td={t0+1*per}
.meas tran ts2 when v(h_zero)={vddd/2} fall=1 td={t0+2*per}
.meas tran ts3 when v(h_zero)={vddd/2} fall=1 td={t0+3*per}
.meas tran ts4 when v(h_zero)={vddd/2} fall=1 td={t0+4*per}
.meas tran ts5 when v(h_zero)={vddd/2} fall=1 td={t0+5*per}
.meas tran ts6 when v(h_zero)={vddd/2} fall=1 td={t0+6*per}
.meas tran ts7 when v(h_zero)={vddd/2} fall=1 td={t0+7*per}
.meas tran ts8 when v(h_zero)={vddd/2} fall=1 td={t0+8*per}
.meas tran ts9 when v(h_zero)={vddd/2} fall=1 td={t0+9*per}
.meas tran ts10 when v(h_zero)={vddd/2} fall=1 td={t0+10*per}
.meas tran ts11 when v(h_zero)={vddd/2} fall=1 td={t0+11*per}
.meas tran ts12 when v(h_zero)={vddd/2} fall=1 td={t0+12*per}
.meas tran vh1 find par('v(outp)-v(outn)') when v(p2e)={vddd/2} fall=1 td={t0+1.6*per}
.meas tran vh2 find par('v(outp)-v(outn)') when v(p2e)={vddd/2} fall=1 td={t0+2.6*per}
.meas tran vh3 find par('v(outp)-v(outn)') when v(p2e)={vddd/2} fall=1 td={t0+3.6*per}
.meas tran vh4 find par('v(outp)-v(outn)') when v(p2e)={vddd/2} fall=1 td={t0+4.6*per}
.meas tran vh5 find par('v(outp)-v(outn)') when v(p2e)={vddd/2} fall=1 td={t0+5.6*per}
.meas tran vh6 find par('v(outp)-v(outn)') when v(p2e)={vddd/2} fall=1 td={t0+6.6*per}
.meas tran vh7 find par('v(outp)-v(outn)') when v(p2e)={vddd/2} fall=1 td={t0+7.6*per}
.meas tran vh8 find par('v(outp)-v(outn)') when v(p2e)={vddd/2} fall=1 td={t0+8.6*per}
.meas tran vh9 find par('v(outp)-v(outn)') when v(p2e)={vddd/2} fall=1 td={t0+9.6*per}
.meas tran vh10 find par('v(outp)-v(outn)') when v(p2e)={vddd/2} fall=1 td={t0+10.6*per}
.meas tran vh11 find par('v(outp)-v(outn)') when v(p2e)={vddd/2} fall=1 td={t0+11.6*per}
.meas tran vh12 find par('v(outp)-v(outn)') when v(p2e)={vddd/2} fall=1 td={t0+12.6*per}
.meas tran sine_amp_v   param='amp'
.meas tran sine_freq_hz param='fsig'
.meas tran sine_phase   param='phase'

* One thread: parallel runs share the cores, where a second thread only spins.
* The .tran card above still runs once in batch mode.
.control
set num_threads=1
.endc

.end
