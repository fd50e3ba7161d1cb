* hp_shaper -- C-L-C band-pass pulse shaper from the discharge node vs into the 50 ohm port
.subckt hp_shaper vs out VSS
* C1: 24.9 um square cmim -> 0.93 pF, series coupling from vs into the resonant node m
xc1 vs m cap_cmim w=24.9u l=24.9u
* coil: 0.77 nH, Q = 10 at 5.56 GHz (R = 2 pi 5.56 GHz 0.77 nH / 10 = 2.69 ohm). 5.56 GHz is the
* peak of |G|^2 in range 0 at tt (shaper bench fpk0_ghz on the extracted core, 5.55 with this R).
* Range 1 peaks at 5.40 GHz, where Q is 9.7, so Q is never above 10 at either peak. Lumped and off
* core, because the kit has no inductor model and extraction gives no inductance
lc m mr 0.77n
rc mr VSS 2.69
* C2: 12.4 um square cmim -> 0.23 pF, with 50 ohm it sets the lower band edge (~4 GHz)
xc2 m out cap_cmim w=12.4u l=12.4u
* estimated wire load of m: the route from the core edge to the off-core coil, ~15 fF
cw_m m VSS 15f
.ends hp_shaper
