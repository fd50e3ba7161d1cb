* hp_drv -- tapered four-stage gate driver of the Hatpulse charging switch and discharge device,
* with complementary outputs for hp_dis's feedthrough dummies.
*
* a (rz_n from hp_logic) falls for the clk high time Tb/4 of each 1 bit. hp_drv is non-inverting:
* g falls while a is low (hp_sw's PMOS switches on, hp_dis off: vs charges for Tpc) and rises at
* the end of the window (hp_dis on: vs steps to VSS and the shaper rings). gx drives hp_dis's
* range-1 segment: in range 1 (r1 = 1) it follows g; in range 0 it is held low and its whole path
* is held still, so range 0 pays nothing for the range-1 segment. gb and gxb are the complements
* of g and gx, edge for edge, for the half-size dummies in hp_dis that take up the discharge
* devices' channel and overlap charge (feedthrough cancellation, F2 in docs/design-notes.md).
*
* Four chains:
*   g   : a -> g1 -> g2 -> g3 -> g      (stage 1 a NAND2 with its second input tied on)
*   gb  : g1 -> f2 -> f3 -> f4 -> gb    (branch off g1, one inversion more than g)
*   gx  : a -> x1 -> x2 -> x3 -> gx     (stage 1 NAND2(a, r1): the range-1 gate)
*   gxb : x1 -> f2x -> f3x -> f4x -> gxb (stage f3x NOR(f2x, r1_n): gxb held low in range 0)
* Each chain's twin has the same stage structure (NAND replica in g, NOR replica in gb), so the
* four outputs see matched stacks and track over corners.
*
* Edges are asymmetric on purpose. g rises fast (~37 ps 10-90 % at tt): the discharge device
* turns on in a step and vs falls in R_on C_vs. g falls slowly (~108 ps at tt): the discharge
* device turns off in the slow regime, where most of its channel charge leaves through the
* source to VSS rather than into vs (the plan's F2 estimate assumed this; with a 40 ps fall half
* the channel charge went into vs, docs/design-notes.md). gb mirrors both edges (~139 ps rise,
* ~37 ps fall) so that the dummies cancel what is left. The window between g's 50 % crossings
* stays that of a (231 ps against 231 ps at 1 Gpps, tt, block bench below); the slow fall only
* delays the instant at which the switch conducts, which the tau bench reads as dt.
*
* Loads (gate in inversion, W L Cox with Cox ~ 12.8 fF/um^2, overlap not counted, plus the top's
* wire loads):
*   g   ~0.22 pF: hp_dis base segment 80 um, hp_sw switches 24 + 16 um, 20 fF of wire;
*   gx  ~0.45 pF: hp_dis range-1 segment 256 um, 20 fF of wire;
*   gb  ~0.08 pF: base dummy 40 um (drain and source on vs), 15 fF of wire;
*   gxb ~0.23 pF: range-1 dummy 128 um, 15 fF of wire.
* Measured at tt on a block bench (hp_drv with hp_sw, hp_bank, hp_dis, hp_shaper and the wire
* loads, ideal supply, one 1 Gpps window; scratch drvb.py), range 0 / range 1:
*   g fall/rise 109/37 ps, gb rise/fall 139/37 ps, g->gb skew -3.8/+1.6 ps (fall/rise edge);
*   range 1: gx fall/rise 126/36 ps, gxb 119/34 ps, gx->gxb skew -3.4/+3.1 ps;
*   g and gx 50 % crossings within 0.5 ps (fall) and 1.7 ps (rise);
*   supply charge as energy: 0.80 pJ (range 0), 2.5 pJ (range 1) a pulse.
* At ss_hot range 0 the gb falling edge lags g's rise by 17.8 ps, and at ff_cold gb's rise leads
* g's fall by 8 ps (same bench); the plan's 5 ps skew holds at tt only (docs/design-notes.md).
*
* All devices L = 0.13 um except the decaps; junction areas left at 0, so the kit subcircuit
* computes as/ad/ps/pd from w and ng.
*
* Ports: a (rz_n, low = charge window), r1 (static range select, 1 = range 1), g (base discharge
*        segment and switch gates), gx (range-1 discharge segment), gb, gxb (complements of g and
*        gx, to hp_dis's dummies), VDD, VSS.
.subckt hp_drv a r1 g gx gb gxb VDD VSS

* ---------------- g chain ----------------
* stage 1, NAND2 with its second input tied on (replica of the gated gx stage 1). PMOS 2.15 um in
* 3 fingers pulls g1 up fast at the window's start; NMOS 0.37 um single finger keeps a's load small
* and was trimmed with the gx stage 1 so that g and gx cross within 2 ps at tt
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
* stage 3: NMOS-heavy (P:N 0.43). The 17 um NMOS pulls g3 down fast, so the stage-4 PMOS turns on
* sharply (g's rising edge starts the discharge); the 7.4 um PMOS lifts g3 slowly, so the weak
* stage-4 NMOS turns on gradually (g's slow fall)
xp3 g3 g2 VDD VDD sg13_lv_pmos w=7.38u l=0.13u ng=3
xn3 g3 g2 VSS VSS sg13_lv_nmos w=17.0u l=0.13u ng=4
* stage 4: PMOS 63.75 um on ~0.22 pF -> g rise 37 ps (tt), 52-55 ps (ss_hot); 64 fingers of ~1 um,
* the gx stage 4's finger width, so that the two outputs carry the same junction capacitance per um
xp4 g g3 VDD VDD sg13_lv_pmos w=63.75u l=0.13u ng=64
* NMOS 6.8 um: ~9x weaker than the PMOS -> g fall ~108 ps (tt), the slow turn-off of hp_dis
xn4 g g3 VSS VSS sg13_lv_nmos w=6.8u l=0.13u ng=2

* ---------------- gb chain: off g1, four inversions, complement of g ----------------
* f2: small (1.6 um of gate) so that the branch loads g1 by ~0.4 of stage 2
xfp2 f2 g1 VDD VDD sg13_lv_pmos w=1.18u l=0.13u ng=1
xfn2 f2 g1 VSS VSS sg13_lv_nmos w=0.44u l=0.13u ng=1
* f3: NOR2 replica of the gxb chain's gating stage, second input tied off (its PMOS always on in
* series, its NMOS an off twin for drain capacitance)
xfp3b f3m VSS VDD VDD sg13_lv_pmos w=1.62u l=0.13u ng=1
xfp3a f3 f2 f3m VDD sg13_lv_pmos w=1.62u l=0.13u ng=1
xfn3a f3 f2 VSS VSS sg13_lv_nmos w=0.84u l=0.13u ng=1
xfn3b f3 VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* f4: 5.6 um, fan-out ~2 into the output stage
xfp4 f4 f3 VDD VDD sg13_lv_pmos w=4.6u l=0.13u ng=2
xfn4 f4 f3 VSS VSS sg13_lv_nmos w=1.02u l=0.13u ng=1
* output on ~0.08 pF: NMOS 7 um for a 37 ps fall (matches g's rise), PMOS 4.1 um for a ~139 ps
* rise (follows g's slow fall); both widths trimmed on the skew at tt and ss_hot
xfp5 gb f4 VDD VDD sg13_lv_pmos w=4.11u l=0.13u ng=2
xfn5 gb f4 VSS VSS sg13_lv_nmos w=7.0u l=0.13u ng=2

* ---------------- gx chain: the g chain scaled ~2-2.75x for the ~2x load ----------------
* stage 1, NAND2(a, r1): 2.0x of g's stage 1, same finger widths
xp1ax x1 a VDD VDD sg13_lv_pmos w=4.3u l=0.13u ng=6
* r1 = 0: on, holds x1 at VDD in range 0
xp1bx x1 r1 VDD VDD sg13_lv_pmos w=2.57u l=0.13u ng=6
xn1ax x1 a x1m VSS sg13_lv_nmos w=0.74u l=0.13u ng=2
* r1 = 0: off, breaks the pull-down in range 0 (static: at the VSS end, away from the output)
xn1bx x1m r1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=2
* clamp: r1 = 0 holds the stack node x1m at VDD (it would otherwise float and follow a through the
* top NMOS's gate capacitance, 0.43 V a pulse); off in range 1
xpcx x1m r1 VDD VDD sg13_lv_pmos w=0.35u l=0.13u ng=1
* stage 2: 2.75x of g's stage 2
xp2x x2 x1 VDD VDD sg13_lv_pmos w=8.26u l=0.13u ng=3
xn2x x2 x1 VSS VSS sg13_lv_nmos w=3.17u l=0.13u ng=3
* stage 3: 2.75x of g's stage 3, same NMOS-heavy ratio
xp3x x3 x2 VDD VDD sg13_lv_pmos w=20.31u l=0.13u ng=8
xn3x x3 x2 VSS VSS sg13_lv_nmos w=46.79u l=0.13u ng=11
* stage 4: PMOS 1.96x, NMOS 1.47x of g's stage 4 on the ~2x load -> gx rise 36 ps, fall 126 ps
* (tt); 125 fingers of ~1 um as in g's stage 4
xp4x gx x3 VDD VDD sg13_lv_pmos w=124.74u l=0.13u ng=125
xn4x gx x3 VSS VSS sg13_lv_nmos w=10.01u l=0.13u ng=3

* ---------------- gxb chain: off x1, complement of gx, held low in range 0 ----------------
* local r1_n for the gating stage (static; minimum inverter)
xr1n r1_n r1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xr1nn r1_n r1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* f2x: ~2.1x of f2
xfp2x f2x x1 VDD VDD sg13_lv_pmos w=2.46u l=0.13u ng=2
xfn2x f2x x1 VSS VSS sg13_lv_nmos w=0.91u l=0.13u ng=2
* f3x: NOR2(f2x, r1_n). In range 0 r1_n = 1 pulls f3x low, so f4x = 1 and gxb = 0: the range-1
* dummy's channel stays off and adds no capacitance to vs in range 0 (with gxb high it would add
* ~0.2 pF of gate to C_vs,0). In range 1 the series PMOS on r1_n is on and f3x follows f2x.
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
* Charge per pulse from VDD at tt (first driver, range 0): ~0.19 pC as g falls and ~0.41 pC as g
* rises; range 1 ~0.62 and ~1.36 pC; hp_sw draws ~0.2 pC more during the 250 ps window at 1 Gpps.
* 1 % of VDD (12 mV) on the ~0.4 pC of the window asks for >= ~30 pF; range 1's rise-edge charge
* sagged VDD enough with 30 pF to slow g's rise, so the fast part is 40 pF. The bond wire (1 nH,
* 0.3 ohm) resonates with it near 0.8 GHz, at the pulse rate, with Q ~ 17 from the wire's 0.3 ohm:
* a 1 Gpps pattern rang -0.13/+0.21 V with no decap and +-20 mV with Cf alone.
* Cf: 40 pF undamped, supplies the edges. NMOS in inversion, 12.8 fF/um^2 at 1.2 V; L = 2 um keeps
* its channel RC ~12 ps (1.16 kohm/12 per 128 fF finger; not modelled by the quasi-static kit
* model); 312 fingers of 5 x 2 um.
xcf VSS VDD VSS VSS sg13_lv_nmos w=1560u l=2u ng=312
* Cd + Rd: damping branch (parallel-RC damping of an LC filter): Cd = 1.5 Cf, Rd ~ sqrt(L/Cf)
* = 5 ohm, near the optimum 1.1 sqrt(L/Cf) for n = Cd/Cf = 1.5. Seen from the driver behind the
* bond wire, the supply impedance peaks at 7.6 ohm (0.59 GHz) instead of 79 ohm (0.80 GHz) with
* Cf alone, and a single pulse's ringing falls ~5x per ns (Q ~ 1) instead of ~20 % per ns.
* Rd: rppd 40 x 0.5 um -> 3.3 ohm of body + 2 x 0.9 ohm of heads = 5.0 ohm (tt); AC current only.
xrd VDD dmp VSS rppd w=40u l=0.5u
* Cd: 60 pF, 469 fingers of 5 x 2 um. Cf + Cd: ~7800 um^2 of gate, leaking ~3.5 uA at 1.2 V,
* 27 C (~6 fJ a pulse at 1 Gpps).
xcd VSS dmp VSS VSS sg13_lv_nmos w=2345u l=2u ng=469
.ends hp_drv
