* fixture_top: the whole macro (minilog_biquad, wake_seq through d_cosim) under the
* architecture's bench conditions; see fixture_analog.inc for the sources and loads.
*  - VDDA and VDDL ramp up in 30 us from t = tsup (VDDL after tvddl)
*  - CLK: 32.768 kHz from the bench, stopped (low) while clkrun = 0 ... t < tclk
*  - PD_N rises at tpdn and falls again at tpd (tpd = 1 s: never in the run)
* wake_seq's shared object comes from `make cosim`.
.include ../spice/minilog_biquad.sp
.param vdd=1.5 vdd_logic=1.2
.param ifnom=32.5n m=0 fsig=1k cin=2p qsel=0 trim=0
.param tsup=0 tvddl=0 tclk=0 tpdn=50u tpd=1
.param tc={trim<0 ? trim+16 : trim}
.param tb3={floor(tc/8)} tb2={floor(tc/4)-2*floor(tc/8)} tb1={floor(tc/2)-2*floor(tc/4)}
.param tb0={tc-2*floor(tc/2)}
VDDA vdda 0 PWL(0 0 {tsup+1u} 0 {tsup+31u} {vdd})
VDDL vddl 0 PWL(0 0 {tsup+tvddl+1u} 0 {tsup+tvddl+31u} {vdd_logic})
VBN vbn 0 2.5
BIREF vbn iref I={ifnom}*(temper+273.15)/300.15
BIIN vbn iin I={ifnom}*(temper+273.15)/300.15*(1+{m}*sin(2*3.14159265359*{fsig}*time))
RS iin 0 1G
CS iin 0 {cin}
VLP ilp 0 0.75
CLP ilp 0 1p
VBP ibp 0 0.75
CBP ibp 0 1p
VHP ihp 0 0.75
CHP ihp 0 1p
VCLK clk 0 PULSE(0 {vdd_logic} {tclk+15.26u} 100n 100n {15.26u-100n} 30.5176u)
VPDN pd_n 0 PWL(0 0 {tpdn} 0 {tpdn+100n} {vdd_logic} {tpd} {vdd_logic} {tpd+100n} 0)
VQS qsel 0 {vdd_logic*qsel}
VT3 qt3 0 {vdd_logic*tb3}
VT2 qt2 0 {vdd_logic*tb2}
VT1 qt1 0 {vdd_logic*tb1}
VT0 qt0 0 {vdd_logic*tb0}
XDUT vdda 0 vddl iin iref ilp ibp ihp qsel qt3 qt2 qt1 qt0 clk pd_n ready minilog_biquad
