* chk_clk_stopped: power-down with CLK stopped (R6: BOOST and READY clear without a clock).
*   50 us    PD_N rises, CLK running: a normal wake-up, READY at about 0.9 ms
*   1.01 ms  CLK stops, low (between its fall at 1.007 ms and the next rise)
*   1.05 ms  PD_N falls with CLK stopped: READY must fall at once
*   1.55 ms  PD_N rises with CLK still stopped: nothing may start without a clock
*   1.70 ms  CLK restarts (first rise at 1.70 ms): a second wake-up
*   2.055 ms CLK stops again after rise 12 of that wake-up (BOOST high, rise 12 at 2.036 ms)
*   2.06 ms  PD_N falls with CLK stopped: BOOST must fall at once
* PD_N is re-timed with alter before the run; CLK is stopped and restarted by altering its
* pulse at breakpoints (stop when ... / resume). Levels are tt's 1.2 V.
* The post (bench/checks/post/pd_event.tcl, twice) prints READY's fall after 1.05 ms, READY and
* BOOST maxima over 1.05-1.70 ms, I(VDDA) over 1.2-1.5 ms, and BOOST's fall after 2.06 ms.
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
alter @vpdn[pwl] = [ 0 0 50u 0 50.1u 1.2 1.05m 1.2 1.0501m 0 1.55m 0 1.5501m 1.2 2.06m 1.2 2.0601m 0 ]
stop when time > 1.01m
tran 0.5u 2.2m 0 2u
delete all
alter @vclk[pulse] = [ 0 0 15.26u 100n 100n 15.16u 30.5176u ]
stop when time > 1.69m
resume
delete all
alter @vclk[pulse] = [ 0 1.2 1.7m 100n 100n 15.16u 30.5176u ]
stop when time > 2.055m
resume
delete all
alter @vclk[pulse] = [ 0 0 15.26u 100n 100n 15.16u 30.5176u ]
resume
let ilp = -i(vlp)
let idda = -i(vdda)
let clk = v(clk)
let ready = v(ready)
let pdn = v(pd_n)
let boost = v(xdut.boost)
wrdata chk.dat ilp idda clk ready pdn boost
.endc
.end
