* sha_loop: SHA op-amp loop gains in hold and track
*-----------------------------------------------------------------------------
* sha_loop.sp   op-amp loop margins in the SHA hold and track phases
*-----------------------------------------------------------------------------
* Same double injection as ra_loop. Hold is flip-around with CMREF on VCM,
* track is unity gain with CMREF on VCMI.

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vvcm vcms 0 0.6
rvcm vcms vcm 100

*---- op-amp with its own bias cell and injection point
.subckt opamp_unit ap an bp bn xp xn vcmi cmref vdda vddd slow vp=0 vn=0 ip=0 in=0
ib    ib 0 10u
rb    ib 0 1meg
cb    ib 0 0.5p
xbias vdda 0 vddd ib slow vcmi vbp vbn vcp vcn full vrn vrp bias
xota  vdda 0 xp xn ap an cmref vbp vbn vcp vcn full vrn vrp ota
vinjp bp ap dc 0 ac {vp}
vinjn bn an dc 0 ac {vn}
iinjp 0 bp dc 0 ac {ip}
iinjn 0 bn dc 0 ac {in}
.ends

*---- hold: Csh from output to input, RA1 Cs through its sampling switch
* The 1 MH chokes close the loop at DC only.
.subckt hold_phase bp bn xp xn
xchp  xn bp cap_cmim w=16.3u l=16.3u
xchn  xp bn cap_cmim w=16.3u l=16.3u
lfp   bp xn 1meg
lfn   bn xp 1meg
cwxp  xp 0 20f
cwxn  xn 0 20f
cwop  bp 0 30f
cwon  bn 0 30f
rsp   bp np 450
rsn   bn nn 450
xcnp  0 np cap_cmim w=3.8u l=3.8u m=30
xcnn  0 nn cap_cmim w=3.8u l=3.8u m=30
.ends

*---- track: unity gain through the top-plate switch, Csh on the input source
.subckt track_phase bp bn xp xn
rswp  bp xn 300
rswn  bn xp 300
xchp  xn sp cap_cmim w=16.3u l=16.3u
xchn  xp sn cap_cmim w=16.3u l=16.3u
rsp   sp 0 200
rsn   sn 0 200
cwxp  xp 0 20f
cwxn  xn 0 20f
cwop  bp 0 30f
cwon  bn 0 30f
.ends

*---- instances: configuration (a hold, r track), bias (f, q), injection
xafdmv aafdmvp aafdmvn bafdmvp bafdmvn xafdmvp xafdmvn vafdmv vcm vdda vddd 0 opamp_unit vp=1 vn=-1
xafdmi aafdmip aafdmin bafdmip bafdmin xafdmip xafdmin vafdmi vcm vdda vddd 0 opamp_unit ip=1 in=-1
xafcmv aafcmvp aafcmvn bafcmvp bafcmvn xafcmvp xafcmvn vafcmv vcm vdda vddd 0 opamp_unit vp=1 vn=1
xafcmi aafcmip aafcmin bafcmip bafcmin xafcmip xafcmin vafcmi vcm vdda vddd 0 opamp_unit ip=1 in=1
xaqdmv aaqdmvp aaqdmvn baqdmvp baqdmvn xaqdmvp xaqdmvn vaqdmv vcm vdda vddd vddd opamp_unit vp=1 vn=-1
xaqdmi aaqdmip aaqdmin baqdmip baqdmin xaqdmip xaqdmin vaqdmi vcm vdda vddd vddd opamp_unit ip=1 in=-1
xaqcmv aaqcmvp aaqcmvn baqcmvp baqcmvn xaqcmvp xaqcmvn vaqcmv vcm vdda vddd vddd opamp_unit vp=1 vn=1
xaqcmi aaqcmip aaqcmin baqcmip baqcmin xaqcmip xaqcmin vaqcmi vcm vdda vddd vddd opamp_unit ip=1 in=1
xrfdmv arfdmvp arfdmvn brfdmvp brfdmvn xrfdmvp xrfdmvn vrfdmv vrfdmv vdda vddd 0 opamp_unit vp=1 vn=-1
xrfdmi arfdmip arfdmin brfdmip brfdmin xrfdmip xrfdmin vrfdmi vrfdmi vdda vddd 0 opamp_unit ip=1 in=-1
xrfcmv arfcmvp arfcmvn brfcmvp brfcmvn xrfcmvp xrfcmvn vrfcmv vrfcmv vdda vddd 0 opamp_unit vp=1 vn=1
xrfcmi arfcmip arfcmin brfcmip brfcmin xrfcmip xrfcmin vrfcmi vrfcmi vdda vddd 0 opamp_unit ip=1 in=1
xrqdmv arqdmvp arqdmvn brqdmvp brqdmvn xrqdmvp xrqdmvn vrqdmv vrqdmv vdda vddd vddd opamp_unit vp=1 vn=-1
xrqdmi arqdmip arqdmin brqdmip brqdmin xrqdmip xrqdmin vrqdmi vrqdmi vdda vddd vddd opamp_unit ip=1 in=-1
xrqcmv arqcmvp arqcmvn brqcmvp brqcmvn xrqcmvp xrqcmvn vrqcmv vrqcmv vdda vddd vddd opamp_unit vp=1 vn=1
xrqcmi arqcmip arqcmin brqcmip brqcmin xrqcmip xrqcmin vrqcmi vrqcmi vdda vddd vddd opamp_unit ip=1 in=1

xlafdmv bafdmvp bafdmvn xafdmvp xafdmvn hold_phase
xlafdmi bafdmip bafdmin xafdmip xafdmin hold_phase
xlafcmv bafcmvp bafcmvn xafcmvp xafcmvn hold_phase
xlafcmi bafcmip bafcmin xafcmip xafcmin hold_phase
xlaqdmv baqdmvp baqdmvn xaqdmvp xaqdmvn hold_phase
xlaqdmi baqdmip baqdmin xaqdmip xaqdmin hold_phase
xlaqcmv baqcmvp baqcmvn xaqcmvp xaqcmvn hold_phase
xlaqcmi baqcmip baqcmin xaqcmip xaqcmin hold_phase
xlrfdmv brfdmvp brfdmvn xrfdmvp xrfdmvn track_phase
xlrfdmi brfdmip brfdmin xrfdmip xrfdmin track_phase
xlrfcmv brfcmvp brfcmvn xrfcmvp xrfcmvn track_phase
xlrfcmi brfcmip brfcmin xrfcmip xrfcmin track_phase
xlrqdmv brqdmvp brqdmvn xrqdmvp xrqdmvn track_phase
xlrqdmi brqdmip brqdmin xrqdmip xrqdmin track_phase
xlrqcmv brqcmvp brqcmvn xrqcmvp xrqcmvn track_phase
xlrqcmi brqcmip brqcmin xrqcmip xrqcmin track_phase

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

*---- margins, the worse of hold and track
let pm_dm_full_deg    = min(180 + ph_dm_af, 180 + ph_dm_rf)
let pm_dm_quarter_deg = min(180 + ph_dm_aq, 180 + ph_dm_rq)
let pm_cm_full_deg    = min(180 + ph_cm_af, 180 + ph_cm_rf)
let pm_cm_quarter_deg = min(180 + ph_cm_aq, 180 + ph_cm_rq)
echo "pm_dm_full_deg = $&pm_dm_full_deg"
echo "pm_dm_quarter_deg = $&pm_dm_quarter_deg"
echo "pm_cm_full_deg = $&pm_cm_full_deg"
echo "pm_cm_quarter_deg = $&pm_cm_quarter_deg"
.endc
.end
