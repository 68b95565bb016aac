* wake: transistors with wake_seq (d_cosim, Verilator; `make cosim` first). Supplies up at
* t = 0, PD_N rises at 50 us, QSEL 0, nominal If. Post: READY's clock count, LP's error
* at READY against its final value (mean over 2.3-2.5 ms), and bias_on_us (R13): the time
* from PD_N's rise until the IREF line is within 2 mV of its final voltage.
.lib cornerHBT.lib hbt_typ
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include fixture_top.inc
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
tran 0.5u 2.5m 0 2u
let ilp = -i(vlp)
let clk = v(clk)
let ready = v(ready)
let pdn = v(pd_n)
let viref = v(iref)
wrdata wake.dat ilp clk ready pdn viref
.endc
.end
