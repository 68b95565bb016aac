* chk_pd_during_wake: power-down inside a wake-up. PD_N rises at 50 us; it falls at 420 us,
* just after CLK rise 12 (412 us: BOOST high, READY still low), and rises again at 620 us.
* PD_N is re-timed below with alter (fixture_top has a single fall); levels are tt's 1.2 V.
* The posts print: at the fall, BOOST before and its fall time, READY and BOOST maxima over
* the power-down, I(VDDA) over 500-610 us (bench/checks/post/pd_event.tcl); for the second
* wake-up, its clocks from the second rise and LP's settling (bench/post/wake.tcl, final
* value the mean over 2.3-2.5 ms).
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
alter @vpdn[pwl] = [ 0 0 50u 0 50.1u 1.2 420u 1.2 420.1u 0 620u 0 620.1u 1.2 ]
tran 0.5u 2.5m 0 2u
let ilp = -i(vlp)
let idda = -i(vdda)
let clk = v(clk)
let ready = v(ready)
let pdn = v(pd_n)
let boost = v(xdut.boost)
let viref = v(iref)
wrdata wake.dat ilp clk ready pdn viref idda boost
.endc
.end
