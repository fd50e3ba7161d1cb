* mc: whole Hatpulse, 100 M pulses/s, range 0, PRBS5; psd_peak once per mismatch sample
*
* signoff draws each sample (samples = 30 in the row, fixed seeds); the deck holds no seed. The post
* step (python3 -m hatpulse.psd) prints psd_peak of this sample; the row judges its sigma.
* The step is left to ngspice's error control (no forced maximum): its bias on psd_peak (about
* -0.1 dB against a 5 ps step at tt) is the same in every sample, so the sigma is not moved.
.include common.inc
.include stim/prbs5.inc
.param tb=10n tr=20p t0=100p rng=0
vdsel data_s data_i 0
.csparam tstop={t0+nbits_prbs5*tb}
.save v(out) v(clk) v(data) v(en)
.control
tran 50p $&tstop
write mc_0100.raw v(out) v(clk) v(data) v(en)
.endc
