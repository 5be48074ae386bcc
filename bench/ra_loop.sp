* ra_loop: residue amplifier loop gains, differential and common mode
*-----------------------------------------------------------------------------
* ra_loop.sp   op-amp loop margins in the RA amplify and reset phases
*-----------------------------------------------------------------------------
* Middlebrook double injection at the op-amp output pins. Each loop needs a
* voltage run and a current run, so every configuration is instantiated
* once per injection (dmv, dmi, cmv, cmi) and one AC analysis serves all.
* T = (Tv*Ti - 1)/(Tv + Ti + 2), Tv = -vA/vB, Ti = iA/iB, A = op-amp side.

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vrp  refp 0 0.8
vrn  refn 0 0.4

*---- op-amp with its own bias cell and injection point
.subckt opamp_unit ap an bp bn xp xn vcmi vdda vddd slow vp=0 vn=0 ip=0 in=0
ib    ib 0 10u
rb    ib 0 1meg
cb    ib 0 0.5p
xbias vdda 0 vddd ib slow vcmi vbp vbn vcp vcn full vrn vrp bias
xota  vdda 0 xp xn ap an vcmi vbp vbn vcp vcn full vrn vrp ota
vinjp bp ap dc 0 ac {vp}
vinjn bn an dc 0 ac {vn}
iinjp 0 bp dc 0 ac {ip}
iinjn 0 bn dc 0 ac {in}
.ends

*---- amplify phase: Cf feedback, Cs bottom plates shorted, Cr on the references
* The 1 MH chokes close the loop at DC only, so the inputs sit at VCMI.
.subckt amp_phase bp bn xp xn vcmi refp refn
xcfp  xn bp cap_cmim w=3.8u l=3.8u m=16
xcfn  xp bn cap_cmim w=3.8u l=3.8u m=16
xcsp  xn bs cap_cmim w=3.8u l=3.8u m=30
xcsn  xp bs cap_cmim w=3.8u l=3.8u m=30
rbs   bs vcmi 1g
xcrp  xn rp cap_cmim w=3.8u l=3.8u m=15
xcrn  xp rn cap_cmim w=3.8u l=3.8u m=15
rrp   rp refp 100
rrn   rn refn 100
lfp   bp xn 1meg
lfn   bn xp 1meg
cwxp  xp 0 20f
cwxn  xn 0 20f
cwop  bp 0 20f
cwon  bn 0 20f
* next stage Cs through its 0.3 ns sampling switch, top plates held
rsp   bp np 450
rsn   bn nn 450
xcnp  0 np cap_cmim w=3.8u l=3.8u m=30
xcnn  0 nn cap_cmim w=3.8u l=3.8u m=30
.ends

*---- reset phase: unity gain through the reset switch, Cs and Cr on their sources
.subckt reset_phase bp bn xp xn refp refn
rswp  bp xn 300
rswn  bn xp 300
xcfp  xn bp cap_cmim w=3.8u l=3.8u m=16
xcfn  xp bn cap_cmim w=3.8u l=3.8u m=16
xcsp  xn sp cap_cmim w=3.8u l=3.8u m=30
xcsn  xp sn cap_cmim w=3.8u l=3.8u m=30
rsp   sp 0 200
rsn   sn 0 200
xcrp  xn rp cap_cmim w=3.8u l=3.8u m=15
xcrn  xp rn cap_cmim w=3.8u l=3.8u m=15
rrp   rp refp 100
rrn   rn refn 100
cwxp  xp 0 20f
cwxn  xn 0 20f
cwop  bp 0 20f
cwon  bn 0 20f
.ends

*---- instances: configuration (a amplify, r reset), bias (f, q), injection
.param hi={vddd}
xafdmv aafdmvp aafdmvn bafdmvp bafdmvn xafdmvp xafdmvn vafdmv vdda vddd 0 opamp_unit vp=1 vn=-1
xafdmi aafdmip aafdmin bafdmip bafdmin xafdmip xafdmin vafdmi vdda vddd 0 opamp_unit ip=1 in=-1
xafcmv aafcmvp aafcmvn bafcmvp bafcmvn xafcmvp xafcmvn vafcmv vdda vddd 0 opamp_unit vp=1 vn=1
xafcmi aafcmip aafcmin bafcmip bafcmin xafcmip xafcmin vafcmi vdda vddd 0 opamp_unit ip=1 in=1
xaqdmv aaqdmvp aaqdmvn baqdmvp baqdmvn xaqdmvp xaqdmvn vaqdmv vdda vddd vddd opamp_unit vp=1 vn=-1
xaqdmi aaqdmip aaqdmin baqdmip baqdmin xaqdmip xaqdmin vaqdmi vdda vddd vddd opamp_unit ip=1 in=-1
xaqcmv aaqcmvp aaqcmvn baqcmvp baqcmvn xaqcmvp xaqcmvn vaqcmv vdda vddd vddd opamp_unit vp=1 vn=1
xaqcmi aaqcmip aaqcmin baqcmip baqcmin xaqcmip xaqcmin vaqcmi vdda vddd vddd opamp_unit ip=1 in=1
xrfdmv arfdmvp arfdmvn brfdmvp brfdmvn xrfdmvp xrfdmvn vrfdmv vdda vddd 0 opamp_unit vp=1 vn=-1
xrfdmi arfdmip arfdmin brfdmip brfdmin xrfdmip xrfdmin vrfdmi vdda vddd 0 opamp_unit ip=1 in=-1
xrfcmv arfcmvp arfcmvn brfcmvp brfcmvn xrfcmvp xrfcmvn vrfcmv vdda vddd 0 opamp_unit vp=1 vn=1
xrfcmi arfcmip arfcmin brfcmip brfcmin xrfcmip xrfcmin vrfcmi vdda vddd 0 opamp_unit ip=1 in=1
xrqdmv arqdmvp arqdmvn brqdmvp brqdmvn xrqdmvp xrqdmvn vrqdmv vdda vddd vddd opamp_unit vp=1 vn=-1
xrqdmi arqdmip arqdmin brqdmip brqdmin xrqdmip xrqdmin vrqdmi vdda vddd vddd opamp_unit ip=1 in=-1
xrqcmv arqcmvp arqcmvn brqcmvp brqcmvn xrqcmvp xrqcmvn vrqcmv vdda vddd vddd opamp_unit vp=1 vn=1
xrqcmi arqcmip arqcmin brqcmip brqcmin xrqcmip xrqcmin vrqcmi vdda vddd vddd opamp_unit ip=1 in=1

xlafdmv bafdmvp bafdmvn xafdmvp xafdmvn vafdmv refp refn amp_phase
xlafdmi bafdmip bafdmin xafdmip xafdmin vafdmi refp refn amp_phase
xlafcmv bafcmvp bafcmvn xafcmvp xafcmvn vafcmv refp refn amp_phase
xlafcmi bafcmip bafcmin xafcmip xafcmin vafcmi refp refn amp_phase
xlaqdmv baqdmvp baqdmvn xaqdmvp xaqdmvn vaqdmv refp refn amp_phase
xlaqdmi baqdmip baqdmin xaqdmip xaqdmin vaqdmi refp refn amp_phase
xlaqcmv baqcmvp baqcmvn xaqcmvp xaqcmvn vaqcmv refp refn amp_phase
xlaqcmi baqcmip baqcmin xaqcmip xaqcmin vaqcmi refp refn amp_phase
xlrfdmv brfdmvp brfdmvn xrfdmvp xrfdmvn refp refn reset_phase
xlrfdmi brfdmip brfdmin xrfdmip xrfdmin refp refn reset_phase
xlrfcmv brfcmvp brfcmvn xrfcmvp xrfcmvn refp refn reset_phase
xlrfcmi brfcmip brfcmin xrfcmip xrfcmin refp refn reset_phase
xlrqdmv brqdmvp brqdmvn xrqdmvp xrqdmvn refp refn reset_phase
xlrqdmi brqdmip brqdmin xrqdmip xrqdmin refp refn reset_phase
xlrqcmv brqcmvp brqcmvn xrqcmvp xrqcmvn refp refn reset_phase
xlrqcmi brqcmip brqcmin xrqcmip xrqcmin refp refn reset_phase

.control
set noaskquit
ac dec 50 10k 20g

*---- loop gain of one configuration and mode (c = af aq rf rq)
foreach c af aq rf rq
  let tv = -(v(a{$c}dmvp) - v(a{$c}dmvn))/(v(b{$c}dmvp) - v(b{$c}dmvn))
  let ia = v.x{$c}dmi.vinjp#branch - v.x{$c}dmi.vinjn#branch
  let ti = ia/(2 - ia)
  let t_dm_{$c} = (tv*ti - 1)/(tv + ti + 2)
  let tv = -(v(a{$c}cmvp) + v(a{$c}cmvn))/(v(b{$c}cmvp) + v(b{$c}cmvn))
  let ia = v.x{$c}cmi.vinjp#branch + v.x{$c}cmi.vinjn#branch
  let ti = ia/(2 - ia)
  let t_cm_{$c} = (tv*ti - 1)/(tv + ti + 2)
  let m_dm_{$c} = mag(t_dm_{$c})
  let p_dm_{$c} = 180/pi*cph(t_dm_{$c})
  let m_cm_{$c} = mag(t_cm_{$c})
  let p_cm_{$c} = 180/pi*cph(t_cm_{$c})
  meas ac fu_dm_{$c} when m_dm_{$c}=1 fall=1
  meas ac ph_dm_{$c} find p_dm_{$c} at=fu_dm_{$c}
  meas ac fu_cm_{$c} when m_cm_{$c}=1 fall=1
  meas ac ph_cm_{$c} find p_cm_{$c} at=fu_cm_{$c}
end

*---- margins, the worse of amplify and reset
let pm_dm_full_deg    = min(180 + ph_dm_af, 180 + ph_dm_rf)
let pm_dm_quarter_deg = min(180 + ph_dm_aq, 180 + ph_dm_rq)
let pm_cm_full_deg    = min(180 + ph_cm_af, 180 + ph_cm_rf)
let pm_cm_quarter_deg = min(180 + ph_cm_aq, 180 + ph_cm_rq)
echo "pm_dm_full_deg = $&pm_dm_full_deg"
echo "pm_dm_quarter_deg = $&pm_dm_quarter_deg"
echo "pm_cm_full_deg = $&pm_cm_full_deg"
echo "pm_cm_quarter_deg = $&pm_cm_quarter_deg"

*---- differential crossing in the amplify phase
let fu_dm_amp_full_mhz    = fu_dm_af/1e6
let fu_dm_amp_quarter_mhz = fu_dm_aq/1e6
echo "fu_dm_amp_full_mhz = $&fu_dm_amp_full_mhz"
echo "fu_dm_amp_quarter_mhz = $&fu_dm_amp_quarter_mhz"
.endc
.end
