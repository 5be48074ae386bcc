* ra_loop: residue amplifier loop gains, differential and common mode
*-----------------------------------------------------------------------------
* ra_loop.sp   op-amp loop margins in the RA amplify and reset phases
*-----------------------------------------------------------------------------
* Middlebrook double injection. The differential loop is opened at the
* op-amp output pins, the CMFB loop between the op-amp's CMSENSE and CMIN
* ports, which the residue amplifier joins. The outer common-mode loop
* through the capacitors is not reported. Each loop needs a voltage and a
* current run, so every configuration is instantiated once per injection
* and one AC analysis serves all.
* T = (Tv*Ti - 1)/(Tv + Ti + 2), Tv = -vA/vB, Ti = iA/iB, A = driving side.
* A loop whose gain stays under unity has no crossing and counts as 180
* degrees. The pair's own common-mode feedback through the capacitors keeps
* the CMFB loop there, so its peak gain is printed too.

* 1 Tohm from every node lets the operating point start where a drawn
* resistor chain leaves the first matrix singular.
.option rshunt=1e12
vdda   vdda   0 {vdd}
vddd   vddd   0 {vddd}
vcms   vcms   0 0.6
vrefps refps  0 0.8
vrefns refns  0 0.4

*=============================================================================
* One residue amplifier and the next stage, in one phase
*=============================================================================
* amp = 1 is the amplifying phase: Cs bottom plates shorted, Cr on REFP/REFN,
* output on the next stage's Cs through its loop switch, which samples with
* its op-amp in unity gain. amp = 0 is the reset phase: unity gain through
* the zero switch, Cs on the SHA input, Cr on VCM, next stage amplifying.
.subckt ra_unit vdda vddd vcms refps refns slow amp=1
+ vp=0 vn=0 ip=0 in=0 cv=0 ci=0
.param on={amp*vddd} off={(1-amp)*vddd}

*---- 100 ohm source resistances
* Each instance has its own, so that its injections can't reach another.
rcm   vcms  vcm  100
rrefp refps refp 100
rrefn refns refn 100

*---- bias and op-amp
ib    ib 0 10u
rb    ib 0 1meg
cb    ib 0 0.5p
xbias vdda 0 vddd ib slow vcmi vbp vbn vcp vcn full vrn vrp bias
xota  vdda 0 xn xp ap an vcmi cms cmi vbp vbn vcp vcn full vrn vrp ota

*---- differential and output common-mode injection
vinjp op ap dc 0 ac {vp}
vinjn on an dc 0 ac {vn}
iinjp 0 op dc 0 ac {ip}
iinjn 0 on dc 0 ac {in}

*---- CMFB injection between the sense and the CMFB amplifier
vcinj cmi cms dc 0 ac {cv}
icinj 0 cmi dc 0 ac {ci}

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
.ends

*=============================================================================
* Instances: configuration (a amplify, r reset), bias (f, q), injection
*=============================================================================
xafdmv vdda vddd vcms refps refns 0    ra_unit amp=1 vp=1 vn=-1
xafdmi vdda vddd vcms refps refns 0    ra_unit amp=1 ip=1 in=-1
xafcbv vdda vddd vcms refps refns 0    ra_unit amp=1 cv=1
xafcbi vdda vddd vcms refps refns 0    ra_unit amp=1 ci=1

xaqdmv vdda vddd vcms refps refns vddd ra_unit amp=1 vp=1 vn=-1
xaqdmi vdda vddd vcms refps refns vddd ra_unit amp=1 ip=1 in=-1
xaqcbv vdda vddd vcms refps refns vddd ra_unit amp=1 cv=1
xaqcbi vdda vddd vcms refps refns vddd ra_unit amp=1 ci=1

xrfdmv vdda vddd vcms refps refns 0    ra_unit amp=0 vp=1 vn=-1
xrfdmi vdda vddd vcms refps refns 0    ra_unit amp=0 ip=1 in=-1
xrfcbv vdda vddd vcms refps refns 0    ra_unit amp=0 cv=1
xrfcbi vdda vddd vcms refps refns 0    ra_unit amp=0 ci=1

xrqdmv vdda vddd vcms refps refns vddd ra_unit amp=0 vp=1 vn=-1
xrqdmi vdda vddd vcms refps refns vddd ra_unit amp=0 ip=1 in=-1
xrqcbv vdda vddd vcms refps refns vddd ra_unit amp=0 cv=1
xrqcbi vdda vddd vcms refps refns vddd ra_unit amp=0 ci=1

.control
* One thread: parallel runs share the cores, where a second thread only spins
set num_threads=1
set noaskquit
ac dec 50 10k 20g

*---- loop gains of one configuration and bias (c = af aq rf rq)
foreach c af aq rf rq
  let tv = -(v(x{$c}dmv.ap) - v(x{$c}dmv.an))/(v(x{$c}dmv.op) - v(x{$c}dmv.on))
  let ia = v.x{$c}dmi.vinjp#branch - v.x{$c}dmi.vinjn#branch
  let ti = ia/(2 - ia)
  let t_dm_{$c} = (tv*ti - 1)/(tv + ti + 2)
  let tv = -v(x{$c}cbv.cms)/v(x{$c}cbv.cmi)
  let ia = v.x{$c}cbi.vcinj#branch
  let ti = ia/(1 - ia)
  let t_cb_{$c} = (tv*ti - 1)/(tv + ti + 2)
  foreach k dm cb
    let m_{$k}_{$c} = mag(t_{$k}_{$c})
    let p_{$k}_{$c} = 180/pi*cph(t_{$k}_{$c})
    let p_{$k}_{$c} = p_{$k}_{$c} - 360*floor((p_{$k}_{$c}[0] + 180)/360)
    let pk = vecmax(m_{$k}_{$c})
    let pk_{$k}_{$c} = pk
    if pk > 1
      meas ac fu_{$k}_{$c} when m_{$k}_{$c}=1 fall=1
      meas ac ph_{$k}_{$c} find p_{$k}_{$c} at=fu_{$k}_{$c}
    else
      let fu_{$k}_{$c} = 0
      let ph_{$k}_{$c} = 0
    end
  end
end

*---- margins, the worse of amplify and reset
let pm_dm_full_deg    = min(180 + ph_dm_af, 180 + ph_dm_rf)
let pm_dm_quarter_deg = min(180 + ph_dm_aq, 180 + ph_dm_rq)
let pm_cm_full_deg    = min(180 + ph_cb_af, 180 + ph_cb_rf)
let pm_cm_quarter_deg = min(180 + ph_cb_aq, 180 + ph_cb_rq)
echo "pm_dm_full_deg = $&pm_dm_full_deg"
echo "pm_dm_quarter_deg = $&pm_dm_quarter_deg"
echo "pm_cm_full_deg = $&pm_cm_full_deg"
echo "pm_cm_quarter_deg = $&pm_cm_quarter_deg"

*---- low-frequency and peak loop gains
foreach c af aq rf rq
  let gdm = db(m_dm_{$c}[0])
  let gcm = db(pk_cb_{$c})
  echo "t0_dm_{$c}_db = $&gdm"
  echo "tpeak_cm_{$c}_db = $&gcm"
end

*---- crossings in the amplifying phase
let fu_dm_amp_full_mhz    = fu_dm_af/1e6
let fu_dm_amp_quarter_mhz = fu_dm_aq/1e6
let fu_cm_amp_full_mhz    = fu_cb_af/1e6
let fu_cm_amp_quarter_mhz = fu_cb_aq/1e6
echo "fu_dm_amp_full_mhz = $&fu_dm_amp_full_mhz"
echo "fu_dm_amp_quarter_mhz = $&fu_dm_amp_quarter_mhz"
echo "fu_cm_amp_full_mhz = $&fu_cm_amp_full_mhz"
echo "fu_cm_amp_quarter_mhz = $&fu_cm_amp_quarter_mhz"
.endc
.end
