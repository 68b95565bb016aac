* minilog_biquad: the macro's top, with the architecture's ports.
*   VDDA, VSS      1.5 V analog supply and the only ground
*   VDDL           1.2 V logic supply (wake_seq, shifter inputs); may rise after VDDA
*   IIN, IREF      signal and PTAT reference currents in (bench sources, never VDDA)
*   ILP, IBP, IHP  output currents, sunk from the next stage, DC 1.5 If each
*   QSEL, QTRIM3..0, CLK, PD_N  VDDL logic in;  READY  VDDL logic out
* wake_seq is the SystemVerilog sequencer run through d_cosim (Verilator): build it first
* with `make cosim`.
.include minilog_analog.sp
.include wake_seq_cosim.sp
.subckt minilog_biquad VDDA VSS VDDL IIN IREF ILP IBP IHP QSEL QTRIM3 QTRIM2 QTRIM1 QTRIM0
+ CLK PD_N READY
XA VDDA VSS VDDL IIN IREF ILP IBP IHP PD_N BOOST QSEL_INT QTRIM3 QTRIM2 QTRIM1 QTRIM0 POR_N
+ minilog_analog
XW CLK PD_N QSEL POR_N READY BOOST QSEL_INT VDDL VSS wake_seq_cosim
.ends minilog_biquad
