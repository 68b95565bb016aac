* vddl_detect -- VDDL presence detector with a VDDL-domain reset
*
* EN  (VDDA domain): high when VDDL is above the rising trip (0.89 V at
*                    tt, ss_cold and ff_hot), low again when VDDL falls
*                    below the falling trip (0.53 to 0.60 V).
* ENB (VDDA domain): NOT EN.
* POR_N (VDDL domain): low while EN is low or VDDA is absent; rises after
*                    ENB falls, so never before EN rises.
*
* Principle: a Schmitt trigger on VDDA whose input is the VDDL rail itself.
* The PMOS input pair (MP1, MP2) is the weak, leakage-level element: with
* VDDL present its gate sits only VDDA - VDDL = 0.19 to 0.41 V below its
* source, i.e. held off, and MP1 is 10 um long so that its subthreshold
* current stays at leakage level: 14 pA at ff, 70 C, VDDL = 1.26 V, and
* 0.17 nA when VDDA = 1.55 V meets VDDL = 1.14 V. With VDDL absent the
* same pair is fully on and pulls X high within a fraction of a
* microsecond, so no leakage-driven node sets the response time. No other path carries current in either static state: with VDDL = 0
* the NMOS input pair is off; with VDDL high, X = 0 and the feedback
* devices turn the other paths off.
*
* Every gate-driving node is held by an on device with VDDL = 0 V and VDDA
* present: X = VDDA, EN = 0, ENB = VDDA, VAB = 0 (MNA, gate at VDDA),
* POR_N = 0 (MNR1, gate ENB). The stack nodes p, p3, m, nr drive no gate.
*
* Devices: sg13_hv_nmos / sg13_hv_pmos (thick oxide, 1.5 V class).
* 18 devices.

.subckt vddl_detect VDDL EN ENB POR_N VDDA VSS

* --- Schmitt trigger, input VDDL, supply VDDA, output X (X = NOT EN) ---
* MP1: sets the on-state leakage and, against MP3/MP3B, the falling trip.
*      L = 10 um (longest the model covers) keeps the current with VDDL
*      present at leakage level.
XMP1  p    VDDL VDDA VDDA sg13_hv_pmos w=0.3u l=10u ng=1 m=1
* MP2: in series with MP1, switches X; short, MP1 already limits current.
XMP2  X    VDDL p    VDDA sg13_hv_pmos w=0.3u l=1u  ng=1 m=1
* MP3, MP3B: feedback, pull p down while X is low (hysteresis on the falling
*      edge). Two 10 um devices in series: weaker than MP1 by about 2x, so
*      the falling trip stays above 0.5 V at every corner.
XMP3  p3   X    p    VDDA sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XMP3B VSS  X    p3   VDDA sg13_hv_pmos w=0.3u l=10u ng=1 m=1
* MN1, MN2: NMOS input pair. L = 5 um makes them weak enough that the
*      rising trip (against MP1/MP2 and MN3) lands near 0.89 V.
XMN2  X    VDDL m    VSS  sg13_hv_nmos w=0.3u l=5u  ng=1 m=1
XMN1  m    VDDL VSS  VSS  sg13_hv_nmos w=0.3u l=5u  ng=1 m=1
* MN3: feedback, holds m up while X is high, raising the rising trip from
*      about 0.7 V to 0.89 V. L = 10 um: with L = 5 um the trip is 0.95 to
*      0.98 V, too close to the 1.0 V limit.
XMN3  VDDA X    m    VSS  sg13_hv_nmos w=0.3u l=10u ng=1 m=1

* --- output inverters on VDDA: EN = NOT X, ENB = NOT EN ---
* L = 1 um for low leakage; they drive gates only.
XMPE1 EN   X    VDDA VDDA sg13_hv_pmos w=0.3u l=1u ng=1 m=1
XMNE1 EN   X    VSS  VSS  sg13_hv_nmos w=0.3u l=1u ng=1 m=1
XMPE2 ENB  EN   VDDA VDDA sg13_hv_pmos w=0.3u l=1u ng=1 m=1
XMNE2 ENB  EN   VSS  VSS  sg13_hv_nmos w=0.3u l=1u ng=1 m=1

* --- VDDL-domain reset ---
* VAB = NOT VDDA on VDDL: high only when VDDA is absent or low (EN and ENB
* are then both near 0 and say nothing). With VDDA up, MPA has
* Vgs = +0.19 to +0.41 V (gate above source): off, leakage only.
* Skewed (strong MPA, 10 um MNA) so that, when VDDA comes up last, VAB
* holds POR_N low until VDDA is about 0.69 V instead of 0.59 V; MPA turns
* off near VDDA = VDDL - |Vtp|, so no sizing moves it much further.
XMPA  VAB  VDDA VDDL VDDL sg13_hv_pmos w=1u l=0.5u ng=1 m=1
XMNA  VAB  VDDA VSS  VSS  sg13_hv_nmos w=0.3u l=10u ng=1 m=1
* POR_N = NOR(ENB, VAB) on VDDL: high only when VDDA is up and ENB has
* fallen, i.e. after EN has risen.
XMPR1 nr   VAB  VDDL VDDL sg13_hv_pmos w=0.3u l=1u ng=1 m=1
XMPR2 POR_N ENB nr   VDDL sg13_hv_pmos w=0.3u l=1u ng=1 m=1
XMNR1 POR_N ENB VSS  VSS  sg13_hv_nmos w=0.3u l=1u ng=1 m=1
XMNR2 POR_N VAB VSS  VSS  sg13_hv_nmos w=0.3u l=1u ng=1 m=1

* --- open-pin bleeder on VDDL ---
* Gate held off at VSS: leakage-level pull-down that gives an unconnected
* VDDL pin a DC level of 0 V, and costs a driven VDDL only leakage
* (pA at ff, 70 C). It is not fast: a driven-off regulator is what brings
* VDDL to 0 V in normal use.
XMBL  VDDL VSS  VSS  VSS  sg13_hv_nmos w=0.3u l=1u ng=1 m=1

* WIRE-LOAD estimates (marked as such; they go when the block is drawn): EN and ENB run to
* the seven level shifters. Without any load the Schmitt trigger's regenerative edge at the
* trip left ngspice's step at 1e-18 s (chk_supply_order, design notes).
CWX X VSS 10f
CWE EN VSS 20f
CWEB ENB VSS 20f
.ends vddl_detect
