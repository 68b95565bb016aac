* rev_headroom (R3, run at ss_cold): |VDS| of every conducting current-source MOS in the
* operating point (PSP's own vds and vdss), and the cap-node voltages V(K1), V(K2), written
* for bench/review/post/headroom.tcl (least |VDS| and its device; saturation in weak
* inversion: |VDS| >= 0.1 V, about 4 VT).
* Sources (QSEL 0, QTRIM 0, BOOST 0: the b, K1 and O1 legs whose switches are on):
*   NMOS sinks   xc1/xc2.xmcn (S1, S2), xcore.xi1/xi2.xmsk (K1, K2), xcore.xm.xmn1/xmn2 (N)
*   PMOS shifts  xc1/xc2.xmsh (T1, T2)
*   mirror outputs  xex.xma1 (into S1), xex.xmb1 (into S2), xex.xmb2 (out of IHP)
*   offsets      xbi.xmo1p (PMOS into S1), xbi.xmo1a and xmo1b (O1 legs out of S1),
*                xbi.xmo2 (S2), xbi.xmo3 (IHP)
*   b legs       xbi.xmba, xmbb (PMOS into B), xbi.xmka, xmkb (NMOS out of K1)
*   line feeds   xbi.xmnpt (PT), xbi.xmnpb (PTB), xbi.xmpnb (NTB)
* The legs switched off at this code carry nothing (their drains sit near their sources);
* when on, their drains sit one small switch drop from the same nodes as the legs above.
* Two ops, the second from the first's solution (see dcop.sp); the post reads the second.
* rev_dcop at ss_cold checks that this op is the equilibrium (op_drift_mv).
.lib cornerHBT.lib hbt_typ
.lib cornerMOShv.lib mos_ss
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include ../fixture_analog.inc
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
op
op
let c1_mcn = abs(@n.xdut.xcore.xc1.xmcn.nsg13_hv_nmos[vds])
let c2_mcn = abs(@n.xdut.xcore.xc2.xmcn.nsg13_hv_nmos[vds])
let i1_msk = abs(@n.xdut.xcore.xi1.xmsk.nsg13_hv_nmos[vds])
let i2_msk = abs(@n.xdut.xcore.xi2.xmsk.nsg13_hv_nmos[vds])
let m_mn1 = abs(@n.xdut.xcore.xm.xmn1.nsg13_hv_nmos[vds])
let m_mn2 = abs(@n.xdut.xcore.xm.xmn2.nsg13_hv_nmos[vds])
let c1_msh = abs(@n.xdut.xcore.xc1.xmsh.nsg13_hv_pmos[vds])
let c2_msh = abs(@n.xdut.xcore.xc2.xmsh.nsg13_hv_pmos[vds])
let ex_ma1 = abs(@n.xdut.xex.xma1.nsg13_hv_pmos[vds])
let ex_mb1 = abs(@n.xdut.xex.xmb1.nsg13_hv_pmos[vds])
let ex_mb2 = abs(@n.xdut.xex.xmb2.nsg13_hv_pmos[vds])
let bi_mo1p = abs(@n.xdut.xbi.xmo1p.nsg13_hv_pmos[vds])
let bi_mo1a = abs(@n.xdut.xbi.xmo1a.nsg13_hv_nmos[vds])
let bi_mo1b = abs(@n.xdut.xbi.xmo1b.nsg13_hv_nmos[vds])
let bi_mo2 = abs(@n.xdut.xbi.xmo2.nsg13_hv_nmos[vds])
let bi_mo3 = abs(@n.xdut.xbi.xmo3.nsg13_hv_nmos[vds])
let bi_mba = abs(@n.xdut.xbi.xmba.nsg13_hv_pmos[vds])
let bi_mbb = abs(@n.xdut.xbi.xmbb.nsg13_hv_pmos[vds])
let bi_mka = abs(@n.xdut.xbi.xmka.nsg13_hv_nmos[vds])
let bi_mkb = abs(@n.xdut.xbi.xmkb.nsg13_hv_nmos[vds])
let bi_mnpt = abs(@n.xdut.xbi.xmnpt.nsg13_hv_nmos[vds])
let bi_mnpb = abs(@n.xdut.xbi.xmnpb.nsg13_hv_nmos[vds])
let bi_mpnb = abs(@n.xdut.xbi.xmpnb.nsg13_hv_pmos[vds])
wrdata headroom_vds.dat c1_mcn c2_mcn i1_msk i2_msk m_mn1 m_mn2 c1_msh c2_msh ex_ma1 ex_mb1 ex_mb2 bi_mo1p bi_mo1a bi_mo1b bi_mo2 bi_mo3 bi_mba bi_mbb bi_mka bi_mkb bi_mnpt bi_mnpb bi_mpnb
let c1_mcn = abs(@n.xdut.xcore.xc1.xmcn.nsg13_hv_nmos[vdss])
let c2_mcn = abs(@n.xdut.xcore.xc2.xmcn.nsg13_hv_nmos[vdss])
let i1_msk = abs(@n.xdut.xcore.xi1.xmsk.nsg13_hv_nmos[vdss])
let i2_msk = abs(@n.xdut.xcore.xi2.xmsk.nsg13_hv_nmos[vdss])
let m_mn1 = abs(@n.xdut.xcore.xm.xmn1.nsg13_hv_nmos[vdss])
let m_mn2 = abs(@n.xdut.xcore.xm.xmn2.nsg13_hv_nmos[vdss])
let c1_msh = abs(@n.xdut.xcore.xc1.xmsh.nsg13_hv_pmos[vdss])
let c2_msh = abs(@n.xdut.xcore.xc2.xmsh.nsg13_hv_pmos[vdss])
let ex_ma1 = abs(@n.xdut.xex.xma1.nsg13_hv_pmos[vdss])
let ex_mb1 = abs(@n.xdut.xex.xmb1.nsg13_hv_pmos[vdss])
let ex_mb2 = abs(@n.xdut.xex.xmb2.nsg13_hv_pmos[vdss])
let bi_mo1p = abs(@n.xdut.xbi.xmo1p.nsg13_hv_pmos[vdss])
let bi_mo1a = abs(@n.xdut.xbi.xmo1a.nsg13_hv_nmos[vdss])
let bi_mo1b = abs(@n.xdut.xbi.xmo1b.nsg13_hv_nmos[vdss])
let bi_mo2 = abs(@n.xdut.xbi.xmo2.nsg13_hv_nmos[vdss])
let bi_mo3 = abs(@n.xdut.xbi.xmo3.nsg13_hv_nmos[vdss])
let bi_mba = abs(@n.xdut.xbi.xmba.nsg13_hv_pmos[vdss])
let bi_mbb = abs(@n.xdut.xbi.xmbb.nsg13_hv_pmos[vdss])
let bi_mka = abs(@n.xdut.xbi.xmka.nsg13_hv_nmos[vdss])
let bi_mkb = abs(@n.xdut.xbi.xmkb.nsg13_hv_nmos[vdss])
let bi_mnpt = abs(@n.xdut.xbi.xmnpt.nsg13_hv_nmos[vdss])
let bi_mnpb = abs(@n.xdut.xbi.xmnpb.nsg13_hv_nmos[vdss])
let bi_mpnb = abs(@n.xdut.xbi.xmpnb.nsg13_hv_pmos[vdss])
wrdata headroom_vdss.dat c1_mcn c2_mcn i1_msk i2_msk m_mn1 m_mn2 c1_msh c2_msh ex_ma1 ex_mb1 ex_mb2 bi_mo1p bi_mo1a bi_mo1b bi_mo2 bi_mo3 bi_mba bi_mbb bi_mka bi_mkb bi_mnpt bi_mnpb bi_mpnb
let vk1 = v(xdut.k1)
let vk2 = v(xdut.k2)
let vsup = v(vdda)
let vh = v(xdut.vh)
let vhc = v(xdut.vhc)
wrdata headroom_nodes.dat vk1 vk2 vsup vh vhc
.endc
.end
