* expander: the exp side of the log-domain cells. Copies of x1 = Is4 exp(V(K1)/(n VT))
* and x2 (k = 4 units each, the same area as the loop's devices, so each copy has gain 1),
* two PMOS mirrors that turn sunk copies into sourced ones, and the HP current sum.
*   mirror A: in1 gets u + b x1 (input: the input stage's copy U and the multiplier's BX at MA)
*   mirror B: x1 + x2 into in2 (S2) and out of IHP
*   in1 = u + b x1 - x2 + O1 (x2 sunk directly at S1)      in2 = x1 + x2 - O2
*   IHP = in1 + x2 - (x1 + x2) + O3 = in1 - x1 + O3        (O1..O3 from the bias block)
* Output pins are sunk from the next stage (a node near 0.75 V); DC 1.5 If each.
* Mirrors: hv PMOS W L = 36 um^2 (Vth sigma 0.75 mV, 1.7% in weak inversion) keeps the
* gate node near 40 fF: loop-node ratio (C/20 pF)(If/I) about 0.001 (R2).
* Their sources hang from the header rail VH (clamped to VSS in power-down), their wells on
* VDDA, and MA/MB are clamped to VSS in power-down, so no npn sees VDDA across C-E (R5).
* Every npn13G2 unit has selft=0: its self-heating here is under 1 mK (below 0.3 uA, 1 V),
* and with it on the operating-point search ran away (design notes).
.subckt expander K1 K2 S1 S2 MA IBP ILP IHP VH VDDA PD VSS
* x1 copy into mirror B
XQ1B1 MB K1 VSS VSS npn13G2 Nx=1 selft=0
XQ1B2 MB K1 VSS VSS npn13G2 Nx=1 selft=0
XQ1B3 MB K1 VSS VSS npn13G2 Nx=1 selft=0
XQ1B4 MB K1 VSS VSS npn13G2 Nx=1 selft=0
* x1 copy out of the IBP pin (BP = x1)
XQ1P1 IBP K1 VSS VSS npn13G2 Nx=1 selft=0
XQ1P2 IBP K1 VSS VSS npn13G2 Nx=1 selft=0
XQ1P3 IBP K1 VSS VSS npn13G2 Nx=1 selft=0
XQ1P4 IBP K1 VSS VSS npn13G2 Nx=1 selft=0
* x2 copy sunk from S1 (in1 gets -x2)
XQ2S1 S1 K2 VSS VSS npn13G2 Nx=1 selft=0
XQ2S2 S1 K2 VSS VSS npn13G2 Nx=1 selft=0
XQ2S3 S1 K2 VSS VSS npn13G2 Nx=1 selft=0
XQ2S4 S1 K2 VSS VSS npn13G2 Nx=1 selft=0
* x2 copy into mirror B
XQ2B1 MB K2 VSS VSS npn13G2 Nx=1 selft=0
XQ2B2 MB K2 VSS VSS npn13G2 Nx=1 selft=0
XQ2B3 MB K2 VSS VSS npn13G2 Nx=1 selft=0
XQ2B4 MB K2 VSS VSS npn13G2 Nx=1 selft=0
* x2 copy out of the ILP pin (LP = x2)
XQ2P1 ILP K2 VSS VSS npn13G2 Nx=1 selft=0
XQ2P2 ILP K2 VSS VSS npn13G2 Nx=1 selft=0
XQ2P3 ILP K2 VSS VSS npn13G2 Nx=1 selft=0
XQ2P4 ILP K2 VSS VSS npn13G2 Nx=1 selft=0
* x2 copy out of the IHP pin (HP sum)
XQ2H1 IHP K2 VSS VSS npn13G2 Nx=1 selft=0
XQ2H2 IHP K2 VSS VSS npn13G2 Nx=1 selft=0
XQ2H3 IHP K2 VSS VSS npn13G2 Nx=1 selft=0
XQ2H4 IHP K2 VSS VSS npn13G2 Nx=1 selft=0
* in1 copy out of the IHP pin: matches the compressor's log diode of in1 (k = 4)
XQNH1 IHP S1 VSS VSS npn13G2 Nx=1 selft=0
XQNH2 IHP S1 VSS VSS npn13G2 Nx=1 selft=0
XQNH3 IHP S1 VSS VSS npn13G2 Nx=1 selft=0
XQNH4 IHP S1 VSS VSS npn13G2 Nx=1 selft=0
* mirror A: diode at MA (u + b x1, about 1.75 If), output into S1
XMA0 MA MA VH VDDA sg13_hv_pmos w=6u l=6u ng=1 m=1
XMA1 S1 MA VH VDDA sg13_hv_pmos w=6u l=6u ng=1 m=1
* mirror B: diode at MB (x1 + x2, 3 If), outputs into S2 and out of IHP
XMB0 MB MB VH VDDA sg13_hv_pmos w=6u l=6u ng=1 m=1
XMB1 S2 MB VH VDDA sg13_hv_pmos w=6u l=6u ng=1 m=1
XMB2 HPX MB VH VDDA sg13_hv_pmos w=6u l=6u ng=1 m=1
* series PMOS switch into the IHP pin, open in power-down (gate PD): with VH clamped to VSS the leg
* conducted from the pin (0.75 V) into the rail (R20); an NMOS switch (gate PDN) had 0.7 V of drive
* at ss_cold and starved IHP (HP 4.3 If)
XSHP IHP PD HPX VDDA sg13_hv_pmos w=4u l=0.5u ng=1 m=1
* power-down clamps of the mirror lines
XMCA MA PD VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 m=1
XMCB MB PD VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 m=1
.ends expander
