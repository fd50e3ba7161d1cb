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

The circuit is hand-written SPICE on the kit's devices, one block a file in `ip/`; nothing is drawn
yet. Every figure below comes from the **schematic** (ngspice, kit models, junction areas from the
kit, estimated wire loads, the shaper's coil as a lumped L with Q = 10).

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
| hp_drv | ip/hp_drv.spice | tapered four-stage driver to g; a gated chain to gx (range-1 discharge segment, still in range 0); complements gb, gxb for the feedthrough dummies; damped local decap |
| hp_sw | ip/hp_sw.spice | two charging segments, each a range-select PMOS, a PMOS switch on g and an rppd resistor; the range-1 segment narrower |
| hp_bank | ip/hp_bank.spice | cap_cmim Ce0, and Ce1 on a bottom-plate NMOS switch closed by r1 |
| hp_dis | ip/hp_dis.spice | base NMOS discharge segment on g, range-1 segment on gx, half-size dummies on gb, gxb |
| hp_shaper | ip/hp_shaper.spice | C-L-C band-pass match from the discharge device's R_on to 50 ohm (cap_cmim C1, C2; the coil as L with series R) |
| hatpulse | ip/hatpulse.spice | the top, `hatpulse clk data en rst_n rng out VDD VSS`, with the estimated wire loads |

## Results

Figures from `signoff run signoff/hatpulse.toml` on this circuit (the whole sign-off: every row at
the five corners, schematic, 3339 s wall on an 8-core machine). That run was made before
signoff/pending was written, so its verdict line read SIGNOFF FAIL; CI runs the same sign-off with
the pending list in place: on a clean clone it ended SIGNOFF OPEN, function_tt met, with the same
figures value for value (2905 s; docs/design-notes.md, Records). **Every figure is from the schematic**; none is from the model or an extracted layout. Corners:
tt (1.2 V, 27 C), ss_cold / ss_hot (1.08 V, -40 / 85 C, slow passives), ff_cold / ff_hot (1.32 V,
fast passives). Range 0 runs at 100, 200, 500, 1000 Mpps, range 1 at 50, 100, 250, 500 Mpps.

| row | limit | tt (worst) | worst corner | status |
|---|---|---|---|---|
| function_tt: one pulse per 1 bit, none per 0 or disabled, tt | 0 bits | 0 | - | met |
| function: the same at every corner | 0 bits | 0 | 32 (ss_hot), 16 (ss_cold) | missed at ss; pending |
| psd_peak_max | <= -41.3 dBm/MHz | -48.41 (range 0, 500 M) | -45.50 (ff_cold, range 0, 500 M) | met |
| psd_peak_min | >= -56 dBm/MHz | -51.99 (range 1, 50 M) | -56.56 (ss_hot, range 0, 100 M) | missed at ss_hot; pending |
| psd_spread (per range) | <= 3 dB | 3.04 (range 0), 2.15 (range 1) | 3.40 (ss_hot, range 0) | missed in range 0 at tt, ss; pending |
| band_width (-10 dB) | >= 1.5 GHz | 3.30 (range 1) | 2.89 (ss_cold, range 1) | met |
| band_low_edge | 3.1 to 10.6 GHz | 3.29 (range 0, 1 G) | 3.04 (ss_cold, range 0, 1 G) | missed at ss, 1 Gpps; pending |
| band_high_edge | 3.1 to 10.6 GHz | 8.79 (range 0) | 9.54 (ff_cold, range 0) | met |
| energy_per_pulse (1 Gpps, range 0, tt) | <= 1.2 pJ | 1.181 (driver 0.798, logic 0.155, charge 0.227) | - | met |
| psd_mismatch_sigma (30 samples, 100 M, range 0, tt) | <= 0.5 dB | 0.103 | - | met |
| tau_ratio (lowest rate of each range) | >= 1.35 | 2.01 (range 1) | 1.60 (ff_cold, range 1) | met |
| model_agreement | <= 1 dB | - | - | model not built; pending |
| logic_failures, logic_unknown_after_reset | 0 | - | - | logic RTL not built; pending |
| flow_route_violations, flow_setup_slack, flow_hold_slack | 0, >= 0 ns | - | - | flow not built; pending |
| reject_2ghz (stretch) | >= 15 dB | 20.2 | 18.9 (ss_hot, range 0) | met |
| psd_spread_stretch (stretch) | <= 1.5 dB | 3.04 | 3.40 (ss_hot, range 0) | missed |

Other figures of the same run (printed by the benches, no row of their own): dt_ps (charge window
lost) 57 / 33 at tt (range 0 / 1), up to 123 / 56 at ss_hot / ss_cold; kick_mv (feedthrough at the top
rate) 2.7 / 1.6 at tt, 12.2 % of Vc at ss_cold in range 0; VDD droop at the top rate 0.81 % / 1.66 %
at tt, up to 1.93 % (ff, range 1). The design failures behind each miss and the plan's budgets that
do not hold are in docs/design-notes.md; the review table is docs/review.md.

## Commands

    make signoff     # the main job: signoff run signoff/hatpulse.toml, every row at every corner
    make check       # the tests (pytest of the PSD tool, func measure and stimulus generator),
                     # then signoff run on every configuration in signoff/; .ci/run calls this

`make signoff` and `make check` need `signoff`, the sign-off command installed on the design machine
(`signoff help`), with ngspice and the IHP SG13G2 kit under `$PDK_ROOT`. Its last line is the verdict:
only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`, which CI prints; the macro is not signed off while a row stands there.

Other targets: `make stim` regenerates the stimulus patterns in bench/stim/ (committed, with their
generator `bench/stim/gen_patterns.py`); `make psd-r1-timed` times one range-1 psd run at tt.

## Layout of the repository

- `ip/` the circuit, one block a file; `bench/` the ngspice benches (func, psd, tau, energy, mc and the
  shaper block bench) and their stimulus;
- `hatpulse/` the PSD tool (ngspice raw reader, OOK line PSD and band of the averaged pulse) and the
  func bench's measure; `tests/` their tests, `tests/cases/` the inputs the project writes;
- `signoff/` the sign-off configuration, the specification's limits (`hatpulse.limits.toml`) and
  `pending`, the open items;
- `docs/design-notes.md` every design failure met, with its cause, fix and run, and the records;
  `docs/review.md` the review table.
