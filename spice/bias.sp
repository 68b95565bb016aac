* bias: the IREF mirror tree, the offsets O1..O3, the b legs (QSEL, QTRIM), BOOST legs,
* the header rail VH and the power-down switches.  Every current is a copy of If = IREF.
* Lines (gate voltages): NT = IREF (the NMOS diode at the pin) and PT (a PMOS diode fed
* If from NT). BOOST does not touch the lines: the tau-setting pairs carry switched legs.
* Units in weak inversion: NMOS W/L = 2 (20u/10u), PMOS W/L = 4 (20u/5u); a leg of f If
* has W/L = f times the unit's, with W L >= 100 um^2 (Vth sigma <= 0.7 mV NMOS, 0.45 mV PMOS);
* each leg's W (PMOS) or L (NMOS) was then set from its simulated current at tt (within 1%).
*   b = Idc1/If = 0.479 + 0.3 QSEL + 0.04 QTRIM (two's complement -8..7)
*     = 0.159 + 0.32 !T3 + 0.16 T2 + 0.08 T1 + 0.04 T0 + 0.3 Q
* The base leg is 0.159 If, not 0.18: it takes up the loop's parasitic damping of about -0.02
* (loop-node phase, base currents), which centres Q on 2.0 and 5.0 at tt (design notes).
*   O1 = (2 - 1.5 b) If into S1 (its b part from legs switched by the same bits), O2 = 1.5 If out of S2, O3 = 1.5 If out of IHP (R1)
* Logic inputs are 1.5 V levels: PDN (1 = active) and PD, Q/QB, T0..T3 and complements.
.subckt bias IREF PT PTB NTB VH VHC S1 S2 IHP B K1 PDN PD Q QB T0 T0B T1 T1B T2 T2B T3 T3B VDDA VSS
* ---- reference: diode-connected NMOS unit at the IREF pin (bench source, never VDDA).
* The pin is the NMOS gate line of every sink, tau and offsets alike (NT in the other
* blocks), so all sinks come up together with IREF.
XMREF IREF IREF VSS VSS sg13_hv_nmos w=20u l=10u ng=1 m=1
* ---- PMOS line PT: If from an NMOS unit into a PMOS diode unit
XMNPT PT IREF VSS VSS sg13_hv_nmos w=20u l=10u ng=1 m=1
XMPT PT PT VDDA VDDA sg13_hv_pmos w=20u l=5u ng=1 m=1
* ---- BOOST lines PTB, NTB: diode copies of PT and NT for the BOOST legs alone. When the
* legs switch, their sources swing about 0.3 V and kick their gate line through Cgs; on
* a line of their own that kick disturbs no running device (on PT and NT it upset LP by
* 15% at BOOST's end). NTB comes up first (fed from PT with 2 If into a 2-unit diode,
* since it carries 5600 um^2 of leg gate) and PTB is fed from NTB: a boosted shift before
* its boosted sink set an integrator's gain to 8 and drove LP to 300 If (design notes).
* Cost: 3 If.
XMPNB NTB PT VDDA VDDA sg13_hv_pmos w=40u l=5u ng=1 m=1
XMNTB NTB NTB VSS VSS sg13_hv_nmos w=40u l=10u ng=1 m=1
XMNPB PTB NTB VSS VSS sg13_hv_nmos w=20u l=10u ng=1 m=1
XMPTB PTB PTB VDDA VDDA sg13_hv_pmos w=20u l=5u ng=1 m=1
XMCNB NTB PD VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 m=1
XMCPB PTB PDN VDDA VDDA sg13_hv_pmos w=2u l=0.5u ng=1 m=1
* ---- O1: 2 If into S1 (two PMOS offset units) ...
XMO1P S1 PT VDDA VDDA sg13_hv_pmos w=40u l=5u ng=1 m=1
* ... less 1.5 b If out of S1 (NMOS offset legs, switched like the b legs)
XMO1A S1 IREF VSS VSS sg13_hv_nmos w=10.8u l=24.78u ng=1 m=1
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
* ---- Idc1 = b If into the multiplier's B: PMOS legs on PT (fractions 0.159 .32 .16 .08 .04 .3)
XMBA B PT VDDA VDDA sg13_hv_pmos w=8.37u l=12.5u ng=1 m=1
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
XMKA K1 IREF VSS VSS sg13_hv_nmos w=7.2u l=24.44u ng=1 m=1
XMKB KB IREF VSS VSS sg13_hv_nmos w=12.8u l=22.18u ng=1 m=1
XSKB K1 T3B KB VSS sg13_hv_nmos w=1u l=0.5u ng=1 m=1
XMKC KC IREF VSS VSS sg13_hv_nmos w=6u l=19.88u ng=1 m=1
XSKC K1 T2 KC VSS sg13_hv_nmos w=1u l=0.5u ng=1 m=1
XMKD KD IREF VSS VSS sg13_hv_nmos w=4u l=26.28u ng=1 m=1
XSKD K1 T1 KD VSS sg13_hv_nmos w=1u l=0.5u ng=1 m=1
XMKE KE IREF VSS VSS sg13_hv_nmos w=3u l=39.02u ng=1 m=1
XSKE K1 T0 KE VSS sg13_hv_nmos w=1u l=0.5u ng=1 m=1
XMKQ KQ IREF VSS VSS sg13_hv_nmos w=12u l=22.13u ng=1 m=1
XSKQ K1 Q KQ VSS sg13_hv_nmos w=1u l=0.5u ng=1 m=1
* ---- header: supply-side collectors and mirror sources hang from VH (R5);
* about 10 mV drop at 1 uA, opens in power-down, VH then clamped to VSS
XMHD VH PD VDDA VDDA sg13_hv_pmos w=4u l=0.5u ng=1 m=1
XMHC VH PD VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 m=1
* VHC, the collector rail of the integrators and the multiplier's follower, hangs a wide PMOS
* diode below VH (0.4 to 0.55 V from 4 If to 18 If in BOOST, W/L = 40: a W/L of 2 dropped
* 0.8 V at If = 100 nA and saturated the integrators at ss_cold): at wake-up the cap nodes
* start at VSS, and a rail at VDDA put 1.5 V across those npn (vce bench, design notes).
XMHL VHC VHC VH VDDA sg13_hv_pmos w=40u l=1u ng=1 m=1
XMHCC VHC PD VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 m=1
* ---- start-up: with IREF a bench current there is no zero-current state to leave: the
* IREF line (about 4 pF of weak-inversion gate) charges from IREF alone, then PT, then NTB and
* PTB in that order (bias_on_us in the wake bench). A gate-capacitor kick at the power-down
* release was tried and removed: its MOS capacitors sat at 0 V across in power-down and
* coupled too little to matter (design notes).
* ---- power-down: IREF clamped below 0.1 V (R6), gate lines cut to their off rail
XMCIR IREF PD VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1 m=1
XMCPT PT PDN VDDA VDDA sg13_hv_pmos w=2u l=0.5u ng=1 m=1
.ends bias
