* rev_dcop: operating point of every Class A branch, then 0.5 ms of transient from it
.lib cornerHBT.lib hbt_typ
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include ../fixture_analog.inc
BIFX ifx 0 V={ifnom}*(temper+273.15)/300.15
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
op
op
let ifb = v(ifx)
let in1 = @q.xdut.xcore.xc1.xqu1.qnpn13g2[ic] + @q.xdut.xcore.xc1.xqu2.qnpn13g2[ic] + @q.xdut.xcore.xc1.xqu3.qnpn13g2[ic] + @q.xdut.xcore.xc1.xqu4.qnpn13g2[ic]
let in2 = @q.xdut.xcore.xc2.xqu1.qnpn13g2[ic] + @q.xdut.xcore.xc2.xqu2.qnpn13g2[ic] + @q.xdut.xcore.xc2.xqu3.qnpn13g2[ic] + @q.xdut.xcore.xc2.xqu4.qnpn13g2[ic]
let x1 = -i(vbp)
let x2 = -i(vlp)
let ihp = -i(vhp)
let u = @q.xdut.xin.xqc1.qnpn13g2[ic] + @q.xdut.xin.xqc2.qnpn13g2[ic] + @q.xdut.xin.xqc3.qnpn13g2[ic] + @q.xdut.xin.xqc4.qnpn13g2[ic]
let bx1a = @q.xdut.xcore.xm.xqd1.qnpn13g2[ic] + @q.xdut.xcore.xm.xqd2.qnpn13g2[ic] + @q.xdut.xcore.xm.xqd3.qnpn13g2[ic] + @q.xdut.xcore.xm.xqd4.qnpn13g2[ic]
let bx1b = @q.xdut.xcore.xm.xqd5.qnpn13g2[ic] + @q.xdut.xcore.xm.xqd6.qnpn13g2[ic] + @q.xdut.xcore.xm.xqd7.qnpn13g2[ic] + @q.xdut.xcore.xm.xqd8.qnpn13g2[ic]
let bx1 = bx1a + bx1b
let shift1 = abs(@n.xdut.xcore.xc1.xmsh.nsg13_hv_pmos[ids])
let shift2 = abs(@n.xdut.xcore.xc2.xmsh.nsg13_hv_pmos[ids])
let csink1 = abs(@n.xdut.xcore.xc1.xmcn.nsg13_hv_nmos[ids])
let csink2 = abs(@n.xdut.xcore.xc2.xmcn.nsg13_hv_nmos[ids])
let charge1 = -(@q.xdut.xcore.xi1.xqi1.qnpn13g2[ie] + @q.xdut.xcore.xi1.xqi2.qnpn13g2[ie] + @q.xdut.xcore.xi1.xqi3.qnpn13g2[ie] + @q.xdut.xcore.xi1.xqi4.qnpn13g2[ie])
let charge2 = -(@q.xdut.xcore.xi2.xqi1.qnpn13g2[ie] + @q.xdut.xcore.xi2.xqi2.qnpn13g2[ie] + @q.xdut.xcore.xi2.xqi3.qnpn13g2[ie] + @q.xdut.xcore.xi2.xqi4.qnpn13g2[ie])
let sink1 = abs(@n.xdut.xcore.xi1.xmsk.nsg13_hv_nmos[ids])
let sink2 = abs(@n.xdut.xcore.xi2.xmsk.nsg13_hv_nmos[ids])
let vk1 = v(xdut.k1)
let vk2 = v(xdut.k2)
let vs1 = v(xdut.s1)
let vs2 = v(xdut.s2)
let vt1 = v(xdut.xcore.t1)
let vt2 = v(xdut.xcore.t2)
let vb = v(xdut.b)
let vn = v(xdut.xcore.n)
wrdata dcop.dat ifb in1 in2 x1 x2 ihp u bx1 shift1 shift2 csink1 csink2 charge1 charge2 sink1 sink2 vk1 vk2 vs1 vs2 vt1 vt2 vb vn
save xdut.k1 xdut.k2 xdut.s1 xdut.s2 xdut.xcore.t1 xdut.xcore.t2 xdut.b xdut.xcore.n
tran 1u 0.5m 0 5u
let vk1 = v(xdut.k1)
let vk2 = v(xdut.k2)
let vs1 = v(xdut.s1)
let vs2 = v(xdut.s2)
let vt1 = v(xdut.xcore.t1)
let vt2 = v(xdut.xcore.t2)
let vb = v(xdut.b)
let vn = v(xdut.xcore.n)
wrdata dcop_tran.dat vk1 vk2 vs1 vs2 vt1 vt2 vb vn
.endc
.end
