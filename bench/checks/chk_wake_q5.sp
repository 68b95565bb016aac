* chk_wake_q5: wake-up with QSEL = 1 (R7): supplies up at t = 0, PD_N rises at 50 us, nominal
* If. wake_seq holds Q = 2 until rise 10 and switches to Q = 5 inside BOOST; the post prints
* ready_clocks (28), lp_settle_pct at READY and lp_settle_after_pct, the worst error from
* READY on, against LP's final value (mean over 2.8-3.0 ms: Q = 5 rings longer than Q = 2).
.lib cornerHBT.lib hbt_typ
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include ../fixture_top.inc
.param qsel=1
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
