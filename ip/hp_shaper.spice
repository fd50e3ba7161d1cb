* hp_shaper -- C-L-C band-pass pulse shaper from the discharge node vs into the 50 ohm port.
*
* The step -Vc reaches the shaper behind hp_dis's on-resistance R_on (in parallel with the bank);
* available power caps the output at |G(f)|^2 <= (Vc/2 pi f)^2 * 50/(4 R_on). C1 (series) and the
* coil L (shunt at m) resonate near the band centre, C2 (series) couples m to the 50 ohm port; with
* R_on ~ 9 ohm || C_vs (range 0) and ~ 2.2 ohm || C_vs,1 (range 1) the values below were chosen by a
* linear sweep (source R_on || C_vs, coil Q = 10, caps +-10 %) for the largest power share k with
* the -10 dB band of |G|^2 inside 3.6-10.1 GHz and at least 2.5 GHz wide at both ranges.
* The coil is a lumped model (L with series R, Q = 10 at 6.5 GHz), outside the drawn core: the kit
* has no inductor model and extraction gives no inductance.
*
* Ports: vs (discharge node), out (50 ohm antenna port), VSS.
.subckt hp_shaper vs out VSS
* C1: 24.9 um square cmim -> 0.93 pF; series coupling from vs into the resonant node m
xc1 vs m cap_cmim w=24.9u l=24.9u
* coil: 0.77 nH, Q = 10 at 6.5 GHz (R = 2 pi 6.5 GHz 0.77 nH / 10 = 3.1 ohm); off core
lc m mr 0.77n
rc mr VSS 3.1
* C2: 12.4 um square cmim -> 0.23 pF; with 50 ohm it sets the lower band edge (~4 GHz)
xc2 m out cap_cmim w=12.4u l=12.4u
* estimated wire load of m: the route from the core edge to the off-core coil, ~15 fF
cw_m m VSS 15f
.ends hp_shaper
