* chk_supply_order: VDDA before VDDL (R8). VDDA rises at t = 0; VDDL is held at 0 for 1 ms
* (tvddl) and then rises in 30 us; PD_N is high from 5 us and CLK runs from t = 0. While VDDL
* is absent the VDDL detector must hold the macro in power-down (BOOST 0, QSEL 0, QTRIM 0);
* once VDDL is up, POR_N releases wake_seq, which must still count its 28 clocks.
* The post (bench/checks/post/supply_order.tcl) prints I(VDDA) and the output currents over
* 0.1-1.0 ms, the clocks from VDDL reaching 1.14 V to READY, and LP at READY against its
* final value (mean over 2.8-3.0 ms).
* Largest step 1 us: with 2 us the transient stopped (timestep too small) at the VDDL detector's
* trip, VDDL = 0.89 V at 1.023 ms, and also with a 100 us VDDL ramp; 1 us and 0.5 us run through.
.lib cornerHBT.lib hbt_typ
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include ../fixture_top.inc
.param tvddl=1m tpdn=5u
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
tran 0.5u 3m 0 1u
let idda = -i(vdda)
let ilp = -i(vlp)
let ibp = -i(vbp)
let ihp = -i(vhp)
let clk = v(clk)
let ready = v(ready)
let vddl = v(vddl)
let boost = v(xdut.boost)
let viref = v(iref)
wrdata chk.dat idda ilp ibp ihp clk ready vddl boost viref
.endc
.end
