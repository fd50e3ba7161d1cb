* shaper: the discharge step through the shaper, on the drawn core at rest (printed, no row)
.include ../ip/hp_core.spice
.include ../ip/hp_shaper.spice
.include stim/sources.spice
.param vdd=1.2

* The discharge closes R_on across vs while vs holds Vc, which is a step -Vc/(j 2 pi f) behind
* R_on, or in Norton form a current -Vc/(j 2 pi f R_on) into vs with R_on in place. At rest (a
* high) the discharge segment is on and vs sits at 0 V, so a current i into vs gives
* Z(f) = v(out)/i with every load that the extraction puts on vs, and the step's transfer is
* H(f) = Z(f)/R_on. A step Vc then gives |G|^2 = Vc^2 |H|^2/(2 pi f)^2 at the output. Against the
* step's available power (Vc/(2 pi f))^2/(4 R_on), the share delivered into 50 ohm is
* k = 4 |Z|^2/(50 R_on).

* static pins from kit inverters on a clean bench supply
vbuf vddb 0 {vdd}
xa a 0 vddb 0 sg13g2_inv_1
xlow low vddb vddb 0 sg13g2_inv_1
xhigh high low vddb 0 sg13g2_inv_1

* range 0: r1 low, so g is high and the base segment holds vs at 0 V
vsup0 vdd0_src 0 {vdd}
xbond0 vdd0_src vdd0 hp_bondwire
xcore0 a low high vs0 vdd0 vdd0 0 hp_core
* estimated wire from the core's edge to C1, as in hatpulse_core
cw_vs0 vs0 0 10f
xsh0 vs0 out0 0 hp_shaper
rl0 out0 0 50
iac0 0 vs0 dc 0 ac 1

* range 1: r1 high, so g is held low and gx holds the range-1 segment on, with Ce1 in
vsup1 vdd1_src 0 {vdd}
xbond1 vdd1_src vdd1 hp_bondwire
xcore1 a high low vs1 vdd1 vdd1 0 hp_core
cw_vs1 vs1 0 10f
xsh1 vs1 out1 0 hp_shaper
rl1 out1 0 50
iac1 0 vs1 dc 0 ac 1

.control
ac lin 4000 0.25e9 20e9
* |G|^2 in dB up to a constant: |Z|^2 / f^2
let g0 = db(v(out0)) - db(frequency)
let g1 = db(v(out1)) - db(frequency)
meas ac pk0 max g0
meas ac pk1 max g1
let dg0 = deriv(g0)
let dg1 = deriv(g1)
meas ac fpk0 when dg0=0 fall=1
meas ac fpk1 when dg1=0 fall=1
let lvl0 = pk0 - 10
let lvl1 = pk1 - 10
meas ac flo0 when g0=lvl0 rise=1
meas ac fhi0 when g0=lvl0 fall=last
meas ac flo1 when g1=lvl1 rise=1
meas ac fhi1 when g1=lvl1 fall=last
meas ac g0two find g0 at=2e9
meas ac g1two find g1 at=2e9

* R_on at 10 MHz, where the bank and the shaper's series capacitor are open
ac lin 1 10meg 10meg
let ron0 = real(v(vs0))
let ron1 = real(v(vs1))

* |Z| at the peak from |Z|^2 / f^2 in dB, then k = 4 |Z|^2 / (50 R_on)
let k0 = 4 * (10^((ac1.pk0 + 20 * log10(ac1.fpk0)) / 20))^2 / (50 * ron0)
let k1 = 4 * (10^((ac1.pk1 + 20 * log10(ac1.fpk1)) / 20))^2 / (50 * ron1)
let fpk0_ghz = ac1.fpk0 / 1e9
let fpk1_ghz = ac1.fpk1 / 1e9
let flo0_ghz = ac1.flo0 / 1e9
let fhi0_ghz = ac1.fhi0 / 1e9
let flo1_ghz = ac1.flo1 / 1e9
let fhi1_ghz = ac1.fhi1 / 1e9
let bw0_ghz = (ac1.fhi0 - ac1.flo0) / 1e9
let bw1_ghz = (ac1.fhi1 - ac1.flo1) / 1e9
let rej0_db = ac1.pk0 - ac1.g0two
let rej1_db = ac1.pk1 - ac1.g1two
print ron0 k0 fpk0_ghz flo0_ghz fhi0_ghz bw0_ghz rej0_db
print ron1 k1 fpk1_ghz flo1_ghz fhi1_ghz bw1_ghz rej1_db
.endc
.end
