* startup: op-amp common mode after a supply ramp, outputs from either rail
*-----------------------------------------------------------------------------
* startup.sp   output common mode after a 1 us supply ramp
*-----------------------------------------------------------------------------
* The op-amp runs open loop with its inputs on VCMI, so only its CMFB sets
* the output common mode. Bench switches hold the outputs at VSS (l) or at
* the ramping VDDA (h) until the ramp ends, then let go. Start-up time runs
* from VDDA at 90% (0.9 us) to the last time the common mode is 10 mV or
* more from VCMI.

vdda vdda 0 pwl(0 0 1u {vdd})
vddd vddd 0 pwl(0 0 1u {vddd})

.subckt start_unit op on vcmi vdda vddd slow
ib    ib 0 10u
rb    ib 0 1meg
cb    ib 0 0.5p
xbias vdda 0 vddd ib slow vcmi vbp vbn vcp vcn full vrn vrp bias
xota  vdda 0 vcmi vcmi op on vcmi cms cms vbp vbn vcp vcn full vrn vrp ota
clp   op 0 1p
cln   on 0 1p
.ends

xfl opfl onfl vcmifl vdda vddd 0    start_unit
xfh opfh onfh vcmifh vdda vddd 0    start_unit
xql opql onql vcmiql vdda vddd vddd start_unit
xqh opqh onqh vcmiqh vdda vddd vddd start_unit

vhold hold 0 pwl(0 1 1u 1 1.001u 0)
.model hold_switch sw vt=0.5 vh=0.1 ron=1k roff=1e12
sfpl opfl 0    hold 0 hold_switch
sfnl onfl 0    hold 0 hold_switch
sqpl opql 0    hold 0 hold_switch
sqnl onql 0    hold 0 hold_switch
sfph opfh vdda hold 0 hold_switch
sfnh onfh vdda hold 0 hold_switch
sqph opqh vdda hold 0 hold_switch
sqnh onqh vdda hold 0 hold_switch

.tran 1n 3u

.control
* One thread: parallel runs share the cores, where a second thread only spins
set num_threads=1
set noaskquit
save v(opfl) v(onfl) v(vcmifl) v(opfh) v(onfh) v(vcmifh) v(opql) v(onql) v(vcmiql) v(opqh) v(onqh) v(vcmiqh)
run
let efl = (v(opfl)+v(onfl))/2 - v(vcmifl)
let efh = (v(opfh)+v(onfh))/2 - v(vcmifh)
let eql = (v(opql)+v(onql))/2 - v(vcmiql)
let eqh = (v(opqh)+v(onqh))/2 - v(vcmiqh)
meas tran e_fl find efl at=3u
meas tran e_fh find efh at=3u
meas tran e_ql find eql at=3u
meas tran e_qh find eqh at=3u
let cm_error_full_mv    = 1000*max(abs(e_fl), abs(e_fh))
let cm_error_quarter_mv = 1000*max(abs(e_ql), abs(e_qh))
echo "cm_error_full_mv = $&cm_error_full_mv"
echo "cm_error_quarter_mv = $&cm_error_quarter_mv"

*---- start-up time, worst of the two starting rails
let afl = abs(efl)
let afh = abs(efh)
let aql = abs(eql)
let aqh = abs(eqh)
meas tran t_fl when afl=10m cross=last
meas tran t_fh when afh=10m cross=last
meas tran t_ql when aql=10m cross=last
meas tran t_qh when aqh=10m cross=last
* A common mode still out of the window at the end counts as the whole run.
if abs(e_fl) >= 10m
  let t_fl = 3u
end
if abs(e_fh) >= 10m
  let t_fh = 3u
end
if abs(e_ql) >= 10m
  let t_ql = 3u
end
if abs(e_qh) >= 10m
  let t_qh = 3u
end
let startup_full_ns    = 1e9*(max(t_fl, t_fh) - 0.9u)
let startup_quarter_ns = 1e9*(max(t_ql, t_qh) - 0.9u)
echo "startup_full_ns = $&startup_full_ns"
echo "startup_quarter_ns = $&startup_quarter_ns"
.endc
.end
