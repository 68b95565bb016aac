* bias: the IREF mirror tree, the offsets O1..O3, the b legs (QSEL, QTRIM), BOOST legs,
* the header rail VH and the power-down switches.  Every current is a copy of If = IREF.
* Lines (gate voltages):
*   NO = IREF  NMOS offset line (diode at the pin), fixed If
*   PO         PMOS offset line, fixed If
*   NT, PT     tau lines: If, or 8 If while BOOST is high (R7: only tau-setting pairs boost)
* Units in weak inversion: NMOS W/L = 2 (20u/10u), PMOS W/L = 4 (20u/5u); a leg of f If
* has W/L = f times the unit's, with W L >= 100 um^2 (Vth sigma <= 0.7 mV NMOS, 0.45 mV PMOS).
*   b = Idc1/If = 0.5 + 0.3 QSEL + 0.04 QTRIM (two's complement -8..7)
*     = 0.18 + 0.32 !T3 + 0.16 T2 + 0.08 T1 + 0.04 T0 + 0.3 Q
*   O1 = (2 - 1.5 b) If into S1, O2 = 1.5 If out of S2, O3 = 1.5 If out of IHP (R1)
* Logic inputs are 1.5 V levels: PDN (1 = active) and PD, BST/BSTB, Q/QB, T0..T3 and complements.
.subckt bias IREF PT NT VH S1 S2 IHP B K1 PDN PD BST BSTB Q QB T0 T0B T1 T1B T2 T2B T3 T3B VDDA VSS
* ---- reference: diode-connected NMOS unit at the IREF pin (bench source, never VDDA)
XMREF IREF IREF VSS VSS sg13_hv_nmos w=20u l=10u ng=1 m=1
* ---- PMOS offset line PO: If from an NMOS unit into a PMOS diode unit
XMNPO PO IREF VSS VSS sg13_hv_nmos w=20u l=10u ng=1 m=1
XMPO PO PO VDDA VDDA sg13_hv_pmos w=20u l=5u ng=1 m=1
* ---- PMOS tau line PT: If, plus 7 If in BOOST
XMNPT PT IREF VSS VSS sg13_hv_nmos w=20u l=10u ng=1 m=1
XMNPB PTB7 IREF VSS VSS sg13_hv_nmos w=140u l=10u ng=1 m=1
XSPB PT BST PTB7 VSS sg13_hv_nmos w=2u l=0.5u ng=1 m=1
XMPT PT PT VDDA VDDA sg13_hv_pmos w=20u l=5u ng=1 m=1
* ---- NMOS tau line NT: If, plus 7 If in BOOST
XMPNT NT PO VDDA VDDA sg13_hv_pmos w=20u l=5u ng=1 m=1
XMPNB NTB7 PO VDDA VDDA sg13_hv_pmos w=140u l=5u ng=1 m=1
XSNB NT BSTB NTB7 VDDA sg13_hv_pmos w=4u l=0.5u ng=1 m=1
XMNT NT NT VSS VSS sg13_hv_nmos w=20u l=10u ng=1 m=1
* ---- O1: 2 If into S1 (two PMOS offset units) ...
XMO1P S1 PO VDDA VDDA sg13_hv_pmos w=40u l=5u ng=1 m=1
* ... less 1.5 b If out of S1 (NMOS offset legs, switched like the b legs)
XMO1A S1 IREF VSS VSS sg13_hv_nmos w=10.8u l=21.89u ng=1 m=1
XMO1B O1B IREF VSS VSS sg13_hv_nmos w=19.2u l=22.29u ng=1 m=1
XSO1B S1 T3B O1B VSS sg13_hv_nmos w=1u l=0.5u ng=1 m=1
XMO1C O1C IREF VSS VSS sg13_hv_nmos w=9.6u l=21.77u ng=1 m=1
XSO1C S1 T2 O1C VSS sg13_hv_nmos w=1u l=0.5u ng=1 m=1
XMO1D O1D IREF VSS VSS sg13_hv_nmos w=6u l=27.02u ng=1 m=1
XSO1D S1 T1 O1D VSS sg13_hv_nmos w=1u l=0.5u ng=1 m=1
XMO1E O1E IREF VSS VSS sg13_hv_nmos w=3.6u l=31.29u ng=1 m=1
XSO1E S1 T0 O1E VSS sg13_hv_nmos w=1u l=0.5u ng=1 m=1
XMO1Q O1Q IREF VSS VSS sg13_hv_nmos w=18u l=22.26u ng=1 m=1
XSO1Q S1 Q O1Q VSS sg13_hv_nmos w=1u l=0.5u ng=1 m=1
* ---- O2, O3: 1.5 If sinks (NMOS W/L = 3, 300 um^2)
XMO2 S2 IREF VSS VSS sg13_hv_nmos w=30u l=10u ng=1 m=1
XMO3 IHP IREF VSS VSS sg13_hv_nmos w=30u l=10u ng=1 m=1
* ---- Idc1 = b If into the multiplier's B: PMOS tau legs (fractions 0.18 .32 .16 .08 .04 .3)
XMBA B PT VDDA VDDA sg13_hv_pmos w=9.47u l=12.5u ng=1 m=1
XMBB BB PT VDDA VDDA sg13_hv_pmos w=13.35u l=10u ng=1 m=1
XSBB B T3 BB VDDA sg13_hv_pmos w=2u l=0.5u ng=1 m=1
XMBC BC PT VDDA VDDA sg13_hv_pmos w=8.41u l=12.5u ng=1 m=1
XSBC B T2B BC VDDA sg13_hv_pmos w=2u l=0.5u ng=1 m=1
XMBD BD PT VDDA VDDA sg13_hv_pmos w=6.37u l=18.75u ng=1 m=1
XSBD B T1B BD VDDA sg13_hv_pmos w=2u l=0.5u ng=1 m=1
XMBE BE PT VDDA VDDA sg13_hv_pmos w=4.25u l=25u ng=1 m=1
XSBE B T0B BE VDDA sg13_hv_pmos w=2u l=0.5u ng=1 m=1
XMBQ BQ PT VDDA VDDA sg13_hv_pmos w=12.51u l=10u ng=1 m=1
XSBQ B QB BQ VDDA sg13_hv_pmos w=2u l=0.5u ng=1 m=1
* ---- the same Idc1 taken back out of the cap node K1: NMOS tau legs, same switches
XMKA K1 NT VSS VSS sg13_hv_nmos w=7.2u l=21.59u ng=1 m=1
XMKB KB NT VSS VSS sg13_hv_nmos w=12.8u l=22.18u ng=1 m=1
XSKB K1 T3B KB VSS sg13_hv_nmos w=1u l=0.5u ng=1 m=1
XMKC KC NT VSS VSS sg13_hv_nmos w=6u l=19.88u ng=1 m=1
XSKC K1 T2 KC VSS sg13_hv_nmos w=1u l=0.5u ng=1 m=1
XMKD KD NT VSS VSS sg13_hv_nmos w=4u l=26.28u ng=1 m=1
XSKD K1 T1 KD VSS sg13_hv_nmos w=1u l=0.5u ng=1 m=1
XMKE KE NT VSS VSS sg13_hv_nmos w=3u l=39.02u ng=1 m=1
XSKE K1 T0 KE VSS sg13_hv_nmos w=1u l=0.5u ng=1 m=1
XMKQ KQ NT VSS VSS sg13_hv_nmos w=12u l=22.13u ng=1 m=1
XSKQ K1 Q KQ VSS sg13_hv_nmos w=1u l=0.5u ng=1 m=1
* ---- header: supply-side collectors and mirror sources hang from VH (R5);
* about 10 mV drop at 1 uA, opens in power-down, VH then clamped to VSS
XMHD VH PD VDDA VDDA sg13_hv_pmos w=4u l=0.5u ng=1 m=1
XMHC VH PD VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 m=1
* ---- power-down: IREF clamped below 0.1 V (R6), gate lines cut to their off rail
XMCIR IREF PD VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1 m=1
XMCNT NT PD VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 m=1
XMCPO PO PDN VDDA VDDA sg13_hv_pmos w=2u l=0.5u ng=1 m=1
XMCPT PT PDN VDDA VDDA sg13_hv_pmos w=2u l=0.5u ng=1 m=1
.ends bias
