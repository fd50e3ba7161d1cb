# Hatpulse design notes

Each design failure met while building the macro: what failed, its cause, its fix, and the run that
showed it. Figures are from the schematic (ngspice, kit models, estimated wire loads) unless a line
says otherwise; no block is drawn yet, so no figure here comes from an extracted layout. Runs named
`signoff sim signoff/hatpulse.toml BENCH --corner C` are the project's benches run one at a time;
"scratch" runs are exploratory decks that are not part of the repository.

## Records

- **Range-1 psd run at tt, timed (F7).** `signoff sim signoff/hatpulse.toml psd --corner tt`,
  range 1 (50, 100, 250, 500 Mpps; 2.05 us of transient, 5 ps step bound): 25 min 15 s wall, run
  alongside the range-0 run and two other simulations on the same 8-core machine, with the first
  driver (no feedthrough dummies). Range 0 (1.03 us of transient) took about 12 min in the same
  run.
- **Range-1 psd run at tt, timed, final circuit (F7).** `make psd-r1-timed` (= `signoff sim
  signoff/hatpulse.toml psd --corner tt --at rng=1` under /usr/bin/time): **1787 s wall** (29.8 min),
  alongside the range-0 psd run at tt (about 25 min) and, for its first 10 minutes, the func bench
  at tt, on the same 8-core machine. It printed psd_peak -51.99 to -49.85 dBm/MHz, spread 2.15 dB,
  band 3.95-8.17 GHz (bw10 at least 3.30 GHz), droop_pct 1.66. It took about 18 % longer than the
  first driver's run, under a different load on the machine; the two causes are not separated.
- **Whole sign-off run, final circuit.** `signoff run signoff/hatpulse.toml` (every row at the five
  corners, 30 mismatch samples): 3339 s wall (55.6 min) on the 8-core machine, with nothing else
  running; the slowest runs were the range-1 psd runs (about 30 min each). Its figures are README.md's
  table. It was made before signoff/pending existed, so it ended SIGNOFF FAIL.
- **CI wall time.** `.ci/run` on a clean clone of the first commit of this circuit, with an empty
  HOME: **2905 s wall** (48.4 min), over the 30 min aim (listed as `ci_wall_time`). pytest: 78 passed,
  1 expected failure (the listed band-estimator miss); `signoff run signoff/hatpulse.toml` ended
  SIGNOFF OPEN with function_tt met, and its spec figures were equal, value for value, to the whole
  sign-off run above.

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

### PSD tool: band windows hold neighbouring pulses at the top rates (listed miss)
- **What:** at 1 Gpps the band windows (clk high time + 3 ns, 3.25 Tb) hold the next bits' pulses;
  the (mean after a 1) - (mean after a 0) average keeps them weighted by the pattern's conditional
  share of ones, and the band edges of a known monocycle move 60-260 MHz with PRBS5 (20-60 MHz with
  PRBS7). The lines are not affected.
- **Cause:** the plan's band estimator assumes windows whose neighbours average out.
- **Fix:** none yet; the test `test_band_monocycle_1gpps_prbs5` stays in as an expected failure.
  PRBS7 at the top rates keeps the error to 20-60 MHz. A least-squares fit of each window on the
  neighbouring bits would recover the isolated pulse.
- **Run:** `python3 -m pytest tests/test_psd.py`.

### func deck without the macro: the output was flat and the floor caught it
- **What:** the first func run printed bit_errors = 64 with floor_psd = -999: out was 0 V throughout.
- **Cause:** the shared bench file held the sources, buffers and load but not the macro's instance.
- **Fix:** `xdut ... hatpulse` in bench/common.inc. The floor (every 1 an error when the mean
  after-discharge pulse is below -56 dBm/MHz) is what turned the silent output into errors.
- **Run:** `signoff sim signoff/hatpulse.toml func --corner tt` (scratch copy of the tree).

### PSD step bound
- **What:** with ngspice's error control alone (median step 6-8 ps in the ringing) psd_peak read
  0.13 dB higher at tt, range 0, than with a 5 ps bound.
- **Fix:** psd keeps the 5 ps bound (about 1.7 times the run time); mc and func, which need no
  absolute spectrum, run on the error control alone.
- **Run:** `signoff sim signoff/hatpulse.toml psd --corner tt --at rng=0` with `tran 5p ... 0 5p`
  and with `tran 50p` / `tran 500p` (7.5 and 7.0 min against about 12 min).

### Transients stopped with 'timestep too small'
- **What:** whole-circuit and logic transients stopped with ngspice's "timestep too small" under its
  default trapezoidal integration.
- **Cause:** not traced further; the stop came on fast standard-cell edges.
- **Fix:** `[spice] options = "method=gear reltol=1e-4"` in signoff/hatpulse.toml, for every bench.
- **Run:** scratch logic benches (hp_logic with its kit cells) while building the first cut.

### Range-0 spread 3.04 dB at tt, over the 3 dB row
- **What:** `signoff sim signoff/hatpulse.toml psd --corner tt --at rng=0` (final circuit): psd_peak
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
- **Fix:** open. A wider base segment lowers R_on at large Vds but loads g (the energy row has 1.6 %
  margin); a longer tau_p lowers Vc at 100 Mpps and the level at every rate. Listed in
  signoff/pending with this figure.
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
- **Fix:** open, for the corner work: a faster first stage in hp_drv (less latency; energy margin
  1.6 %) and a higher level at ss in range 0.
- **Run:** `signoff run signoff/hatpulse.toml` (whole sign-off), func and psd folders.

### Band lower edge 3.04 GHz at ss, range 0, 1 Gpps
- **What:** band_low_edge 3.038 (ss_cold) and 3.044 GHz (ss_hot) at 1 Gpps; the -10 dB band there reads
  6.4 GHz wide against 4.6 GHz at the lower rates of the same run, and every other rate's lower edge
  is 3.35 GHz or higher.
- **Cause:** not yet separated. Two candidates: the band estimator's windows hold the neighbouring
  pulses at 1 Gpps (the listed test miss), and at ss the kick and the charge ramp (dt_ps 105-123,
  kick 12 % of Vc) weigh more against the smaller main step (Vc 21-25 mV).
- **Fix:** open; listed in signoff/pending.
- **Run:** `signoff run signoff/hatpulse.toml`, psd folders ss_cold_rng_0 and ss_hot_rng_0.
