* biquad_core: the drawn block. Both compressors, both lossy integrators and the multiplier,
* so that every translinear loop node (S, T, K, B, N) lies inside it.
* x1 (BP) lives on K1, x2 (LP) on K2; S1, S2 are the summing nodes fed by the expander and
* the bias block. The multiplier is not boosted: b = Idc1/If holds either way (R7).
.subckt biquad_core S1 S2 K1 K2 B BX PT NT PTB NTB BST BSTB VHC PD VDDA VSS
XC1 S1 T1 PT NT PTB NTB BST BSTB PD VDDA VSS compressor
XC2 S2 T2 PT NT PTB NTB BST BSTB PD VDDA VSS compressor
XI1 T1 K1 VHC NT NTB BST PD VSS lossy_integrator
XI2 T2 K2 VHC NT NTB BST PD VSS lossy_integrator
XM K1 B BX N NT VHC PD VSS multiplier
.ends biquad_core
