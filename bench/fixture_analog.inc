* fixture_analog: minilog_analog with the sequencer's outputs held as after a wake-up
.include ../spice/minilog_analog.sp
.param vdd=1.5 vdd_logic=1.2
.param ifnom=32.5n m=0 fsig=1k cin=2p qsel=0 pdn=1 boost=0 trim=0
.param tc={trim<0 ? trim+16 : trim}
.param tb3={floor(tc/8)} tb2={floor(tc/4)-2*floor(tc/8)} tb1={floor(tc/2)-2*floor(tc/4)}
.param tb0={tc-2*floor(tc/2)}
VDDA vdda 0 {vdd}
VDDL vddl 0 {vdd_logic}
VBN vbn 0 2.5
BIREF vbn iref I={ifnom}*(temper+273.15)/300.15
BIIN vbn iin I={ifnom}*(temper+273.15)/300.15*(1+{m}*sin(2*3.14159265359*{fsig}*time))
IAC vbn iin dc 0 ac 1
RS iin 0 1G
CS iin 0 {cin}
VLP ilp 0 0.75
CLP ilp 0 1p
VBP ibp 0 0.75
CBP ibp 0 1p
VHP ihp 0 0.75
CHP ihp 0 1p
* logic inputs: 1 kOhm source
VPDN pd_n_s 0 {vdd_logic*pdn}
RPDN pd_n_s pd_n 1k
VBST boost 0 {vdd_logic*boost}
VQS qsel_s 0 {vdd_logic*qsel}
RQS qsel_s qsel_int 1k
VT3 qt3_s 0 {vdd_logic*tb3}
RT3 qt3_s qt3 1k
VT2 qt2_s 0 {vdd_logic*tb2}
RT2 qt2_s qt2 1k
VT1 qt1_s 0 {vdd_logic*tb1}
RT1 qt1_s qt1 1k
VT0 qt0_s 0 {vdd_logic*tb0}
RT0 qt0_s qt0 1k
XDUT vdda 0 vddl iin iref ilp ibp ihp pd_n boost qsel_int qt3 qt2 qt1 qt0 por_n
+ minilog_analog
* op guesses (tt values; design notes 12)
.nodeset v(iref)=0.473 v(xdut.pt)=0.927 v(xdut.ptb)=0.927 v(xdut.ntb)=0.473 v(xdut.vh)=1.5 v(xdut.vhc)=1.0
.nodeset v(xdut.k1)=0.548 v(xdut.k2)=0.548 v(xdut.s1)=0.545 v(xdut.s2)=0.545
.nodeset v(xdut.xcore.t1)=1.09 v(xdut.xcore.t2)=1.09 v(xdut.b)=1.05 v(xdut.xcore.n)=0.51
.nodeset v(xdut.u)=0.83 v(xdut.xex.mb)=0.81 v(iin)=0.53
.nodeset v(xdut.pdn)={vdd*pdn} v(xdut.pd)={vdd*(1-pdn)} v(xdut.en)={vdd} v(xdut.enb)=0
* guesses for the level shifters and the VDDL detector (leakage-level nodes)
.nodeset v(xdut.xdet.x)=0 v(xdut.xdet.m)=0 v(xdut.xdet.p)={vdd} v(xdut.xdet.p3)={vdd}
.nodeset v(xdut.xdet.vab)=0 v(xdut.xdet.nr)={vdd_logic} v(por_n)={vdd_logic}
.nodeset v(xdut.xlpd.enb)=0 v(xdut.xlpd.nq)={vdd_logic} v(xdut.xlpd.inb)={vdd_logic*(1-pdn)} v(xdut.xlpd.n1)=0
.nodeset v(xdut.xlbs.enb)=0 v(xdut.xlbs.nq)={vdd_logic} v(xdut.xlbs.inb)={vdd_logic*(1-boost)} v(xdut.xlbs.n1)=0
.nodeset v(xdut.xlqs.enb)=0 v(xdut.xlqs.nq)={vdd_logic} v(xdut.xlqs.inb)={vdd_logic*(1-qsel)} v(xdut.xlqs.n1)=0
.nodeset v(xdut.xlt3.enb)=0 v(xdut.xlt3.nq)={vdd_logic} v(xdut.xlt3.inb)={vdd_logic*(1-tb3)} v(xdut.xlt3.n1)=0
.nodeset v(xdut.xlt2.enb)=0 v(xdut.xlt2.nq)={vdd_logic} v(xdut.xlt2.inb)={vdd_logic*(1-tb2)} v(xdut.xlt2.n1)=0
.nodeset v(xdut.xlt1.enb)=0 v(xdut.xlt1.nq)={vdd_logic} v(xdut.xlt1.inb)={vdd_logic*(1-tb1)} v(xdut.xlt1.n1)=0
.nodeset v(xdut.xlt0.enb)=0 v(xdut.xlt0.nq)={vdd_logic} v(xdut.xlt0.inb)={vdd_logic*(1-tb0)} v(xdut.xlt0.n1)=0
