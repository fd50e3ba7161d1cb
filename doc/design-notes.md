# Hatpulse design notes

How each block and bench works and why it is sized as it is, then each design failure met while
building the macro: what failed, its cause, its fix, and the run that showed it. Figures are from
the schematic (ngspice, kit models, estimated wire loads) unless a line says "extracted", in which
case they come from the drawn core (hp_core) extracted with capacitance only, plus the lumped
resistors that stand for the discharge loop's and the decap paths' metal (see hp_core). Runs named
`signoff sim signoff/hatpulse.toml BENCH --corner C` are the project's benches run one at a time;
"scratch" runs are exploratory decks that are not part of the repository.

## Block notes

### hatpulse

The top joins the six blocks as README.md's block diagram shows. For each 1 bit the charging switch
fills vs only for the clk high time Tpc = Tb/4, so the stored energy follows
E = 1/2 C_vs Vdd^2 (1 - exp(-Tpc/tau_p))^2. While Tpc is much shorter than tau_p, E falls as Tb^2
and the discrete PSD stays flat over a tenfold rate change without amplitude tuning.

hatpulse_core holds the wiring with the supply split three ways. VDDL feeds hp_logic, VDDD feeds
hp_drv and its decap, and VDDA feeds hp_sw's charging path. The split is there only so that the
energy bench can meter each share, and hatpulse joins all three to VDD. The wire loads in
hatpulse_core are estimates for the schematic, and each is dropped once the net it stands for is
drawn and extracted.

### hp_logic

hp_logic is built from kit standard cells only. data is sampled at the rising edge of clk and
changes at its falling edge. When data·en is 1 at rising edge k, rz_n is low for the clk high time
of cycle k+1. It stays high through 0 bits, while en = 0 and in reset (rst_n is asynchronous and
active low). rz_n drives hp_drv's first stage (about 10 fF). r1 and r1_n are rng buffered and
inverted. Both are static, and the file gave each about 60 fF of range-select gates. Note that r1
also drives the gate of hp_bank's 160 um bottom-plate switch, which that figure leaves out.

The delays below were run at tt (1.2 V, 27 C, 10 fF on rz_n, sources through hp_srcbuf).

| edge | delay |
|---|---|
| clk rising to rz_n falling | 130 ps |
| clk falling to rz_n rising | 113 ps |

rz_n is therefore low 17 ps less than clk is high, and 33 ps less at ss (1.08 V, -40 C). The supply
energy is 0.16 pJ per pulse at 1 Gpps with PRBS7, of which the clocks of the flop and the clock
gate take 34 fJ every cycle, pulse or not. The flop is the kit's smallest with an asynchronous
reset, because its one load is the clock gate's latch input.

The output inverter's edge is set by gclk's own slope, a 66 ps rise from the clock gate's _1 output
stage. inv_2 gives a 39 ps fall and a 44 ps rise (10-90 %) into about 10 fF at tt. inv_4 gains only
1 to 7 ps of edge for 12 ps more delay and 12 fJ more a pulse, and inv_1 gives 56 and 72 ps edges.
The range buffers are _1 cells because their loads are static. Their speed only sets how fast a
range change settles.

### hp_drv

hp_drv is non-inverting. a (rz_n) falls for the clk high time of each 1 bit and g falls with it, so
hp_sw's switch conducts and hp_dis is off while vs charges. At the end of the window g rises, hp_dis
turns on, vs steps to VSS and the shaper rings. That is range 0. In range 1 g and gb are held low
and gx does the same alone: it drives hp_sw's range-1 switch and hp_dis's range-1 segment, and is
held low in range 0, where its whole path is held still. gb and gxb are the complements of g and gx
for the half-size dummies in hp_dis.

| output | path | split |
|---|---|---|
| g | a, g1, g2, g3, g | g1 is the splitter's input, g2 its inverting arm: NOR2(g1, r1), which holds g low in range 1 |
| gb | g1, b1, gb | b1 is NAND2(g1, r1_n), which holds gb low in range 1 |
| gx | a, pass gate, ax, x1, x2, x3, gx | the pass gate is on in range 1 only, and ax is held low in range 0 |
| gxb | x1, bx1, gxb | bx1 is NAND2(x1, r1), which holds gxb low in range 0 |

The complements split off the first stage. From g1 the g path has three stages and the gb path two,
each of the two at about twice the fan-out of g's last three, so both paths take the same time.
Because every stage in both paths is an inverting CMOS stage, the two delays scale together over the
corners. A version with two small stages in the arm and a copy of g's last two stages behind them
(four against three) kept its skew at a fixed 12 to 15 % of the delay at every corner, so it could
be trimmed to zero, but it cost about 90 fJ a pulse more. A transmission gate as the other arm
was slower at ss than the inverter it had to match, because each of its devices sees only half the
supply as gate drive at mid-swing (failure notes below).

The edges are shaped on purpose. g rises in 62 ps (10-90 %, tt; 87 ps at ss_hot, 44 ps at
ff_cold), so the discharge device turns on in a step. g falls in 62 ps (91 ps at ss_hot) through
the 12 um NMOS of stage 4 alone, because g3 rises fast. A slower fall lowers the kick but delays
the moment at which hp_dis is off, and that delay is largest at ss, where the window is already
the shortest. gb rises with g's fall and falls with g's rise (77 and 61 ps at tt). Its rise is
trimmed up to 3 ps ahead of g's fall, on the side where the whole circuit's kick was least in an
earlier trim (6.5 % at tt 8 ps ahead, against 8.3 % with gb on time), and its fall comes up to
6 ps after g's rise (1.3 ps before it at ss_hot), so that the dummy does not pull vs down before
the discharge starts. These figures are the drv bench's at the five corners on the extracted core
with its loop resistors (`signoff sim signoff/hp_core.toml drv`).

The window at g is stretched a little. g1 falls later than it rises (8 um PMOS, 3.5 um NMOS) and
g2 rises later than it falls, which gives back what stage 4's fall takes. With a 2.5 um NMOS the
window was 286 ps at tt and range 0's 1 Gpps line its highest; 3.5 um shortens it by about 15 ps.
Each node before g has 6 to 13 fF of drawn wiring against 15 to 60 fF of gates, so the
drawn core moves the window by only a few ps (g low 271 ps extracted at tt on the drv bench).

The output stages were sized on the supply energy. A 64 um PMOS in stage 4 made g rise only
about 10 ps faster than 32 um on the schematic (42 against 52 ps), because the rise is set by g3's
slope, and with its larger stage 3 it cost about 100 fJ a pulse (schematic probes e1 to e6 and f1
to f3 of the trial log, scratch copy `drv_t40`).

gx's path has its own pass gate at the input, so that a carries only the pass gate's junctions in
range 0. A larger pass gate moved g's start 18 ps later at ss in range 0, so the pass gate is small,
and gx comes 90 to 115 ps after g would (tt, extracted). With g running in range 1 as well, that
lag let hp_dis's base segment start the discharge alone, and range 1 fell 6 to 8 dB on the
extracted core (failure note "gx late in range 1"). g is therefore held low in range 1, and gx's
lag is only a longer latency there. gx's window is its own: its stage-1 NMOS (6 um) ends it
sooner than 3.8 um did, which brought range 1's 500 Mpps line at ss_hot back under its 50 Mpps
line ("Range 1 at ss_hot: the floor against the spread"). That trial read gx's window on a scratch
deck, so its figures stay in the failure note.

The loads count the gate in inversion (W L Cox with Cox about 12.8 fF/um^2) and the drawn wiring of
the extracted core (signoff/hp_core.toml).

| net | load | made of |
|---|---|---|
| g | ~0.29 pF | hp_dis base segment 108 um, hp_sw switch 20 um, ~31 fF of wiring |
| gx | ~0.74 pF | hp_dis range-1 segment 378 um, hp_sw switch 16 um, ~77 fF of wiring |
| gb | ~0.11 pF | base dummy 54 um (drain and source on vs), ~25 fF of wiring |
| gxb | ~0.39 pF | range-1 dummy 189 um, ~48 fF of wiring |

The figures below come from the drv bench on the extracted core (`signoff sim signoff/hp_core.toml
drv`, one 250 ps window on a through the kit buffer chain, range 0).

| corner | a to g, start / end | g low | gb skew, start / end |
|---|---|---|---|
| tt | 163 / 178 ps | 271 ps | -2.2 / +5.6 ps |
| ss_cold | 262 / 287 ps | 278 ps | -2.4 / +3.9 ps |
| ss_hot | 262 / 283 ps | 274 ps | -3.5 / -0.3 ps |
| ff_cold | 108 / 117 ps | 263 ps | -0.7 / +3.5 ps |
| ff_hot | 116 / 124 ps | 261 ps | -0.8 / +2.8 ps |

Every device has L = 0.13 um except the decaps. Junction areas are left at 0, so the kit
subcircuit computes as, ad, ps and pd from w and ng.

The local decap is sized on the charge drawn from VDD. At tt in range 0 the first driver drew about
0.19 pC a pulse as g fell and 0.41 pC as g rose, and in range 1 about 0.62 and 1.36 pC. hp_sw draws
about 0.2 pC more during the 250 ps window at 1 Gpps. Holding VDD within 1 % (12 mV) on the ~0.4 pC
of the window asks for about 30 pF or more. With 30 pF, range 1's rise-edge charge sagged VDD enough
to slow g's rise, so the undamped part Cf is 40 pF. The bond wire (1 nH, 0.3 ohm) resonates with Cf
near 0.8 GHz, at the pulse rate, with Q about 17 from the wire's 0.3 ohm. A 1 Gpps pattern rang
-0.13/+0.21 V with no decap and +-20 mV with Cf alone.

Cf is NMOS in inversion, 12.8 fF/um^2 at 1.2 V. Its L of 2 um keeps the channel RC near 12 ps, which
the quasi-static kit model does not show. That figure (1.16 kohm/12 per 128 fF finger) was worked
out on the earlier 5 x 2 um fingers. The channel RC goes with L^2 and not with the finger width, so
it holds for the present 39 fingers of 40 x 2 um, which are few and wide so that the extracted core
stays small.

The damping branch Cd + Rd is the parallel-RC damping of an LC filter, with Cd = 1.5 Cf and
Rd ~ sqrt(L/Cf) = 5 ohm, near the optimum 1.1 sqrt(L/Cf) for n = Cd/Cf = 1.5. Seen from the driver
behind the bond wire, the supply impedance peaks at 7.6 ohm (0.59 GHz) instead of 79 ohm (0.80 GHz)
with Cf alone, and a single pulse's ringing falls about 5x per ns (Q ~ 1) instead of about 20 % per
ns. Rd is rppd 40 x 0.5 um, 3.3 ohm of body and 2 x 0.9 ohm of heads, 5.0 ohm at tt, and it carries
AC current only. Cd is 60 pF in 59 fingers of 40 x 2 um. Cf and Cd together have about 7800 um^2 of
gate and leak about 3.5 uA at 1.2 V, 27 C (about 6 fJ a pulse at 1 Gpps).

### hp_sw

While g is low, during the charge window Tpc = Tb/4 - dt, vs charges towards VDD with
tau_p = R_seg C_vs (Shen et al. 2015, Sec. II-A, eq. 8 to 11). tau_p is kept longer than Tpc, so the
stored energy falls as Tpc^2 with the rate. R_seg is an rppd resistor (260 ohm/sq, +-10 % over
corners) and not the PMOS channel, so tau_p follows the passives (rppd and cap_cmim) rather than the
transistors.

Each range has its own segment. A static select PMOS (gate r1 or r1_n) picks the segment, and the
switch PMOS (gate g) opens and closes the window. The order is VDD, select, switch, rppd, vs. With
the resistor on the vs side, the switch's gate-drain charge reaches vs only through R_seg (a
low-pass with C_vs), and the switch always sees the full gate drive. Switch and select were to stay
within about 10 % of R_seg so that tau_p moves with the passives. In range 0 they come to about
145 ohm, about 12 % of R_seg,0. The range-1 segment is narrower, with R_seg,1 about R_seg,0 (5.0
squares each, the range-1 resistor 0.8 um wide against 1 um), so that tau_p,1 is about 1.4
tau_p,0 with the larger range-1 bank. The range-1 switch's gate is gx, which alone times range 1.
Both resistors were shortened on the extracted core, where the drawn wiring on vs lengthens tau_p
(failure notes "Range 0: the floor at ss_hot against the spread" and "Range 1 at ss_hot: the floor
against the spread"). VSS is only the substrate terminal of the rppd bodies.

### hp_bank

The bank stores E = 1/2 C_vs Vc^2 for each pulse (Shen et al. 2015, Sec. II-A, eq. 7). C_vs, which
includes the shaper's C1 and the drains on vs, sets tau_p with R_seg. R_on C_vs of the discharge
device sets the fall of the pulse (about 25 ps in range 0 and 10 ps in range 1). The unit capacitor
is 19 um x 19 um, about 0.54 pF at 1.5 fF/um^2. Every unit is its own instance, so that the layout
can interleave the Ce0 and Ce1 units and mismatch draws each unit. Ce0 (4 units, 2.17 pF) is always
on vs. Ce1 (4 units, 2.17 pF) is switched in by r1 through an NMOS at its bottom plate. The switch
sits at the quiet VSS end, so its channel sees no swing beyond Vc, and its static gate costs no
energy per pulse.

### hp_dis

At the end of the charge window g (range 0) or gx (range 1) rises and hp_dis pulls vs from Vc to
VSS, so the step reaches the shaper behind R_on. In Shen et al. 2015 (Sec. II-A) this is M10, which
"discharges the stored energy, generating a current impulse". The level in each range goes as
Vc^2 k / R_on, with a line PSD of 0.5 Vc^2 k / (16 pi^2 f^2 R_on Tb^2). Range 1's tau_p is twice
range 0's, so range 1 needs about a quarter of range 0's R_on. The device is split into a base
segment on g (108 um, about 6.8 ohm at tt), used in range 0, and a range-1 segment on gx (378 um,
about 1.9 ohm), used in range 1. Each is held off in the other range: g is held low in range 1, so
that the range-1 segment alone, timed by gx alone, discharges vs there (failure note "gx late in
range 1"). Both are separate instances without m, so each draws its own mismatch.

As g moves, the channel charge and gate-drain overlap of the discharge devices couple a step into vs
(about 20 mV at tt for the base segment, against a Vc of about 50 mV at 1 Gpps). Half-size dummy
NMOS with drain and source on vs, driven by the complements gb and gxb, take up that charge on each
edge, as in the usual dummy-switch cancellation. "Feedthrough kick far above the plan's estimate"
below has the runs.

### hp_shaper

The step -Vc reaches the shaper behind hp_dis's R_on, in parallel with the bank. The available power
caps the output at |G(f)|^2 <= (Vc / 2 pi f)^2 50 / (4 R_on). C1 (series) and the coil L (shunt at
m) resonate near the band centre, and C2 (series) couples m to the 50 ohm port. R_on is about 9 ohm
in parallel with C_vs in range 0 and about 2.2 ohm in parallel with C_vs,1 in range 1. The values
were chosen by a linear sweep (source R_on || C_vs, coil Q = 10, caps +-10 %) for the largest power
share k with the -10 dB band of |G|^2 inside 3.6 to 10.1 GHz and at least 2.5 GHz wide in both
ranges. The coil is a lumped model outside the drawn core, because the kit has no inductor model
and extraction gives no inductance. Its series R (2.69 ohm) gives Q = 10 at 5.56 GHz, the peak of
|G|^2 in range 0 at tt (shaper bench on the extracted core). Range 1 peaks at 5.40 GHz, where Q is
9.7, so Q is never above 10 at either peak.

### hp_core

hp_core is the one cell that is laid out (layout/hp_core.py) and extracted. It wires hp_drv, hp_sw,
hp_bank and hp_dis as hatpulse_core does, but without wire loads, since the extraction gives them.
VDDD feeds hp_drv and its decap, VDDA the charging path of hp_sw, and the macro joins both to VDD.

The bank's six units are drawn in one checkerboard with Ce0 and Ce1 interleaved. hp_dis sits under
it, its base and range-1 segments interdigitated with their dummies in 9 um fingers, so that vs runs
to VSS through a short and wide loop. The charging resistors are rppd unit strings with dummies at
their ends. Each driver tree (g and gb, gx and gxb) is one pair of rows with a column for each
stage, so that the small stages are wired on short local metal. Only the supplies and ports run in
the side trunks. The decap fills the rows below.

The macro's benches run hp_core as its extraction (`make pex`). The netlist is signoff's own
extraction of the drawn core (`signoff extract signoff/hp_core.toml hp_core`, C only), passed
through layout/merge_fingers.py, which merges every set of MOS fingers that share all four nets and
every size into one instance with m = N. PSP scales the currents and charges of an instance by m,
so the merged netlist simulates as the unmerged one, while ngspice evaluates far fewer devices (84
instances for the 363 MOS fingers of the present core). The kit's mismatch model scales the
threshold and mobility spread of an instance by
1/sqrt(m W L), as for N separate fingers. Its width and length offsets are taken once for all N
fingers, which makes the merged device slightly pessimistic in mismatch.

The extraction is capacitance only, so the metal, vias and contacts of the paths that carry large
currents are estimated from the drawn geometry and added as lumped resistors by
layout/loop_resistors.py, the last step of `make pex`. Its table gives each value with the pieces
it comes from: 0.76 ohm in the range-0 discharge loop (in series with the base segment), 0.36 ohm
in the range-1 loop, 1.60 ohm more in Ce1's return through the bank switch, and 10 to 15 ohm
between the decap's ends and g's output stage. Each piece is counted by the power it dissipates at
the path's current, so a strap fed evenly along its length counts a third of its end-to-end
resistance. The 2-D sheets (TopMetal1 over the bank, the via stack over hp_dis, Metal3 and Metal4
between hp_dis, the bank switch and the bank's strips) were solved on a 0.1 um grid of the drawn
shapes. The sheet and cut resistances are the kit's (first section of the Magic tech file). The
resistors are plain R with the temperature coefficient of the kit's Rparasitic, which signoff does
not read in a project netlist. hp_core's own configuration (signoff/hp_core.toml) names the same
file as its extraction, so the core's benches and the macro's run the same netlist.

### Shared bench and stimulus

bench/common.inc is the bench around the macro that the whole-circuit decks share. Ideal sources
feed clk and data through kit buffers (hp_srcbuf), for real edges and source impedance. rst_n and
rng, which hold still after reset, are driven through 750 ohm (rpin, about the output resistance of
a kit inv_2, 540 ohm pulling down and 920 ohm up at tt). So is en in every deck but func, which
toggles en and keeps its buffer. VDD comes from {vdd} through the bond-wire model, and out is loaded
by the 50 ohm antenna. The deck that includes it adds a pattern file (stim/*.inc) that drives clk_i,
data_i, en_i and rst_i, sets .param tb, tr, t0 and rng, and picks the data that reaches the macro
on data_s. A pattern file for rates up to 500 Mpps also holds a step grid for each of its rates
(grid5_0200_i in prbs5_data.inc, grid5_lead4_0500_i in prbs5_lead4_data.inc), a pwl() of time that is 1 through the
kick and discharge windows of every emitted pulse. hp_stepgrid turns it into a step bound ("PSD
step control"). single.inc also drives a charge grid for each rate of the tau and tautop benches
(charge_grid_1000_i to charge_grid_0050_i), 1 from the clk rising edge that starts the one charge
to 1.5 ns after the falling edge that ends it, and debruijn4.inc holds the mc bench's pattern.

hp_srcbuf (bench/stim/sources.spice) gives an ideal PWL or PULSE edge the edge and source impedance
of an on-chip logic net, as the macro sees in a system. Its supply VDDB is a clean bench supply at
{vdd}, apart from the macro's VDD, so that the stimulus energy is not counted in the macro's supply
energy. inv_1 comes first because its small input is all the ideal source drives, and its output
gives the next stage a real, finite edge whatever tr the deck sets. buf_2 then inv_2 drive the pin,
with edges of about 38 ps rising and 28 ps falling into a macro input of 5 to 10 fF and the source
resistance of a _2 cell. This chain was picked from 16 kit-buffer chains (one to four cells)
because its rise and fall delays match. Run at 1 Gpps into a dfrbpq_1 and lgcp_1 clock load, it
gives a clk high time at the pin of tb/4 + 0.6 ps at tt, and within +1.7 ps at ss (1.08 V, -40 and
85 C) and ff (1.32 V, -40 C). buf_1 + buf_4 shortens it by 7 to 15 ps, and inv_1 + inv_2 lengthens
it by 3 to 11 ps.

hp_bondwire is the supply path of one pin (bond wire and package), 1 nH in series with 0.3 ohm as
ideal L and R. It is used in the benches only, between the {vdd} source and the macro's VDD, and a
deck can also put one between 0 and the macro's VSS.

### func bench

bench/func.sp runs four transients, range 0 at 100 Mpps and 1 Gpps and range 1 at 50 and 500 Mpps.
Each runs the func_prbs5 pattern. A lead-in (reset in the first two bits) is followed by one PRBS5
period with en = 1, then 16 PRBS bits with en = 0. The lead-in is 8 bits at 1 Gpps, 4 at 500 Mpps
and 3 below, so that it lasts about 8 ns or more at every rate. The data and enable of the shorter
lead-ins come from func_prbs5_lead4_data.inc and func_prbs5_lead3_data.inc, selected by {pat}.

The post step (python3 -m hatpulse.func) recovers the isolated pulse by the PSD tool's regression
and reads its latency, the time after the discharge edge (clk falling) by which half of the pulse's
energy from that edge on has arrived. The energy is averaged over 100 ps first, so that the
carrier's zeros leave no flat stretch for the median to slide along. Each bit's one-period window
starts at the placement that holds the most of the pulse, never later than the range's latency
bound. The bound is the latest latency of the five corners plus 10 % (740 ps in range 0, 1030 ps
in range 1), and a pulse past it makes every 1 an error, because it came on a later clock edge.
One bound cannot serve both ranges: range 1 reads 406 to 934 ps and range 0 303 to 664 ps, while
the earliest range-0 pulse at 1 Gpps half a clock late would read 803 ps. The deck writes v(rng)
into each raw file, so the measure knows which bound applies. A 1 bit counts only if its window
holds more than half the mean 1-bit energy, and a 0 or disabled bit with more is an error. Every 1
counts as an error when the windowed pulse's line level lies below -56 dBm/MHz. The total is
func.bit_errors. Below 1 Gpps the transients run on the psd bench's step control: the pattern
files' grids hold the step near 2.4 ps through the kick and the discharge of every emitted pulse,
and ngspice's error control with a 100 ps bound takes the time between. The floor is judged on the
lower of psd and func, so func's level needs as fine a step as psd's ("PSD step error at the
worst points"). 1 Gpps, whose level sits 2 dB or more above the floor at every corner, runs on the
error control with a 50 ps bound. Disabled bits lie outside the grid, which is enough to see a
stray pulse there.

### psd bench

bench/psd.sp runs four rates per range, range 0 at 1000, 500, 200 and 100 Mpps and range 1 at 500,
250, 100 and 50 Mpps, each on one PRBS5 period. The lead-in before the analysed period lasts about
8 ns or more, with 8 bits at 1 Gpps (prbs5_lead8_data.inc), 4 at 500 Mpps (prbs5_lead4_data.inc)
and 3 at 250 Mpps and below (prbs5_data.inc), and {pat} picks the data source. clk, en and rst come
from prbs7.inc, the energy bench's pattern. The top rates ran PRBS7 until the runs under "PRBS7 at
the top rates" showed the same figures on PRBS5. Each transient is written to
its own raw file, psd_<rate>.raw. The post step (python3 -m hatpulse.psd) prints psd_peak, the band
(bw10_ghz, f_lo_ghz, f_hi_ghz) and rej_2g_db for every rate, then spread_db over the four. The deck
itself prints droop_pct, the VDD droop at the macro pin at the range's top rate, taken as the
minimum of v(VDD) after the lead-in against {vdd}. At 1 Gpps the step is bounded at 2 ps, about 80
points a period of the ~6 GHz ringing. At every other rate the pattern file's step grid (bgsel picks
it by {pat} and {tb}) holds the step near 2.4 ps through the kick and the discharge of each pulse,
and ngspice's error control with a 100 ps bound takes the idle time between. Both read psd_peak
within 0.03 dB of a 1.5 ps bound at every row's worst point ("PSD step control" and "PSD step error
at the worst points" below have the runs).

### mc bench

bench/mc.sp runs the whole macro at 100 Mpps, range 0, on the debruijn4 pattern: a lead-in of 3
bits, the 16-bit de Bruijn sequence of order 4 (every 4-bit history once, 8 ones), then 2 zeros.
At 100 Mpps the pulse has died out long before the next bit, so its 16 windows read the same
psd_peak as a PRBS5 period (within 0.0031 dB in every one of 30 samples, sigma 0.1042 against
0.1046 dB), and each pair of bits occurs four times, which keeps the PSD tool's regression well
posed. signoff draws each mismatch sample (samples = 30 in the row, fixed seeds), so the deck holds
no seed. The post step (python3 -m hatpulse.psd) prints psd_peak of the sample, and the row judges
its sigma. The step is left to ngspice's error control with a 100 ps bound. Its bias on psd_peak
(about -0.1 dB against a 5 ps step at tt) is the same in every sample, so the sigma is not moved:
against a 50 ps bound no sample moved by more than 0.004 dB and the sigma read 0.1045 against
0.1042 dB, for about a fifth less run time.

### tau bench

bench/tau.sp lets the whole macro (hp_logic, hp_drv, hp_sw and hp_bank, loaded by hp_dis and
hp_shaper) charge an empty bank once, at the lowest and at the top rate of the range. The pattern
is 'single', one 1 bit after reset and then idle bits. Vc is vs at the moment the window's gate
starts to rise (10 % of VDD), the end of the charge window: g in range 0 and gx in range 1, where g
is held low. With Vc = Vdd (1 - exp(-(Tpc - dt)/tau_p)) and
Tpc = Tb/4 at both rates,

    x     = -ln(1 - Vc/Vdd) = (Tpc - dt) / tau_p
    tau_p = (Tpc_lo - Tpc_hi) / (x_lo - x_hi)
    dt    = Tpc_lo - tau_p x_lo

The deck prints tau_ratio = tau_p / Tpc at the lowest rate (row >= 1.35), tau_ns, dt_ps, vc_lo_mv
and vc_hi_mv. At the top rate it prints kick_mv, how far vs falls below 0 within 200 ps of g's
falling edge (g or gx, as above; the same-sign feedthrough step), and kick_pct, kick_mv against
vc_hi_mv (budget 8 %).
Both rates run on the single pattern's charge grid. hp_stepgrid with 24 GHz carriers holds the
step near 1.8 ps (at most 1.9 ps) from the clk rising edge that starts the charge to 1.5 ns after
the falling edge that ends it, and ngspice's error control with a 100 ps bound takes the lead-in
and the idle bits. The gate rises 0.4 to 0.6 ns after the falling edge at tt and 0.9 ns at ss_hot
in range 1. The deck prints no figure when the gate's 10 % rise or the kick's span lies outside
the grid. The tautop bench runs its one top-rate charge the same way.

### energy bench

bench/energy.sp runs hatpulse_core at 1 Gpps, range 0, with PRBS7. Its three supply groups are fed
from the macro's VDD pin through ammeters, VDDL for hp_logic, VDDD for hp_drv with its decap and
VDDA for hp_sw's charging path. The energy is taken from the ideal {vdd} source over one whole PRBS7
period, the windows of bits 8 to 134 from clk rising edge 9 to 136 (127 bit periods, 64 ones), and
divided by the 64 emitted pulses to give pj_per_pulse. The shares logic_pj, drv_pj and charge_pj
are each taken at the macro pin's voltage. ngspice's `meas integ` stops quietly at the last data
point, so a run that ends before the window's end prints no figure at all.

### shaper bench

bench/shaper.sp is a small-signal bench of the shaper driven by the drawn core. It feeds no row and
only prints. hp_core (its extraction, in the macro's configuration) sits at rest with a high, so
each range's discharge segment is on and vs is at 0 V. The shaper, the 10 fF wire of hatpulse_core
and 50 ohm are on vs, and each range is its own copy with its own supply and bond wire. An AC
current i is injected into vs, and Z(f) = v(out)/i.

The discharge closes R_on across vs while vs holds Vc. That is a step -Vc/(j 2 pi f) behind R_on,
or in Norton form a current -Vc/(j 2 pi f R_on) into vs with R_on in place. So the step's transfer
is H(f) = Z(f)/R_on, a step Vc gives |G|^2 = Vc^2 |H|^2/(2 pi f)^2, and against the step's
available power (Vc/2 pi f)^2/(4 R_on) the share delivered into 50 ohm is k = 4 |Z|^2/(50 R_on).
R_on is the resistance at vs at 10 MHz, where the bank and C1 are open, so it holds the loop
resistors too. vs carries the load that the whole circuit gives it: 3.11 pF in range 0 and
4.56 pF in range 1 at rest (scratch AC run at 100 MHz without the shaper, before the loop
resistors). The bench prints these figures for range 0 and range 1 (suffix 0 or 1).

| figure | meaning |
|---|---|
| `ron0`, `ron1` | R_on (ohm) |
| `k0`, `k1` | power share at the peak of \|G\|^2 |
| `fpk0_ghz`, `fpk1_ghz` | frequency of that peak |
| `flo0_ghz`, `fhi0_ghz`, `flo1_ghz`, `fhi1_ghz` | edges of the -10 dB span of \|G\|^2 around its peak |
| `bw0_ghz`, `bw1_ghz` | width of that span |
| `rej0_db`, `rej1_db` | \|G(f_pk)\|^2 / \|G(2 GHz)\|^2 in dB |

### core bench

bench/core.sp measures the discharge time of vs on the drawn core alone, for one 1 bit at 1 Gpps in
range 0. a is driven through the kit buffer chain of the other benches and falls for one charge
window (Tb/4 at 1 Gpps). When it rises, g rises and hp_dis empties the bank into the shaper and
50 ohm. t_dis_ps runs from g's 50 % crossing until vs falls below 10 % of the value it had then
(vc_mv). The extraction is capacitance only, so the figure follows R_on, C_vs with the wiring on it,
and the edge that the driver gives g through its own wiring.

### drv bench

bench/drv.sp drives the core alone as the core bench does (one 250 ps window on a, 1 Gpps, range 0)
and reads the driver's timing at 50 % of VDD. a_to_g_fall_ps and a_to_g_rise_ps are the delays from
a to g at the start and the end of the charge window, and g_low_ps is the window at g. g_fall_ps,
g_rise_ps, gb_rise_ps and gb_fall_ps are the output edges from 10 to 90 %.
skew_start_ps is gb's rise less g's fall, and skew_end_ps gb's fall less g's rise, so a positive skew
means gb is late. The rows on the two delays (300 ps at the slow corners) are in
signoff/hp_core.toml, and the skews are printed at every corner.

### edge bench

bench/edge.sp runs the core bench's window twice on the core alone, with VDDA joined to VDD as in
the macro. The first run charges the bank as usual and reads the peak output of the 1 Gpps pulse
over the window and the 2 ns after it (pulse_mv), and Vc at the instant g crosses 10 % of VDD rising
(vc_mv, where the tau bench reads Vc). It also reads the peak output from the window's start to
that instant (kick_mv), which holds the charge-start kick and the fast start of the charge ramp.

The second run holds vs at 0 V with a bench switch (an ngspice sw element, 10 mohm closed, 1 Tohm
open) from the quiet lead-in until that instant, then releases it. From then on the output comes
from the discharge edge alone: the gate feedthrough of hp_dis and its dummy, the charge that hp_sw
still passes while g rises through its threshold, and the charge on hp_sw's node between its switch
and R_seg. edge_mv is that run's peak output over the same span, and edge_ratio = edge_mv / pulse_mv
is the discharge-edge term. Its row in signoff/hp_core.toml keeps it under a tenth.

hold_mv (vs while held) and switch_uv (the output over the switch's closing) show that the hold is
tight and adds nothing of its own. With the switch open the charged run reads the same pulse as
without it, to every printed digit (tt). Note that the figure is steep in the release instant,
because hp_sw still conducts there: at tt a release 5 ps earlier reads edge_mv 14 % higher, and
5 ps later 17 % lower.

## Records

- **Range-1 psd run at tt, timed (F7).** `signoff sim signoff/hatpulse.toml psd --corner tt`,
  range 1 (50, 100, 250, 500 Mpps; 2.05 us of transient, 5 ps step bound): 25 min 15 s wall, run
  alongside the range-0 run and two other simulations on the same 8-core machine, with the first
  driver (no feedthrough dummies). Range 0 (1.03 us of transient) took about 12 min in the same
  run.
- **Range-1 psd run at tt, timed, first circuit with dummies (F7).** `make psd-r1-timed` (= `signoff sim
  signoff/hatpulse.toml psd --corner tt --at rng=1` under /usr/bin/time): **1787 s wall** (29.8 min),
  alongside the range-0 psd run at tt (about 25 min) and, for its first 10 minutes, the func bench
  at tt, on the same 8-core machine. It printed psd_peak -51.99 to -49.85 dBm/MHz, spread 2.15 dB,
  band 3.95-8.17 GHz (bw10 at least 3.30 GHz), droop_pct 1.66. It took about 18 % longer than the
  first driver's run, under a different load on the machine; the two causes are not separated.
- **Whole sign-off run, first circuit.** `signoff run signoff/hatpulse.toml` (every row at the five
  corners, 30 mismatch samples): 3339 s wall (55.6 min) on the 8-core machine, with nothing else
  running; the slowest runs were the range-1 psd runs (about 30 min each). Its figures are README.md's
  table. It was made before signoff/pending existed, so it ended SIGNOFF FAIL.
- **CI wall time.** `.ci/run` on a clean clone of the first commit of this circuit, with an empty
  HOME: **2905 s wall** (48.4 min), over the 30 min aim (listed as `ci_wall_time`). pytest: 78 passed,
  1 expected failure (the listed band-estimator miss); `signoff run signoff/hatpulse.toml` ended
  SIGNOFF OPEN with function_tt met, and its spec figures were equal, value for value, to the whole
  sign-off run above.
- **Whole sign-off run, leaner charge path (schematic).** `signoff run signoff/hatpulse.toml -j 6`
  (every row at the five corners, 30 mismatch samples for each of three rows): 2938 s wall for the
  rows. Every locked row that has a bench is met. The own row top_rate_vc_mismatch is missed
  (0.073 against 0.059 sigma/mean). The run times of its runs, from their folders' file times with
  six runs at a time on the 8-core machine, sum to 17081 s (285 min):

  | bench | runs | run time (s) |
  |---|---|---|
  | psd | 10 | 11268 (range 0 789 to 888 each, range 1 1180 to 1507 each) |
  | mc | 30 | 2222 |
  | func | 5 | 2191 |
  | tau | 10 | 822 |
  | tautop | 30 | 417 |
  | energy | 1 | 161 |

  The psd runs of this sign-off used the 5 ps bound in both ranges.

- **Crossed corners (schematic).** `make crossings` (= `signoff run signoff/sweeps/crossings.toml
  -j 3`): each block's shortest bench once at four crossed corners, ss at -40 C and 1.32 V
  (ss_cold_hv), ff at 85 C and 1.08 V (ff_hot_lv), ss devices with bcs passives at 85 C and 1.08 V
  (ss_bcs) and ff devices with wcs passives at -40 C and 1.32 V (ff_wcs). SIGNOFF PASS, 307 s wall,
  797 s of CPU. Nothing missed, so no case became a row of hatpulse.toml.

  | corner | tau_ratio (range 0 / 1) | dt_ps (range 0) | kick_pct (range 0) | core t_dis_ps | shaper band, range 0 (GHz) | shaper band, range 1 (GHz) |
  |---|---|---|---|---|---|---|
  | ss_cold_hv | 2.50 / 2.23 | 54 | 7.1 | 94 | 3.64 to 10.02 | 3.91 to 8.43 |
  | ff_hot_lv | 1.83 / 1.62 | 61 | 3.7 | 108 | 4.03 to 10.55 | 4.33 to 9.04 |
  | ss_bcs | 1.91 / 1.72 | 126 | 9.0 | 116 | 4.02 to 10.51 | 4.32 to 9.08 |
  | ff_wcs | 2.43 / 2.18 | 44 | 4.9 | 95 | 3.64 to 10.02 | 3.91 to 8.43 |

  The core bench ran on the schematic here. The shaper's own upper edge comes within 0.05 GHz of
  10.6 GHz at ff_hot_lv, where R_on is highest. That is the small-signal span of the shaper alone,
  and in the whole circuit the upper edge is at most 9.77 GHz (ff_cold).

- **Range-1 psd run on the extracted core, timed (R7).** `signoff sim` of the psd bench at tt,
  range 1, on a scratch configuration with hp_core as the extracted leaf (382 devices), with the
  range-1 step control of the psd bench (5 ps bound at 500 Mpps, error control below): **2001 s of
  CPU** (2004 s wall) against 738 s for the same run on the schematic, so the extraction costs
  about 2.7 times the run time. func at tt took 999 s on the extracted core. The run read psd_peak
  -51.32 to -45.58 dBm/MHz and a spread of 5.74 dB, from the stretched window of the next note.

- **Drawn core, own sign-off (extracted).** `make gds && signoff run signoff/hp_core.toml -j 2`: DRC
  clean, LVS matched (64 devices, 7 ports), 382 extracted devices, 86.1 x 343.3 um. core_discharge
  is met at every corner (t_dis_ps 44 to 115). The driver delay rows are missed at ss_cold and
  ss_hot (pending), so the run ends SIGNOFF OPEN. The planted layout fault fails LVS. The run took
  159 s of CPU (91 s wall) before the driver bench was added, and the spec rows 140 s wall after.
  With the edge bench too, and with a CI run and two other simulations on the machine, the runs
  took 61 to 85 s a corner for core (364 s in all), 61 to 63 s for drv (ss_cold and ss_hot, 123 s)
  and 102 to 121 s for edge (two transients a corner, 561 s), from the run folders' file times.

- **Merged extraction against the unmerged one.** The core bench at tt on the extracted core,
  `signoff sim signoff/hp_core.toml core --corner tt` (367 MOS fingers) and the same bench on a
  scratch copy of that configuration whose `extracted` key names build/pex/hp_core.spice (92 MOS
  instances): t_dis_ps 66.148 and vc_mv 73.838 in both, to every printed digit, in 43.0 s and
  18.6 s wall. With the merged core as the macro's leaf, the tau bench at tt read vc_hi_mv 58.814
  and dt_ps -80.6 in range 0, as the scratch run on the unmerged extraction had (58.8 mV), in 84 s
  (range 0) and 166 s (range 1), against about 61 and 106 s on the schematic in the whole
  sign-off run.

- **CI wall time, corners closed on the schematic.** `.ci/run` on a clean clone of this circuit, with
  an empty HOME: **2488 s wall** (41.5 min), over the 30 min aim (listed as `ci_wall_time`). pytest:
  111 passed, 2 expected failures. `signoff run signoff/hatpulse.toml` ended SIGNOFF OPEN (2388 s
  for the rows, eight runs at a time with two more simulations on the machine), and
  `signoff run signoff/hp_core.toml` SIGNOFF PASS (its core bench only). The runs' times summed to
  19200 s (psd 11344, mc 3403, func 1823, tau 1571, tautop 759, energy 300). The range-1 psd runs,
  then on the error control below 500 Mpps, took 844 to 1218 s each against 1180 to 1507 s at the
  5 ps bound in the previous whole run, under a heavier load ("PSD step control" for how far the
  figures moved).

- **Static bench pins through rpin (schematic, tt).** rst_n, rng and (except in func) en were
  moved from hp_srcbuf to an ideal source behind 750 ohm, which takes three buffers of eight
  transistors out of the psd, mc, tau, tautop and energy benches. Scratch `signoff sim` of each bench at tt
  with the previous commit's decks and with the new ones, run side by side (user CPU under
  /usr/bin/time):

  | bench (tt) | figures, previous / new | CPU (s), previous / new |
  |---|---|---|
  | tau, range 0 | vc_hi_mv 41.632 / 41.634, dt_ps 59.284 / 59.278, kick_pct 6.0114 / 6.0112 | 84 / 71 |
  | tau, range 1 | vc_hi_mv 55.314 / 55.314, dt_ps 45.315 / 45.315, tau_ratio 1.927 / 1.927 | 137 / 127 |
  | tautop (nominal) | vc_hi_mv 41.632 / 41.634, kick_mv 2.5027 / 2.5027 | 15 / 14 |
  | mc (nominal) | psd_peak -50.101 / -50.101, f_lo_ghz 3.776 / 3.774, f_hi_ghz 8.862 / 8.867 | 91 / 81 |
  | func (en buffered) | bit_errors 0 / 0, floor_psd -49.973 / -49.971 dBm/MHz | 325 / 294 |
  | energy (own bench) | pj_per_pulse 1.1573 / 1.1573, logic_pj 0.15522 / 0.15522 | 202 / 164 |

  A looser bound between the pulses did not pay in func. With `tran 50p ... 0 200p` func at tt
  took 365 s against 294 s, though its points fell from 19409 to 15420 (range 0, 100 Mpps) and
  from 31506 to 20324 (range 1, 50 Mpps). In mc the same change moved no figure and saved no time
  (86 against 81 s), so neither was kept. tau at range 0 with a 20 ps bound at its lowest rate
  (above) took 36 s against 71 s.

  On a 60 ns piece of the range-1 psd deck at the 5 ps bound, run twice side by side, the same
  26204 Newton iterations took 46.9 s with the buffers and 39.7 s without. The 1 Gpps psd run, whose
  step control did not change, moved psd_peak by 0.0002 dB.

- **Whole sign-off on the extracted core.** `signoff run signoff/hatpulse.toml -j 5` with hp_core as
  its merged extraction and the rebuilt driver, with the step grid in psd and the static bench pins
  on resistors: the rows took 2822 s of wall time, and the run times of its runs, from their
  folders' file times, sum to 14030 s (234 min). Met: psd_peak_max, band_width, band_low_edge,
  band_high_edge, tau_ratio, psd_mismatch_sigma, reject_2ghz (stretch) and both top-rate mismatch
  rows (Vc 0.025 sigma/mean, kick 0.240 mV). Missed: function_tt (32 bits, range 1), function (48
  at ss_hot), psd_peak_min (-64.60 dBm/MHz, ss_hot, range 1), psd_spread (4.42 dB, ss_hot, range
  1; range 0 3.18 to 3.68 at every corner) and energy_per_pulse (1.2098 pJ). Causes in "gx late in
  range 1" and "Function at ss_hot on the extracted core".

  | bench | runs | run time (s) |
  |---|---|---|
  | psd | 10 | 6986 |
  | mc | 30 | 2800 |
  | func | 5 | 2641 |
  | tau | 10 | 874 |
  | tautop | 30 | 568 |
  | energy | 1 | 160 |

  Against the last whole run on the schematic (17081 s), psd fell from 11268 to 6986 s with the
  extracted core in it, from the step grid and the merged fingers together.

- **CI on the extracted core.** `.ci/run` on a clean clone of 43f341c with an empty HOME: **2146 s
  wall** (35.8 min), over the 30 min aim (listed as `ci_wall_time`). pytest: 146 passed, 2 expected
  failures. `signoff run signoff/hatpulse.toml` ended SIGNOFF OPEN (spec 1847 s, the tau fault
  caught in 187 s), and `signoff run signoff/hp_core.toml` SIGNOFF OPEN (edge_term pending). The
  spec runs summed 14653 s (psd 7586, mc 2943, func 2272, tau 1061, tautop 627, energy 164), the
  tau fault's ten runs 958 s, and hp_core's runs 388 s, from the run folders' file times.

- **Whole sign-off with g held in range 1.** `signoff run signoff/hatpulse.toml -j 5` with hp_core
  as its merged extraction (g held low in range 1, hp_dis's base segment 108 um and range-1
  segment 378 um, R_seg,0 and R_seg,1 at 5.0 squares, stage-1 NMOS 3.5 um, gx's stage-1 NMOS 6 um):
  the rows took 2525 s of wall time, and both planted circuit faults were caught in 490 s more.
  Met: function_tt (0 bits), psd_peak_max (-45.02 dBm/MHz, ff_cold, range 0, 1 Gpps), psd_peak_min
  (-55.98, ss_hot, range 0, 100 Mpps), psd_spread (3.00 dB, ff_hot, range 0), band_width (at least
  3.25 GHz), band_low_edge (at least 3.39 GHz), band_high_edge (at most 8.85 GHz), tau_ratio (at
  least 1.47, ff_cold, range 1), psd_mismatch_sigma (0.104 dB), reject_2ghz (stretch) and both
  top-rate mismatch rows (0.035 sigma/mean, 0.176 mV). Missed: function (16 bits, ss_hot, range 0
  at 100 Mpps, whose pulse the func bench reads at -56.51 dBm/MHz) and energy_per_pulse (1.2878 pJ:
  logic 0.196, driver 0.864, charge 0.227). The run's own verdict was SIGNOFF FAIL, because
  signoff/pending still held rows for function_tt, psd_peak_min and psd_spread, which the run met;
  they were removed after it. tau bench: dt_ps 49 / 32 at tt (range 0 / 1), 131 to 141 at ss in
  range 0 with Vc at 1 Gpps 15 to 17 mV and the kick 16 to 17 %; VDD droop 0.61 to 0.88 % in range
  0 and 1.22 to 1.70 % in range 1 (psd bench).

  | bench | runs | run time (s) |
  |---|---|---|
  | psd | 10 | 6527 |
  | mc | 30 | 2593 |
  | func | 5 | 1962 |
  | tau | 10 | 810 |
  | tautop | 30 | 508 |
  | energy | 1 | 175 |
  | tau fault | 10 | 864 |
  | function fault | 1 | 323 |

  The spec runs sum to 12575 s and the faults' to 1187 s, 13762 s (229 min) in all, from the run
  folders' file times. In the tau fault tau_ratio in range 1 read 1.12 at tt, 0.89 / 0.91 at
  ff_cold / ff_hot and 1.38 / 1.43 at ss_cold / ss_hot; in the function fault function_tt read 55
  bits. `signoff run signoff/hp_core.toml -j 2` at the same time: DRC clean, LVS matched, the
  layout fault caught, core_discharge 79 to 144 ps, driver delays at most 262 / 287 ps (ss_cold),
  edge_term 0.14 to 0.31 (pending); SIGNOFF OPEN.

- **Step study at the rows' worst points (extracted core with its loop resistors).** Scratch decks
  of one rate each, at the previous step control, 2 ps, 1.5 ps and the candidate controls, at the
  corners of each row's worst point; the table and the runs are under "PSD step error at the worst
  points".

- **Bench cost of mc, tau, tautop and func (extracted core).** `signoff sim signoff/hatpulse.toml
  BENCH --corner C` under /usr/bin/time, one or two runs at a time beside other simulations, so
  the CPU times scatter by 10 to 20 %:

  | bench | before (s of CPU) | after (s of CPU) | figures |
  |---|---|---|---|
  | mc, 30 samples, tt | 1652 (PRBS5 period) | 1060 (debruijn4), then 883 at a 100 ps bound (-j 6) | sigma 0.1046, 0.1042, 0.1045 dB |
  | tau, six runs (tt, ss_hot, ff_cold, both ranges) | 369 | 138 (charge grid) | within 0.022 mV of a 2 ps bound |
  | tautop, 30 samples, tt | 317 | 196 (charge grid) | 0.035970 / 0.035968 sigma/mean |
  | func, tt / ss_hot | 249 / 246 (50 ps error control) | 316 / 332 (18 GHz grid) | floor within 0.012 dB of 1.5 ps |
  | psd, tt, both ranges | about 1270 (PRBS7 at the top rates) | 611 (PRBS5) | within 0.002 dB |

- **Whole sign-off at the converged step (extracted).** `signoff run signoff/hatpulse.toml -j 8`
  on 837bb39 (PRBS7 at the top rates) took 9549 s user and 32 s system time in 1550 s of wall
  time, and on fb33a54 (PRBS5 at every rate) 7772 s user and 30 s system in 1294 s, every row at
  the five corners, 30 mismatch samples and both circuit faults. The second is README.md's
  extracted column. Its runs' times, from the run folders' file times with eight runs at a time:

  | bench | runs | run time (s), 837bb39 | run time (s), fb33a54 |
  |---|---|---|---|
  | psd | 10 | 6352 | 3689 |
  | func | 5 | 1602 | 1970 |
  | mc | 30 | 936 | 1105 |
  | tau | 10 | 203 | 277 |
  | tautop | 30 | 171 | 253 |
  | energy | 1 | 102 | 120 |
  | tau fault | 10 | 180 | 258 |
  | gate fault (func at tt) | 1 | 309 | 346 |

  The decks that did not change (func, mc, tau) took 10 to 40 % longer in the second run, with
  only a few short benches beside it, so the file times scatter by that much and the cause was
  not traced. Met: function_tt,
  psd_peak_max (-45.121 dBm/MHz, ff_cold, range 0, 1 Gpps), band_width (3.084 GHz), band_low_edge
  (3.440 GHz), band_high_edge (8.749 GHz), psd_mismatch_sigma (0.1042 dB), tau_ratio (1.473,
  ff_cold, range 1), reject_2ghz (stretch, 20.4 dB) and both top-rate mismatch rows. Missed:
  psd_peak_min (-56.078, ss_hot, range 0, 100 Mpps), psd_spread (3.059 dB, tt, range 0),
  function (16 bits, ss_hot, range 0, 100 Mpps) and energy_per_pulse (1.2821 pJ). Both faults
  caught (tau_ratio 1.12 at tt in range 1, function_tt 55 bits).

- **Drawn core, own sign-off (extracted, loop resistors).** `signoff run signoff/hp_core.toml -j 3`
  on 837bb39: DRC clean, LVS matched, the layout fault caught, core_discharge 89 to 152 ps, driver
  delays at most 264 / 286 ps (ss_cold), edge_term 0.209 to 0.483 (pending); SIGNOFF OPEN in 47 s
  of wall time and 109 s of CPU, against 254 s of CPU for its spec runs on Magic's unmerged
  extraction before.

- **Crossed corners on the present circuit (extracted, loop resistors).** `make crossings`
  (`signoff run signoff/sweeps/crossings.toml -j 3`) on 837bb39: SIGNOFF PASS, 213 s of CPU in 76 s.
  The block benches held at every crossed corner, ff_hot_lv included. The macro's range-0 PSD
  spread, which these benches do not measure, fails at ff_hot_lv (and at 1.08 V with fast devices
  at -40 C and typical devices at 85 C), by more than at the five sign-off corners.

  | corner | tau_ratio (range 0 / 1) | dt_ps (range 0 / 1) | kick_pct (range 0 / 1) | core t_dis_ps | shaper band, range 0 (GHz) | shaper band, range 1 (GHz) |
  |---|---|---|---|---|---|---|
  | ss_cold_hv | 2.93 / 2.09 | 54 / 60 | 9.3 / 3.2 | 106 | 3.73 to 9.07 | 3.94 to 8.11 |
  | ff_hot_lv | 2.20 / 1.54 | 59 / 67 | 9.3 / 3.0 | 119 | 4.15 to 9.49 | 4.35 to 8.75 |
  | ss_bcs | 2.32 / 1.66 | 136 / 71 | 14.7 / 1.0 | 135 | 4.15 to 9.42 | 4.34 to 8.78 |
  | ff_wcs | 2.82 / 2.01 | 40 / 46 | 9.9 / 4.1 | 101 | 3.73 to 9.09 | 3.93 to 8.11 |

- **CI at the converged step.** `/usr/bin/time bash .ci/run` on a clean clone of e905946 with an
  empty HOME, nothing else running: exit 0, **1107 s wall**, 6514 s user and 31 s system time
  (109.1 CPU-minutes; `.ci/run` printed the same from bash's times). pytest: 230 passed, 2
  expected failures. `signoff run signoff/hatpulse.toml` ended SIGNOFF OPEN (spec 780 s, both
  circuit faults caught in 279 s) and `signoff run signoff/hp_core.toml` SIGNOFF OPEN (edge_term
  pending), every failure in signoff/pending. The later commits add the drv bench's edge figures,
  comments and documents, and were checked with pytest and `signoff run signoff/hp_core.toml`.

## Failures and their fixes

### Feedthrough kick far above the plan's estimate (F2)
- **What:** at 1 Gpps, range 0, vs dipped about 20 mV as g fell (charge start) and rose about
  15-20 mV as g rose, before the discharge; Vc at 1 Gpps is only 35-50 mV. The 1 Gpps line came out
  up to 4 dB above the 100 Mpps line; range-0 spread 5.7 dB (scratch run, crude inverter-chain
  driver). With the first real driver and the dummies' gates held at VSS, the tau bench printed
  kick_mv = 16.5 (47 % of Vc) in range 0 and 34.1 (115 %) in range 1, and the psd bench a spread of
  4.2 dB (range 0) and 4.8 dB (range 1) at tt.
- **Cause:** the plan's estimate (0.35 Vdd 0.18 ps/(R_on C_vs), about 3 mV) counts only part of the
  gate-drain overlap charge. With a 40 ps gate edge against R_on C_vs = 25 ps the discharge device
  switches in the fast regime: half its channel charge (W L Cox (Vgs - Vt) / 2, about 37 fC for the
  80 um base segment) goes into vs on turn-off and is drawn from vs on turn-on, on top of the overlap
  charge. The ratio feedthrough / Vc at the top rate is (C_ft / C_vs)(tau_p / Tpc,top) and does not
  depend on C_vs once R_on C_vs is fixed, so no resizing of the bank removes it.
- **Fix:** complementary outputs gb, gxb from hp_drv and half-size dummy NMOS on vs in hp_dis (drain
  and source on vs), the plan's own fallback for F2, needed in both ranges, together with a slow
  falling edge on g and gx (about 108 ps at tt, from a weak stage-4 NMOS) so that the discharge
  devices turn off in the slow regime, their channel charge leaving mostly to VSS. A slow fall alone
  (scratch runs) removed most of the turn-off kick but not the turn-on spike; the dummies, driven
  edge for edge by gb and gxb (each output stage sized for the matching edge), take up the rest.
  The gb chain branches off the g chain's first stage, the gxb chain off the gx chain's, with a
  NOR stage that holds gxb low in range 0 so that the range-1 dummy adds no capacitance to vs there.
- **Result:** `signoff sim signoff/hatpulse.toml tau --corner tt`: kick_mv 2.68 (6.2 % of Vc at
  1 Gpps) in range 0 and 1.61 (3.0 %) in range 1, from 16.5 and 34.1; tau_ratio 2.09 / 2.01, dt_ps
  57 / 33. The same bench on a scratch copy of the tree at the slow corners: kick 12.2 % (ss_cold)
  and 11.6 % (ss_hot) of Vc in range 0, over the plan's 8 % budget; open. On a block bench (scratch
  `drvb.py`, ideal supply, one 1 Gpps window) the g -> gb skew is -3.8 / +1.6 ps at tt (falling /
  rising edge of g) but +17.8 ps on the rising edge at ss_hot and -8 ps on the falling edge at
  ff_cold, over the plan's 5 ps; open for the corner work.
- **Cost:** the driver's share of the supply energy rose from 0.725 to 0.798 pJ a pulse (energy
  bench, tt); the macro's total is 1.181 pJ against the 1.2 pJ row (1.6 % margin).
- **Runs:** scratch `core/quick.py` (crude driver); `signoff sim ... tau --corner tt` and
  `... psd --corner tt` with gb, gxb at VSS; with the final driver `signoff sim ... tau` and
  `... energy` at tt, and the tau bench at ss_cold, ss_hot, ff_cold, ff_hot on a scratch copy.

### Shaper power share k in range 1 below the plan's 0.3 (F1)
- **What:** the shaper block bench gives k = 0.39 in range 0 (R_on 8.0 ohm) but 0.22 in range 1
  (R_on 1.9 ohm) at tt, 0.23 at ss_cold, 0.22 at ff_hot.
- **Cause:** a C-L-C match from a 2 ohm source in parallel with 4.7 pF to 50 ohm over a band 4.5 GHz
  wide is limited by its Q (Bode-Fano); the same network must also serve range 0's 8 ohm source, and
  the -10 dB band must stay 0.5 GHz inside 3.1 / 10.6 GHz at every corner. A linear sweep of C1, L,
  C2 over both ranges, caps +-10 % and R_on x0.75 to x1.35, found no set with k >= 0.3 in range 1
  that keeps the band margins (best worst-case k 0.21).
- **Fix:** none in the shaper; the budget is not met. The level in range 1 is held by its lower R_on
  (k / R_on = 0.11 /ohm against 0.05 /ohm in range 0): range 1 reads 1 to 2 dB below range 0 at tt,
  inside the window.
- **Run:** `signoff sim signoff/hatpulse.toml shaper --corner tt` (and ss_cold, ff_hot); scratch
  sweep `shaper_opt2.py`.

### Logic energy over its 0.1 pJ budget
- **What:** hp_logic takes 0.159 pJ per pulse at 1 Gpps, PRBS7, tt (0.163 pJ with PRBS5).
- **Cause:** the flop and the clock gate are clocked every cycle, pulse or not (19.6 fJ and 14.6 fJ a
  cycle), which at half ones is about 70 fJ per pulse before any pulse is made.
- **Fix:** none; the flop keeps the plan's phasing (the pulse one cycle after the sample, reset that
  cuts a pulse in progress). A flop-less variant (and3 into the gate) took 0.096 pJ but moves the
  pulse into the sampling cycle. The binding row (1.2 pJ for the whole macro) carries it.
- **Run:** scratch `logic/p7.sp`, `logic/cells.sp` (each cell on its own supply).

### Driver energy over its 0.4 pJ budget (F9)
- **What:** hp_drv takes 0.725 pJ per pulse in range 0 at 1 Gpps, tt (0.55 at ss, 0.95 at ff).
- **Cause:** charging g's load (about 0.2 pF with Miller) costs 0.245 pJ a pulse by itself and stage
  4's own gate about 0.17 pJ; 40 ps edges on that load need that stage. A sizing sweep gave 68/80 ps
  edges at 0.40 pJ and 46/52 ps at 0.54 pJ.
- **Fix:** none yet for the budget; the edges were kept. The whole-macro row is checked by the
  energy bench. With the feedthrough outputs gb, gxb (F2 above) the driver takes 0.798 pJ at tt
  (`signoff sim signoff/hatpulse.toml energy --corner tt`).
- **Run:** scratch `drv/` sweeps 1-3 and a per-stage supply meter.

### gx led g by 8 ps (fall) and 18 ps (rise)
- **What / cause:** the gx chain was first scaled by total width with its own finger counts; single-
  and multi-finger devices carry different drain area per um, so the chains' stage delays differed.
- **Fix:** the gx chain uses the g chain's finger widths with about 7/3 of the fingers, and its first
  stage is trimmed: skew within 2.2 ps at tt, 4.1 ps at ss, 0.8 ps at ff.
- **Run:** scratch `drv/skew.py`, `drv/skew2.py`.

### Floating stack node in the gated gx stage
- **What / cause:** in range 0 the NAND stage's stack node x1m floated and followed a through the top
  NMOS's gate capacitance, swinging 0.43 V a pulse.
- **Fix:** a small PMOS clamp gated by r1 holds x1m at VDD in range 0.
- **Run:** scratch `drv/` range-0 bench.

### Range-1 edges and droop
- **What:** in range 1 at 100 Mpps the g and gx rising edges reach 43 ps at tt (budget 40 ps), and the
  VDD droop at 500 Mpps is 16.4 mV (1.36 %, budget 1 %) at its minimum, 26 ps into the window.
- **Cause:** range 1's edge charge (0.62 pC and 1.36 pC a pulse) sags VDD through the bond wire; with
  an ideal supply the edge is 39.7 ps.
- **Fix:** the fast decap was raised from 30 pF to 40 pF (range-1 edge 40.8 -> 40.2 ps at 1 Gpps);
  the remaining miss is open (about 60 pF would be needed).
- **Run:** scratch `drv/` range-1 benches with the bond-wire model.

### Stimulus buffer distorted the clock duty
- **What / cause:** a buf_1 -> buf_4 source buffer made clk 8.1 ps short at the pin at tt (14.8 ps
  at ss), because buf_4's output rise and fall delays differ; that error would have landed in dt.
- **Fix:** inv_1 -> buf_2 -> inv_2 (+0.6 ps at tt, at most +1.7 ps at ss and ff).
- **Run:** scratch `logic/bufsweep.py`.

### PSD tool: ascii raw file cut inside its last value
- **What / cause:** an ascii raw file truncated inside its last number still parsed.
- **Fix:** the data block must end with a line end; a test cuts a file that way and expects the error.
- **Run:** `python3 -m pytest tests/test_raw.py`.

### PSD tool: binary and ascii raw files disagreed by 0.0005 dB
- **What / cause:** the resampling grid took ceil(Tb / 2 ps), which flipped between 500 and 501 points
  on a 1e-15 difference in Tb between the two formats.
- **Fix:** a rounding-safe ceiling; the two formats now agree.
- **Run:** the end-to-end check on an ngspice pulse train (scratch `psdtool/e2e/`).

### PSD tool: band windows hold neighbouring pulses at the top rates
- **What:** at 1 Gpps the band windows (clk high time + 3 ns, 3.25 Tb) hold the next bits' pulses;
  the (mean after a 1) - (mean after a 0) average keeps them weighted by the pattern's conditional
  share of ones, and the band edges of a known monocycle move 60-260 MHz with PRBS5 (20-60 MHz with
  PRBS7). The lines are not affected.
- **Cause:** the plan's band estimator assumes windows whose neighbours average out.
- **Fix:** the tool now solves for the isolated pulse by least squares on the known bit sequence,
  with a periodic term for what every bit period shares, and refuses the result when its transform
  at n/Tb disagrees with the lines by more than 0.5 dB or the fit is ill-posed.
  `test_band_monocycle_1gpps_prbs5` passes as an ordinary test. Two cases of
  `test_band_monocycle` stay listed misses: with PRBS5 and a data-independent blip the line check
  refuses the pulse, and the alternating pattern leaves the fit ill-posed.
- **Run:** `python3 -m pytest tests/test_psd.py` (111 passed, 2 expected failures).

### func deck without the macro: the output was flat and the floor caught it
- **What:** the first func run printed bit_errors = 64 with floor_psd = -999: out was 0 V throughout.
- **Cause:** the shared bench file held the sources, buffers and load but not the macro's instance.
- **Fix:** `xdut ... hatpulse` in bench/common.inc. The floor (every 1 an error when the mean
  after-discharge pulse is below -56 dBm/MHz) is what turned the silent output into errors.
- **Run:** `signoff sim signoff/hatpulse.toml func --corner tt` (scratch copy of the tree).

### PSD step bound
- **What:** with ngspice's error control alone (median step 6-8 ps in the ringing) psd_peak read
  0.13 dB higher at tt, range 0, than with a 5 ps bound.
- **Fix:** psd keeps the 5 ps bound where it pays (about 1.7 times the run time); mc and func, which
  need no absolute spectrum, run on the error control alone. func later moved to psd's step grid
  below 1 Gpps, because the floor is judged on it too ("PSD step error at the worst points").
- **Run:** `signoff sim signoff/hatpulse.toml psd --corner tt --at rng=0` with `tran 5p ... 0 5p`
  and with `tran 50p` / `tran 500p` (7.5 and 7.0 min against about 12 min).

### PSD step control
- **What:** the range-1 psd runs, about 25 min wall each at the 5 ps bound, were the long pole of the
  sign-off (the whole run cost 17089 s of CPU on the earlier circuit).
- **Study (one rate a run, tt, scratch `acc` decks on the earlier circuit):** against a 2 ps bound,
  the 5 ps bound read psd_peak 0.11 dB (1 Gpps), 0.16 dB (500 Mpps) and 0.14 dB (100 Mpps) high.
  Error control with trtol = 1 and a 20 or 50 ps bound came within 0.03 to 0.12 dB of the 2 ps run.
  It was slower than the 5 ps bound at 1 Gpps (197 against 134 s) and 500 Mpps (280 against
  222 s), and faster at 100 Mpps (128 s with a 50 ps bound against 213 s), where the output is still
  for most of each bit. trtol = 0.3 gained nothing over trtol = 1 for its cost.
- **Fix:** range 1 at 100 and 50 Mpps runs on the error control with trtol = 1 and a 50 ps bound.
  Every other rate keeps the 5 ps bound, because range 0 read up to 0.13 dB away on the error
  control at tt, and range 1's 250 Mpps up to 0.26 dB at ss (below).
- **Check against the 5 ps bound (schematic, tt):** range 1 psd_peak moved by -0.009 (50 Mpps),
  -0.001 (100 Mpps) and +0.095 dB (250 Mpps), within the 0.1 dB asked, and the run took 738 s of CPU
  (758 s wall) against about 1480 s wall for the same run at the 5 ps bound in the whole sign-off.
  The same control in range 0 moved 100 and 200 Mpps by +0.08 and +0.13 dB (with a 20 ps bound too),
  so range 0 stays at 5 ps.
- **Check at every corner:** the CI run on a clean clone (Records) ran range 1 on the error control
  at 250 Mpps and below. Against the 5 ps bound of the whole sign-off run before it, 50 and
  100 Mpps moved by at most 0.03 dB at every corner, but 250 Mpps moved by +0.26 (ss_cold), +0.23
  (ss_hot) and -0.10 dB (ff_cold), so 250 Mpps went back to the 5 ps bound.
- **Runs:** scratch `signoff sim` of the psd deck with the new control at tt, both ranges
  (scratch run folders psdS_r0, psdS_r1 and psdS20_r0), against the psd folders tt_rng_0 and
  tt_rng_1 of `signoff run signoff/hatpulse.toml`; `.ci/run` for the other corners.
- **Step grid (R7):** the 5 ps bound held through the idle time between pulses, and the whole
  sign-off summed 17081 s of run time against 7200 s. The bound is now held only in a window
  around each emitted pulse, from the ideal clk rising edge that starts its charge to 1.8 ns after
  it (the kick) and from 0.1 ns before the falling edge to 3.0 ns after it (discharge and ringing).
  At tt the kick lies 0.4 to 1.5 ns after the rising edge and the pulse is 60 dB down 1.8 ns after
  the falling edge. Windows that touch are merged. Between them ngspice's error control runs with
  a 100 ps bound and the default trtol. 1 Gpps keeps the plain 5 ps bound, because there the
  windows cover every cycle.
- **What did not work:** a PWL source with corners on a 5 ps grid does not bound the step. After
  every corner ngspice cuts the next step to a tenth of the corner spacing and drops to first order,
  so a tiny RC deck took four or five points in each 5 ps with a step of 0.5 ps after each corner.
  A sum of window terms in a B source held the windows but cost a quarter of the run time in its
  own evaluation. Carriers on 1 pF held the step near 4.2 ps but a quarter of their steps were
  rejected. Shorter windows (kick 0.1 to 1.4 ns, discharge to 2.2 ns) at 500 Mpps cut the points
  by 10 % but not the run time, because the error control between the windows took three Newton
  iterations a point where the bound takes two.
- **Fix:** each pattern file holds a step grid for each of its rates, a pwl() of time in a B source,
  which sets no breakpoints. hp_stepgrid turns it into three carriers at 9 GHz, 120 degrees apart, on
  10 fF. Their charge stays at chgtol, so the tolerance is fixed and the step is 4.8 ps (at most
  5.2 ps) inside the windows with few rejected steps.
- **Check against the previous deck (schematic):** psd_peak moved by at most 0.017 dB at tt (both
  ranges, every rate) and 0.020 dB at ss_hot in range 1. The band edges moved by at most 0.033 GHz
  (f_lo, range 1, 500 Mpps, tt) and droop_pct by 0.002 %-points. Range 1 at 100 and 50 Mpps was
  checked against its error-control runs (trtol = 1, 50 ps bound), which read within 0.03 dB of
  the 5 ps bound.

  | run (schematic) | previous deck, CPU (s) | step grid and rpin, CPU (s) |
  |---|---|---|
  | psd tt, range 0 | 776 | 528 |
  | psd tt, range 1 | 868 | 709 |
  | psd ss_hot, range 1 | 964 | 649 |

  The CPU times are the user times of `signoff sim` under /usr/bin/time, with other simulations on
  the 8-core machine, so they scatter by about 10 %. The grid gains most at the low rates of range 0
  (100 Mpps from 263 s to 102 s, 200 Mpps from 157 s to 82 s, from the raw files' times at tt) and
  little at 500 Mpps (230 to 210 s) and in range 1 below 250 Mpps, which already ran on the error
  control.
- **Runs:** scratch configurations ref_r0, ref_r1 and ref_ss1 (the previous commit's decks) and
  new_r0, new_r1 and new_ss1, each `signoff sim ... psd --corner tt` or `--corner ss_hot` with
  `--at rng=0` or `--at rng=1`.

### Transients stopped with 'timestep too small'
- **What:** whole-circuit and logic transients stopped with ngspice's "timestep too small" under its
  default trapezoidal integration.
- **Cause:** not traced further; the stop came on fast standard-cell edges.
- **Fix:** `[spice] options = "method=gear reltol=1e-4"` in signoff/hatpulse.toml, for every bench.
- **Run:** scratch logic benches (hp_logic with its kit cells) while building the first cut.

### Range-0 spread 3.04 dB at tt, over the 3 dB row
- **What:** `signoff sim signoff/hatpulse.toml psd --corner tt --at rng=0` (first circuit): psd_peak
  -51.45 (100 Mpps), -49.78 (200), -48.41 (500), -50.07 dBm/MHz (1 Gpps); spread 3.035 dB.
- **Cause (not yet found):** the line level goes as (Vc/Tb)^2 times the conversion from the vs step
  to the output. The tau bench's Vc (448 mV at 100 Mpps, 43 mV at 1 Gpps, both with the window lost
  at 1 Gpps and the saturation at 100 Mpps in them) puts 100 Mpps 0.3 dB above 1 Gpps, but the psd
  run reads it 1.4 dB below: 1.7 dB is unexplained by Vc alone. First candidate, the base discharge
  segment leaving its linear region at the large step: a scratch block run (hp_dis, hp_bank range 0,
  hp_shaper, 40 fF on vs, 50 ohm; vs preset by .ic; ideal 46 ps ramps on g up and gb down; the
  output of a run with vs preset to 0 subtracted) gives a peak |G|^2 / Vc^2 only 0.65 dB lower at
  450 mV than at 45 mV (0.09 dB at 100 mV, 0.25 dB at 200 mV), so the device's non-linearity
  explains about 0.65 of the 1.7 dB. The same run shows that the gate edges alone (vs preset to 0)
  make an output 3.3 times that of the 45 mV step at 5.4 GHz, nearly in phase with it: with these
  ideal ramps the dummies do not cancel the turn-on charge (vs rises 22 mV). In the macro the
  driver's own gb edges are timed to g's, and the driver block bench (scratch `drvb.py`) saw only
  ~2 mV on vs around the discharge at tt; how much turn-on feedthrough is left in the top-rate
  pulses of the whole circuit is not yet measured and is the second candidate.
- **Fix:** the leaner charge path ("Range 0 at the slow corners" below): a wider base segment
  (90 um) for the large step, a smaller bank with a longer R_seg. The whole sign-off then read
  2.50 dB at tt and at most 2.56 dB (ss_hot). The discharge-edge term is still not measured on its
  own (pending ``discharge_edge_term``).
- **Run:** `signoff sim signoff/hatpulse.toml psd --corner tt --at rng=0`; scratch `conv/conv2.py`,
  `conv/conv3.py` (block run above).

### function missed at the slow corners
- **What:** the whole sign-off run's func bench: 16 bit errors at ss_cold (range 0, 1 Gpps) and 32 at
  ss_hot (range 0, 100 Mpps and 1 Gpps); 0 at tt, ff_cold and ff_hot.
- **Cause:** at ss_hot, 100 Mpps, the level itself is below the floor: psd reads -56.56 dBm/MHz (the
  func measure -56.77), from the lower Vc (tau_ratio 2.55, Vc 336 mV) and the conversion loss at the
  large step (range-0 spread note above). At 1 Gpps the two measures disagree: psd reads -54.05
  (ss_cold) and -54.74 dBm/MHz (ss_hot), the func measure -59.28 and -59.79. The func measure
  integrates each bit from the discharge's clk fall to the next clk rise (750 ps at 1 Gpps, as the
  plan defines it, F6), while the driver's delay from a to g is ~460-470 ps at ss_hot (block bench,
  scratch `drvb.py`) on top of hp_logic's: the pulse starts about 0.5 ns after clk falls and its
  ring is cut. The delay comes from the driver's small first two stages (a 0.37 um NMOS stack
  driving ~6 um of gate), chosen for its energy.
- **Fix:** two parts. The func measure now places each window on the measured latency of the
  averaged pulse, so a late but whole pulse counts (tests in tests/test_func.py). The level at ss was
  raised by the leaner charge path ("Range 0 at the slow corners" below), since no faster driver
  fitted the energy row. function is then met at every corner.
- **Run:** `signoff run signoff/hatpulse.toml` (whole sign-off), func and psd folders.

### Band lower edge 3.04 GHz at ss, range 0, 1 Gpps
- **What:** band_low_edge 3.038 (ss_cold) and 3.044 GHz (ss_hot) at 1 Gpps; the -10 dB band there reads
  6.4 GHz wide against 4.6 GHz at the lower rates of the same run, and every other rate's lower edge
  is 3.35 GHz or higher.
- **Cause:** not yet separated. Two candidates: the band estimator's windows hold the neighbouring
  pulses at 1 Gpps (the listed test miss), and at ss the kick and the charge ramp (dt_ps 105-123,
  kick 12 % of Vc) weigh more against the smaller main step (Vc 21-25 mV).
- **Fix:** the PSD tool now recovers the isolated pulse by least squares on the known bits (a pulse
  longer than Tb allowed) and refuses a result whose transform disagrees with the lines by more
  than 0.5 dB, so the band no longer holds the neighbouring pulses. With the leaner charge path the
  lower edge reads 3.14 GHz at worst (ss_cold, range 0, 1 Gpps), met.
- **Run:** `signoff run signoff/hatpulse.toml`, psd folders ss_cold_rng_0 and ss_hot_rng_0.

### Range 0 at the slow corners: three driver attempts, then a leaner charge path
- **What:** with the present driver the slow corners lose the 1 Gpps charge window. At ss_hot the
  pulse widths along the chain (single 1 bit at 1 Gpps, scratch `dt` deck, 50 % points) are clk
  248 ps, gclk 205, rz_n 232, g (low) 210, and g falls in 193 ps (90-10 %), so the discharge device
  is still conducting through most of the window: dt_ps reads 123 at ss_hot against 57 at tt. The
  range-0 spread is 3.4 dB there and the 100 Mpps level -56.56 dBm/MHz. The drawn core makes it
  worse (next note).
- **Cause:** the window passes as a 250 ps pulse through five gates (lgcp_1, the output inverter of
  hp_logic, the driver's three small stages) whose rise and fall times are 100 to 200 ps at ss, and
  the same g edge both opens the switch and turns the discharge device off. Every gate that is slow
  on one edge narrows or stretches the window, and by a different amount at each corner.
- **Attempt 1, a fast balanced chain** (scratch `x_v4`): every stage sized for a fan-out of about
  three with balanced edges, gb from a transmission-gate phase splitter after the first stage, and
  the switch gates on their own node gs = NAND(g3, g3 through an RC) so that the window no longer
  waits for g to fall. At tt and ff the window came through (a to g 202/179 ps at tt), but at
  ss_hot the window still collapsed in the third stage (g3 high for 109 ps, g not below 0.26 V), and
  the node capacitances put the driver at about 1.07 pJ a pulse (hand estimate, not simulated),
  against 0.80 pJ today. Abandoned.
- **Attempt 2, discharge device off one cycle early** (scratch `x_v6`): a latch
  (sg13g2_dllrq_1, transparent while clk is low) holds the bit from the clk fall before its window
  to the clk fall that ends it, so hp_dis is turned off slowly about 0.75 Tb ahead of the window,
  and only the switch gate gs carries the 250 ps window (its falling edge delayed by an rppd-cmim
  RC). The window then survives every corner. On the single-bit level bench (scratch `lvl`: one
  isolated pulse per rate through the line formula at p = 0.5; it reads 0.1 to 0.45 dB above the psd
  bench at tt) range 0 spread 2.20 dB at tt, 1.99 at ss_cold, 2.16 at ss_hot, 2.29 at ff_cold but
  4.47 at ff_hot, with levels from -56.74 to -44.57 dBm/MHz. The switch closed 50 to 230 ps before
  the discharge, so the end of the charge ramp and the discharge step fell at a different spacing at
  each corner, which moved the 1 Gpps level by several dB.
- **Attempt 3, early off with a synchronous close** (scratch `x_v9`, `x_v9wa`): g3 = NOR(not q,
  discharge interval) drives both g and, through gs = NAND(g3, sharpened RC), the switch, so the
  switch opens exactly as the discharge starts; gb is g3 through a transmission gate; the base
  discharge segment widened to 112 um. Level bench, range 0: spread 2.29 (ff_cold), 2.66 (tt), 2.80
  dB (ss_hot), levels -53.82 (ss_hot, 100 Mpps) to -44.21 dBm/MHz (ff_cold, 500 Mpps), inside both
  margins. But the scratch energy bench read 1.53 pJ a pulse (logic 0.35 with the larger rz_n buffer
  and the latch, driver 0.97, charge 0.21) against the 1.2 pJ row, leaner sizings (`x_v11`,
  `x_v12`, `x_v13`) lost the window end or the dummy timing again, and range 1 (its own front end,
  held still in range 0) did not converge (levels -57 to -64 dBm/MHz at ss).
- **Attempt 4, kept: the driver as it was, the charge path made leaner.** The three attempts showed
  that the driver cannot be made faster at ss within the energy row, so the level at ss was raised
  on the charge and discharge side instead. The bank went from 4 + 4 to 3 + 3 units (the charge
  energy goes as C_vs and the level does not), R_seg,0 from about 1.25 to 1.48 kohm and R_seg,1 from
  about 1.49 to 1.75 kohm, so that tau_p stays near 5 ns. The base discharge segment went from 80 to
  90 um (lower R_on at the large 100 Mpps step, where the device leaves its linear region), the
  range-1 segment from 256 to 324 um, and the range-1 switch moved from g to gx, so range 0 no
  longer drives its gate. The wide devices were regrouped into fewer, wider fingers for the layout.
- **Result (whole sign-off run, schematic):** function is met at every corner. Range 0 psd_peak
  reads -54.77 dBm/MHz at worst (ss_hot, 100 Mpps) against -56.56 before, and the range-0 spread is
  2.33 (ss_cold), 2.56 (ss_hot) and 2.50 dB (tt) against 3.15, 3.40 and 3.04. The supply energy is
  given in the records. The margins that the layout needs are not all there yet (the 100 Mpps level
  at ss_hot sits 1.23 dB above the floor, the spread at ss_hot 0.44 dB under its row), and they
  stand in signoff/pending.
- **Runs:** scratch `signoff sim` of the `dt`, `lvl` and energy decks at the five corners on copies
  of ip/ (`x_v4`, `x_v6`, `x_v9`, `x_v9wa`, `x_v11` to `x_v13`, `x_cur2`), then
  `signoff run signoff/hatpulse.toml`.

### No pulse at ss on the extracted core
- **What:** the first drawn core passed DRC and LVS, but its core bench gave no pulse at ss_cold
  and ss_hot (the measures found no g edge), while tt and the fast corners read 84 to 111 ps.
- **Cause:** the script placed the driver's devices in rows and joined every net through Metal3
  tracks in the channels and Metal4 trunks at the side of the core. A net with pins in several rows
  got long tracks and a long trunk. The first stage's output g1, driven by a 0.37 um NMOS stack,
  carried 34 fF of wiring against about 8 fF of gates, and x3, f2 and x2 carried 20 to 38 fF, so
  the 250 ps window did not survive the slow corners.
- **Fix:** each driver tree is now one pair of rows with a column a stage (PMOS over NMOS), the main
  path left to right and the gb branch to the left. Tracks of nets that do not overlap share a
  Metal3 track, and only the supplies and ports go to the side trunks, while g, gx, gb and gxb climb
  on Metal4 jumpers beside their pins. Extracted wiring fell to 10 fF on g1, 6 on g2, 14 on g3, 28 on
  x3, 36 on g and 76 on gx, and the core shrank from 101 x 356 to 86 x 342 um.
- **Run:** `make gds && signoff run signoff/hp_core.toml` (extracted core): t_dis_ps 66 (tt),
  103 (ss_cold), 115 (ss_hot), 44 (ff_cold) and 55 (ff_hot), against the 160 ps row.

### Devices over 20 um from a tap in the drawn core
- **What:** a distance check added to the layout script (every MOS and rppd body against its
  nearest tap of the right kind) found the decap xdrv.xcf, the damping decap xdrv.xcd and its
  resistor xdrv.xrd about 40 um from a tap, and the hp_dis dummy xdis.xdb 20.25 um. DRC passed.
- **Cause:** the decap fingers are about 40 um long and each row's taps were 1 x 1 um at the bottom
  of the row. hp_dis, about 64 um wide, had substrate taps only at the ends of its row.
- **Fix:** the decap rows take ptap1 columns as tall as their longest finger, and a ptap1 strip
  runs the full width of hp_dis, tied to the VSS trunk. The script now stops when any device is over
  20 um from a tap. The largest distance is 14.0 um (xdrv.xfn3bx).
- **Run:** `make gds`, then `signoff run signoff/hp_core.toml` (SIGNOFF PASS, 382 extracted
  devices, 86.1 x 343.3 um).

### Charge window stretched on the extracted core
- **What:** with hp_core as the leaf of the macro's benches (scratch configuration, the extracted
  core in the whole circuit, tt), the energy bench read 1.325 pJ a pulse against the 1.2 pJ row
  (logic 0.180, driver 0.859, charge 0.285, against 0.155, 0.809 and 0.193 on the schematic). The
  tau bench read vc_hi 58.8 mV at 1 Gpps against 41.6 mV and dt_ps -81 in range 0. In range 1, gx
  rose about 70 ps ahead of g, so the range-1 segment started the discharge before g reached 10 %
  and the tau fit (which reads Vc at g's rise) gave a meaningless 27.8 ns. func at tt had no bit
  errors.
- **Cause:** the window is stretched in the driver's first stage. On the core bench at tt
  (`scratch/coredbg.sp`, one 250 ps window on a) the schematic has g1 high for 340 ps, g2 low 370,
  g3 high 318 and g low 249 ps: the 0.37 um NMOS stack of stage 1 pulls g1 down late, and stages 3
  and 4 take the stretch back. With the drawn wiring (10 fF more on g1, 6 on g2, 14 on g3) the
  same nodes read 419, 477, 435 and 367 ps, so g stays low 118 ps longer and Vc at 1 Gpps rises from
  46 to 74 mV. A window set by the slowest edge of the smallest device also follows its mismatch,
  which fits the top_rate_vc_mismatch miss (0.073 sigma/mean on the schematic).
- **Trial:** stage 1's NMOS stacks three times wider (1.1 um, and 2.2 um in the gx twin) made the
  schematic and the extraction agree on the core bench (Vc 29.3 and 30.5 mV at tt), but the window
  then closes too far: in the whole circuit the top-rate Vc fell to 10 to 17 mV and 5 of 30
  mismatch samples lost the pulse (tautop at tt, scratch copy `drv_n1x3`).
- **Fix:** the window must come through stages whose edges are fast on both sides, with the
  wanted dt set by g's slow fall alone, and the driver rebalanced at every corner with the extraction
  in the loop. The rebuilt driver ("Driver rebalance for the drawn core, second attempt") does so in
  range 0, and the macro's rows now run on the extraction.
- **Runs:** `signoff sim` of tau, energy and func at tt on a scratch configuration with hp_core as
  the extracted leaf; `signoff sim` of the core bench at tt with and without `--schematic`.

### g to gb skew on the extracted core
- **What:** the drv bench on the extracted core read gb 112 ps late at the window's start and 71 ps
  late at its end at tt, and up to 184 ps at ss_cold, against -13.5 to +12.5 ps on the schematic and
  the 5 ps budget. The delays from a to g also grew, from 305 / 301 ps (start / end) to 344 / 455 ps
  at tt and to 566 / 703 ps at ss_cold, against the 300 ps rows at the slow corners.
- **Cause:** gb branches off g1 through three small stages (f2 has 1.6 um of gate), and the drawn
  wiring on f2, f3, f4 and gb (7, 7, 6 and 23 fF) is large against their gate loads. The g path's
  own stretch is in the previous note. With gb this late, the dummies take up the channel charge
  long after g has moved, so the feedthrough cancellation fails on the extracted core.
- **Fix:** open, with the driver's rebalance: one phase splitter matched in delay for gb and gxb,
  with tapers equal to g's and gx's, and first stages large enough that the drawn wiring is a small
  part of each node.
- **Run:** `signoff sim signoff/hp_core.toml drv --corner tt,ss_cold,ss_hot,ff_cold,ff_hot`, with
  and without `--schematic`.

  | corner | a to g, start / end (ps), schematic | extracted | skew start / end (ps), schematic | extracted |
  |---|---|---|---|---|
  | tt | 305 / 301 | 344 / 455 | -6.7 / +1.4 | +112 / +71 |
  | ss_cold | 464 / 488 | 566 / 703 | -1.3 / +10.3 | +184 / +113 |
  | ss_hot | 467 / 469 | 558 / 670 | -3.6 / +12.5 | +182 / +112 |
  | ff_cold | 210 / 204 | 230 / 298 | -9.5 / -0.6 | +64 / +49 |
  | ff_hot | 229 / 217 | 251 / 318 | -13.5 / +1.6 | +67 / +54 |

### Discharge-edge term over a tenth of the top-rate pulse
- **What:** the edge bench read an edge-only output of 0.12 (ss_cold) to 0.24 (ff_cold) of the
  1 Gpps pulse's peak on the schematic, and 0.39 to 0.49 on the extracted core, against 0.1.
- **Cause:** on the schematic, the dummies cancel the channel charge of hp_dis's turn-off but not
  all of the turn-on and the switch's gate charge, and at 1 Gpps the pulse itself is small (Vc
  about 40 mV). On the extracted core gb lags g by 49 to 184 ps (previous note), so the cancellation
  is mostly lost.
- **Fix:** open, with the driver's rebalance and the phase splitter. The term enters the model and
  the spread budget once measured at every corner on the extraction.
- **Run:** `signoff sim signoff/hp_core.toml edge --corner tt,ss_cold,ss_hot,ff_cold,ff_hot`, with
  and without `--schematic`.

  | corner | pulse_mv, schematic | edge_ratio, schematic | pulse_mv, extracted | edge_ratio, extracted |
  |---|---|---|---|---|
  | tt | 9.4 | 0.21 | 15.1 | 0.45 |
  | ss_cold | 8.4 | 0.12 | 10.9 | 0.46 |
  | ss_hot | 6.7 | 0.15 | 8.7 | 0.49 |
  | ff_cold | 14.5 | 0.24 | 20.8 | 0.39 |
  | ff_hot | 12.6 | 0.16 | 18.7 | 0.43 |

### Driver rebalance for the drawn core, first trial (not adopted)
- **What:** the window of the present driver is held by the slow fall of g1 (a 0.37 um NMOS stack),
  so the drawn core stretches it ("Charge window stretched on the extracted core").
- **Trial:** every stage before g given edges of 35 to 140 ps at tt, with the window stretched by
  wide, skewed stages instead. Stage 1's stacks became 1.8 um (3.0 um PMOS), stage 2 NMOS-heavy (g2
  rises late), stage 3 PMOS-heavy (g3 rises fast, so g's 108 ps fall depends on xn4 alone). The gb
  and gxb branches were widened about three times because their nodes carry 6 to 8 fF of wiring
  each, and trimmed so that gb never falls before g rises. The gx chain is twice the g chain with the
  same finger widths (scratch copy `drv_t30`, 30 trials).
- **Result:** on the core bench Vc reads 51.0 against 51.8 mV (schematic, extracted) at tt and
  36.5 against 34.9 mV at ss_hot, g is low 273 / 283 ps and 286 / 289 ps, and gx rises 0.2 ps after
  g on the extraction in range 1. In the whole circuit on the schematic, dt_ps reads 52.6 at tt,
  40 to 41 at ff and 91 to 95 at ss (range 0), and kick_pct 3.5 % at tt and 5.6 % at ss_cold. With
  the extracted core the 1 Gpps Vc agrees with the schematic (43.3 against 43.4 mV), but the energy
  is 1.311 pJ a pulse (driver 0.900, logic 0.193, charge 0.217) against the 1.2 pJ row, and the kick
  7.8 %, because gb still rises about 30 ps later relative to g than on the schematic. dt at ss is
  40 ps over its tt value against the 15 ps asked. At ss_cold and ss_hot the whole circuit with the
  extracted core loses the 1 Gpps window (g falls but does not come back through 10 %), because
  hp_logic's inv_2 gives a narrower window than the core bench and a now carries 14.4 um of gate
  against 7.6. On the extraction tau_p reads 6.6 ns against 5.4 ns on the schematic, from the
  wiring on vs (232 fF) and on the bank's bottom plates (182 fF). The trial is kept for the next
  attempt, and the present driver stays until the energy, the slow corners and dt close.
- **Runs:** core bench at tt and ss_hot with and without `--schematic` (range 0 and 1), tau at the
  five corners on the schematic, tau and energy at tt with hp_core as the extracted leaf,
  `signoff run signoff/hp_core.toml` on the trial (pass, 386 extracted devices, core_discharge 81 to
  138 ps).

### Transmission-gate phase splitter slow at ss
- **What:** the first cut of the rebuilt driver split gb off g1 through a transmission gate held on,
  matched to the inverting stage 2, with gb's last two stages mirroring g's. On the extracted core
  gb came 24 / 20 ps late at tt (start / end) but 56 / 10 ps late at ss_hot, and at ss_hot the
  gate's output reached only 0.93 V of 1.08 within the window.
- **Cause:** at mid-swing each device of the gate has only about half the supply as gate drive, so
  its resistance grows far faster than an inverter's as the supply drops and the threshold rises.
  The arm cannot track the inverter it must match.
- **Fix:** both arms made of inverting stages (next notes).
- **Run:** dbg deck on copies of hp_core (scratch `drv_t40`, trials t40_1 to t40_5), extracted, tt
  and ss_hot.

### Four-stage gb arm too slow and too costly
- **What:** with two small stages (B1, B2) in place of the transmission gate and a copy of g's last
  two stages behind them, gb came 58 / 74 ps late at tt, 96 / 119 at ss_hot and 38 / 47 at ff_cold
  (extracted), and upsizing B1 and B2 took the driver's share of one window from 0.86 to 0.96 pJ.
- **Cause:** the arm has four stages against g's three, and each small node carries 6 to 8 fF of
  drawn wiring. The skew stayed at 12 to 15 % of the delay at every corner, which shows that the
  two paths track, but closing it needed still wider small stages.
- **Fix:** gb's path made B1 and one output stage, two stages against three, each at about twice
  the fan-out of g's. It came within 10 ps at every corner for 0.76 pJ.
- **Run:** dbg deck, trials t40_6 to t41_5, extracted, tt, ss_hot and ff_cold.

### Output stage wider than it needs to be
- **What:** the driver's share stayed near 0.86 pJ a window (dbg deck, extracted, tt) and a whole
  circuit run read 1.200 pJ a pulse against the 1.2 pJ row.
- **Cause:** stage 4's 64 um PMOS loaded g3 without making g rise faster, because g's rise follows
  g3's fall. With 40 um the schematic read 90 fJ less and g rose in 46 ps against 42.
- **Fix:** stage 4 PMOS 32 um, stage 3 11 / 5.4 um, gb's output stage 15 / 10 um.
- **Run:** schematic probes e1 to e6 and f1 to f3 (dbg deck, tt), then `signoff sim` of the energy
  bench on the scratch configuration with hp_core as the extracted leaf.

### Range-0 kick and dt at ss in the whole circuit
- **What:** with the driver matched on the core bench, the whole circuit with the extracted core
  (tau bench, range 0) read dt 134 and 141 ps at ss_cold and ss_hot against 66 at tt, Vc 16 and
  15 mV at 1 Gpps, and a kick of 11.9 and 10.6 % against 8 %.
- **Cause:** hp_logic's window is 218 ps at ss against 236 at tt, g fell in about 100 ps at ss, so
  hp_dis turned off late, and gb fell 10 ps before g rose at ss, so the dummy pulled vs down before
  Vc was read. The kick in mV was the same as at tt, so its share grew with the smaller Vc.
- **Fix:** stage 4's NMOS from 9 to 12 um (g falls in 82 ps at ss_hot), stage 1's PMOS to 8 um and
  stage 2's NMOS to 5 um to stretch the window, gb's fall trimmed to come after g's rise at every
  corner, and gb's rise trimmed 5 to 8 ps ahead of g's fall, where the kick is least. A two-slope
  fall of g (a diode-connected pull-down in series, which stops near the threshold) took the kick to
  zero but started the window 16 to 28 ps later and lost a third of Vc at ss, so it was dropped.
- **Run:** whole-circuit window deck (scratch `win.sp`, one 1 bit at 1 Gpps, extracted core) and
  tau bench on the scratch configuration, trials t42_1 to t42_14 and t43_1.

### gx late in range 1
- **What:** gx's path starts with a pass gate on a that is on in range 1 only. With a 1.2 / 1.8 um
  pass gate gx falls 87 ps and rises 117 ps after g (dbg deck, tt, range 1, extracted).
- **Cause:** the pass gate and its 16 um stage 1 make the slowest node of the path, and a carries
  that stage in range 1. A 3.6 / 5.4 um pass gate and a 27 um stage 1 brought the lag to 48 / 61 ps,
  but the pass gate's junctions alone moved g's fall 18 ps later at ss in range 0.
- **Trial, gx off g1:** the pass gate moved to g1 (on in range 1, a pull-up holding its output
  high in range 0), followed by gx's last three stages, so that g and gx share stage 1 and each has
  three stages after it. With a 3.6 / 5.4 um pass gate gx fell 89 ps and rose 66 ps after g, and
  with a 7.2 / 10.8 um pass gate and a 10 / 7 um second stage 71 and 48 ps after g (dbg deck, tt,
  range 1, extracted). In range 0 g fell and rose 7 ps earlier than with the pass gate on a, since
  a no longer carries the pass gate. The lag left is the pass gate's delay and the slower slope it
  gives the next stage. Wider second and third stages in gx's chain would close it, but the chain's
  row in the layout script then runs out of width (77.5 um asked), so the trial stopped there and
  the driver was left as it is.
- **Trial, gx off g2:** the pass gate moved to g2 (7.2 / 10.8 um, a hold-down on its output in
  range 0), then a 30 / 15 um stage and gx's output stage, with gxb split off that stage through
  its NAND2 and output stage. gx fell 34 ps and rose 67 ps after g (dbg deck, tt, range 1,
  extracted), and in range 1 g rose 37 ps later than in range 0, since g2 now also charges the pass
  gate and the 45 um stage behind it. The slow rise of the pass gate's output sets the lag, so this
  trial stopped there too.
- **Trial, switched load on g3:** with the committed driver, a 4 x 2 um NMOS capacitor on g3 whose
  channel an NMOS switch (gate r1) grounds in range 1 delayed g by 28 ps in range 1, so gx still
  fell 55 ps and rose 84 ps after g. With the switch open in range 0 the capacitor still loaded g3
  through the junctions of its floating node, and g moved 10 ps later in range 0 as well. A load
  large enough for range 1 would move range 0 by tens of ps, so the trial stopped there.
- **Trial, range-1 capacitors on g1:** two MOS capacitors on g1 whose gates are the static range
  lines (NMOS, gate r1; PMOS, gate r1_n; channel ends on g1), so that their channels form only in
  range 1. With 1 x 5 um (NMOS) and 1 x 9 um (PMOS) and stage 1's NMOS at 3.5 um, gx came -9 / +2.5
  ps after g at tt and -12 / +26 ps at ss_hot (dbg deck, 500 ps window, extracted). On the whole
  circuit with that core function_tt read 0 bits at tt, range 1's lines -52.0 to -49.9 dBm/MHz at
  tt and -55.5 to -53.2 at ss_hot. But in range 0 g fell 17 ps later, the driver took ~38 fJ a
  pulse more (dbg deck) and energy_per_pulse read 1.2396 pJ; and in range 1 the capacitors' channel
  charge moved r1_n by -0.25 / +0.22 V through the logic's inv_1 (dbg deck), and r1_n also gates
  hp_sw's range-1 select. A local inverter pair on the capacitors' gates held the port within
  0.06 V, but with a stronger stage-1 NMOS (for range 0's window, below) the capacitors had to grow,
  and g1 then did not finish its rise in a 500 ps window at ss_hot (gx's rise lag 110 to 130 ps).
  Dropped.
- **Fix:** g and gb are held low in range 1 (stage 2 is NOR2(g1, r1) and B1 NAND2(g1, r1_n)), and
  hp_dis's range-1 segment discharges vs alone there, widened from 324 to 378 um so that its R_on
  (~1.9 ohm) stays near the 1.8 ohm that both segments gave. gx then times hp_sw's range-1 switch
  and the discharge alike, so its lag behind a is only latency. With g still in range 1 the
  driver drew 2.57 pJ a pulse there; held, 1.94 pJ (dbg deck, 500 ps window, tt, extracted).
  Range 1's levels with the first version of this fix (324 um alone, R_seg,1 6.4 squares): -52.8
  to -50.7 dBm/MHz at tt and -56.6 to -53.9 at ss_hot, 0.6 dB under the floor at 50 Mpps, hence the
  wider segment and the shorter R_seg,1 (note "Range 1 at ss_hot: the floor against the spread").
  Figures of the whole sign-off are under "Records".
- **Runs:** dbg deck at tt with `--at rng=1`, trials t42_15 to t42_17, extracted; the same deck on
  the gx-off-g1, gx-off-g2 and switched-load trials (scratch copy of the project with its own drawn
  and extracted core, each redrawn and LVS-clean); for the capacitors and the fix, the dbg and drv
  decks and `signoff sim` of psd, func and tau on scratch configurations whose hp_core leaf is each
  trial's own drawn and extracted core (trials c0 to c14, p1 to p20).

### Driver rebalance for the drawn core, second attempt (adopted)
- **What:** the present driver (block note "hp_drv") replaces the one whose window hung on a
  0.37 um NMOS stack and the first trial of "Driver rebalance for the drawn core, first trial".
- **Result, extracted core on its own:** a to g at most 242 ps (start) and 291 ps (end) at
  ss_cold against the 300 ps rows, g to gb skew -8.4 to +9.1 ps at every corner, t_dis_ps 89 to
  148 against 160, 360 extracted devices, DRC and LVS clean. The edge term is 0.11 to 0.16 of the
  1 Gpps pulse against 0.1 (0.39 to 0.49 before).
- **Result, whole circuit with the extracted core (range 0):** the 1 Gpps window comes through at
  every corner. Vc at 1 Gpps is 38.8 mV at tt (41.6 on the schematic with the previous driver),
  22.9 and 24.5 mV at ss_hot and ss_cold, 52 to 54 mV at ff. The kick is 6.1 % at tt, 8.0 % at
  ss_hot, 8.6 % at ss_cold and 4.2 to 4.8 % at ff, dt 33 ps at tt, 71 to 78 at ss and 26 to 28 at
  ff (44 to 123 before), tau_ratio 2.15 at ff_cold. The energy is 1.210 pJ a pulse at tt (logic
  0.192, driver 0.790, charge 0.228) against the 1.2 pJ row.
- **Open:** the energy row (10 fJ over), the edge term, the kick at ss_cold (0.6 % over), dt
  tracking (spread 53 ps against 30), gx's lag in range 1 and function at ss_hot (next note).
- **Runs:** `signoff run signoff/hp_core.toml --only drc,lvs,pex`; `signoff sim signoff/hp_core.toml
  drv|core|edge --corner tt,ss_cold,ss_hot,ff_cold,ff_hot`, with and without `--schematic`; tau at
  the five corners and energy at tt on the scratch configuration with hp_core as the extracted leaf.
- **Later:** stage 1's NMOS, stage 2, B1 and gx's stage-1 NMOS changed when g was held low in range
  1 (notes "gx late in range 1", "Range-0 window lost at ss_hot with a wider stage-1 NMOS" and
  "Range 1 at ss_hot: the floor against the spread"); the present figures are in the block note.

### Function at ss_hot on the extracted core
- **What:** func at ss_hot with hp_core as the extracted leaf read 48 bit errors. Range 0 at 1 Gpps
  had none. At 100 Mpps in range 0 every 1 counted as an error because the pulse's line level was
  -57.43 dBm/MHz, under the -56 floor, and in range 1 the levels were -64.92 (50 Mpps) and -62.35
  dBm/MHz (500 Mpps).
- **Cause:** not yet separated. In range 0 the extraction lengthens tau_p (8.0 against 6.7 ns on
  the schematic at ss_hot), so Vc at 100 Mpps falls from 329 to 282 mV (-1.35 dB), and the schematic
  level there had only 1.23 dB of margin with the previous driver. g now rises in about 80 ps at
  ss_hot against 52 to 55 before, which may cost the rest. In range 1 gx comes about 100 ps after g
  (note "gx late in range 1"), so the base segment starts the discharge alone and the step reaches
  the shaper behind its larger R_on. The previous driver, drawn and extracted the same way, reads
  Vc at 100 Mpps 301 mV at ss_hot (tau bench), 0.6 dB above the present one because its window was
  stretched, and gives no pulse at 1 Gpps there.
- **Fix:** range 1 by holding g low there (note "gx late in range 1"), range 0 by a wider base
  segment (note "Range 0: the floor at ss_hot against the spread"); figures of the whole sign-off
  under "Records".
- **Run:** `signoff sim` of func at ss_hot on the scratch configuration with hp_core as the extracted
  leaf (post step `python3 -m hatpulse.func`).

### Two fault builds drawing the core at once
- **What:** `.ci/run` on a clean clone of 64ddcf7 failed: the gate fault's build step stopped in
  `make gds` with FileNotFoundError on /tmp/via_stack_code_pre.py, so the fault counted as not
  caught (SIGNOFF FAIL, exit 2). The same circuit's CI on ae88c03 had passed.
- **Cause:** the kit's PCell library preprocesses a module into the temp folder under a fixed name
  and deletes it after import; the two circuit faults build (and draw the core) at the same time,
  and one draw deleted the other's file. Four draws started together: two of four failed with the
  plain command.
- **Fix:** `make gds` gives each draw its own TMPDIR (the library takes the folder from Python's
  tempfile). Four draws started together, two with the fault patches applied: four of four passed.
- **Run:** `.ci/run` on 64ddcf7 (clean clone, empty HOME); four concurrent `make gds` in scratch
  copies, with and without the change.

### Range-0 window lost at ss_hot with a wider stage-1 NMOS
- **What:** with stage 1's NMOS at 5.5 um, range 0 at 1 Gpps, ss_hot read psd_peak -57.20 dBm/MHz
  with its band at 5.24 to 9.02 GHz (the other rates 3.4 to 8.0 GHz), and with 6.5 um the PSD tool
  refused the 1 Gpps file (its isolated pulse missed the 5 GHz line by -0.63 dB). The drv bench on
  the core alone showed a 247 ps window at ss_hot and no sign of it.
- **Cause:** a carries the wider NMOS gate. In the whole circuit a is the logic's rz_n (kit cells),
  which at ss_hot then gave a low pulse of 208 ps that stopped at 0.096 V; g was low for 202 ps and
  Vc at 1 Gpps was 12.8 mV (tau bench with its raw file written, range 0, ss_hot). The drv bench
  drives a from a buffer chain stronger than the logic's output.
- **Fix:** 3.5 um. The window at tt is ~15 ps shorter than with 2.5 um, and range 0 at ss_hot read
  -55.98 to -53.60 dBm/MHz with the 1 Gpps line at -54.18 (psd, trial p17).
- **Runs:** `signoff sim` of psd (range 0, ss_hot and tt) and of the tau deck with a raw file, on
  scratch configurations with trials p9, p12 and p13 as the extracted leaf.

### Range 1 at ss_hot: the floor against the spread
- **What:** with hp_dis's range-1 segment alone on vs in range 1 (324 um, R_seg,1 6.4 squares),
  range 1 at 50 Mpps, ss_hot read -56.63 dBm/MHz, under the -56 floor (trial p9). A shorter R_seg,1
  (5.6 squares) with the segment at 378 um lifted it to -55.88, but the spread at ss_hot rose to
  3.03 dB, over its row (trial p13); 432 um with 6.1 squares read -56.26 (trial p18).
- **Cause:** as in range 0, a shorter tau_p lifts the top rate more than the lowest; and gx's window
  outlasted a's by 118 ps at ss_hot against 72 ps at tt, which lifted 500 Mpps at ss_hot most
  (dbg deck, range 1, extracted).
- **Fix:** gx's stage-1 NMOS from 3.8 to 6 um shortens gx's window to 41 ps (tt) and 68 ps (ss_hot)
  over a's, and range 1 at ss_hot read -56.02 to -54.46 dBm/MHz, spread 1.56 dB (trial p19, R_seg,1
  5.6 squares). That room pays for R_seg,1 at 5.0 squares, which lifts 50 Mpps; figures of the whole
  sign-off under "Records".
- **Runs:** `signoff sim` of psd, range 1, at ss_hot and tt, trials p9, p13, p18, p19 and p20
  (stage-1 NMOS 5 um: -55.98 to -53.72 at ss_hot) as the extracted leaf; dbg deck at tt and ss_hot.

### Range 0: the floor at ss_hot against the spread
- **What:** range 0 at 100 Mpps, ss_hot sat at -56.98 dBm/MHz on the extracted core (trial c12, the
  range-1 capacitors), under the -56 floor. Shortening R_seg,0 from 5.47 to 4.6 squares lifted it
  to -56.34 (trial p1, otherwise c12's driver with a 7 um stage-1 PMOS). With the same resistor
  and g held in range 1 (trial p13, so the driver differs too), 500 Mpps at tt rose 1.43 dB and
  100 Mpps 0.59 dB over c12, and the spread reached 3.13 dB.
- **Cause:** Vc/Tb at 100 Mpps is already bent by saturation (Tpc/tau_p about 0.38 at tt), so a
  shorter tau_p lifts the top rates more than the lowest; the floor at ss_hot and the spread at tt
  pull tau_p opposite ways.
- **Fix:** a lift that is the same at every rate: hp_dis's base segment from 90 to 108 um (R_on
  about 8.1 to 6.8 ohm), with R_seg,0 at 5.0 squares. Range 0 then read -51.31 to -48.74 dBm/MHz at
  tt (spread 2.57 dB), -55.98 to -53.60 at ss_hot (2.38 dB) and -48.02 to -45.02 at ff_cold (2.99
  dB) (psd, trial p17). Both rows hold by hundredths of a dB at ss_hot and ff_cold.
- **Runs:** `signoff sim` of psd, range 0, at tt, ss_hot and ff_cold, trials c12, p1, p13 and p17
  as the extracted leaf.

### Shaper bench without hp_sw and the wiring
- **What:** the shaper bench loaded vs with hp_dis and hp_bank only (2.39 pF), while the extracted
  core puts about 3.1 pF on it.
- **Cause:** the bench was written before the core was drawn.
- **Fix:** the bench runs hp_core at rest with a current injected into vs ("shaper bench" above).
  At tt k0 went from 0.374 to 0.351, fhi0 from 10.19 to 9.58 GHz, and k1 from 0.207 to 0.201.
  R_on reads 5.56 / 1.59 ohm small-signal at 0 V, against 5.63 / 1.61 ohm at 20 mV before.
- **Run:** `signoff sim signoff/hatpulse.toml shaper --corner tt` with both decks (coil at 3.1 ohm,
  before the loop resistors).

### Coil Q set at 6.5 GHz
- **What:** the coil's series R of 3.1 ohm gave Q = 10 at 6.5 GHz, which is Q 8.7 at range 0's
  5.56 GHz peak and 8.4 at range 1's 5.41 GHz peak.
- **Cause:** R was set for the band centre, not for the pulse's peak.
- **Fix:** R = 2 pi 5.56 GHz 0.77 nH / 10 = 2.69 ohm, from fpk0_ghz at tt. k0 went from 0.351 to
  0.388 (+0.44 dB) and k1 from 0.201 to 0.230 (+0.59 dB). The shaper's own bands narrow to 3.93 to
  9.30 GHz (range 0) and 4.16 to 8.32 GHz (range 1).
- **Runs:** shaper at tt before and after, and `signoff run signoff/sweeps/crossings.toml` for the
  shaper at the four crossed corners after.

### Discharge-edge term with hp_sw switching
- **What:** with hp_sw switching (vs held at 0 V until g crosses 10 % of VDD rising), edge_ratio
  read 0.305 at tt, 0.478 at ss_hot and 0.197 at ff_cold on the extracted core (before the loop
  resistors). The previous bench, with VDDA held at 0 V, read 0.189, 0.313 and 0.137. The row is
  0.1.
- **Cause:** the previous bench's peak at tt came at 0.66 ns, which is the charge-start kick as g
  falls, and hp_sw never conducted in it. After the read instant hp_sw still conducts for about
  19 ps while g climbs to about 0.5 V, and passes about 15 fC into vs (tt). Then the node between
  its switch and R_seg (about 25 fF at 1.09 V) empties into vs through R_seg within about 80 ps,
  another 27 fC. In all 42 fC comes after the read instant, against the 125 fC that the bank holds
  then at 1 Gpps. It is about the same at every corner (37 to 46 fC), so its share grows as Vc
  falls at ss. The gate feedthrough of hp_dis and its dummy alone (VDDA at 0 V, same hold) gives
  0.09 to 0.14 of the pulse.
- **Fix:** open. Turning hp_sw off ahead of hp_dis's turn-on would cut both parts. Moving R_seg to
  the supply side would empty that node, but it brings the switch's drain junction and gate-drain
  charge onto vs instead.
- **Runs:** `signoff sim signoff/hp_core.toml edge --corner tt|ss_hot|ff_cold -j 2` with both
  decks; scratch copies of the edge deck at the three corners, held with VDDA at 0 V and at VDD,
  with raw files for the charge through R_seg.

### func accepted a pulse on the wrong clock edge
- **What:** the func measure accepted a whole pulse centred up to 0.9 Tb after its discharge edge
  at 100 Mpps, so a discharge on the next clk rising edge passed.
- **Cause:** the latency was the middle of the near-best window placements, bounded at half a bit
  period (5 ns at 100 Mpps). That says where a window may start, not where the pulse is (171 to
  273 ps at 100 Mpps for a pulse on time).
- **Fix:** the energy-median latency with a bound for each range ("func bench" above). Tests: a
  discharge on the wrong clock edge fails at 100 Mpps and 1 Gpps, a pulse half a clock late fails at
  all four rates, a pulse 20 ps inside the bound counts and 20 ps past it fails. The planted gate
  fault still reads 55 bits at tt (23 at range 0, 100 Mpps, 16 and 16 in range 1). Range 0 at
  1 Gpps passes under that fault, because there its output comes from the charge-start edge 105 ps
  after clk falling, which no latency bound can tell from a pulse on time; the other three rates
  catch it.
- **Runs:** `signoff sim signoff/hatpulse.toml func --corner C -j 2` at the five corners, with the
  old and the new measure (before the coil and the loop resistors).

### energy metered part of its window from a run cut short
- **What:** fed a stand-in run that ended at 100 ns (window end 136.1 ns), the energy deck printed
  pj_per_pulse 1.046 against 1.510 for the whole window, with no error.
- **Cause:** ngspice's `meas integ` stops quietly at the last data point when `to=` lies past it.
- **Fix:** the deck prints no figure when the run's last point is before the window's end.
- **Runs:** tests/test_energy_measure.py (the run_ends_early case); energy at tt afterwards,
  1.2878 pJ as before.

### Discharge loop and decap paths simulated without their metal
- **What:** the C-only extraction left out the discharge loop's metal, vias and contacts and the
  decap's paths to the driver.
- **Cause:** Magic's capacitance extraction, which the core's sign-off uses, gives no resistance.
- **Fix:** the estimates in layout/loop_resistors.py ("hp_core" above): 0.76 ohm in range 0 and
  0.36 ohm in range 1 (11 and 19 % of R_on), 1.60 ohm more in Ce1's return, and 10 to 15 ohm
  between the decap and g's output stage. A scratch run of Magic's own RC extraction
  (`parasitics = "rc"`, not committed) read 1.00 ohm (range 0) and 0.91 ohm (range 1 with Ce1's
  branch) against our 0.76 and 0.73. Magic puts more in its device-terminal resistors (point
  terminals at each finger), so our loop values may be up to about 30 % low. On the decap paths
  the two agree within about 1 ohm. At tt, with the resistors, range 0's kick is 9.7 % of Vc
  (7.8 % before), range 0's top-rate output falls 0.8 dB and range 1's 1.4 dB (Ce1 empties through
  the switch's extra 1.6 ohm), and VDD at the macro swings from 1.128 to 1.242 V around range 1's
  discharge (1.187 to 1.211 V before), because the decap sits about 1 ns of RC away from the output
  stages. The redrawn core must widen the loop to at most 3 % of R_on and bring the decap beside
  the output stages on wide straps.
- **Runs:** `signoff sim` of tau and core at tt before and after; scratch copies of the tau deck
  with raw files at the top rate; the scratch Magic RC extraction with a DC solve of its network.

### signoff refused the kit's Rparasitic
- **What:** the first tau run with the loop resistors stopped: "Xloop0 has 2 nodes, and Rparasitic
  is not defined".
- **Cause:** signoff does not read the kit's Rparasitic in a project netlist (listed in
  signoff/pending as a tool item).
- **Fix:** a plain R with the kit's Rparasitic temperature coefficient (tc1 = 3.53e-3; res_rpara is
  1 at every corner).
- **Run:** tau at tt with the loop resistors.

### make pex broke once hp_core.toml named build/pex
- **What:** "FAIL hp_core: extracted of hp_core: there is no file build/pex/hp_core.spice" on a
  clean build.
- **Cause:** `signoff extract` looks for the configured project netlist, which `make pex` has not
  written yet.
- **Fix:** signoff/hp_core.toml takes the netlist from a `[vars]` entry, and `make pex` extracts
  with `-D pex=`, which gives Magic's own netlist to start from.
- **Run:** `make pex` in a clean copy with the gate fault applied, before and after.

### tau: a 5 ps step reads vc_lo low
- **What:** the first step grid for tau held about 4.8 ps at the lowest rates (9 GHz carriers) and
  1.8 ps at the top. Range 0's vc_lo then read 0.16 mV (tt), 0.20 mV (ss_hot) and 0.17 mV
  (ff_cold) under the previous deck, and tau_ratio at ss_hot read 0.0028 higher.
- **Cause:** the step inside the charge window. At tt, range 0, vc_lo read 380.57 mV at a 5 ps
  bound, 380.68 at 20 ps and 380.66 at 2 ps. In range 1 it read 504.49 at 5 ps and 504.62 at 2 ps.
  So a step near 5 ps reads about 0.1 mV low. The previous deck's range-1 figure carried that
  error, and its 20 ps bound in range 0 happened to land near the converged figure.
- **Fix:** 24 GHz carriers at every rate. The deck then agrees with the previous deck at a 2 ps bound
  within 0.022 mV in vc_lo and 0.0001 in tau_ratio, at tt, ss_hot and ff_cold in both ranges, for
  37 % of its run time (138 s against 369 s for the six runs). The planted tau fault still reads
  tau_ratio 1.119 at tt and 0.893 at ff_cold in range 1.
- **Runs:** `signoff sim signoff/hatpulse.toml tau --corner tt|ss_hot|ff_cold --at rng=0|1` on
  scratch copies with each deck.

### PSD step error at the worst points
- **What:** with the previous step control (the 9 GHz grid, 4.8 ps, below 1 Gpps and a 5 ps bound at
  1 Gpps) psd_peak read up to 0.23 dB away from a 1.5 ps bound at the rows' worst points, so the
  floor and the spread were judged inside their numerical error. func's floor read 0.10 dB high at
  the floor point on its 50 ps error control.
- **Cause:** the step in the charge window's edges more than in the ringing. At 1 Gpps the window is
  Tpc - dt = 250 - 145 ps at ss_hot, so a timing error of one picosecond in g's edges moves Vc by
  about 1 % (0.08 dB), and the coarse step read the 1 Gpps line 0.23 dB low there. The error
  converges as the step shrinks: the 2 ps and 1.5 ps bounds agree within 0.02 dB at every point.
- **Fix:** the grid's carriers at 18 GHz (2.4 ps) below 1 Gpps and a 2 ps bound at 1 Gpps, in psd and
  in func (func's 1 Gpps transient stays on the error control, 2 dB or more above the floor). Every
  worst point then reads within 0.031 dB of the 1.5 ps bound. In the table, "previous" is the
  previous control, "new" the present one, and each figure is psd_peak in dBm/MHz unless named.
  The circuit is the present one (coil at Q = 10 at the peak, loop resistors).

  | row, point | previous | 2 ps | 1.5 ps | new | new - 1.5 ps |
  |---|---|---|---|---|---|
  | psd_peak_min, range 0: ss_hot, 100 Mpps | -56.047 | -56.090 | -56.092 | -56.078 | +0.014 |
  | same point, func's floor_psd | -56.674 | - | -56.771 | -56.759 | +0.012 |
  | psd_peak_min, range 1: ss_hot, 50 Mpps (a) | -55.725 | -55.782 | -55.786 | -55.774 | +0.012 |
  | same point, func's floor_psd (a) | -55.742 | - | -55.799 | -55.796 | +0.003 |
  | psd_peak_max, range 0: ff_cold, 1 Gpps | -45.204 | -45.122 | -45.105 | -45.122 | -0.017 |
  | psd_peak_max, range 1: ff_cold, 500 Mpps (b) | -46.447 | -46.641 | -46.656 | -46.625 | +0.031 |
  | psd_spread, range 0: ff_hot, 1 Gpps | -46.802 | -46.707 | -46.691 | -46.707 | -0.016 |
  | psd_spread, range 0: ff_hot, 100 Mpps | -49.685 | -49.774 | -49.781 | -49.763 | +0.018 |
  | psd_spread, range 0, ff_hot: 1 Gpps less 100 Mpps (dB) | 2.883 | 3.067 | 3.090 | 3.056 | -0.034 |
  | psd_spread, range 1: ff_cold, 50 Mpps (a) | -48.910 | -48.905 | -48.903 | -48.904 | -0.001 |
  | psd_spread, range 0 (c): tt, 1 Gpps | -48.826 | - | -48.529 | -48.551 | -0.022 |
  | psd_spread, range 0 (c): tt, 100 Mpps | -51.500 | - | -51.635 | -51.610 | +0.025 |
  | psd_spread, range 0, tt: 1 Gpps less 100 Mpps (dB) | 2.674 | - | 3.106 | 3.059 | -0.047 |
  | band_width: ss_hot, range 0, 1 Gpps, bw10 (GHz) | 3.094 | 3.086 | 3.087 | 3.086 | -0.001 |
  | same point, psd_peak | -53.598 | -53.391 | -53.371 | -53.391 | -0.020 |
  | band_high_edge: ff_cold, range 0, 200 Mpps, f_hi (GHz) | 8.742 | 8.750 | 8.750 | 8.749 | -0.001 |
  | same point, psd_peak | -47.043 | -46.998 | -46.994 | -47.008 | -0.014 |
  | band_low_edge: ss_hot, range 0, 100 Mpps, f_lo (GHz) | 3.429 | 3.438 | 3.438 | 3.440 | +0.001 |

  (a) A uniform bound of 1.4 or 1.5 ps stopped with "timestep too small" at 685.09 ns in range 1
  at 50 Mpps (and at 260.59 ns at 500 Mpps), on a clk falling edge where the clock's and the data's
  corners meet. Every run of those two points was read up to 680 and 260 ns, the same windows for
  each. Up to 680 ns the runs that finished read what their whole run reads, to 0.0001 dB.
  (b) Read up to 260 ns, for the same reason. The previous control's figure moves 0.002 dB there
  against its whole run (-46.445).
  (c) With the new control the widest spread of range 0 is at tt, where the previous control had
  read 1 Gpps 0.30 dB low; the 1.5 ps runs there came after the whole sign-off run.
  At a 9 GHz grid func read the range-0 floor at -56.700 (0.071 dB high) and the range-1 floor at
  -55.761, so func's grid is at 18 GHz too. A 13 GHz grid (3.3 ps) read 0.09 dB off at 500 Mpps in
  range 1, and a 2.5 ps bound at 1 Gpps 0.042 dB off at ss_hot, too close to the 0.05 dB asked.
- **Runs:** scratch decks of one psd rate each (build/scratch, from a generator kept outside the
  repository) at the named corner, with the previous control, a uniform 2 ps and 1.5 ps bound and
  the candidates (13 and 18 GHz grids, 2.5 and 2 ps at 1 Gpps); scratch func decks of one
  transient likewise; the previous control's figures from `signoff sim signoff/hatpulse.toml psd
  --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 6` (4014 s of CPU, the ten runs), and func's from
  `signoff sim ... func --corner ss_hot` with each deck. The 1.5 ps runs took 200 to 250 s of CPU at
  1 Gpps, 450 to 480 s at 100 Mpps and 830 to 960 s at 50 Mpps, with up to eleven runs on the
  8-core machine.

### tautop on the charge grid
- **What:** tautop ran its 8 ns at a plain 2 ps bound for each of its 30 samples.
- **Fix:** the tau bench's charge grid (24 GHz carriers from the charge's start to 1.5 ns after its
  end, error control elsewhere). top_rate_vc_mismatch read 0.035968 against 0.035970 sigma/mean
  and top_rate_kick_mismatch 0.18842 against 0.18854 mV, for 196 s against 317 s of CPU.
- **Runs:** `signoff sim signoff/hatpulse.toml tautop --corner tt -j 8` with each deck, on the
  present circuit.

### PRBS7 at the top rates
- **What:** with the converged step, psd took 6352 s of the sign-off's 9856 s of run time, and
  the top two rates of each range ran one PRBS7 period (137 and 133 bits) where the lower rates
  ran one PRBS5 period (36 bits).
- **Cause:** PRBS7 was chosen for the pulse's tail and the supply's history at the top rates. The
  PSD tool's lines are the periodic mean of all windows over the share of ones, exact for pulses
  that add, and the pulses at the top rates do not depend on the bits before them beyond what that
  mean holds.
- **Fix:** PRBS5 at every rate. Against the whole sign-off run's PRBS7 figures, at the same step
  control, psd_peak moved by at most 0.0024 dB, the band edges by at most 0.003 GHz and rej_2g_db
  by at most 0.025 dB, and droop_pct read the same at tt (2.07 % in range 0, 5.97 % in range 1).
  A top-rate run takes 52 to 74 s of CPU against about 200 s.

  | point | psd_peak, PRBS5 | PRBS5 less PRBS7 (dB) |
  |---|---|---|
  | tt, range 0, 1 Gpps | -48.551 | +0.0000 |
  | tt, range 0, 500 Mpps | -49.325 | -0.0002 |
  | tt, range 1, 500 Mpps | -50.050 | +0.0001 |
  | tt, range 1, 250 Mpps | -49.663 | -0.0001 |
  | ff_hot, range 0, 1 Gpps | -46.705 | +0.0024 |
  | ss_hot, range 0, 1 Gpps | -53.390 | +0.0008 |
  | ff_cold, range 0, 500 Mpps | -46.623 | +0.0000 |
  | ff_cold, range 1, 500 Mpps | -46.623 | +0.0001 |

- **Runs:** scratch decks of one rate each with PRBS5 patterns from the generator, against the
  psd runs of `signoff run signoff/hatpulse.toml -j 8` on 837bb39; then `signoff sim
  signoff/hatpulse.toml psd --corner tt -j 2` with the committed deck, 611 s of CPU for both
  ranges, every figure within 0.002 dB of that run.

### Sign-off over its 120 CPU-minutes
- **What:** the whole CI run must cost at most 120 CPU-minutes (user plus system time of
  `.ci/run`). The sign-off at the converged step took 9581 s of CPU for the macro alone on
  837bb39.
- **Cause:** the converged step costs about twice the previous one inside the pulses' windows, and
  psd and func hold that step through the kick and the discharge of every pulse.
- **Attempts:** each is a change with its measured saving and the figures it moved.
  - The core's own benches on the merged extraction with the loop resistors: 254 to 109 s of CPU
    for hp_core's runs.
  - mc on a 16-bit de Bruijn pattern (-36 %) and a 100 ps bound (about -20 %), within 0.004 dB a
    sample.
  - tau and tautop with the fine step only around their one charge (-63 % and -38 %).
  - psd on PRBS5 at every rate (3689 s against 6352 s for the ten runs), within 0.003 dB.
  - Tried and dropped: func's 500 Mpps transient on the error control (17 s less a corner, but its
    floor read 0.18 dB off), and no fine step in the kick windows at 100 and 50 Mpps (10 to 20 %
    less on those runs, but psd_peak at tt read 0.087 dB off the 1.5 ps bound).
- **Result:** `.ci/run` on a clean clone of e905946 with an empty HOME took 6514 s user and 31 s
  system time (109.1 CPU-minutes) in 1107 s of wall time, so the budget holds with 11 minutes to
  spare and CI is within its 30 minutes (Records).
- **Runs:** the bench cost table under Records; scratch decks of psd and func at 100 and 50 Mpps
  without the kick window at tt, ss_hot, ff_hot and ff_cold; func at tt and ss_hot with its
  500 Mpps transient on the error control.
