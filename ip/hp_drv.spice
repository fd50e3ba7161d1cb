* hp_drv -- gate driver of hp_sw and hp_dis: g (range 0) and gx (range 1), gb and gxb split off stage 1
.subckt hp_drv a r1 r1_n g gx gb gxb VDD VSS

* ---------------- g chain, held low in range 1 ----------------
* g drives hp_dis's base segment and hp_sw's range-0 switch. In range 1 gx alone times the
* charge and the discharge: gx's chain starts behind the range-1 pass gate and drives 2.3 times
* g's load, so with g running as well gx reached hp_dis 87 / 117 ps (fall / rise) after g and
* the base segment started the discharge alone (design notes, "gx late in range 1"). Stage 2
* holds g low in range 1, and B1 holds gb low with it.
* Every stage before g has edges of 40 to 100 ps at tt (extracted), so the drawn wiring of 6 to
* 13 fF a node moves the window by a few ps only.
* stage 1: 8 um PMOS lifts g1 (S2, B1 and ~13 fF of wiring) in ~70 ps, which sets the start
* delay at ss. The 3.5 um NMOS ends the window ~15 ps earlier than 2.5 um did (range 0's 1 Gpps
* line was its highest). 5.5 um loaded a so much that the logic's 1 Gpps window shrank to ~210 ps
* at ss_hot (design notes, "Range-0 window lost at ss_hot with a wider stage-1 NMOS")
xp1a g1 a VDD VDD sg13_lv_pmos w=8.0u l=0.13u ng=4
xn1a g1 a VSS VSS sg13_lv_nmos w=3.5u l=0.13u ng=2
* stage 2: NOR2 of g1 and r1, the inverting arm of the splitter. The PMOS stack (10 um under a
* static 20 um range gate) rises about as fast as the 7 um inverter PMOS it replaces; the 5 um
* NMOS falls fast at the window's start
xp2r p2m r1 VDD VDD sg13_lv_pmos w=20.0u l=0.13u ng=5
xp2 g2 g1 p2m VDD sg13_lv_pmos w=10.0u l=0.13u ng=3
xn2 g2 g1 VSS VSS sg13_lv_nmos w=5.0u l=0.13u ng=2
* hold-down: g2 low in range 1 holds g low (static, minimum width)
xn2r g2 r1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* stage 3: PMOS-heavy, so g3 rises fast and g's fall depends on xn4 alone. The 5.4 um NMOS
* gives g3 a 50 ps fall, which sets g's rise
xp3 g3 g2 VDD VDD sg13_lv_pmos w=11.0u l=0.13u ng=3
xn3 g3 g2 VSS VSS sg13_lv_nmos w=5.4u l=0.13u ng=2
* stage 4: PMOS 32 um -> g rise 62 ps (10 to 90 %, tt, drv bench). A wider PMOS mostly loads g3,
* whose slope sets the rise: 64 um rose 10 ps faster for ~100 fJ more a pulse (schematic). 4 um
* fingers
xp4 g g3 VDD VDD sg13_lv_pmos w=32.0u l=0.13u ng=8
* NMOS 12 um -> g fall 62 ps (tt), 91 ps (ss_hot), drv bench. A slower fall cuts the kick but
* delays the switch at ss, where the charge window is shortest
xn4 g g3 VSS VSS sg13_lv_nmos w=12.0u l=0.13u ng=3

* ---------------- gb chain, off g1 ----------------
* The splitter's other arm is B1 and the output stage: two stages, each at about twice the
* fan-out of g's last three, so that gb follows g within 6 ps at every corner (drv bench)
* B1: NAND2 of g1 and r1_n, so that b1 is held high and gb low in range 1 with g.
* PMOS 2.9 um: gb falls up to 6 ps after g rises (drv bench, every corner; 1.3 ps before it at
* ss_hot), so the dummy does not pull vs down before the discharge starts
xbp1a b1 g1 VDD VDD sg13_lv_pmos w=2.9u l=0.13u ng=2
* range gate PMOS: holds b1 high in range 1 (static)
xbp1b b1 r1_n VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1
* NMOS stack: g1 on top. 2.4 um puts gb's rise up to 3 ps ahead of g's fall (drv bench), where
* the kick of the whole circuit is least. The range gate below (on in range 0) is twice as wide,
* so that it adds little series resistance and no load on g1
xbn1a b1 g1 b1m VSS sg13_lv_nmos w=2.4u l=0.13u ng=2
xbn1b b1m r1_n VSS VSS sg13_lv_nmos w=5.4u l=0.13u ng=4
* output on ~0.1 pF: PMOS 15 um for a 77 ps rise (follows g's fall), NMOS 10 um for a 61 ps
* fall (follows g's rise), 10 to 90 %, tt, drv bench
xbp4 gb b1 VDD VDD sg13_lv_pmos w=15.0u l=0.13u ng=4
xbn4 gb b1 VSS VSS sg13_lv_nmos w=10.0u l=0.13u ng=3

* ---------------- gx chain, held low in range 0 ----------------
* r1_n comes from the logic's range buffer through hp_core's port
* input pass gate, on in range 1 only, so that a carries only its junctions in range 0. Kept
* small: 3.6 / 5.4 um moved g's fall 18 ps later at ss in range 0 (whole circuit, extracted)
xtax ax r1 a VSS sg13_lv_nmos w=1.2u l=0.13u ng=1
xtpx ax r1_n a VDD sg13_lv_pmos w=1.8u l=0.13u ng=1
* hold-down: ax low in range 0 holds gx low and the whole chain still
xhx ax r1_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* stage 1: 1.5x of g's. A wider stage needs a wider pass gate, which slows a in range 0
xp1ax x1 ax VDD VDD sg13_lv_pmos w=12.0u l=0.13u ng=8
* NMOS 6 um (3.8 before): x1 falls sooner, which ends gx's window earlier. The longer window
* lifted range 1's 500 Mpps line at ss_hot to 3 dB over its 50 Mpps line (design notes, "Range 1
* at ss_hot: the floor against the spread")
xn1ax x1 ax VSS VSS sg13_lv_nmos w=6.0u l=0.13u ng=4
* stages 2 to 4: about 2.2x of g's, same skews and finger widths (gx carries ~2.3x g's load)
xp2x x2 x1 VDD VDD sg13_lv_pmos w=15.0u l=0.13u ng=4
xn2x x2 x1 VSS VSS sg13_lv_nmos w=11.0u l=0.13u ng=3
xp3x x3 x2 VDD VDD sg13_lv_pmos w=24.0u l=0.13u ng=6
xn3x x3 x2 VSS VSS sg13_lv_nmos w=12.0u l=0.13u ng=4
xp4x gx x3 VDD VDD sg13_lv_pmos w=70.0u l=0.13u ng=18
xn4x gx x3 VSS VSS sg13_lv_nmos w=26.0u l=0.13u ng=7

* ---------------- gxb chain, off x1, held low in range 0 ----------------
* B1x, NAND2(x1, r1), 2.8x of B1: r1 = 0 holds bx1 high, so gxb stays low and the range-1 dummy
* adds no channel capacitance to vs
xbp1ax bx1 x1 VDD VDD sg13_lv_pmos w=9.0u l=0.13u ng=4
xbp1bx bx1 r1 VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
xbn1ax bx1 x1 bx1m VSS sg13_lv_nmos w=7.6u l=0.13u ng=4
xbn1bx bx1m r1 VSS VSS sg13_lv_nmos w=15.2u l=0.13u ng=8
* output on ~0.34 pF, 3.2x of gb's stage
xbp4x gxb bx1 VDD VDD sg13_lv_pmos w=48.0u l=0.13u ng=12
xbn4x gxb bx1 VSS VSS sg13_lv_nmos w=32.0u l=0.13u ng=8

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
