* drv: driver delay from a to g, g's edges and the g to gb skew on the core alone, 1 Gpps, range 0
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

* g's own edges, 10 to 90 %
let v10 = 0.1 * vnom
let v90 = 0.9 * vnom
meas tran tg_fall90 when v(xdut.g)=$&v90 fall=1
meas tran tg_fall10 when v(xdut.g)=$&v10 fall=1
meas tran tg_rise10 when v(xdut.g)=$&v10 rise=1
meas tran tg_rise90 when v(xdut.g)=$&v90 rise=1
let g_fall_ps = (tg_fall10 - tg_fall90) * 1e12
let g_rise_ps = (tg_rise90 - tg_rise10) * 1e12

* gb's edges, 10 to 90 %
meas tran tgb_rise10 when v(xdut.gb)=$&v10 rise=1
meas tran tgb_rise90 when v(xdut.gb)=$&v90 rise=1
meas tran tgb_fall90 when v(xdut.gb)=$&v90 fall=1
meas tran tgb_fall10 when v(xdut.gb)=$&v10 fall=1
let gb_rise_ps = (tgb_rise90 - tgb_rise10) * 1e12
let gb_fall_ps = (tgb_fall10 - tgb_fall90) * 1e12
print a_to_g_fall_ps a_to_g_rise_ps skew_start_ps skew_end_ps g_low_ps g_fall_ps g_rise_ps
print gb_rise_ps gb_fall_ps
.endc
