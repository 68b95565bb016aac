* minilog_analog: the macro less its wake-up sequencer: level shifters, VDDL detector,
* bias, input stage, both compressors, biquad_core and expander, wired as the signal flow
*   in1 = u + b x1 - x2 + O1 -> compressor 1 -> integrator 1 -> x1 (BP)
*   in2 = x1 + x2 - O2       -> compressor 2 -> integrator 2 -> x2 (LP)
*   HP  = in1 - x1 + O3
* Control inputs are VDDL logic: PD_N (pin), and wake_seq's BOOST and QSEL_INT; QTRIM3..0
* (pins, two's complement). POR_N is the VDDL detector's reset for wake_seq.
* The small-signal benches instantiate this level with the sequencer's outputs held as a
* finished wake-up leaves them; the top minilog_biquad adds wake_seq.
.include level_shifter.sp
.include vddl_detect.sp
.include bias.sp
.include input_stage.sp
.include compressor.sp
.include lossy_integrator.sp
.include multiplier.sp
.include biquad_core.sp
.include expander.sp
.subckt minilog_analog VDDA VSS VDDL IIN IREF ILP IBP IHP PD_N BOOST QSEL_INT QTRIM3 QTRIM2
+ QTRIM1 QTRIM0 POR_N
* VDDL present: gates every shifter, so a missing VDDL reads as power-down, BOOST 0,
* Q = 2 and QTRIM 0 (R8)
XDET VDDL EN ENB POR_N VDDA VSS vddl_detect
XLPD PD_N EN PDN PD VDDA VDDL VSS level_shifter
XLBS BOOST EN BST BSTB VDDA VDDL VSS level_shifter
XLQS QSEL_INT EN Q QB VDDA VDDL VSS level_shifter
XLT3 QTRIM3 EN TR3 TR3B VDDA VDDL VSS level_shifter
XLT2 QTRIM2 EN TR2 TR2B VDDA VDDL VSS level_shifter
XLT1 QTRIM1 EN TR1 TR1B VDDA VDDL VSS level_shifter
XLT0 QTRIM0 EN TR0 TR0B VDDA VDDL VSS level_shifter
XBI IREF PT PTB NTB VH VHC S1 S2 IHP B K1 PDN PD Q QB TR0 TR0B TR1 TR1B TR2 TR2B TR3 TR3B
+ VDDA VSS bias
XIN IIN U PD VSS input_stage
XCORE S1 S2 K1 K2 B U PT IREF PTB NTB BST BSTB VHC PD VDDA VSS biquad_core
XEX K1 K2 S1 S2 U IBP ILP IHP VH VDDA PD VSS expander
.ends minilog_analog
