* input_stage: log diode at the IIN pin and a matched copy of u into mirror A (in1).
* IIN carries the bench source (1 GOhm // 2 pF); its pole (gm = u/(n VT) against the
* pin's 2 pF, about 95 kHz at 32.5 nA) stays outside the two-integrator loop (R2).
* U: the copy sinks u from mirror A's diode node. PD (1.5 V, high = down) clamps the pin (R6).
* Units: npn13G2 Nx = 1, k = 4 each (area sigma 10%/sqrt(4) = 5% per device).
* Every npn13G2 unit has selft=0: its self-heating here is under 1 mK (below 0.3 uA, 1 V),
* and with it on the operating-point search ran away (design notes).
.subckt input_stage IIN U PD VSS
* log diode: VBE(u), k = 4 units
XQD1 IIN IIN VSS VSS npn13G2 Nx=1 selft=0
XQD2 IIN IIN VSS VSS npn13G2 Nx=1 selft=0
XQD3 IIN IIN VSS VSS npn13G2 Nx=1 selft=0
XQD4 IIN IIN VSS VSS npn13G2 Nx=1 selft=0
* matched copy of u (k = 4), sinks from mirror A
XQC1 U IIN VSS VSS npn13G2 Nx=1 selft=0
XQC2 U IIN VSS VSS npn13G2 Nx=1 selft=0
XQC3 U IIN VSS VSS npn13G2 Nx=1 selft=0
XQC4 U IIN VSS VSS npn13G2 Nx=1 selft=0
* power-down clamp: takes up to 100 nA at well under 0.1 V (W/L = 4)
XMCL IIN PD VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1 m=1
.ends input_stage
