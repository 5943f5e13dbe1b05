* Known-answer DUTs for the cdac weights benches (tests/test_cdac_benches.py, test_cdac_sar.py).
* Bench-only: ideal C elements, never part of the product. Each has the cdac's ports
* (top topl b7 b6 b5 b4 b3 b2 b1 b0 bterm vssa); a test copies one into a file as `.subckt cdac`.
* Unit u = 15 fF. A split 4 + 4 array: top holds bits 7..4 (8, 4, 2, 1 u), topl holds bits 3..0
* (8, 4, 2, 1 u) and the termination unit (1 u); the bridge from topl to top is exact,
* Cb = (16 u + C_P) / 15, so every bit weighs exactly 2^k / 16 u as seen from top.
* With a linear input capacitance C_in on top (bench_comparator_linear.spice: 30 fF) and no C_P:
*   w_k = 2^(k-4) u / (16 u + C_in) = 2^k / 16 * 15 / 270 V/V, w_term = 1 / 16 * 15 / 270 V/V;
*   normalized (over the bit sum) 2^k / 255, the term 1 / 255, whatever C_in.
* cdac_dead, cdac_bit0_doubled and cdac_bits_swapped are deliberate test bugs: DUTs that must fail.

* exact binary weights, no parasitic on topl: Cb = 16 u / 15 = 16 fF
.subckt cdac_exact top topl b7 b6 b5 b4 b3 b2 b1 b0 bterm vssa
C7 top b7 120f
C6 top b6 60f
C5 top b5 30f
C4 top b4 15f
C3 topl b3 120f
C2 topl b2 60f
C1 topl b1 30f
C0 topl b0 15f
CT topl bterm 15f
CBR topl top 16f
.ends

* exact binary weights with a parasitic C_P = 15 fF from topl to vssa, and a 20 fF parasitic
* from top to vssa (a gain change only): Cb = (16 u + C_P) / 15 = 17 fF
.subckt cdac_exact_cp top topl b7 b6 b5 b4 b3 b2 b1 b0 bterm vssa
C7 top b7 120f
C6 top b6 60f
C5 top b5 30f
C4 top b4 15f
C3 topl b3 120f
C2 topl b2 60f
C1 topl b1 30f
C0 topl b0 15f
CT topl bterm 15f
CBR topl top 17f
CP topl vssa 15f
CPT top vssa 20f
.ends

* DELIBERATE TEST BUG: the top plate is not connected (the upper array and the bridge sit on
* an internal node topx, so nothing reaches the port top): every weight is 0.
.subckt cdac_dead top topl b7 b6 b5 b4 b3 b2 b1 b0 bterm vssa
C7 topx b7 120f
C6 topx b6 60f
C5 topx b5 30f
C4 topx b4 15f
C3 topl b3 120f
C2 topl b2 60f
C1 topl b1 30f
C0 topl b0 15f
CT topl bterm 15f
CBR topl topx 16f
.ends

* DELIBERATE TEST BUG: bit 0's capacitor twice its size (2 u instead of 1 u)
.subckt cdac_bit0_doubled top topl b7 b6 b5 b4 b3 b2 b1 b0 bterm vssa
C7 top b7 120f
C6 top b6 60f
C5 top b5 30f
C4 top b4 15f
C3 topl b3 120f
C2 topl b2 60f
C1 topl b1 30f
C0 topl b0 30f
CT topl bterm 15f
CBR topl top 16f
.ends

* DELIBERATE TEST BUG: bits 0 and 1 swapped (the 2 u capacitor on b0, the 1 u one on b1)
.subckt cdac_bits_swapped top topl b7 b6 b5 b4 b3 b2 b1 b0 bterm vssa
C7 top b7 120f
C6 top b6 60f
C5 top b5 30f
C4 top b4 15f
C3 topl b3 120f
C2 topl b2 60f
C1 topl b0 30f
C0 topl b1 15f
CT topl bterm 15f
CBR topl top 16f
.ends

* exact binary weights with a nonlinear capacitance on top: a junction diode from top to vssa at
* zero bias at the trip point (top at 0 V; ngspice's gmin across it then holds top there too),
* Cj = 100 fF / sqrt(1 - V(top) / 0.7): 100 fF at the trip point, 110 fF with top at +0.12 V
* (forward current below 1e-16 A there). At the trip point it is a one-port on top: the normalized
* weights stay 2^k / 255 exactly (the small-signal bench's known answer). A full step of the MSB
* swings top by about 0.12 V and reads the larger capacitance over the swing: the MSB light
* against bit 0, and the DNL at code 127 off by far more than 0.05 LSB.
.subckt cdac_nonlinear_top top topl b7 b6 b5 b4 b3 b2 b1 b0 bterm vssa
C7 top b7 120f
C6 top b6 60f
C5 top b5 30f
C4 top b4 15f
C3 topl b3 120f
C2 topl b2 60f
C1 topl b1 30f
C0 topl b0 15f
CT topl bterm 15f
CBR topl top 16f
Dnl top vssa junction
.model junction d(is=1e-18 cjo=100f vj=0.7 m=0.5)
.ends
