* wake: transistors with wake_seq (d_cosim, Verilator). Supplies up at 0, PD_N rises at
* 50 us; READY must rise on the 28th CLK rise, with LP within 1% of its final value.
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
let boost = v(xdut.boost)
wrdata wake.dat ilp clk ready pdn boost
.endc
.end
