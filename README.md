# Hatpulse

Hatpulse is an IR-UWB impulse transmitter hard macro on IHP SG13G2 (sg13_lv devices, 1.2 V
+-10 %, -40 to 85 C). It emits one band-pass impulse into a 50 ohm antenna port for each 1 bit of
return-to-zero OOK data, and holds the discrete PSD of the pulse train under the FCC limit of
-41.3 dBm/MHz while the pulse rate changes tenfold, with no amplitude tuning: limited monocycle
precharge charges the storage node only during the clock's high quarter of a 1 bit, through a
resistor whose time constant tau_p is longer than that window, so the stored energy falls as the
square of the bit period and the PSD lines stay flat (Shen et al., "A 0.76-pJ/Pulse 0.1-1 Gpps
Microwatt IR-UWB CMOS Pulse Generator with Adaptive PSD Control Using a Limited Monocycle Precharge
Technique", IEEE TCAS-II 62(8), 2015, Sec. II). A static pin selects range 0 (100 Mpps to 1 Gpps)
or range 1 (50 to 500 Mpps, more storage capacitance and a narrower charging segment).

The circuit is hand-written SPICE on the kit's devices, one block a file in `ip/`. The core
(driver, charging switches, bank and discharge device) is drawn by a script from the kit's PCells,
passes DRC and LVS, and the macro's rows are judged with it as its extraction (ngspice, kit models,
estimated wire loads outside the core, the shaper's coil as a lumped L with Q = 10).

## Block diagram

```
 rng ─────────────────────────────┬──────────── r1 / r1_n (static) ───────────────┐
 clk  ─┐  ┌───────────┐ rz_n ┌─────┴──┐ g   ┌────────┐  vs                        │
 data ─┼─►│ hp_logic  ├─────►│ hp_drv ├─┬──►│ hp_sw  ├──┬─────────────────┐       │
 en   ─┤  │ flop, ICG │      │4 stages│ │   │ 2 seg. │  │  ┌─────────┐    │ ┌─────┴───┐
 rst_n┘   └───────────┘      └───┬────┘ │   └────────┘  ├─►│ hp_bank │    └►│hp_shaper├─► out ─ 50 ohm
                                 │gx,gb,gxb ┌────────┐  │  │Ce0 + Ce1│      │ C1 coil │
                                 └──────┴──►│ hp_dis ├──┘  └─────────┘      │ C2      │
                                            │base+r1 │ (shunts vs to VSS)   └─────────┘
                                            │dummies │               coil: lumped, Q = 10
                                            └────────┘
```

| block | file | what it is |
|---|---|---|
| hp_logic | ip/hp_logic.spice | kit cells: data·en flop with asynchronous reset, sg13g2_lgcp_1 clock gate (rz_n low for the clock's high time of each 1 bit), range buffers r1 / r1_n |
| hp_drv | ip/hp_drv.spice | four-stage driver to g, held low in range 1; gb split off the first stage through two stages for the feedthrough dummy; gx and gxb the same behind a pass gate that is on in range 1 only, where gx alone times the charge and the discharge; damped local decap |
| hp_sw | ip/hp_sw.spice | two charging segments, each a range-select PMOS, a PMOS switch on g and an rppd resistor; the range-1 segment narrower |
| hp_bank | ip/hp_bank.spice | cap_cmim Ce0, and Ce1 on a bottom-plate NMOS switch closed by r1 |
| hp_dis | ip/hp_dis.spice | NMOS discharge segments, the base one on g for range 0 and the range-1 one on gx, half-size dummies on gb, gxb |
| hp_shaper | ip/hp_shaper.spice | C-L-C band-pass match from the discharge device's R_on to 50 ohm (cap_cmim C1, C2; the coil as L with series R) |
| hp_core | ip/hp_core.spice, layout/hp_core.py | the drawn core: hp_drv, hp_sw, hp_bank and hp_dis with separate driver (VDDD) and charging (VDDA) supplies, drawn from the kit's PCells by `make gds` |
| hatpulse | ip/hatpulse.spice | the top, `hatpulse clk data en rst_n rng out VDD VSS`, with the estimated wire loads |

## Results

The macro's sign-off, `signoff run signoff/hatpulse.toml`, runs every row at the five corners with
30 mismatch samples, and simulates the drawn core as its extraction (`make pex`: the C-only
extraction of build/gds/hp_core.gds with its parallel fingers merged), with hp_logic and the shaper
as schematics and the estimated wire loads outside the core in ip/hatpulse.spice. Corners are tt
(1.2 V, 27 C), ss_cold and ss_hot (1.08 V, -40 and 85 C, slow passives), and ff_cold and ff_hot
(1.32 V, fast passives). Range 0 runs at 100, 200, 500 and 1000 Mpps, range 1 at 50, 100, 250 and
500 Mpps. No figure is from the model.

The two result columns come from two runs with different circuits. The schematic columns are the
last whole sign-off on the schematic, with an earlier driver (the one whose window hung on a
0.37 um NMOS stack), in which every locked row with a bench was met. The extracted columns are
`signoff run signoff/hatpulse.toml -j 5` on the extracted core with the present circuit (g held
low in range 1, hp_dis's base segment at 108 um). Its summary table prints every status as "on
the schematic", although each run's netlist holds hp_core as the extraction
(build/pex/hp_core.spice). The present circuit has not been run on the schematic as a whole.

| row | limit | schematic, tt | schematic, worst corner | extracted, tt | extracted, worst corner | status (extracted) |
|---|---|---|---|---|---|---|
| function_tt | 0 bits | 0 | - | 0 | - | met |
| function | 0 bits | 0 | 0 at every corner | 0 | 16 (ss_hot, range 0, 100 M) | missed; pending |
| psd_peak_max | <= -41.3 dBm/MHz | -47.69 (range 0, 500 M) | -44.86 (ff_cold, range 0, 500 M) | -48.74 (range 0, 1 G) | -45.02 (ff_cold, range 0, 1 G) | met |
| psd_peak_min | >= -56 dBm/MHz | -50.99 (range 1, 50 M) | -55.08 (ss_hot, range 1, 500 M) | -51.54 (range 1, 50 M) | -55.98 (ss_hot, range 0, 100 M) | met, by 0.02 dB |
| psd_spread | <= 3 dB | 2.50 (range 0), 1.35 (range 1) | 2.56 (ss_hot, range 0) | 2.57 (range 0), 2.21 (range 1) | 3.00 (ff_hot, range 0) | met, by 0.004 dB |
| band_width (-10 dB) | >= 1.5 GHz | 3.46 (range 1, 500 M) | 2.94 (ss_cold, range 1, 500 M) | - | 3.25 (ss_hot, range 0) | met |
| band_low_edge | 3.1 to 10.6 GHz | 3.19 (range 0, 1 G) | 3.14 (ss_cold, range 0, 1 G) | 3.75 (range 0, 200 M) | 3.39 (ss_hot, range 0, 100 M) | met |
| band_high_edge | 3.1 to 10.6 GHz | 9.38 (range 0, 1 G) | 9.77 (ff_cold, range 0, 200 M) | 8.32 (range 0, 100 M) | 8.85 (ff_cold, range 0, 200 M) | met |
| energy_per_pulse (1 Gpps, range 0) | <= 1.2 pJ | 1.157 (driver 0.809, logic 0.155, charge 0.193) | - | 1.2878 (driver 0.864, logic 0.196, charge 0.227) | - | missed; pending |
| psd_mismatch_sigma (30 samples) | <= 0.5 dB | 0.127 | - | 0.104 | - | met |
| tau_ratio | >= 1.35 | 2.16 (range 0), 1.93 (range 1) | 1.55 (ff_cold, range 1) | 2.57 (range 0), 1.82 (range 1) | 1.47 (ff_cold, range 1) | met |
| model_agreement | <= 1 dB | - | - | - | - | model not built; pending |
| logic_failures, logic_unknown_after_reset | 0 | - | - | - | - | logic RTL not built; pending |
| flow_route_violations, flow_setup_slack, flow_hold_slack | 0, >= 0 ns | - | - | - | - | flow not built; pending |
| reject_2ghz (stretch) | >= 15 dB | 20.2 | 20.0 (ss_hot, range 0) | - | 20.2 (ss_hot, range 0) | met |
| psd_spread_stretch (stretch) | <= 1.5 dB | 2.50 | 2.56 (ss_hot, range 0) | 2.57 | 3.00 (ff_hot, range 0) | missed |
| top_rate_vc_mismatch (own row, 30 samples) | <= 0.059 sigma/mean | 0.073 | - | 0.035 | - | met |
| top_rate_kick_mismatch (own row, 30 samples) | <= 0.5 mV | 0.275 | - | 0.176 | - | met |

On the extracted core function misses at one point: range 0 at 100 Mpps, ss_hot, whose pulse the
func bench reads at -56.51 dBm/MHz, under its -56 floor (psd reads -55.98 there). psd_peak_min and
psd_spread are met by 0.02 and 0.004 dB, so neither margin of the plan holds, and the energy row
misses by 88 fJ (the driver takes 0.864 pJ). At ss the 1 Gpps window of range 0 narrows: dt_ps is
131 to 141 ps and the kick 16 to 17 % of a 15 to 17 mV Vc. The causes, the attempts and the next
steps are in doc/design-notes.md, and each open row is in signoff/pending with its best figure.

The extracted run's rows took 2525 s of wall time at five runs at a time and 12575 s of run time
in all (psd 6527 s, mc 2593, func 1962, tau 810, tautop 508, energy 175), from the run folders'
file times. The schematic run took 17081 s with the previous, uniform 5 ps step bound in psd. psd
now holds a 5 ps step only around each pulse below 1 Gpps ("PSD step control" in the design notes).

Other figures of the extracted run, printed by the benches with no row of their own: dt_ps 49 / 32
at tt (range 0 / 1), 35 to 141 over the corners in range 0; kick_pct 7.8 / 0.3 % at tt, up to
17.2 % at ss_cold in range 0; VDD droop at the top rate 0.74 / 1.47 % at tt, up to 1.70 % (ff,
range 1).

The drawn core (doc/hp_core_layout.png, 86.1 x 341.7 um, 378 extracted devices) has its own
sign-off, `signoff run signoff/hp_core.toml`, on its unmerged extraction. DRC is clean and LVS
matches. The extracted core reads a to g at most 262 / 287 ps (ss_cold, start / end) against the
300 ps rows and t_dis_ps 79 to 144 against its 160 ps row; gb is within 6 ps of g at every corner
(-3.5 to +5.6 ps, drv bench). The output that the driver's edges make alone is 0.14 to 0.31 of the
1 Gpps pulse against its 0.1 row, which stands in signoff/pending. The planted layout fault (the
discharge source strap left open) fails LVS, and the planted circuit faults, each redrawn and
extracted, fail their rows: the range-1 charging resistor at half length fails tau_ratio, and
hp_dis's base gate taken from the driver's third stage fails function_tt. The design failures behind each miss and the
budgets that do not hold are in doc/design-notes.md, and the review table is doc/design_review.rst.

## Commands

    make signoff     # the main job: signoff run signoff/hatpulse.toml, every row at every corner
    make check       # the tests (pytest of the PSD tool, func measure and stimulus generator),
                     # then signoff run on every configuration in signoff/; .ci/run calls this

`make signoff` and `make check` need `signoff`, the sign-off command installed on the design machine
(`signoff help`), with ngspice and the IHP SG13G2 kit under `$PDK_ROOT`. Its last line is the verdict:
only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`, which CI prints; the macro is not signed off while a row stands there.

Other targets: `make gds` draws the core into build/gds/hp_core.gds (never committed) with
`$PYTHON_EXE`, which must have the klayout module; `make pex` extracts it with `signoff extract`
and merges its parallel fingers (layout/merge_fingers.py) into build/pex/hp_core.spice, the netlist
that the macro's benches run; `make stim` regenerates the stimulus patterns in
bench/stim/ (committed, with their generator `bench/stim/gen_patterns.py`); `make psd-r1-timed`
times one range-1 psd run at tt; `make crossings` runs each block's shortest bench at the crossed
corners (signoff/sweeps/crossings.toml), once and outside CI.

## Layout of the repository

- `ip/` the circuit, one block a file; `bench/` the ngspice benches (func, psd, tau, tautop, energy,
  mc, the shaper block bench, and the core, driver and edge benches of the drawn core) and their
  stimulus;
- `layout/` the script that draws hp_core from the kit's PCells, the one that draws its picture, and
  the one that merges the parallel fingers of its extraction;
- `hatpulse/` the PSD tool (ngspice raw reader, OOK line PSD and band of the averaged pulse) and the
  func bench's measure; `tests/` their tests, `tests/cases/` the inputs the project writes;
- `signoff/` the sign-off configurations (`hatpulse.toml` for the macro, `hp_core.toml` for the
  drawn core, `sweeps/crossings.toml` outside CI), the specification's limits
  (`hatpulse.limits.toml`) and `pending`, the open items; `tests/faults/` the planted faults;
- `doc/design-notes.md` every design failure met, with its cause, fix and run, and the records;
  `doc/design_review.rst` the review table.
