* RC low-pass (R = 1 kohm, C = 1 pF, tau = 1 ns): a step and an AC sweep, each written as
* binary and ascii raw files, and both plots appended into one file. Run by tests/test_raw.py
* in a temporary folder to check hatpulse.raw against ngspice's own output.
v1 in 0 dc 0 ac 1 pwl(0 0 1n 0 1.001n 1)
r1 in out 1k
c1 out 0 1p
.control
set num_threads=1
tran 5p 10n
set filetype=binary
write rc_tran_bin.raw
set filetype=ascii
write rc_tran_asc.raw
ac dec 10 1e6 1e11
set filetype=binary
write rc_ac_bin.raw
set filetype=ascii
write rc_ac_asc.raw
set filetype=binary
set appendwrite
setplot tran1
write rc_both.raw
setplot ac1
write rc_both.raw
.endc
.end
