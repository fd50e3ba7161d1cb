# Hatpulse review table

The project's own record of the design-review findings on the plan (F1-F10) and of the three cases
of the second review of the plan (C1-C3): for each, the test or run that answers it and its status
now. "Schematic" means the whole circuit with every block as transistors and estimated wire loads;
nothing is drawn yet. The figures come from the sign-off run named in README.md unless a line names
another run.

| id | finding, briefly | test or run | status |
|---|---|---|---|
| F1 | The level was set with a shaper step gain of 1.5; the step reaches the shaper behind R_on, and a realistic match gets k ~ 0.3 of the available power, so range 1 at 50 Mpps, ss, would sit near -60 dBm/MHz | shaper block bench (`signoff sim signoff/hatpulse.toml shaper --corner tt` / `ss_cold`): k, band, 2 GHz rejection per range; psd_peak_min at every corner | bench built; k = 0.39 (range 0) and 0.22 (range 1) at tt, range 1 below the 0.3 budget (design-notes); psd_peak_min over every corner: lowest -56.56 dBm/MHz (ss_hot, range 0, 100 M), missed, pending; range 1 lowest -55.77 (ss_hot), held |
| F2 | g's edge couples a fixed, same-sign step into vs one Tpc before the main step; it lifts the top-rate level | tau bench prints kick_mv and kick_pct at each range's top rate; psd_spread | complementary outputs gb/gxb, half-size dummies on vs and a slow g fall built (the plan's fallback): kick 2.7 mV (6.2 % of Vc) range 0, 1.6 mV (3.0 %) range 1 at tt; 12.2 % at ss_cold range 0, over the 8 % budget (pending); spread met in range 1 at every corner, missed in range 0 at tt and ss (pending) |
| F3 | The real charge window is 30-45 ps shorter than D Tb; the model must use Tpc = D Tb - dt | tau bench fits tau_p and dt from the lowest and the top rate and prints dt_ps at every corner | bench built; dt_ps 57 / 33 at tt (range 0 / 1), 41-123 over the corners (worst ss_hot, range 0); the model itself is not built yet (pending) |
| F4 | Windows opening at clk rising cut the pulse's tail; averaging 1-windows gives head + half the tail | PSD tool test `test_tail_longer_than_tb` (a ring longer than Tb, three bit orders, lines within 0.1 dB of analytic) | passes; the same test shows a 1-windows-only average misses |
| F5 | The planned tau_ratio fault (range-0 resistor at half length) would pass; plant it in the range-1 segment | [[fault]]: range-1 segment resistor at half length -> tau_ratio | not built yet (pending `fault_tau_ratio`); tau_ratio now holds at every corner (lowest 1.60, ff_cold, range 1), so the fault can come with the corner work |
| F6 | A kick-only pulse passes a half-mean energy test at the top rates | func bench: each range's lowest and top rate, energy after clk falling only, a -56 dBm/MHz floor; PSD tool tests `test_func.py` (energy before the discharge only -> errors; a -60 dBm/MHz train -> every 1 an error); [[fault]] hp_dis base gate from the third stage -> function | measure and tests built and passing; function_tt met; function missed at ss_cold / ss_hot (pending); the planted fault is not built yet (pending) |
| F7 | CI over 30 minutes from PRBS7 at every rate and corner | PRBS7 only at the top two rates, PRBS5 below; one range-1 psd run at tt timed; CI wall time recorded | PRBS5/PRBS7 split built; range-1 psd run at tt: 1787 s wall; whole sign-off 3339 s, over the 30 min aim (pending `ci_wall_time`); records in docs/design-notes.md |
| F8 | Supply droop through the bond wire at the top rate costs 0.3-0.6 dB and rings | psd prints droop_pct at each range's top rate; decap with damping in hp_drv | droop_pct printed per corner: range 0 0.66-0.93 %, held; range 1 1.39-1.93 %, over the 1 % budget (pending `budget_droop_range1`) |
| F9 | Driver energy was under-estimated (the chain's self-load) | energy bench prints pj_per_pulse with logic_pj, drv_pj, charge_pj | energy row met: 1.181 pJ at tt (driver 0.798, logic 0.155, charge 0.227); the driver's 0.4 pJ and the logic's 0.1 pJ budgets are not met (pending `budget_*`) |
| F10 | A high-pass shaper leaves the upper band edge to the vs fall time; ff pushes it past 10.6 GHz | shaper block bench at tt and ss (and ff_hot): band edges per range; band rows at ff_cold / ff_hot | block bench: edges 3.6-10.1 GHz at ss_cold and ff_hot in range 0 (the upper edge rides on R_on C_vs), range 1 3.8-8.9 GHz; whole circuit: upper edge at most 9.54 GHz (ff_cold, range 0), held; lower edge 3.04 GHz at ss, range 0, 1 Gpps, missed (pending) |
| C1 | The PSD, band, spread and energy rows bind on extracted transistors but a configuration of kind models would pass them on the schematic, where the drawn straps' resistance (range 1: +2 ohm on 3 ohm -> -2.2 dB) is counted nowhere | from step 2 the psd and energy benches run the whole circuit with the extracted core, inter-block wiring included, and feed the locked rows; a wire load is dropped only where extraction replaces it | held for the plan; not built yet (no layout): the rule stands in signoff/pending under `extracted_core`, and every figure here is marked schematic |
| C2 | One figure psd_peak serves a max and a min row over four rates; a summary value would hide a breach of either | the PSD tool prints psd_peak (and the band figures) once per rate, and signoff judges every printed value against both rows; test `test_cli_form_and_spread_two_rates` checks one set of figures per file | fixed (the sign-off reports "8 values from ... to ..." per row) |
| C3 | A fixed 3 ns band window closes before the pulse at 50 and 100 Mpps (the discharge comes Tb/4 after the window opens) | band window = clk high time + 3 ns at every rate; test `test_band_delayed_pulse_50mpps` (pulse 5 ns after the window opens, with a feedthrough blip) | fixed |

Also checked by the plan's reviewers and not re-run here: the logic's phasing, vs held at 0 through
0 bits, en = 0 and reset (the func bench's disabled and zero bits exercise it at tt), the OOK line
formula, the corner list and the mismatch estimate.
