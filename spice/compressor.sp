* compressor: summing node S, log diode, and a level shift of VBE(If) up to T,
* the base line of its integrator (Frey's state-space log-domain cell).
*   V(S) = n VT ln(in/Is4),  V(T) = V(S) + n VT ln(If/Is4)
* The shift diode QF injects the tau current into S; MCN sinks the same from the tau line,
* so QU carries in alone. A mismatch of the two only moves the DC of in, never the
* transfer function (the cell is linear in the currents).
* PT, NT: bias gate lines (If); PTB, NTB: the BOOST legs' own copies of them, so that the
* legs' switching kicks no line that a running device uses (design notes).
* BST/BSTB (1.5 V): BOOST adds 7 If to the shift and to the cancelling sink together through
* switched legs, so the pair stays in ratio at the edge (a boost by the gate lines moved PT
* and NT at different speeds, design notes).
* PD: 1.5 V, high = power down.
* Headroom: V(T) = 2 VBE(k = 4) = 1.07 V at tt, about 1.2 V at ss_cold; MSH needs 0.1 V.
* Every npn13G2 unit has selft=0: its self-heating here is under 1 mK (below 0.3 uA, 1 V),
* and with it on the operating-point search ran away (design notes).
.subckt compressor S T PT NT PTB NTB BST BSTB PD VDDA VSS
* log diode of in, k = 4 units
XQU1 S S VSS VSS npn13G2 Nx=1 selft=0
XQU2 S S VSS VSS npn13G2 Nx=1 selft=0
XQU3 S S VSS VSS npn13G2 Nx=1 selft=0
XQU4 S S VSS VSS npn13G2 Nx=1 selft=0
* level-shift diode carrying If, k = 4 units
XQF1 T T S VSS npn13G2 Nx=1 selft=0
XQF2 T T S VSS npn13G2 Nx=1 selft=0
XQF3 T T S VSS npn13G2 Nx=1 selft=0
XQF4 T T S VSS npn13G2 Nx=1 selft=0
* shift current from the PMOS tau line, W 1.02 x 20.3u: the tau pairs run 2% above If, which
* lifts f0 by 2% (design notes)
XMSH T PT VDDA VDDA sg13_hv_pmos w=20.71u l=5u ng=1 m=1
* cancels the shift diode's emitter current at S: 1.02 x the 20u/10u unit by L (9.75u), since
* a wider device splits into narrow fingers that carry less per W
XMCN S NT VSS VSS sg13_hv_nmos w=20u l=9.75u ng=1 m=1
* BOOST legs: 7 units each, switched by the same BOOST edge. The PMOS leg is 6.88 x W, not
* 7 x W: T sits 50 mV higher in BOOST (VSD 0.36 V), and the smaller leg keeps shift = sink
* at tt in BOOST, so the boosted equilibrium is the normal one (design notes).
* The switches sit on the supply side, so their channel charge lands on the legs' sources and
* not on S or T (a drain-side switch kicked T by about 100 mV at the BOOST edge).
XMSH7 T PTB TB VDDA sg13_hv_pmos w=142.39u l=5u ng=1 m=1
XSSH7 TB BSTB VDDA VDDA sg13_hv_pmos w=4u l=0.5u ng=1 m=1
XMCN7 S NTB SB VSS sg13_hv_nmos w=140u l=9.75u ng=1 m=1
XSCN7 SB BST VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1 m=1
* power-down clamp of T (no node floats)
XMCL T PD VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 m=1
.ends compressor
