* chk_wake_10n: wake-up at the bottom of the tuning range, If = 10 nA (R7: tau 3.25 times the
* nominal), QSEL 0. Supplies up at t = 0, PD_N rises at 50 us. The post prints ready_clocks
* (28), lp_settle_pct at READY and lp_settle_after_pct against LP's final value, the mean over
* 2.8-3.0 ms (at 10 nA the bias lines and LP settle more slowly: a 3 ms run).
.lib cornerHBT.lib hbt_typ
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include ../fixture_top.inc
.param ifnom=10n
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
tran 0.5u 3m 0 2u
let ilp = -i(vlp)
let clk = v(clk)
let ready = v(ready)
let pdn = v(pd_n)
let viref = v(iref)
wrdata wake.dat ilp clk ready pdn viref
.endc
.end
