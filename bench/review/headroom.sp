* rev_headroom: |VDS| and vdss of every conducting current source in the op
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
