* func: whole Hatpulse, each range at its lowest and top rate, PRBS5 then en = 0 (bit errors)
.include common.inc
.include stim/func_prbs5.inc
.include stim/func_prbs5_lead4_data.inc
.include stim/func_prbs5_lead3_data.inc
.param tb=1n tr=20p t0=100p rng=0 pat=8
* pattern with 8, 4 or 3 lead-in bits
bdsel data_s 0 v = {pat} > 5 ? v(data_i) : ({pat} > 3.5 ? v(data_func_lead4_i) : v(data_func_lead3_i))
besel en_s 0 v = {pat} > 5 ? v(en_i) : ({pat} > 3.5 ? v(en_func_lead4_i) : v(en_func_lead3_i))
xben en_s en vddb 0 hp_srcbuf
.csparam tstop8={t0+nbits_func_prbs5*tb}
.csparam tstop4={t0+nbits_func_prbs5_lead4_data*tb}
.csparam tstop3={t0+nbits_func_prbs5_lead3_data*tb}
.save v(out) v(clk) v(data) v(en) v(rng)
.control
* no step bound: the measure needs each bit's energy, not the spectrum
alterparam rng=0
alterparam tb=10n
alterparam pat=3
reset
tran 50p $&tstop3
write func_r0_0100.raw v(out) v(clk) v(data) v(en) v(rng)
alterparam tb=1n
alterparam pat=8
reset
tran 50p $&tstop8
write func_r0_1000.raw v(out) v(clk) v(data) v(en) v(rng)
alterparam rng=1
alterparam tb=20n
alterparam pat=3
reset
tran 50p $&tstop3
write func_r1_0050.raw v(out) v(clk) v(data) v(en) v(rng)
alterparam tb=2n
alterparam pat=4
reset
tran 50p $&tstop4
write func_r1_0500.raw v(out) v(clk) v(data) v(en) v(rng)
.endc
