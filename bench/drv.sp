* drv: driver delay from a to g and the g to gb skew on the core alone, one 1 bit at 1 Gpps, range 0
.include core_common.inc

* the core, with VDDA joined to VDD as in the macro
xdut a r1 r1_n vs VDD VDD 0 hp_core

.save v(a) v(xdut.g) v(xdut.gb)
.control
tran 1p 3n
let v50 = 0.5 * vnom

* window start: a falls, g falls, gb rises
meas tran ta_fall when v(a)=$&v50 fall=1
meas tran tg_fall when v(xdut.g)=$&v50 fall=1
meas tran tgb_rise when v(xdut.gb)=$&v50 rise=1

* window end: a rises, g rises, gb falls
meas tran ta_rise when v(a)=$&v50 rise=1
meas tran tg_rise when v(xdut.g)=$&v50 rise=1
meas tran tgb_fall when v(xdut.gb)=$&v50 fall=1

let a_to_g_fall_ps = (tg_fall - ta_fall) * 1e12
let a_to_g_rise_ps = (tg_rise - ta_rise) * 1e12
let skew_start_ps = (tgb_rise - tg_fall) * 1e12
let skew_end_ps = (tgb_fall - tg_rise) * 1e12
let g_low_ps = (tg_rise - tg_fall) * 1e12
print a_to_g_fall_ps a_to_g_rise_ps skew_start_ps skew_end_ps g_low_ps
.endc
