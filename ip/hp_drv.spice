* hp_drv -- tapered four-stage gate driver with complementary outputs for the feedthrough dummies
.subckt hp_drv a r1 g gx gb gxb VDD VSS

* ---------------- g chain ----------------
* stage 1: NAND2 with its second input tied on, a replica of the gx stage 1. The 2.15 um PMOS lifts
* g1 fast at the window's start. The 0.37 um NMOS keeps a's load small and was trimmed with the gx
* stage 1 so that g and gx cross within 2 ps at tt
xp1a g1 a VDD VDD sg13_lv_pmos w=2.15u l=0.13u ng=3
* second PMOS: off (gate at VDD), only its drain capacitance on g1, as in the gx chain
xp1b g1 VDD VDD VDD sg13_lv_pmos w=1.29u l=0.13u ng=3
* NMOS stack: a on top (the switching input nearest the output), the always-on device below
xn1a g1 a g1m VSS sg13_lv_nmos w=0.37u l=0.13u ng=1
xn1b g1m VDD VSS VSS sg13_lv_nmos w=0.37u l=0.13u ng=1
* clamp twin: off (gate at VDD), only its drain capacitance on g1m
xpc g1m VDD VDD VDD sg13_lv_pmos w=0.35u l=0.13u ng=1
* stage 2: 4.2 um of gate, fan-out ~1.7 from stage 1 (g1 also drives the gb branch's f2)
xp2 g2 g1 VDD VDD sg13_lv_pmos w=3.0u l=0.13u ng=1
xn2 g2 g1 VSS VSS sg13_lv_nmos w=1.15u l=0.13u ng=1
* stage 3: NMOS-heavy (P:N 0.43), so g3 falls fast for g's sharp rise and rises slowly for g's
* slow fall
xp3 g3 g2 VDD VDD sg13_lv_pmos w=7.38u l=0.13u ng=3
xn3 g3 g2 VSS VSS sg13_lv_nmos w=17.0u l=0.13u ng=4
* stage 4: PMOS 63.75 um on ~0.22 pF -> g rise 37 ps (tt), 52-55 ps (ss_hot). 16 fingers of ~4 um,
* the gx stage 4's finger width, so that the two outputs carry the same junction capacitance per um
xp4 g g3 VDD VDD sg13_lv_pmos w=63.75u l=0.13u ng=16
* NMOS 6.8 um, a ninth of the PMOS width -> g fall ~108 ps (tt), the slow turn-off of hp_dis
xn4 g g3 VSS VSS sg13_lv_nmos w=6.8u l=0.13u ng=2

* ---------------- gb chain, off g1 ----------------
* f2: small (1.6 um of gate) so that the branch loads g1 by ~0.4 of stage 2
xfp2 f2 g1 VDD VDD sg13_lv_pmos w=1.18u l=0.13u ng=1
xfn2 f2 g1 VSS VSS sg13_lv_nmos w=0.44u l=0.13u ng=1
* f3: NOR2 replica of the gxb chain's gating stage with its second input tied off (its PMOS always
* on in series, its NMOS an off twin for drain capacitance)
xfp3b f3m VSS VDD VDD sg13_lv_pmos w=1.62u l=0.13u ng=1
xfp3a f3 f2 f3m VDD sg13_lv_pmos w=1.62u l=0.13u ng=1
xfn3a f3 f2 VSS VSS sg13_lv_nmos w=0.84u l=0.13u ng=1
xfn3b f3 VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* f4: 5.6 um, fan-out ~2 into the output stage
xfp4 f4 f3 VDD VDD sg13_lv_pmos w=4.6u l=0.13u ng=2
xfn4 f4 f3 VSS VSS sg13_lv_nmos w=1.02u l=0.13u ng=1
* output on ~0.08 pF: NMOS 7 um for a 37 ps fall (matches g's rise), PMOS 4.1 um for a ~139 ps
* rise (follows g's slow fall). Both widths trimmed on the skew at tt and ss_hot
xfp5 gb f4 VDD VDD sg13_lv_pmos w=4.11u l=0.13u ng=2
xfn5 gb f4 VSS VSS sg13_lv_nmos w=7.0u l=0.13u ng=2

* ---------------- gx chain, the g chain scaled for ~2x the load ----------------
* stage 1, NAND2(a, r1): 2.0x of g's stage 1, same finger widths
xp1ax x1 a VDD VDD sg13_lv_pmos w=4.3u l=0.13u ng=6
* r1 = 0: on, holds x1 at VDD in range 0
xp1bx x1 r1 VDD VDD sg13_lv_pmos w=2.57u l=0.13u ng=6
xn1ax x1 a x1m VSS sg13_lv_nmos w=0.74u l=0.13u ng=2
* r1 = 0: off, breaks the pull-down in range 0 (static, at the VSS end away from the output)
xn1bx x1m r1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=2
* clamp: r1 = 0 holds the stack node x1m at VDD, which would otherwise follow a through the top
* NMOS's gate capacitance (0.43 V a pulse). Off in range 1
xpcx x1m r1 VDD VDD sg13_lv_pmos w=0.35u l=0.13u ng=1
* stage 2: 2.75x of g's stage 2
xp2x x2 x1 VDD VDD sg13_lv_pmos w=8.26u l=0.13u ng=3
xn2x x2 x1 VSS VSS sg13_lv_nmos w=3.17u l=0.13u ng=3
* stage 3: 2.75x of g's stage 3, same NMOS-heavy ratio
xp3x x3 x2 VDD VDD sg13_lv_pmos w=20.31u l=0.13u ng=8
xn3x x3 x2 VSS VSS sg13_lv_nmos w=46.79u l=0.13u ng=11
* stage 4: PMOS 1.96x, NMOS 1.47x of g's stage 4 on the ~2x load -> gx rise 36 ps, fall 126 ps
* (tt). 31 fingers of ~4 um as in g's stage 4
xp4x gx x3 VDD VDD sg13_lv_pmos w=124.74u l=0.13u ng=31
xn4x gx x3 VSS VSS sg13_lv_nmos w=10.01u l=0.13u ng=3

* ---------------- gxb chain, off x1, held low in range 0 ----------------
* local r1_n for the gating stage (static, minimum inverter)
xr1n r1_n r1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xr1nn r1_n r1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* f2x: ~2.1x of f2
xfp2x f2x x1 VDD VDD sg13_lv_pmos w=2.46u l=0.13u ng=2
xfn2x f2x x1 VSS VSS sg13_lv_nmos w=0.91u l=0.13u ng=2
* f3x: NOR2(f2x, r1_n). In range 0 r1_n = 1 holds gxb low, so the range-1 dummy stays off and adds
* no gate capacitance to vs (~0.2 pF with gxb high). In range 1 f3x follows f2x
xfp3bx f3mx r1_n VDD VDD sg13_lv_pmos w=3.38u l=0.13u ng=2
xfp3ax f3x f2x f3mx VDD sg13_lv_pmos w=3.38u l=0.13u ng=2
xfn3ax f3x f2x VSS VSS sg13_lv_nmos w=1.77u l=0.13u ng=2
xfn3bx f3x r1_n VSS VSS sg13_lv_nmos w=0.63u l=0.13u ng=2
* f4x: ~2.1x of f4
xfp4x f4x f3x VDD VDD sg13_lv_pmos w=9.62u l=0.13u ng=4
xfn4x f4x f3x VSS VSS sg13_lv_nmos w=2.13u l=0.13u ng=2
* output on ~0.23 pF: NMOS 25.8 um for a 34 ps fall, PMOS 15.1 um for a ~119 ps rise (tt)
xfp5x gxb f4x VDD VDD sg13_lv_pmos w=15.1u l=0.13u ng=7
xfn5x gxb f4x VSS VSS sg13_lv_nmos w=25.76u l=0.13u ng=7

* ---------------- local decap with damping ----------------
* Cf: 40 pF undamped for the edge charge. L = 2 um keeps the channel RC ~12 ps, and few wide
* fingers (39 of 40 x 2 um) keep the extracted core small
xcf VSS VDD VSS VSS sg13_lv_nmos w=1560u l=2u ng=39
* Rd + Cd: parallel-RC damping of the bond wire's resonance with Cf, Cd = 1.5 Cf, Rd ~ sqrt(L/Cf)
* Rd: rppd 40 x 0.5 um -> 5.0 ohm with its heads (tt), AC current only
xrd VDD dmp VSS rppd w=40u l=0.5u
* Cd: 60 pF, 59 fingers of 40 x 2 um
xcd VSS dmp VSS VSS sg13_lv_nmos w=2345u l=2u ng=59
.ends hp_drv
