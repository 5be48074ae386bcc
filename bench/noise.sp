noise of the residue amplifier and the SHA at their sampling instants
*-----------------------------------------------------------------------------
* noise.sp   sampled noise of the RA and the SHA, from .noise
*-----------------------------------------------------------------------------
* Each configuration of ra_loop and sha_loop, with its loops closed, gives
* the noise of the charge that a capacitor holds when its switch opens: the
* next stage's Cs in the amplifying and hold phases, the stage's own Cs in
* the reset and track phases. This is an estimate of a clocked circuit from
* its small-signal noise in each phase. The band starts at 1 MHz, because
* the autozero of every reset phase removes what moves more slowly than a
* few master cycles.

vdda   vdda   0 {vdd}
vddd   vddd   0 {vddd}
vcms   vcms   0 dc 0.6 ac 1
vrefps refps  0 0.8
vrefns refns  0 0.4

*=============================================================================
* One residue amplifier and the next stage, in one phase
*=============================================================================
* amp = 1 amplifies onto the next stage's Cs, amp = 0 samples VCM onto Cs
* with the op-amp in unity gain.
.subckt ra_unit vdda vddd vcms refps refns slow amp=1
.param on={amp*vddd} off={(1-amp)*vddd}

*---- 100 ohm source resistances
rcm   vcms  vcm  100
rrefp refps refp 100
rrefn refns refn 100

*---- bias and op-amp
ib    ib 0 10u
rb    ib 0 1meg
cb    ib 0 0.5p
xbias vdda 0 vddd ib slow vcmi vbp vbn vcp vcn full vrn vrp bias
xota  vdda 0 xn xp op on vcmi cms cms vbp vbn vcp vcn full vrn vrp ota

*---- residue amplifier cells
xcaps xp xn bsp bsn brp brn op on 0 ra_caps
xsw   vdda 0 vcm vcm vcm vcm vcm vcm vcm refp refn xp xn op on bsp bsn brp brn
+     sha sha_n 0 vddd 0 vddd zero zero_n short short_n cm cm_n up up_n 0 vddd
+     ra_switches
xcomp vdda 0 0 bsp bsn d1p d1n dp1 dn1 strongarm

vsha   sha     0 {off}
vshan  sha_n   0 {on}
vzero  zero    0 {off}
vzeron zero_n  0 {on}
vshort short   0 {on}
vshrtn short_n 0 {off}
vcm    cm      0 {off}
vcmn   cm_n    0 {on}
vup    up      0 {on}
vupn   up_n    0 {off}

*---- next stage: its loop switch, Cs array and comparator
* Its op-amp is in unity gain while it samples, so 100 ohm to VCMI stands in.
xncaps nxp nxn nbsp nbsn nbrp nbrn nop non 0 ra_caps
xnsw   vdda 0 vcm vcm vcm vcm op on vcm refp refn nxp nxn nop non nbsp nbsn nbrp nbrn
+      0 vddd 0 vddd short short_n short short_n zero zero_n short short_n cm cm_n 0 vddd
+      ra_switches
xncomp vdda 0 0 nbsp nbsn d2p d2n dp2 dn2 strongarm
rnop   nop vcmi 100
rnon   non vcmi 100

*---- DC paths for the operating point
* The 1 MH chokes close the loop at DC only, so the inputs sit at VCMI. The
* shorted Cs plates float in the amplifying phase and are held at VCM.
lfp   op  xp   1meg
lfn   on  xn   1meg
rbsp  bsp vcm  1g
rbsn  bsn vcm  1g
rnbsp nbsp vcm 1g
rnbsn nbsn vcm 1g
rnxp  nxp vcmi 1g
rnxn  nxn vcmi 1g

* A bootstrap capacitor has no DC path while its switch is on, so its top
* plate is set through 1 Gohm to VDDA above the switch's source.
bsw_sh     bt_sw_sh    0 v=v(vdda)+{amp}*v(bsp)
rsw_sh     bt_sw_sh    xsw.sh_ct 1g
bnsw_loopp bt_nsw_loopp 0 v=v(vdda)+{amp}*v(op)
rnsw_loopp bt_nsw_loopp xnsw.loopp_ct 1g
bnsw_loopn bt_nsw_loopn 0 v=v(vdda)+{amp}*v(on)
rnsw_loopn bt_nsw_loopn xnsw.loopn_ct 1g
bnsw_zp    bt_nsw_zp   0 v=v(vdda)+{amp}*v(nop)
rnsw_zp    bt_nsw_zp   xnsw.zp_ct 1g
bnsw_zn    bt_nsw_zn   0 v=v(vdda)+{amp}*v(non)
rnsw_zn    bt_nsw_zn   xnsw.zn_ct 1g
bsw_shap   bt_sw_shap  0 v=v(vdda)+{1-amp}*v(vcm)
rsw_shap   bt_sw_shap  xsw.shap_ct 1g
bsw_shan   bt_sw_shan  0 v=v(vdda)+{1-amp}*v(vcm)
rsw_shan   bt_sw_shan  xsw.shan_ct 1g
bsw_zp     bt_sw_zp    0 v=v(vdda)+{1-amp}*v(op)
rsw_zp     bt_sw_zp    xsw.zp_ct 1g
bsw_zn     bt_sw_zn    0 v=v(vdda)+{1-amp}*v(on)
rsw_zn     bt_sw_zn    xsw.zn_ct 1g
bnsw_sh    bt_nsw_sh   0 v=v(vdda)+{1-amp}*v(nbsp)
rnsw_sh    bt_nsw_sh   xnsw.sh_ct 1g
*---- held charge, as the voltage across the next stage's Cs and its own
bnext next 0 v=v(nbsp)-v(nxp)-v(nbsn)+v(nxn)
bown  own  0 v=v(bsp)-v(xp)-v(bsn)+v(xn)
.ends

*=============================================================================
* The SHA and RA1's input, in one phase
*=============================================================================
* hold = 1 holds onto RA1's Cs, hold = 0 tracks VCM.
.subckt sha_unit vdda vddd vcms refps refns slow hold=1
.param on={hold*vddd} off={(1-hold)*vddd}

*---- 100 ohm source resistances
rcm   vcms  vcm  100
rrefp refps refp 100
rrefn refns refn 100

*---- bias and op-amp
ib    ib 0 10u
rb    ib 0 1meg
cb    ib 0 0.5p
xbias vdda 0 vddd ib slow vcmi vbp vbn vcp vcn full vrn vrp bias
xota  vdda 0 xn xp op on cmref cms cms vbp vbn vcp vcn full vrn vrp ota

*---- SHA cells, input from the 100 ohm source at VCM
xcaps xp xn bp bn 0 sha_caps
xsw   vdda 0 vcm vcm bp bn xp xn op on cmref vcmi vcm
+     track track_n track track_n hold hold_n sha_switches

vtrack track   0 {off}
vtrackn track_n 0 {on}
vhold  hold    0 {on}
vholdn hold_n  0 {off}

*---- RA1: its SHA select, capacitor array and comparator
* Its op-amp is in unity gain while it samples, so 100 ohm to VCMI stands in.
xncaps nxp nxn nbsp nbsn nbrp nbrn nop non 0 ra_caps
xnsw   vdda 0 op on vcm vcm vcm vcm vcm refp refn nxp nxn nop non nbsp nbsn nbrp nbrn
+      hold hold_n 0 vddd 0 vddd hold hold_n track track_n hold hold_n track track_n 0 vddd
+      ra_switches
xncomp vdda 0 0 nbsp nbsn d2p d2n dp2 dn2 strongarm
rnop   nop vcmi 100
rnon   non vcmi 100

*---- DC paths for the operating point
* In hold the inputs sit at VCMI and the outputs at CMREF, so the 1 MH
* chokes that close the loop at DC carry that shift. RA1's shorted Cs plates
* float in the track phase and are held at VCM.
lfp   op  kp   1meg
lfn   on  kn   1meg
efp   xp  kp   vcmi cmref 1
efn   xn  kn   vcmi cmref 1
rnbsp nbsp vcm 1g
rnbsn nbsn vcm 1g
rnxp  nxp vcmi 1g
rnxn  nxn vcmi 1g

* A bootstrap capacitor has no DC path while its switch is on, so its top
* plate is set through 1 Gohm to VDDA above the switch's source.
bsw_fp     bt_sw_fp    0 v=v(vdda)+{hold}*v(op)
rsw_fp     bt_sw_fp    xsw.fp_ct 1g
bsw_fn     bt_sw_fn    0 v=v(vdda)+{hold}*v(on)
rsw_fn     bt_sw_fn    xsw.fn_ct 1g
bnsw_shap  bt_nsw_shap 0 v=v(vdda)+{hold}*v(op)
rnsw_shap  bt_nsw_shap xnsw.shap_ct 1g
bnsw_shan  bt_nsw_shan 0 v=v(vdda)+{hold}*v(on)
rnsw_shan  bt_nsw_shan xnsw.shan_ct 1g
bnsw_zp    bt_nsw_zp   0 v=v(vdda)+{hold}*v(nop)
rnsw_zp    bt_nsw_zp   xnsw.zp_ct 1g
bnsw_zn    bt_nsw_zn   0 v=v(vdda)+{hold}*v(non)
rnsw_zn    bt_nsw_zn   xnsw.zn_ct 1g
bsw_inp    bt_sw_inp   0 v=v(vdda)+{1-hold}*v(vcm)
rsw_inp    bt_sw_inp   xsw.inp_ct 1g
bsw_inn    bt_sw_inn   0 v=v(vdda)+{1-hold}*v(vcm)
rsw_inn    bt_sw_inn   xsw.inn_ct 1g
bsw_zp     bt_sw_zp    0 v=v(vdda)+{1-hold}*v(op)
rsw_zp     bt_sw_zp    xsw.zp_ct 1g
bsw_zn     bt_sw_zn    0 v=v(vdda)+{1-hold}*v(on)
rsw_zn     bt_sw_zn    xsw.zn_ct 1g
bnsw_sh    bt_nsw_sh   0 v=v(vdda)+{1-hold}*v(nbsp)
rnsw_sh    bt_nsw_sh   xnsw.sh_ct 1g
*---- held charge, as the voltage across RA1's Cs and the SHA's own
bnext next 0 v=v(nbsp)-v(nxp)-v(nbsn)+v(nxn)
bown  own  0 v=v(bp)-v(xp)-v(bn)+v(xn)
.ends

*=============================================================================
* Instances: phase (a amplify or hold, s sample or track) at one bias
*=============================================================================
* quarter = 1 runs the quarter bias of slow mode.
.param quarter=0
vslow  slowbias 0 {quarter*vddd}

xraa  vdda vddd vcms refps refns slowbias ra_unit amp=1
xras  vdda vddd vcms refps refns slowbias ra_unit amp=0
xshaa vdda vddd vcms refps refns slowbias sha_unit hold=1
xshas vdda vddd vcms refps refns slowbias sha_unit hold=0

.control
* One thread: parallel runs share the cores, where a second thread only spins
set num_threads=1
set noaskquit
* Each analysis starts new plots, so each figure is printed at once
noise v(xraa.next) vcms dec 10 1meg 20g
let uv = onoise_total*1e6
echo "noise_ra_amplify_uv = $&uv"
noise v(xras.own) vcms dec 10 1meg 20g
let uv = onoise_total*1e6
echo "noise_ra_sample_uv = $&uv"
noise v(xshaa.next) vcms dec 10 1meg 20g
let uv = onoise_total*1e6
echo "noise_sha_hold_uv = $&uv"
noise v(xshas.own) vcms dec 10 1meg 20g
let uv = onoise_total*1e6
echo "noise_sha_track_uv = $&uv"
.endc
.end
