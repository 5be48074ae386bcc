* ota_dc: op-amp open-loop gain, swing, UGF, common mode and current
*-----------------------------------------------------------------------------
* ota_dc.sp   open-loop op-amp figures at full and quarter bias
*-----------------------------------------------------------------------------

*---- supplies and master current
vdda  vdda  0 {vdd}
vddd  vddd  0 {vddd}
vslow slowq 0 {vddd}

*---- one bias cell and op-amp per bias level (f full, q quarter)
ibf   ibf 0 10u
rbf   ibf 0 1meg
cbf   ibf 0 0.5p
xbf   vdda 0 vddd ibf 0 vcmif vbpf vbnf vcpf vcnf fullf vrnf vrpf bias
vmf   vdda vdf 0
xaf   vdf 0 inpf innf outpf outnf vcmif cmsf cmsf vbpf vbnf vcpf vcnf fullf vrnf vrpf ota
bipf  inpf 0 v=v(vcmif)+v(vd)/2
binf  innf 0 v=v(vcmif)-v(vd)/2
clpf  outpf 0 1p
clnf  outnf 0 1p

ibq   ibq 0 10u
rbq   ibq 0 1meg
cbq   ibq 0 0.5p
xbq   vdda 0 vddd ibq slowq vcmiq vbpq vbnq vcpq vcnq fullq vrnq vrpq bias
vmq   vdda vdq 0
xaq   vdq 0 inpq innq outpq outnq vcmiq cmsq cmsq vbpq vbnq vcpq vcnq fullq vrnq vrpq ota
bipq  inpq 0 v=v(vcmiq)+v(vd)/2
binq  innq 0 v=v(vcmiq)-v(vd)/2
clpq  outpq 0 1p
clnq  outnq 0 1p

*---- differential input, swept for DC and driven for AC
vd    vd 0 dc 0 ac 1

.control
* One thread: parallel runs share the cores, where a second thread only spins
set num_threads=1
set noaskquit

*---- operating point at zero input
op
let vcmi_full_v       = v(vcmif)
let vcmi_quarter_v    = v(vcmiq)
let cm_error_full_mv    = 1000*((v(outpf)+v(outnf))/2 - v(vcmif))
let cm_error_quarter_mv = 1000*((v(outpq)+v(outnq))/2 - v(vcmiq))
let current_full_ua    = 1e6*i(vmf)
let current_quarter_ua = 1e6*i(vmq)
echo "vcmi_full_v = $&vcmi_full_v"
echo "vcmi_quarter_v = $&vcmi_quarter_v"
echo "cm_error_full_mv = $&cm_error_full_mv"
echo "cm_error_quarter_mv = $&cm_error_quarter_mv"
echo "current_full_ua = $&current_full_ua"
echo "current_quarter_ua = $&current_quarter_ua"

*---- DC transfer; gain at zero and at 0.19 V a side (0.38 V differential)
dc vd -20m 20m 4u
let of = v(outpf)-v(outnf)
let oq = v(outpq)-v(outnq)
let af = deriv(of)
let aq = deriv(oq)
meas dc a0f find af when of=0
meas dc ahf find af when of=0.38
meas dc alf find af when of=-0.38
meas dc a0q find aq when oq=0
meas dc ahq find aq when oq=0.38
meas dc alq find aq when oq=-0.38
let gain_full_db    = db(a0f)
let gain_quarter_db = db(a0q)
let drop_full_pct    = 100*(1 - min(vecmin(ahf), vecmin(alf))/a0f)
let drop_quarter_pct = 100*(1 - min(vecmin(ahq), vecmin(alq))/a0q)
echo "gain_full_db = $&gain_full_db"
echo "gain_quarter_db = $&gain_quarter_db"
echo "drop_full_pct = $&drop_full_pct"
echo "drop_quarter_pct = $&drop_quarter_pct"

*---- unity-gain frequency with 1 pF a side
ac dec 40 1k 10g
let hf = mag(v(outpf)-v(outnf))
let hq = mag(v(outpq)-v(outnq))
meas ac ugf_f when hf=1 fall=1
meas ac ugf_q when hq=1 fall=1
let ugf_full_mhz    = ugf_f/1e6
let ugf_quarter_mhz = ugf_q/1e6
echo "ugf_full_mhz = $&ugf_full_mhz"
echo "ugf_quarter_mhz = $&ugf_quarter_mhz"
.endc
.end
