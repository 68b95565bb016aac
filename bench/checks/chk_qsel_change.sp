* chk_qsel_change: QSEL changed while active, nominal If. Awake at Q = 2 and settled; QSEL
* rises at 1.2 ms (through wake_seq's two flops, Q = 5 about two clocks later) and falls at
* 2.7 ms. QSEL is re-timed with alter (fixture_top holds it at a constant); tt's 1.2 V.
* The post (bench/checks/post/recover.tcl, once a change) prints the largest LP disturbance
* after each change, LP 1 ms after it against the new final value (mean over the 0.2 ms
* before the next change, or 4.0-4.2 ms) and LP's peak-to-peak over that window (stability).
.lib cornerHBT.lib hbt_typ
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include ../fixture_top.inc
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
alter @vqs[pwl] = [ 0 0 1.2m 0 1.2001m 1.2 2.7m 1.2 2.7001m 0 ]
tran 0.5u 4.2m 0 2u
let ilp = -i(vlp)
let ibp = -i(vbp)
let qsel_int = v(xdut.qsel_int)
wrdata chk.dat ilp ibp qsel_int
.endc
.end
