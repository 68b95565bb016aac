* lossy_integrator: the state-space log-domain cell (Frey).  With x = Is4 exp(V(K)/(n VT)):
*   C dV(K)/dt = If (in/x) - If   ->   tau dx/dt = in - x,   tau = C n VT / If
* QI's emitter charges the 20 pF cap by If in/x (its base sits at V(T) from the compressor),
* the NMOS tau sink discharges it by If, here the tau current, 1.02 x the bias If.
* f0 = If/(2 pi C n VT): 10.0 kHz at 1.02 x 32.5 nA, 27 C; 9.69 kHz on the extracted core (ac, tt).
* BST (1.5 V): BOOST, tau / 8 during wake-up clocks 1 to 20 (R7).
* VH: collector rail, VHC from the bias block: a PMOS diode below the power-down header,
* clamped to VSS in power-down (R5).
* Every npn13G2 unit has selft=0: its self-heating here is under 1 mK (below 0.3 uA, 1 V),
* and with it on the operating-point search ran away (design notes).
.subckt lossy_integrator T K VH NT NTB BST PD VSS
* charging transistor, k = 4 units (matches the compressor's k = 4 diodes in the loop)
XQI1 VH T K VSS npn13G2 Nx=1 selft=0
XQI2 VH T K VSS npn13G2 Nx=1 selft=0
XQI3 VH T K VSS npn13G2 Nx=1 selft=0
XQI4 VH T K VSS npn13G2 Nx=1 selft=0
* integrating capacitor: 20 pF at 1.5 fF/um^2 (115.4 um square)
XC1 K VSS cap_cmim w=115.4u l=115.4u
* 1.02 If sink from the NMOS tau line (the 20u/10u unit at L 9.75u, as the compressor's MCN)
XMSK K NT VSS VSS sg13_hv_nmos w=20u l=9.75u ng=1 m=1
* BOOST leg: 7 more units while BST is high (tau / 8), switched with the compressor's legs
* (switch on the VSS side: its channel charge stays off the cap node)
XMSK7 K NTB KB VSS sg13_hv_nmos w=140u l=9.75u ng=1 m=1
XSSK7 KB BST VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1 m=1
* power-down: cap and emitters to VSS
XMCL K PD VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 m=1
.ends lossy_integrator
