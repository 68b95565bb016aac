* fixture_top: minilog_biquad with wake_seq under the bench conditions of the README
.include ../spice/minilog_biquad.sp
.param vdd=1.5 vdd_logic=1.2
.param ifnom=32.5n m=0 fsig=1k cin=2p qsel=0 trim=0
.param tsup=0 tvddl=0 tclk=0 tpdn=50u tpd=1 tpdn2=2 up=0
.param tc={trim<0 ? trim+16 : trim}
.param tb3={floor(tc/8)} tb2={floor(tc/4)-2*floor(tc/8)} tb1={floor(tc/2)-2*floor(tc/4)}
.param tb0={tc-2*floor(tc/2)}
* supplies: 30 us ramps; up=1 holds them up from t = 0 (the deck's own op)
VDDA vdda 0 PWL(0 {up*vdd} {tsup+1u} {up*vdd} {tsup+31u} {vdd})
VDDL vddl 0 PWL(0 {up*vdd_logic} {tsup+tvddl+1u} {up*vdd_logic} {tsup+tvddl+31u} {vdd_logic})
* bench currents from VBN, never from VDDA; If(T) = ifnom T/300.15 K
VBN vbn 0 2.5
BIREF vbn iref I={ifnom}*(temper+273.15)/300.15
BIIN vbn iin I={ifnom}*(temper+273.15)/300.15*(1+{m}*sin(2*3.14159265359*{fsig}*time))
BIFX ifx 0 V={ifnom}*(temper+273.15)/300.15
RS iin 0 1G
CS iin 0 {cin}
* outputs sunk at 0.75 V with 1 pF
VLP ilp 0 0.75
CLP ilp 0 1p
VBP ibp 0 0.75
CBP ibp 0 1p
VHP ihp 0 0.75
CHP ihp 0 1p
* logic inputs: 1 kOhm source, 100 ns edges
VCLK clk_s 0 PULSE(0 {vdd_logic} {tclk+15.26u} 100n 100n {15.26u-100n} 30.5176u)
RCLK clk_s clk 1k
* PD_N: rises at tpdn, falls at tpd, rises again at tpdn2
VPDN pd_n_s 0 PWL(0 {up*vdd_logic} {tpdn} {up*vdd_logic} {tpdn+100n} {vdd_logic} {tpd} {vdd_logic} {tpd+100n} 0 {tpdn2} 0 {tpdn2+100n} {vdd_logic})
RPDN pd_n_s pd_n 1k
VQS qsel_s 0 PWL(0 {vdd_logic*qsel} 1 {vdd_logic*qsel})
RQS qsel_s qsel 1k
VT3 qt3_s 0 {vdd_logic*tb3}
RT3 qt3_s qt3 1k
VT2 qt2_s 0 {vdd_logic*tb2}
RT2 qt2_s qt2 1k
VT1 qt1_s 0 {vdd_logic*tb1}
RT1 qt1_s qt1 1k
VT0 qt0_s 0 {vdd_logic*tb0}
RT0 qt0_s qt0 1k
XDUT vdda 0 vddl iin iref ilp ibp ihp qsel qt3 qt2 qt1 qt0 clk pd_n ready minilog_biquad
