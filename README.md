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
extraction of build/gds/hp_core.gds with its parallel fingers merged and the estimated resistance
of the discharge loop and the decap paths added as lumped resistors), with hp_logic and the shaper
as schematics and the estimated wire loads outside the core in ip/hatpulse.spice. Corners are tt
(1.2 V, 27 C), ss_cold and ss_hot (1.08 V, -40 and 85 C, slow passives), and ff_cold and ff_hot
(1.32 V, fast passives). Range 0 runs at 100, 200, 500 and 1000 Mpps, range 1 at 50, 100, 250 and
500 Mpps. No figure is from the model.

The schematic columns are the last whole sign-off on the schematic, `signoff run
signoff/hatpulse.toml -j 6` recorded with b315557 (2026-12-21), with an earlier driver and the
previous step control, in which every locked row with a bench was met. The extracted columns are
`signoff run signoff/hatpulse.toml -j 8` on fb33a54 (2026-12-22): the present circuit, the coil at
Q = 10 at the pulse's peak, the loop resistors, and the step control that reads psd_peak within
0.031 dB of a 1.5 ps bound at every row's worst point. Later commits changed comments, documents
and the bench cost of mc (within 0.004 dB a sample), and added the drv bench's edge figures. Its
summary table prints every status as "on the schematic", although each run's netlist holds
hp_core as the extraction (build/pex/hp_core.spice).

| row | limit | schematic, tt | schematic, worst corner | extracted, tt | extracted, worst corner | status (extracted) |
|---|---|---|---|---|---|---|
| function_tt | 0 bits | 0 | - | 0 | - | met |
| function | 0 bits | 0 | 0 at every corner | 0 | 16 (ss_hot, range 0, 100 M) | missed; pending |
| psd_peak_max | <= -41.3 dBm/MHz | -47.69 (range 0, 500 M) | -44.86 (ff_cold, range 0, 500 M) | -48.55 (range 0, 1 G) | -45.12 (ff_cold, range 0, 1 G) | met |
| psd_peak_min | >= -56 dBm/MHz | -50.99 (range 1, 50 M) | -55.08 (ss_hot, range 1, 500 M) | -51.81 (range 1, 50 M) | -56.08 (ss_hot, range 0, 100 M) | missed; pending |
| psd_spread | <= 3 dB | 2.50 (range 0), 1.35 (range 1) | 2.56 (ss_hot, range 0) | 3.06 (range 0), 2.15 (range 1) | 3.06 (tt, range 0), worst of the five sign-off corners; range 0 fails by more at 1.08 V with fast or typical devices | missed; pending |
| band_width (-10 dB) | >= 1.5 GHz | 3.46 (range 1, 500 M) | 2.94 (ss_cold, range 1, 500 M) | 3.19 (range 0, 1 G) | 3.08 (ss_hot, range 0, 1 G) | met |
| band_low_edge | 3.1 to 10.6 GHz | 3.19 (range 0, 1 G) | 3.14 (ss_cold, range 0, 1 G) | 3.77 (range 0, 200 M) | 3.44 (ss_hot, range 0, 100 M) | met |
| band_high_edge | 3.1 to 10.6 GHz | 9.38 (range 0, 1 G) | 9.77 (ff_cold, range 0, 200 M) | 8.02 (range 0, 200 M) | 8.75 (ff_cold, range 0, 200 M) | met |
| energy_per_pulse (1 Gpps, range 0) | <= 1.2 pJ | 1.157 (driver 0.809, logic 0.155, charge 0.193) | - | 1.2821 (driver 0.863, logic 0.194, charge 0.224) | - | missed; pending |
| psd_mismatch_sigma (30 samples) | <= 0.5 dB | 0.127 | - | 0.104 | - | met |
| tau_ratio | >= 1.35 | 2.16 (range 0), 1.93 (range 1) | 1.55 (ff_cold, range 1) | 2.56 (range 0), 1.81 (range 1) | 1.47 (ff_cold, range 1) | met |
| model_agreement | <= 1 dB | - | - | - | - | model not built; pending |
| logic_failures, logic_unknown_after_reset | 0 | - | - | - | - | logic RTL not built; pending |
| flow_route_violations, flow_setup_slack, flow_hold_slack | 0, >= 0 ns | - | - | - | - | flow not built; pending |
| reject_2ghz (stretch) | >= 15 dB | 20.2 | 20.0 (ss_hot, range 0) | 22.6 | 20.4 (ss_hot, range 0) | met |
| psd_spread_stretch (stretch) | <= 1.5 dB | 2.50 | 2.56 (ss_hot, range 0) | 3.06 | 3.06 (tt, range 0), worst of the five sign-off corners; range 0 fails by more at 1.08 V with fast or typical devices | missed |
| top_rate_vc_mismatch (own row, 30 samples) | <= 0.059 sigma/mean | 0.073 | - | 0.036 | - | met |
| top_rate_kick_mismatch (own row, 30 samples) | <= 0.5 mV | 0.275 | - | 0.188 | - | met |

The previous extracted sign-off met psd_peak_min (-55.98 dBm/MHz) and psd_spread (3.00 dB) only
inside its numerical error. With the step control converged (it had read the 1 Gpps lines up to
0.30 dB low and 100 Mpps up to 0.10 dB high) and the loop's resistance simulated (0.76 ohm on
R_on's 6.8 in range 0), the floor reads -56.08 dBm/MHz at ss_hot, range 0, 100 Mpps (-56.09 at a
1.5 ps bound), and the spread 3.06 dB at tt, range 0. The coil at Q = 10 at the pulse's peak gives
back 0.44 dB in range 0 and 0.59 dB in range 1. function misses at the same point: the func bench,
which leaves out the charge-start kick, reads that pulse at -56.76 dBm/MHz. Both rows and the
energy are in signoff/pending with these causes. They are to be met by placing the level from the
model's budget, not by a coarser step or by leaving a resistance out. The runs are in
doc/design-notes.md ("PSD step error at the worst points" and Records).

Other figures of the extracted run, printed by the benches with no row of their own: dt_ps 53 / 50
at tt (range 0 / 1), 40 to 146 over the corners in range 0; kick_pct 9.7 / 2.2 % at tt, up to
19.5 % at ss_hot in range 0; VDD droop at the top rate 2.07 / 5.97 % at tt, up to 8.74 % (ff_hot,
range 1), because the decap sits 10 to 15 ohm of metal from the driver's output stage.

`.ci/run` on a clean clone of e905946 took 1107 s of wall time and 109.1 CPU-minutes (user plus
system time, which `.ci/run` prints at its end) on the 8-core machine; the macro's sign-off
(spec rows and both circuit faults) is most of it.

The drawn core (doc/hp_core_layout.png, 86.1 x 341.7 um, 378 extracted devices) has its own
sign-off, `signoff run signoff/hp_core.toml`, on the same netlist the macro's benches run. DRC is
clean and LVS matches. The extracted core reads a to g at most 264 / 286 ps (ss_cold, start /
end) against the 300 ps rows and t_dis_ps 89 to 152 against its 160 ps row; gb is within 6 ps of
g at every corner (-3.1 to +5.7 ps, drv bench). The output of the discharge edge alone, with hp_sw
switching, is 0.21 to 0.48 of the 1 Gpps pulse (0.32 at tt) against its 0.1 row, which stands in
signoff/pending. The planted layout fault (the discharge source strap left open) fails LVS, and
the planted circuit faults, each redrawn and extracted, fail their rows: the range-1 charging
resistor at half length fails tau_ratio, and hp_dis's base gate taken from the driver's third stage
fails function_tt. The design failures behind each miss and the budgets that do not hold are in
doc/design-notes.md, and the review table is doc/design_review.rst.

## Commands

    make signoff     # the main job: signoff run signoff/hatpulse.toml, every row at every corner
    make check       # the tests (pytest of the PSD tool, the bench measures, the stimulus
                     # generator and the netlist steps),
                     # then signoff run on every configuration in signoff/; .ci/run calls this

`make signoff` and `make check` need `signoff`, the sign-off command installed on the design machine
(`signoff help`), with ngspice and the IHP SG13G2 kit under `$PDK_ROOT`. Its last line is the verdict:
only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`, which CI prints; the macro is not signed off while a row stands there.

Other targets: `make gds` draws the core into build/gds/hp_core.gds (never committed) with
`$PYTHON_EXE`, which must have the klayout module; `make pex` extracts it with `signoff extract`,
merges its parallel fingers (layout/merge_fingers.py) and adds the loop and decap path resistors
(layout/loop_resistors.py) into build/pex/hp_core.spice, the netlist that every bench of both
configurations runs; `make stim` regenerates the stimulus patterns in
bench/stim/ (committed, with their generator `bench/stim/gen_patterns.py`); `make psd-r1-timed`
times one range-1 psd run at tt; `make crossings` runs each block's shortest bench at the crossed
corners (signoff/sweeps/crossings.toml), once and outside CI.

## Layout of the repository

- `ip/` the circuit, one block a file; `bench/` the ngspice benches (func, psd, tau, tautop, energy,
  mc, the shaper block bench, and the core, driver and edge benches of the drawn core) and their
  stimulus;
- `layout/` the script that draws hp_core from the kit's PCells, the one that draws its picture, the
  one that merges the parallel fingers of its extraction and the one that adds the estimated
  resistance of its discharge loop and decap paths;
- `hatpulse/` the PSD tool (ngspice raw reader, OOK line PSD and band of the averaged pulse) and the
  func bench's measure; `tests/` their tests, `tests/cases/` the inputs the project writes;
- `signoff/` the sign-off configurations (`hatpulse.toml` for the macro, `hp_core.toml` for the
  drawn core, `sweeps/crossings.toml` outside CI), the specification's limits
  (`hatpulse.limits.toml`) and `pending`, the open items; `tests/faults/` the planted faults;
- `doc/design-notes.md` every design failure met, with its cause, fix and run, and the records;
  `doc/design_review.rst` the review table.
