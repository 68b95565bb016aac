* chk_wake_q5_eb: chk_wake_q5 in a part whose multiplier gain b is 7% high, e_b = +0.07 (design
* review, second round, issue 4 case 2; 7% is the k = 8 b path's sigma, R11): 1/Q_eff =
* 1/Q - b e_b, so Q = 5 (b = 0.8) becomes 6.9 and Q = 2 (b = 0.5) becomes 2.15.
* e_b is emulated here, not built: the multiplier's QD sinks b x1 from U, mirror A's diode, and
* mirror A sources u + b x1 into in1; BEB sinks 0.07 b x1 more from U. x1 is read from its
* expander copy IBP = -i(vbp); b = 0.5 + 0.3 QSEL_INT (QTRIM 0) from wake_seq's output, so b
* follows the Q switch at rise 10.
* The post prints ready_clocks, lp_settle_pct at READY and lp_settle_after_pct, the worst error
* from READY on, against LP's final value (mean over 2.8-3.0 ms).
.lib cornerHBT.lib hbt_typ
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include ../fixture_top.inc
.param qsel=1
BEB xdut.xa.u 0 I=0.07*(0.5+0.3*min(max(v(xdut.qsel_int)/1.2,0),1))*(-i(vbp))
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
