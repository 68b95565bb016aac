* level_shifter -- VDDL (1.2 V) logic to VDDA (1.5 V) logic, gated by EN
*
* OUT = IN AND EN at VDDA level, OUTB = NOT OUT. Both outputs are the
* latch nodes themselves (rail to rail, no static path); they drive gates
* only (bench load 50 fF each).
*
* EN low (VDDL absent or below the vddl_detect trip):
*   - MN1E opens the IN branch, so OUTB cannot be pulled down;
*   - ENB (local inverter) drives OUT to VSS through MN3, the latch
*     then holds OUTB at VDDA through MP1;
*   - the VDDL-side NOR drives INB to VSS through MNI2, so with VDDL = 0 V
*     every gate-driving node (ENB, INB, OUT, OUTB) is held by an on device.
*   The stack nodes n1 and nq sit between two off devices in that state;
*   they drive no gate.
*
* Static current is leakage only: every path VDDA-VSS and VDDL-VSS has an
* off device in every static state. The PMOS with its gate in the VDDA
* domain and its source on VDDL (MPI1) is held off by a positive Vgs of
* VDDA - VDDL (0.19 to 0.41 V).
*
* Devices: sg13_hv_nmos / sg13_hv_pmos (thick oxide, 1.5 V class).
* 12 devices.

.subckt level_shifter IN EN OUT OUTB VDDA VDDL VSS

* ENB = NOT EN on VDDA. Minimum size: drives three gates, speed is not
* needed (EN changes only when VDDL comes or goes).
XMPE  ENB  EN   VDDA VDDA sg13_hv_pmos w=0.3u l=0.5u ng=1 m=1
XMNE  ENB  EN   VSS  VSS  sg13_hv_nmos w=0.3u l=0.5u ng=1 m=1

* INB = NOR(IN, ENB) on VDDL: the complement of IN while EN is high,
* driven low while EN is low (also with VDDL = 0 V, through MNI2).
* Minimum size: it drives one gate (MN2).
XMPI1 nq   ENB  VDDL VDDL sg13_hv_pmos w=0.3u l=0.5u ng=1 m=1
XMPI2 INB  IN   nq   VDDL sg13_hv_pmos w=0.3u l=0.5u ng=1 m=1
XMNI1 INB  IN   VSS  VSS  sg13_hv_nmos w=0.3u l=0.5u ng=1 m=1
XMNI2 INB  ENB  VSS  VSS  sg13_hv_nmos w=0.3u l=0.5u ng=1 m=1

* Cross-coupled PMOS loads: narrow and long (W/L = 0.3/1) so that a
* pull-down with only VDDL = 1.14 V of gate drive (ss, 0 C) wins by a wide
* margin; they only have to charge the 50 fF load within 2 us.
XMP1  OUTB OUT  VDDA VDDA sg13_hv_pmos w=0.3u l=1u ng=1 m=1
XMP2  OUT  OUTB VDDA VDDA sg13_hv_pmos w=0.3u l=1u ng=1 m=1

* Pull-downs, gate driven from VDDL (1.14 V at ss, 0 C): W/L = 0.6/0.5,
* about 4x the PMOS W/L; MN1 is in series with MN1E (EN gate at VDDA
* level, strong), so that branch is sized the same.
XMN1  OUTB IN   n1   VSS  sg13_hv_nmos w=0.6u l=0.5u ng=1 m=1
XMN1E n1   EN   VSS  VSS  sg13_hv_nmos w=0.6u l=0.5u ng=1 m=1
XMN2  OUT  INB  VSS  VSS  sg13_hv_nmos w=0.6u l=0.5u ng=1 m=1

* Forces OUT low when EN is low; its gate is at full VDDA, minimum size.
XMN3  OUT  ENB  VSS  VSS  sg13_hv_nmos w=0.3u l=0.5u ng=1 m=1

.ends level_shifter
