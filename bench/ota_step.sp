* ota_step: residue amplifier step settling at full and quarter bias
*-----------------------------------------------------------------------------
* ota_step.sp   RA amplify-phase step response, error after one phase
*-----------------------------------------------------------------------------
* The op-amp is reset in unity gain until 2 ns, then Cr steps from VCM to
* REFP/REFN at 5 ns with the Cs plates shorted, which asks for the largest
* output step (d Vr Cr/Cf = 0.375 V differential). The final value is read
* 400 ns later, so the error includes the gain-boost doublet.

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vvcm vcm  0 0.6

*---- reference steps, 100 ohm sources like the bench references
vrp  refp 0 pwl(0 0.6 5n 0.6 5.1n 0.8)
vrn  refn 0 pwl(0 0.6 5n 0.6 5.1n 0.4)
vrst rst  0 pwl(0 1 2n 1 2.05n 0)
.model reset_switch sw vt=0.5 vh=0.1 ron=300 roff=1e12

*---- op-amp, bias cell and amplify-phase capacitors
.subckt step_unit op on vdda vddd slow refp refn rst vcm
ib    ib 0 10u
rb    ib 0 1meg
cb    ib 0 0.5p
xbias vdda 0 vddd ib slow vcmi vbp vbn vcp vcn full vrn vrp bias
xota  vdda 0 xp xn op on vcmi cms cms vbp vbn vcp vcn full vrn vrp ota
xcfp  xn op cap_cmim w=3.8u l=3.8u m=16
xcfn  xp on cap_cmim w=3.8u l=3.8u m=16
xcsp  xn bs cap_cmim w=3.8u l=3.8u m=30
xcsn  xp bs cap_cmim w=3.8u l=3.8u m=30
rbs   bs vcmi 1k
xcrp  xn rp cap_cmim w=3.8u l=3.8u m=15
xcrn  xp rn cap_cmim w=3.8u l=3.8u m=15
rrp   rp refp 100
rrn   rn refn 100
srp   op xn rst 0 reset_switch
srn   on xp rst 0 reset_switch
cwxp  xp 0 20f
cwxn  xn 0 20f
cwop  op 0 20f
cwon  on 0 20f
rsp   op np 450
rsn   on nn 450
xcnp  0 np cap_cmim w=3.8u l=3.8u m=30
xcnn  0 nn cap_cmim w=3.8u l=3.8u m=30
.ends

xf opf onf vdda vddd 0    refp refn rst vcm step_unit
xq opq onq vdda vddd vddd refp refn rst vcm step_unit

.tran 0.02n 410n

.control
* One thread: parallel runs share the cores, where a second thread only spins
set num_threads=1
set noaskquit
save v(opf) v(onf) v(opq) v(onq)
run
let vof = v(opf)-v(onf)
let voq = v(opq)-v(onq)
meas tran v0f find vof at=4.9n
meas tran v1f find vof at=16n
meas tran vef find vof at=405n
meas tran v0q find voq at=4.9n
meas tran v1q find voq at=49n
meas tran veq find voq at=405n
let settle_error_full_pct    = 100*abs(v1f-vef)/abs(vef-v0f)
let settle_error_quarter_pct = 100*abs(v1q-veq)/abs(veq-v0q)
let step_full_v    = vef-v0f
let step_quarter_v = veq-v0q
echo "step_full_v = $&step_full_v"
echo "step_quarter_v = $&step_quarter_v"
echo "settle_error_full_pct = $&settle_error_full_pct"
echo "settle_error_quarter_pct = $&settle_error_quarter_pct"
.endc
.end
