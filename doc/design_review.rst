Hatpulse design review
======================

This table is the project's record of the findings against the Hatpulse plan: the review before
design (F1 to F10), the three cases of the second review (C1 to C3), the plan's revisions after the
first sign-off of the whole circuit at all five corners (R1 to R8) and the review of those revisions
(V1 to V5), then the revisions after the first sign-off on the extracted core (R9 to R15), their
review (W1 to W5) and the spread at the low supply (D1). Each row gives the case that fails, the
fix, the test or run that settles it and where it stands. Severity is high when a binding row of the
specification fails, medium when one of the plan's budgets or margins fails, and low for a
measurement or cost issue.

.. list-table::
   :header-rows: 1
   :widths: 4 24 6 24 20 22

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - F1
     - At ss, range 1, 50 Mpps, the line level comes out near -60 dBm/MHz against the
       -56 dBm/MHz floor of psd_peak_min, because the level was planned with a shaper step gain of
       1.5 that a step delivered behind R_on cannot reach.
     - high
     - The level is worked out from the step as a Thevenin source behind R_on (about 9 ohm in
       range 0, and 2.2 ohm in range 1, where a second discharge segment on gx is added), and the
       shaper matches R_on to 50 ohm as a band-pass.
     - Shaper block bench at tt and ss_cold (k, band and 2 GHz rejection for each range),
       psd_peak_min at all corners.
     - Bench built, now on the drawn core (vs loaded as the extraction loads it). k is 0.40 in
       range 0 and 0.25 in range 1 at tt with the coil at Q = 10 at the pulse's peak and the loop
       resistors, so range 1 is below the 0.3 budget (pending ``budget_shaper_k_range1``).
       psd_peak_min is missed on the extracted core at the converged step, -56.078 dBm/MHz
       (ss_hot, range 0, 100 Mpps; pending).
   * - F2
     - At 1 Gpps in range 0 the edge of g couples a fixed step into vs one Tpc ahead of the main
       step, against a Vc of only 35 to 50 mV, which moves the 1 Gpps line 4 to 5 dB away from the
       200 Mpps line and breaks psd_spread.
     - high
     - The kick may be at most 8 % of Vc at the highest rate of either range. gb and gxb,
       complements of g and gx with 5 ps of skew allowed, drive dummy NMOS of half size on vs, and
       g falls slowly (about 108 ps at tt).
     - Tau bench kick_mv and kick_pct at the highest rate of each range, psd_spread at all corners.
     - Built. On the extracted core with its loop resistors the kick is 9.7 % of Vc in range 0 and
       2.2 % in range 1 at tt, and 19.5 % at ss_hot in range 0, over the budget (pending
       ``budget_kick``). psd_spread is missed at the converged step, 3.059 dB (tt, range 0;
       pending).
   * - F3
     - At 500 Mpps and 1 Gpps the model reads 1.0 to 1.7 dB above the circuit and fails
       model_agreement, because the charge window the circuit actually gets is 30 to 45 ps short
       of Tb/4.
     - high
     - The tau bench charges the bank at the lowest and the highest rate of each range and fits
       both tau_p and dt, and the model takes Tpc = Tb/4 - dt.
     - Tau bench dt_ps at every corner, model_agreement.
     - Bench built. dt_ps is 59 / 45 at tt (range 0 / 1) and 44 to 123 over the corners (worst
       ss_hot, range 0). The model is not built yet (pending).
   * - F4
     - At 1 Gpps the discharge falls about 0.6 ns after the 1 ns window opens at clk rising, so
       the window cuts off the ring, and an average over the windows of 1 bits puts the lines up to
       1.1 dB off depending on the bit order.
     - low
     - The lines come from the mean over every window, taken period by period and scaled by the
       fraction of 1 bits, which recovers the tail that spills into the next window.
     - PSD tool test ``test_tail_longer_than_tb`` (a ring longer than Tb, three bit orders, lines
       within 0.1 dB of the analytic value).
     - Passes. The same test shows that an average of the 1-bit windows alone misses.
   * - F5
     - Halving the range-0 segment resistor, the fault first planned for tau_ratio, gives a ratio
       of 1.31 to 1.36 against the 1.35 limit and can pass.
     - low
     - The fault halves the range-1 segment resistor instead, whose tau_p sits closer to Tpc, and
       the ratio then falls below 1.35 at all corners.
     - Planted fault that halves the range-1 segment resistor, which must fail tau_ratio.
     - Built. The planted fault halves the range-1 segment resistor in the schematic, and so in the
       drawn core, and its build step redraws and extracts the core. tau_ratio in range 1 falls from
       1.82 to 1.12 at tt and to 0.89 and 0.91 at ff_cold and ff_hot on the extraction, so the
       fault is caught (at ss it stays at 1.38 to 1.43). Without it tau_ratio holds at all
       corners on the extracted core (lowest 1.47, ff_cold, range 1).
   * - F6
     - At 500 Mpps and 1 Gpps the true step is only 40 to 80 mV, so a pulse made of the kick alone
       passes a half-mean energy test, and the function fault is caught only by the -56 dBm/MHz
       floor.
     - low
     - The func bench covers the lowest and the highest rate of each range, counts a 1 only from
       energy after clk falls, and fails every 1 when the mean pulse is under the -56 dBm/MHz
       floor.
     - Measure tests in ``tests/test_func.py`` (energy only before the discharge gives errors, a
       -60 dBm/MHz train makes every 1 an error). Planted fault with hp_dis's base gate fed from
       the third driver stage, which must fail function.
     - Measure and tests built and passing. On the extracted core function_tt is met (0 bits) and
       function is missed at ss_hot (16 bits, range 0 at 100 Mpps, pending). The planted fault
       (tests/faults/function_dis_gate.patch, schematic and drawn core alike) is listed and
       caught: function_tt reads 55 bits on its extraction.
   * - F7
     - Running PRBS7 for all rates at all corners puts CI well over its 30 minute aim, and the
       range-1 psd run is the longest job.
     - low
     - PRBS7 is kept for the two highest rates of each range and PRBS5 serves the rest, and a
       single psd run of range 1 at tt is timed.
     - ``make psd-r1-timed``, CI wall time recorded.
     - The split was built, then replaced by PRBS5 at every rate, which reads the top rates'
       figures within 0.003 dB of PRBS7 (design notes, "PRBS7 at the top rates"). The range-1 psd
       run at tt was timed (1483 s wall at the 5 ps bound on the schematic, 2001 s of CPU on the
       first extraction). CI took 1107 s of wall time and 109.1 CPU-minutes on a clean clone
       (doc/design-notes.md, Records).
   * - F8
     - At 1 Gpps the driver's edge charge, drawn over the 1 nH bond wire as charging starts, sags
       VDD and rings, and costs 0.3 to 0.6 dB of line level.
     - medium
     - The supply may droop at most 1 % while the bank charges at the highest rate, with a damped
       decap in hp_drv sized for the charge of one edge.
     - Psd bench droop_pct at the highest rate of each range, all corners.
     - Printed per corner. With the decap paths' resistance in the core's netlist range 0 reads
       1.07 to 3.27 % and range 1 3.53 to 8.74 %, over the 1 % budget (pending ``budget_droop``):
       the decap sits 10 to 15 ohm of metal from g's output stage.
   * - F9
     - The driver's energy was estimated without the load of its own chain, and with it
       energy_per_pulse at 1 Gpps, range 0, tt, comes to about 1.1 pJ against the 1.2 pJ row,
       which leaves little for extraction.
     - medium
     - Range 0 drives only the base discharge segment and holds the range-1 stage still, and the
       driver gets its own budget of 0.4 pJ.
     - Energy bench pj_per_pulse with logic_pj, drv_pj and charge_pj.
     - The row is met at 1.157 pJ, tt, schematic (driver 0.809, logic 0.155, charge 0.193). The
       driver's and the logic's budgets are not met (pending ``budget_*``).
   * - F10
     - At ff the upper -10 dB edge follows the fall time of vs and lands at 10.3 to 11.2 GHz, past
       the 10.6 GHz limit of band_high_edge.
     - high
     - The shaper is a band-pass whose own roll-off starts near 9 GHz, with a band of 2.5 GHz or
       more and each edge at least 0.5 GHz within the 3.1 to 10.6 GHz mask at all corners.
     - Shaper block bench at tt, ss_cold and ff_hot (band edges for each range), band rows at
       ff_cold and ff_hot.
     - The block bench gives 3.6 to 10.1 GHz in range 0 at ss_cold and ff_hot (the upper edge set
       by R_on C_vs) and 3.8 to 8.9 GHz in range 1 (earlier sizing). In the whole circuit the band
       lies within 3.14 GHz (ss_cold, range 0, 1 Gpps) and 9.77 GHz (ff_cold, range 0), met at
       every corner on the schematic.
   * - C1
     - The psd, band, spread and energy rows bind on extracted transistors, yet a configuration
       that runs only the schematic passes them, and in range 1 the drawn straps (about 2 ohm on a
       3 ohm R_on) cost about 2.2 dB that is counted nowhere.
     - high
     - From step 2 the psd and energy benches run the whole circuit with the extracted core,
       inter-block wiring included, and feed the locked rows. A wire load is dropped only where
       extraction replaces it.
     - Psd and energy benches on the extracted core.
     - Done. The macro's sign-off runs hp_core as its extraction (``make pex``), and the README
       gives the extracted figures beside the schematic ones. psd_peak_min, psd_spread and
       energy_per_pulse are missed on the extraction (pending).
   * - C2
     - One figure psd_peak serves a max and a min row over four rates, so a summary value could
       hide a breach of either.
     - low
     - The PSD tool prints psd_peak and the band figures once per rate, and the sign-off judges
       every printed value against both rows.
     - ``test_cli_form_and_spread_two_rates`` (one set of figures per file).
     - Fixed. The sign-off reports the 8 values of each row with their range.
   * - C3
     - At 50 and 100 Mpps the discharge comes Tb/4 after the window opens, so a fixed 3 ns band
       window closes before the pulse arrives.
     - low
     - The band window is the clk high time plus 3 ns at every rate.
     - ``test_band_delayed_pulse_50mpps`` (pulse 5 ns after the window opens, with a feedthrough
       blip).
     - Fixed.
   * - R1
     - The level window sits 2.4 dB low, from -56.6 dBm/MHz (ss_hot, range 0, 100 Mpps) to
       -45.5 dBm/MHz (ff_cold, range 0, 500 Mpps), while the energy is 1.18 pJ of the 1.2 pJ row.
     - high
     - R_on about 15 % lower and tau_p closer to 1.4 Tpc at ff, set together with dt (R2, R3) and
       paid for by removing waste in hp_drv (crowbar current in its output stages, and the range-1
       switch gate that loads g while range 0 is selected). Separate VDDD and VDDA pins on hp_core
       let the energy bench still split the energy after extraction.
     - Psd bench psd_peak for all corners, ranges and rates, with 1.5 dB to spare against each
       limit at schematic. Energy bench at tt, 1.05 pJ at schematic. Tau bench tau_ratio at
       ff_cold.
     - Open on the extracted core. At the converged step with the loop resistors psd_peak reads
       -56.078 to -45.122 dBm/MHz, under the floor at ss_hot, range 0, 100 Mpps, and the energy is
       1.2821 pJ against the 1.2 pJ row and the 1.05 pJ margin (pending
       ``hatpulse:spec:psd_peak_min``, ``margin_psd_peak``, ``hatpulse:spec:energy_per_pulse``,
       ``margin_energy``). tau_ratio at the fast corners is at least 1.47 and holds its margin.
   * - R2
     - At 1 Gpps the charge window loses 57 ps at tt and 123 ps at ss_hot of its 250 ps, and the
       kick doubles from 6 % of Vc at tt to 12 % at ss, with 18 ps of skew from g to gb.
     - medium
     - dt is held near (1 - r (1 - exp(-1/r))) Tpc,top, close to 50 ps when r = 2, and tracks it
       within 15 ps at all corners rather than being driven to zero. A single phase splitter
       matched in delay generates gb and gxb, each followed by a taper identical to that of g or
       gx.
     - Tau bench dt_ps and kick_pct at every corner, g to gb skew printed at ss_hot and ff_cold.
     - Open. On the extracted core dt_ps reads 53 ps at tt and 40 to 146 ps over the corners in
       range 0 (tau bench), against a spread of 30 ps, and the kick reaches 19.5 % at ss (pending
       ``dt_tracking``, ``budget_kick``). The phase splitter is built (V5).
   * - R3
     - At ss_hot in range 0, Vc/Tb predicts the 1 Gpps line 4.0 dB under the 100 Mpps line, but
       the psd bench finds it 1.8 dB over, and the range-0 spread is 3.40 dB against the 3 dB row.
     - high
     - The constant output that the gate edge itself makes at discharge, left over after the
       dummies, is measured at each corner and must stay under a tenth of the amplitude of the
       highest-rate pulse. It is included in the 2.5 dB spread budget and in the model.
     - Block run at each corner that starts from vs at 0 V and uses the driver's own edges,
       psd_spread at all corners.
     - Open. The block run is the edge bench (bench/edge.sp, signoff/hp_core.toml), now with
       hp_sw switching and the kick left out: the edge term is 0.209 to 0.483 of the 1 Gpps pulse
       on the extracted core, against 0.1 (pending ``hp_core:spec:edge_term``). psd_spread is
       missed at the converged step, 3.059 dB (tt, range 0; pending).
   * - R4
     - At ss_cold and ss_hot in range 0 the func bench counts 16 and 32 bit errors, because the
       driver's a to g delay of about 470 ps at ss_hot pushes the pulse past the energy window
       that ends at the next clk rise.
     - high
     - The a to g delay must fall to 300 ps or less at ss, and each bit's energy window starts from
       the latency measured on the mean pulse, so that a pulse that arrives late but complete
       counts while a pulse made only of the kick, or one that lands in another bit, is still an
       error.
     - Func bench at every corner with its measure tests (late but complete pulse, pulse in
       another bit), driver a to g delay at ss_hot.
     - Partly met. The windows follow the measured latency, bounded by the corners' latency in
       each range (R13), with the tests of a pulse late but inside the bound, a kick-only output,
       a pulse in the wrong bit, a pulse half a clock late and a discharge on the wrong clock
       edge. The a to g delay on the extracted core is at most 264 / 286 ps (start / end,
       ss_cold) against 300 ps. function misses on the extracted core only at range 0, 100 Mpps,
       ss_hot (16 bits, func's level -56.76 dBm/MHz; pending).
   * - R5
     - Above about 300 Mpps the band windows hold the neighbouring pulses, so a known monocycle's
       edges move 60 to 260 MHz at 1 Gpps with PRBS5, and a pulse arriving over 3 ns after the
       discharge edge leaves the band to be read from numerical noise without any error raised.
     - low
     - The tool solves for the single pulse by a least-squares fit to the known bits (pulses may
       outlast Tb) and raises an error when that pulse's spectrum at n/Tb differs from the line
       levels by over 0.5 dB.
     - ``test_band_monocycle_1gpps_prbs5`` passing as an ordinary test, band rows at 1 Gpps at ss.
     - Fixed. ``test_band_monocycle_1gpps_prbs5`` passes as an ordinary test, with
       ``test_band_correlated_bits`` and ``test_band_pulse_6ns_after_discharge``. band_low_edge is
       met at 1 Gpps at ss (3.14 GHz, ss_cold, range 0). Two band cases stay listed misses.
   * - R6
     - With the blocks extracted one by one, the wiring between them (the discharge loop from vs
       to VSS, the g line) is in no netlist, and the range-1 straps alone would take about 2.2 dB
       off the level.
     - high
     - hp_core (``ip/hp_core.spice``) is the single drawn cell, extracted whole and listed as the
       leaf, with its layout, in the sign-off configuration. Estimated wire loads within the core
       are removed from ``ip/hatpulse.spice``, and every circuit fault patches both the netlist and
       the layout script, then redraws and extracts again.
     - Core bench (``signoff/hp_core.toml``), the whole sign-off on the extracted core, the two
       circuit faults failing their rows on the extracted run.
     - Done. hp_core is drawn, passes ``signoff run signoff/hp_core.toml`` (DRC, LVS, its core,
       driver and edge benches on the extraction; edge_term pending) and is the leaf of the macro's
       sign-off as its extraction with merged fingers (``make pex``). The locked rows' results are
       in README.md.
   * - R7
     - The whole sign-off takes 3339 s on the 8-core machine, mostly in the psd bench at a 5 ps
       step bound, and an extracted core of 1,266 devices (781 of them decap fingers) would make
       each run roughly eight times slower.
     - low
     - Decap and large devices use a few wide fingers, so that the extraction holds 400 devices or
       fewer. ngspice's own error control, or a step bound applied only near each pulse, replaces
       the global 5 ps bound, and the lead-in at low rates is a fixed time. The whole sign-off must
       stay within 120 CPU-minutes.
     - A timed psd run of range 1 on the extracted core, psd_peak compared with the 5 ps
       bound (within 0.1 dB), CPU-minutes of the sign-off run recorded.
     - Partly met. The core extracts to 378 devices, and its parallel fingers are merged into 84
       instances for simulation (same figures to every printed digit on the core bench). psd and
       func hold a fine step only around each pulse below 1 Gpps, the static bench pins run on
       resistors, and the lead-in is a fixed time. The whole CI run takes 109.1 CPU-minutes,
       measured as R15 asks.
   * - R8
     - Feedthrough cancellation depends on how well the dummies match hp_dis, yet the locked
       mismatch row is run at 100 Mpps, where the kick hardly matters, and cannot see a mismatch at
       1 Gpps (Vc 43 mV at tt).
     - medium
     - A 30-sample mismatch run with a fixed seed on the tau bench, reading Vc and the kick at the
       highest rate, is added as a project row.
     - Tau bench mismatch run, 30 samples, at the highest rate of each range.
     - Built as the rows top_rate_vc_mismatch and top_rate_kick_mismatch (tautop bench, range 0).
       Both are met on the extracted core (0.035 sigma/mean, 0.176 mV).
   * - V1
     - In range 0 at tt, tau_p times 0.84 with dt cut from 57 to 40 ps raises the spread from
       3.04 to 3.6 dB, and to about 5.9 dB at ss_hot.
     - high
     - dt is held near the value that offsets the saturation at the lowest rate and tracks it
       within 15 ps over the corners, chosen together with tau_p (R2).
     - Tau bench dt_ps at every corner, psd_spread at all corners.
     - Open, as R2.
   * - V2
     - At ss_hot in range 0, a model built from tau_p, dt, the kick and one conversion factor
       misses the psd bench at both ends of the range by roughly 2 dB, because it leaves out the
       output made at the discharge edge.
     - high
     - The discharge-edge term is measured at each corner by the block run of R3, kept under a
       tenth of the highest-rate pulse and carried into the spread budget and the model.
     - The R3 block run at each corner, model_agreement.
     - Open, as R3: the term is measured at each corner with hp_sw switching and is over a tenth.
       The model is not built.
   * - V3
     - Once every bench runs the extracted hp_core, a patch to ``ip/hp_sw.spice`` changes nothing,
       so the tau_ratio fault is caught nowhere, the gate fault leaves function_tt passing, and a
       single VDD pin hides the energy split.
     - low
     - Every circuit fault patches both the netlist and the layout script and rebuilds the
       extraction, and hp_core keeps VDDD and VDDA apart (R1, R6).
     - Both circuit faults caught by tau_ratio and function_tt with the extracted core, and the
       energy split printed from it.
     - Met. The layout script draws every device and net from the schematic, so a patch of the
       schematic redraws the faulty core, and ``make pex`` extracts it. Both circuit faults are
       listed and caught on the extraction (tau_ratio 1.12 at tt and 0.89 at ff_cold in range 1;
       function_tt 55 bits). hp_core keeps VDDD and VDDA apart.
   * - V4
     - Drawn as it stands, the core extracts to 1,266 devices, 781 of them decap fingers, which
       makes each run about eight times slower and the range-1 psd run longer than 90 minutes.
     - low
     - A few wide fingers (400 devices or fewer), error control instead of one 5 ps bound
       everywhere, checked to 0.1 dB, and the whole sign-off within 120 CPU-minutes (R7).
     - The timed extracted range-1 psd run, CPU time per bench recorded.
     - Met. 378 extracted devices (at most 400), merged into 84 MOS instances for the macro's
       benches. The timed extracted range-1 psd run and the whole extracted sign-off are in
       doc/design-notes.md, Records.
   * - V5
     - Building gb from as many stages as g gives gb the polarity of g, so in range 0 at 1 Gpps
       the dummies would add to the kick instead of cancelling it, and shortening the gb chain
       instead worsens its tracking.
     - medium
     - One phase splitter matched in delay, then equal tapers for g and gb and for gx and gxb, with
       no shortening of the gb chain (R2).
     - g to gb skew on the driver block bench at ss_hot and ff_cold, tau bench kick_pct at every
       corner.
     - Partly met. gb splits off the driver's first stage through two stages and gxb the same off
       gx's chain. The driver bench prints the g to gb skew at every corner: -3.1 to +5.7 ps on the
       extracted core, against the 5 ps budget (pending ``budget_gate_skew``). The kick is at most
       19.5 % (ss_hot, range 0, extracted core), where Vc at 1 Gpps is 15 mV (pending
       ``budget_kick``).
   * - R9
     - The margins of the floor and the spread are smaller than the psd bench's step error: at a
       2 ps step ss_hot, range 0, 100 Mpps reads under the floor and range 0 at ff_hot spreads
       3.2 dB, while the sign-off reads -55.98 dBm/MHz and 3.00 dB, and func reads the floor point
       0.53 dB under psd because its window leaves out the kick.
     - high
     - The worst point of every psd row is run at 2 and 1.5 ps and the sign-off's step control is
       held within 0.05 dB of the 1.5 ps value there; the floor is judged on the lower of psd and
       func; a row that the converged figures show missed is listed as missed.
     - Scratch runs of the worst points at 2 and 1.5 ps (design notes, "PSD step error at the
       worst points"), the whole sign-off at the new step control.
     - Done. The previous control read up to 0.30 dB off (tt, range 0, 1 Gpps). The step grid at
       18 GHz and a 2 ps bound at 1 Gpps, in psd and in func, read within 0.031 dB of 1.5 ps at
       every worst point. The floor (-56.078 dBm/MHz in psd, -56.76 in func) and the spread
       (3.059 dB at tt) are missed and listed as missed.
   * - R10
     - The level is placed by accidents at the corners: at ss the top rate reads 6 to 7 dB over
       Vc/Tb, and only the large dt at ss cancels it.
     - high
     - The model budgets every term at every corner, the discharge-edge term and the kick are cut
       at their source, then dt and tau_p are set from the budget.
     - The model's term table, edge_term, kick_pct, psd at the converged step.
     - Open. Not started; the model is not built.
   * - R11
     - The floor and the energy pull against each other: 1.288 pJ, and 1.2 dB of floor from R_on
       costs 0.17 to 0.27 pJ.
     - high
     - One joint budget; free level first (the coil at Q = 10 at the pulse's peak); energy from the
       logic, the gb arm and the parasitic on vs.
     - Energy bench shares, the joint budget in the design notes.
     - Open. The coil is at Q = 10 at 5.56 GHz (k +0.44 dB in range 0, +0.59 dB in range 1). The
       energy reads 1.2821 pJ (pending).
   * - R12
     - The extraction is capacitance only, so the discharge loop's metal (about 0.8 ohm in range 0
       and 0.3 ohm in range 1) and the decap's path to the driver are simulated nowhere.
     - high
     - The estimates go into the decks as lumped resistors beside the extraction now; the redrawn
       core widens the loop to at most 3 % of R_on.
     - layout/loop_resistors.py in ``make pex`` (tests/test_loop_resistors.py), tau and core
       benches before and after, the whole sign-off with the resistors.
     - First half done: 0.76 ohm (range 0), 0.36 ohm (range 1), 1.60 ohm in Ce1's return and 10
       to 15 ohm on the decap's paths, in the netlist that every bench runs. The loop at 3 % of
       R_on waits for the redrawn core (pending ``loop_resistance``).
   * - R13
     - Measures that pass a wrong circuit: func accepts a discharge on the wrong clock edge, the
       edge bench leaves out hp_sw's channel charge, the shaper bench's vs lacks hp_sw and the
       wiring, the coil is Q = 10 at 6.5 GHz, and one PSD test asserts arithmetic on constants.
     - medium
     - func's window bounded by the corners' latency, the edge term with hp_sw switching, the
       shaper bench on the extracted core, the coil at Q = 10 at the peak, a PSD test that can
       fail, tests of the tau and energy measures.
     - tests/test_func.py (wrong clock edge, half a clock late), tests/test_edge_measure.py,
       tests/test_psd.py (``test_band_monocycle_twice_as_long``), tests/test_tau_measure.py,
       tests/test_energy_measure.py, the shaper bench at tt.
     - Done. The planted gate fault is still caught (55 bits at tt).
   * - R14
     - The layout script is a general generator of 1,383 lines.
     - low
     - A short script that draws this core explicitly with its matching.
     - DRC, LVS and the three faults on the redrawn core.
     - Open. Not started.
   * - R15
     - The sum of the runs' wall times counts waiting, not CPU.
     - low
     - The budget of 120 CPU-minutes is the user plus system time of ``.ci/run``.
     - ``.ci/run`` under /usr/bin/time on a clean clone.
     - Met. ``.ci/run`` on a clean clone took 109.1 CPU-minutes (user plus system) in 1107 s of
       wall time, after the attempts in the design notes ("Sign-off over its 120 CPU-minutes").
   * - W1
     - dt held at 49 to 75 ps everywhere would spread ss_hot, range 0, 4.6 to 5.4 dB.
     - high
     - Budget the rate-dependent lifts and cut them at their source before dt is set.
     - The model's term table, edge_term, kick_pct.
     - Open, as R10.
   * - W2
     - The floor at ss_hot fails in both ranges once the loop's resistance is simulated, and func
       reads 0.53 dB under psd.
     - high
     - Lumped loop resistors first; the floor judged on the lower of psd and func at the converged
       step.
     - psd and func at ss_hot with the resistors, step errors recorded.
     - Confirmed: psd -56.078 and func -56.76 dBm/MHz in range 0 (100 Mpps), psd -55.774 and func
       -55.80 in range 1 (50 Mpps), at the converged step with the resistors. Listed as missed.
   * - W3
     - Energy at most 1.15 pJ and +1.2 dB at the floor cannot both come from R_on.
     - high
     - One joint budget, free level first, energy from the logic, the gb arm and the parasitic on
       vs.
     - Energy bench shares, the joint budget.
     - Open, as R11.
   * - W4
     - With margins set before the core is redrawn and the step error unmeasured, CI would call
       floor and spread met while at 2 ps they miss.
     - medium
     - Honest figures first (R9, R12's resistors, R13, R15), then the model, the short layout
       script with the loop widened, and the placement.
     - The order of work.
     - Followed: the figures are now converged and carry the loop resistance.
   * - W5
     - A fallback could let psd_peak_min and psd_spread rest in pending after they were met.
     - medium
     - A row that the converged figures show missed is listed as missed with that cause and met
       again by the placement; only energy_per_pulse may take the fallback.
     - signoff/pending.
     - Done: psd_peak_min and psd_spread are listed as missed with the converged figures and the
       cause.
   * - D1
     - Range 0's spread fails by more at 1.08 V (ff at -40 and 85 C, tt at 85 C); make crossings
       runs no PSD.
     - high
     - Documents say so.
     - None yet.
     - Open, with psd_spread.

A status is set from the latest whole sign-off run (``signoff run signoff/hatpulse.toml``, every
row at the five corners, with hp_core as its extraction), from ``signoff run signoff/hp_core.toml`` for the drawn core,
or from the bench or test the row names.
