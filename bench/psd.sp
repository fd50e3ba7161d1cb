* psd: whole Hatpulse at {rng}, four rates per range, spectra from the PSD tool
.include common.inc
.include stim/prbs7.inc
.include stim/prbs5_lead8_data.inc
.include stim/prbs5_lead4_data.inc
.include stim/prbs5_data.inc
.param tb=1n tr=20p t0=100p rng=0 pat=8
* data: PRBS5 with 8, 4 or 3 lead-in bits (pat = 8, 4, 3). clk, en and rst come from prbs7.inc,
* whose own data PRBS7 read the same figures at the top rates for more than three times the run
* time (doc/design-notes.md, "PRBS7 at the top rates").
bdsel data_s 0 v = {pat} > 5 ? v(data5_lead8_i) : ({pat} > 3.5 ? v(data5_lead4_i) : v(data5_i))
* step grid of the same pattern and rate; 1 Gpps has none and runs at a plain 2 ps bound
bgsel grid_s 0 v = {pat} > 5 ? 0 : ({pat} > 3.5 ? v(grid5_lead4_0500_i) : ({tb} < 4.5e-9 ? v(grid5_0250_i)
+ : ({tb} < 7.5e-9 ? v(grid5_0200_i) : ({tb} < 15e-9 ? v(grid5_0100_i) : v(grid5_0050_i)))))
xgrid grid_s 0 hp_stepgrid fg=18g
ren en_i en {rpin}
.csparam tstop8={t0+nbits_prbs5_lead8_data*tb}
.csparam tstop4={t0+nbits_prbs5_lead4_data*tb}
.csparam tstop3={t0+nbits_prbs5_data*tb}
.csparam tlead8={t0+8*tb}
.csparam tlead4={t0+4*tb}
.csparam r1sel={rng}
.csparam vnom={vdd}
.save v(out) v(clk) v(data) v(en) v(VDD)
.control
* Step control. The step grid (carriers at 18 GHz) holds the step near 2.4 ps through the kick
* and the discharge of every pulse, and ngspice's error control with a 100 ps bound takes the
* idle time between. 1 Gpps, where the windows would cover every cycle, runs at a plain 2 ps
* bound. Both read psd_peak within 0.031 dB of a 1.5 ps bound at the rows' worst points, where
* the 4.8 ps grid and the 5 ps bound read up to 0.30 dB off (doc/design-notes.md, "PSD step
* control" and "PSD step error at the worst points").
if r1sel < 0.5
  alterparam tb=1n
  alterparam pat=8
  reset
  tran 2p $&tstop8 0 2p
  write psd_1000.raw v(out) v(clk) v(data) v(en)
  meas tran vddmin_top min v(VDD) from=$&tlead8 to=$&tstop8
  let droop_pct = (vnom - vddmin_top) / vnom * 100
  print droop_pct
  alterparam tb=2n
  alterparam pat=4
  reset
  tran 5p $&tstop4 0 100p
  write psd_0500.raw v(out) v(clk) v(data) v(en)
  alterparam tb=5n
  alterparam pat=3
  reset
  tran 5p $&tstop3 0 100p
  write psd_0200.raw v(out) v(clk) v(data) v(en)
  alterparam tb=10n
  reset
  tran 5p $&tstop3 0 100p
  write psd_0100.raw v(out) v(clk) v(data) v(en)
else
  alterparam tb=2n
  alterparam pat=4
  reset
  tran 5p $&tstop4 0 100p
  write psd_0500.raw v(out) v(clk) v(data) v(en)
  meas tran vddmin_top min v(VDD) from=$&tlead4 to=$&tstop4
  let droop_pct = (vnom - vddmin_top) / vnom * 100
  print droop_pct
  alterparam tb=4n
  alterparam pat=3
  reset
  tran 5p $&tstop3 0 100p
  write psd_0250.raw v(out) v(clk) v(data) v(en)
  alterparam tb=10n
  alterparam pat=3
  reset
  tran 5p $&tstop3 0 100p
  write psd_0100.raw v(out) v(clk) v(data) v(en)
  alterparam tb=20n
  reset
  tran 5p $&tstop3 0 100p
  write psd_0050.raw v(out) v(clk) v(data) v(en)
end
.endc
