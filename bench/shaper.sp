* shaper: block bench of the pulse shaper at each range's discharge resistance (printed, no row)
.include ../ip/hp_dis.spice
.include ../ip/hp_bank.spice
.include ../ip/hp_shaper.spice
.param vdd=1.2

vgate on 0 {vdd}
* the AC source sits in hp_dis's source lead, so out / v(src) is H(f) of the discharge step
* range 0: base segment on (g), range-1 segment off, Ce1 out, dummies off
vsrc0 src0 0 dc 0 ac 1
xdis0 on 0 0 0 vs0 src0 hp_dis
xbank0 vs0 0 0 hp_bank
xsh0 vs0 out0 0 hp_shaper
rl0 out0 0 50
* range 1: range-1 segment on alone (g is held low in range 1), Ce1 in
vsrc1 src1 0 dc 0 ac 1
xdis1 0 on 0 0 vs1 src1 hp_dis
xbank1 vs1 on 0 hp_bank
xsh1 vs1 out1 0 hp_shaper
rl1 out1 0 50
* R_on: 20 mV on vs, current into the drain
vt0 d0 0 0.02
xdt0 on 0 0 0 d0 0 hp_dis
vt1 d1 0 0.02
xdt1 0 on 0 0 d1 0 hp_dis

.control
ac lin 4000 0.25e9 20e9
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
op
let ron0 = 0.02 / (-i(vt0))
let ron1 = 0.02 / (-i(vt1))
* |H| at the peak from |G|^2 = |H|^2 / f^2 (in dB): |H| = 10^((pk + 20 log f)/20)
* power share k = 4 R_on |H|^2 / 50 at the peak
let k0 = 4 * ron0 * (10^((ac1.pk0 + 20 * log10(ac1.fpk0)) / 20))^2 / 50
let k1 = 4 * ron1 * (10^((ac1.pk1 + 20 * log10(ac1.fpk1)) / 20))^2 / 50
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
