* multiplier: translinear b x1 with b = Idc1/If (Gilbert's translinear principle).
* The cap node K of integrator 1 is the log of x1 (V(K) = n VT ln(x1/Is4)). The loop
*   V(K) + VBE(QB, Idc1) - VBE(QC, 2 If) = VBE(QD, BX)
* gives BX = x1 (Is8/Is4) Idc1/(2 If) = b x1. QB's emitter injects Idc1 into K; the bias
* block sinks the same Idc1 from K with NMOS legs switched by the same QSEL/QTRIM bits, so
* the cap sees no net DC (a mismatch of the two only trims integrator 1's gain by a
* fraction of Idc1/If). Idc1 enters at B from the bias block's PMOS b legs.
* b path: every device k = 8 units (area sigma 10%/sqrt(8) = 3.5%), R11.
* Levels: B = V(K) + VBE, about 2 VBE; N = about 1 VBE, room for the 2 If sink.
* Every npn13G2 unit has selft=0: its self-heating here is under 1 mK (below 0.3 uA, 1 V),
* and with it on the operating-point search ran away (design notes).
.subckt multiplier K B BX N NT VH PD VSS
* QB: diode from B to K carrying Idc1, k = 8
XQB1 B B K VSS npn13G2 Nx=1 selft=0
XQB2 B B K VSS npn13G2 Nx=1 selft=0
XQB3 B B K VSS npn13G2 Nx=1 selft=0
XQB4 B B K VSS npn13G2 Nx=1 selft=0
XQB5 B B K VSS npn13G2 Nx=1 selft=0
XQB6 B B K VSS npn13G2 Nx=1 selft=0
XQB7 B B K VSS npn13G2 Nx=1 selft=0
XQB8 B B K VSS npn13G2 Nx=1 selft=0
* QC: follower carrying 2 If, k = 8
XQC1 VH B N VSS npn13G2 Nx=1 selft=0
XQC2 VH B N VSS npn13G2 Nx=1 selft=0
XQC3 VH B N VSS npn13G2 Nx=1 selft=0
XQC4 VH B N VSS npn13G2 Nx=1 selft=0
XQC5 VH B N VSS npn13G2 Nx=1 selft=0
XQC6 VH B N VSS npn13G2 Nx=1 selft=0
XQC7 VH B N VSS npn13G2 Nx=1 selft=0
XQC8 VH B N VSS npn13G2 Nx=1 selft=0
* 2 If sink: two NMOS tau units (W/L = 2 each, 200 um^2); 2 If halves N's loop-node ratio
XMN1 N NT VSS VSS sg13_hv_nmos w=20u l=10u ng=1 m=1
XMN2 N NT VSS VSS sg13_hv_nmos w=20u l=10u ng=1 m=1
* QD: output b x1, sunk from mirror A's diode node, k = 8
XQD1 BX N VSS VSS npn13G2 Nx=1 selft=0
XQD2 BX N VSS VSS npn13G2 Nx=1 selft=0
XQD3 BX N VSS VSS npn13G2 Nx=1 selft=0
XQD4 BX N VSS VSS npn13G2 Nx=1 selft=0
XQD5 BX N VSS VSS npn13G2 Nx=1 selft=0
XQD6 BX N VSS VSS npn13G2 Nx=1 selft=0
XQD7 BX N VSS VSS npn13G2 Nx=1 selft=0
XQD8 BX N VSS VSS npn13G2 Nx=1 selft=0
* power-down clamps
XMCB B PD VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 m=1
XMCN N PD VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 m=1
.ends multiplier
