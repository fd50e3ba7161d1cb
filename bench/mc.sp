* mc: whole Hatpulse, 100 M pulses/s, range 0, psd_peak once per mismatch sample
.include common.inc
* Every 4-bit history once (16 bits, 8 ones) rather than a PRBS5 period. At 100 Mpps the pulse
* has died out long before the next bit, so the short pattern reads the same psd_peak.
.include stim/debruijn4.inc
.param tb=10n tr=20p t0=100p rng=0
vdsel data_s data_i 0
ren en_i en {rpin}
.csparam tstop={t0+nbits_debruijn4*tb}
.save v(out) v(clk) v(data) v(en)
.control
* No seed here, signoff draws each sample. The error control with a 100 ps bound is enough,
* because the step's bias on psd_peak is the same in every sample: against 50 ps no sample moved
* by more than 0.004 dB and the sigma by 0.0003 dB.
tran 100p $&tstop
write mc_0100.raw v(out) v(clk) v(data) v(en)
.endc
