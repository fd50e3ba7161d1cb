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
* step grid of the same pattern and rate; 1 Gpps has none
bgsel grid_s 0 v = {pat} > 5 ? 0 : ({pat} > 3.5 ? v(grid_func_lead4_0500_i)
+ : ({tb} < 15e-9 ? v(grid_func_lead3_0100_i) : v(grid_func_lead3_0050_i)))
xgrid grid_s 0 hp_stepgrid fg=18g
.csparam tstop8={t0+nbits_func_prbs5*tb}
.csparam tstop4={t0+nbits_func_prbs5_lead4_data*tb}
.csparam tstop3={t0+nbits_func_prbs5_lead3_data*tb}
.save v(out) v(clk) v(data) v(en) v(rng)
.control
* Step control as in the psd bench. The pulse's level decides the floor, so the step grid holds
* the step near 2.4 ps through the kick and the discharge of every pulse below 1 Gpps, and
* ngspice's error control with a 100 ps bound takes the idle time between. 1 Gpps, whose level
* sits well above the floor at every corner, runs on the error control alone.
alterparam rng=0
alterparam tb=10n
alterparam pat=3
reset
tran 5p $&tstop3 0 100p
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
tran 5p $&tstop3 0 100p
write func_r1_0050.raw v(out) v(clk) v(data) v(en) v(rng)
alterparam tb=2n
alterparam pat=4
reset
tran 5p $&tstop4 0 100p
write func_r1_0500.raw v(out) v(clk) v(data) v(en) v(rng)
.endc
