phasegen non-overlap and early fall
* ============================================================================
* phasegen.sp -- phase generator edge timing
* ============================================================================

* The operating point at ss and -40 C needs a hint for the non-overlap loop.
.nodeset v(p2)={vddd} v(p1)=0

* ----------------------------------------------------------------------------
* Supply, clock and loads
* ----------------------------------------------------------------------------
vddd  vddd 0 {vddd}
vclk  clkin 0 pulse({vddd} 0 1n 100p 100p 12.4n 25n)
rclk  clkin clka 50
xclk  clk clka vddd 0 sg13g2_inv_4

xdut  vddd 0 clk p1 p2 p1e p2e phasegen

* An inv_8 gate stands for the fan-out into the drivers.
xl1   l1 p1 vddd 0 sg13g2_inv_8
xl2   l2 p2 vddd 0 sg13g2_inv_8
xl3   l3 p1e vddd 0 sg13g2_inv_8
xl4   l4 p2e vddd 0 sg13g2_inv_8

.tran 10p 55n

* ----------------------------------------------------------------------------
* Figures, on the second cycle (P1 falls near 38.5 ns)
* ----------------------------------------------------------------------------
.meas tran p1fall  when v(p1)={vddd/2} fall=1 td=30n
.meas tran p1efall when v(p1e)={vddd/2} fall=1 td=30n
.meas tran p2rise  when v(p2)={vddd/2} rise=1 td=30n
.meas tran p2erise when v(p2e)={vddd/2} rise=1 td=30n
.meas tran p2fall  when v(p2)={vddd/2} fall=1 td=45n
.meas tran p2efall when v(p2e)={vddd/2} fall=1 td=45n
.meas tran p1rise  when v(p1)={vddd/2} rise=1 td=45n
.meas tran p1erise when v(p1e)={vddd/2} rise=1 td=45n
.meas tran clkrise when v(clk)={vddd/2} rise=1 td=45n

.meas tran nonoverlap_12_ps param='(p2rise-p1fall)*1e12'
.meas tran nonoverlap_21_ps param='(p1rise-p2fall)*1e12'
.meas tran nonoverlap_ps    param='min(p2rise-p1fall, p1rise-p2fall)*1e12'
.meas tran early_fall_1_ps  param='(p1fall-p1efall)*1e12'
.meas tran early_fall_2_ps  param='(p2fall-p2efall)*1e12'
.meas tran early_rise_1_ps  param='(p1rise-p1erise)*1e12'
.meas tran decision_gap_1_ps param='(p2rise-p1efall)*1e12'
.meas tran decision_gap_2_ps param='(p1rise-p2efall)*1e12'
.meas tran clk_to_p1_ps     param='(p1rise-clkrise)*1e12'

* One thread: parallel runs share the cores, where a second thread only spins.
* The .tran card above still runs once in batch mode.
.control
set num_threads=1
.endc

.end
