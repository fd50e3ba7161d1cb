* psd: whole Hatpulse at {rng}, four rates per range; post step: the PSD tool
*
* Range 0: 1000, 500 M (PRBS7), 200, 100 M (PRBS5); range 1: 500, 250 M (PRBS7), 100, 50 M (PRBS5).
* PRBS7 at the top two rates, PRBS5 below (enough windows after the 8 dropped bits at a quarter
* of the time). Each transient is written to its own raw file, psd_<rate>.raw; the post step
* (python3 -m hatpulse.psd) prints psd_peak, the band (bw10_ghz, f_lo_ghz, f_hi_ghz) and rej_2g_db
* for every rate, then spread_db over the four. The deck prints droop_pct, the VDD droop at the
* macro pin at the range's top rate (minimum of v(VDD) after the lead-in against {vdd}, F8).
* The step is bounded at 5 ps, about 33 points a period of the ~6 GHz ringing: with ngspice's
* error control alone (median step 6-8 ps in the ringing) psd_peak read 0.13 dB higher at tt,
* range 0; the bound costs about 1.7 times the run time.
.include common.inc
.include stim/prbs7.inc
.include stim/prbs5_data.inc
.param tb=1n tr=20p t0=100p rng=0 pat7=1
* stimulus data: PRBS7 (data_i) or PRBS5 (data5_i); clk, en and rst are the same in both files
bdsel data_s 0 v = {pat7} > 0.5 ? v(data_i) : v(data5_i)
.csparam tstop7={t0+nbits_prbs7*tb}
.csparam tstop5={t0+nbits_prbs5_data*tb}
.csparam tlead={t0+8*tb}
.csparam r1sel={rng}
.csparam vnom={vdd}
.save v(out) v(clk) v(data) v(en) v(VDD)
.control
if r1sel < 0.5
  alterparam tb=1n
  alterparam pat7=1
  reset
  tran 5p $&tstop7 0 5p
  write psd_1000.raw v(out) v(clk) v(data) v(en)
  meas tran vddmin_top min v(VDD) from=$&tlead to=$&tstop7
  let droop_pct = (vnom - vddmin_top) / vnom * 100
  print droop_pct
  alterparam tb=2n
  reset
  tran 5p $&tstop7 0 5p
  write psd_0500.raw v(out) v(clk) v(data) v(en)
  alterparam tb=5n
  alterparam pat7=0
  reset
  tran 5p $&tstop5 0 5p
  write psd_0200.raw v(out) v(clk) v(data) v(en)
  alterparam tb=10n
  reset
  tran 5p $&tstop5 0 5p
  write psd_0100.raw v(out) v(clk) v(data) v(en)
else
  alterparam tb=2n
  alterparam pat7=1
  reset
  tran 5p $&tstop7 0 5p
  write psd_0500.raw v(out) v(clk) v(data) v(en)
  meas tran vddmin_top min v(VDD) from=$&tlead to=$&tstop7
  let droop_pct = (vnom - vddmin_top) / vnom * 100
  print droop_pct
  alterparam tb=4n
  reset
  tran 5p $&tstop7 0 5p
  write psd_0250.raw v(out) v(clk) v(data) v(en)
  alterparam tb=10n
  alterparam pat7=0
  reset
  tran 5p $&tstop5 0 5p
  write psd_0100.raw v(out) v(clk) v(data) v(en)
  alterparam tb=20n
  reset
  tran 5p $&tstop5 0 5p
  write psd_0050.raw v(out) v(clk) v(data) v(en)
end
.endc
