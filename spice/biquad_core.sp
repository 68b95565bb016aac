* biquad_core: the drawn block, both lossy integrators and the multiplier.
* The multiplier is not boosted: b = Idc1/If holds either way (R7).
* x1 (BP) lives on K1, x2 (LP) on K2. Compressors, expander and bias sit outside.
* The capacitors marked WIRE-LOAD are estimates of the routing on loop nodes until the core
* is drawn (about 10 fF per 100 um of Metal2); they go when the extracted core replaces them.
.subckt biquad_core T1 K1 T2 K2 B BX NT NTB BST VH PD VSS
XI1 T1 K1 VH NT NTB BST PD VSS lossy_integrator
XI2 T2 K2 VH NT NTB BST PD VSS lossy_integrator
XM K1 B BX NT VH PD VSS multiplier
* WIRE-LOAD estimates (loop nodes)
CW1 T1 VSS 15f
CW2 T2 VSS 15f
CW3 B VSS 15f
CW4 BX VSS 15f
.ends biquad_core
