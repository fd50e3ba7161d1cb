* mc: whole Hatpulse, 100 M pulses/s, range 0, PRBS5, psd_peak once per mismatch sample
.include common.inc
.include stim/prbs5.inc
.param tb=10n tr=20p t0=100p rng=0
vdsel data_s data_i 0
ren en_i en {rpin}
.csparam tstop={t0+nbits_prbs5*tb}
.save v(out) v(clk) v(data) v(en)
.control
* no seed here, signoff draws each sample. No step bound either, because the step's bias on
* psd_peak is the same in every sample
tran 50p $&tstop
write mc_0100.raw v(out) v(clk) v(data) v(en)
.endc
