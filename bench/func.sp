* func: whole Hatpulse, each range at its lowest and top rate, PRBS5 then en = 0 (bit errors)
*
* Four transients: range 0 at 100 M and 1 G pulses/s, range 1 at 50 M and 500 M. Each runs
* func_prbs5: 8 lead-in bits (reset in the first two), one PRBS5 period with en = 1, then 16 PRBS
* bits with en = 0. The post step (python3 -m hatpulse.func) counts a 1 bit only if the output
* energy that arrives after its discharge (clk falling edge) exceeds half the mean 1-bit energy,
* counts a 0 or disabled bit with more as an error, and makes every 1 an error when the mean
* after-discharge pulse lies below the -56 dBm/MHz line level: func.bit_errors.
* The step is left to ngspice's error control (no forced maximum): the test needs each bit's
* energy to within a few per cent, not the spectrum.
.include common.inc
.include stim/func_prbs5.inc
.param tb=1n tr=20p t0=100p rng=0
vdsel data_s data_i 0
.csparam tstop={t0+nbits_func_prbs5*tb}
.save v(out) v(clk) v(data) v(en)
.control
alterparam rng=0
alterparam tb=10n
reset
tran 50p $&tstop
write func_r0_0100.raw v(out) v(clk) v(data) v(en)
alterparam tb=1n
reset
tran 50p $&tstop
write func_r0_1000.raw v(out) v(clk) v(data) v(en)
alterparam rng=1
alterparam tb=20n
reset
tran 50p $&tstop
write func_r1_0050.raw v(out) v(clk) v(data) v(en)
alterparam tb=2n
reset
tran 50p $&tstop
write func_r1_0500.raw v(out) v(clk) v(data) v(en)
.endc
