* sha_loop: SHA op-amp loop gains in hold and track
*-----------------------------------------------------------------------------
* sha_loop.sp   op-amp loop margins in the SHA hold and track phases
*-----------------------------------------------------------------------------
* Same double injection as ra_loop. The differential loop is opened at the
* op-amp output pins, the CMFB loop between CMSENSE and CMIN.
* T = (Tv*Ti - 1)/(Tv + Ti + 2), Tv = -vA/vB, Ti = iA/iB, A = driving side.
* A loop whose gain stays under unity has no crossing and counts as 180
* degrees, and the CMFB loop's peak gain is printed too.

vdda   vdda   0 {vdd}
vddd   vddd   0 {vddd}
vcms   vcms   0 0.6
vrefps refps  0 0.8
vrefns refns  0 0.4

*=============================================================================
* The SHA and RA1's input, in one phase
*=============================================================================
* hold = 1 is the hold phase: Csh flipped around the op-amp, CMREF on VCM,
* output on RA1's Cs through its SHA select while RA1 samples with its
* op-amp in unity gain. hold = 0 is the track phase: unity gain through the
* zero switch, Csh on the input, CMREF on VCMI, RA1 amplifying.
.subckt sha_unit vdda vddd vcms refps refns slow hold=1
+ vp=0 vn=0 ip=0 in=0 cv=0 ci=0
.param on={hold*vddd} off={(1-hold)*vddd}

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
xota  vdda 0 xn xp ap an cmref cms cmi vbp vbn vcp vcn full vrn vrp ota

*---- differential and output common-mode injection
vinjp op ap dc 0 ac {vp}
vinjn on an dc 0 ac {vn}
iinjp 0 op dc 0 ac {ip}
iinjn 0 on dc 0 ac {in}

*---- CMFB injection between the sense and the CMFB amplifier
vcinj cmi cms dc 0 ac {cv}
icinj 0 cmi dc 0 ac {ci}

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
.ends

*=============================================================================
* Instances: configuration (a hold, r track), bias (f, q), injection
*=============================================================================
xafdmv vdda vddd vcms refps refns 0    sha_unit hold=1 vp=1 vn=-1
xafdmi vdda vddd vcms refps refns 0    sha_unit hold=1 ip=1 in=-1
xafcbv vdda vddd vcms refps refns 0    sha_unit hold=1 cv=1
xafcbi vdda vddd vcms refps refns 0    sha_unit hold=1 ci=1

xaqdmv vdda vddd vcms refps refns vddd sha_unit hold=1 vp=1 vn=-1
xaqdmi vdda vddd vcms refps refns vddd sha_unit hold=1 ip=1 in=-1
xaqcbv vdda vddd vcms refps refns vddd sha_unit hold=1 cv=1
xaqcbi vdda vddd vcms refps refns vddd sha_unit hold=1 ci=1

xrfdmv vdda vddd vcms refps refns 0    sha_unit hold=0 vp=1 vn=-1
xrfdmi vdda vddd vcms refps refns 0    sha_unit hold=0 ip=1 in=-1
xrfcbv vdda vddd vcms refps refns 0    sha_unit hold=0 cv=1
xrfcbi vdda vddd vcms refps refns 0    sha_unit hold=0 ci=1

xrqdmv vdda vddd vcms refps refns vddd sha_unit hold=0 vp=1 vn=-1
xrqdmi vdda vddd vcms refps refns vddd sha_unit hold=0 ip=1 in=-1
xrqcbv vdda vddd vcms refps refns vddd sha_unit hold=0 cv=1
xrqcbi vdda vddd vcms refps refns vddd sha_unit hold=0 ci=1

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

*---- margins, the worse of hold and track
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

*---- crossings in hold
let fu_dm_hold_full_mhz    = fu_dm_af/1e6
let fu_dm_hold_quarter_mhz = fu_dm_aq/1e6
let fu_cm_hold_full_mhz    = fu_cb_af/1e6
let fu_cm_hold_quarter_mhz = fu_cb_aq/1e6
echo "fu_dm_hold_full_mhz = $&fu_dm_hold_full_mhz"
echo "fu_dm_hold_quarter_mhz = $&fu_dm_hold_quarter_mhz"
echo "fu_cm_hold_full_mhz = $&fu_cm_hold_full_mhz"
echo "fu_cm_hold_quarter_mhz = $&fu_cm_hold_quarter_mhz"
.endc
.end
