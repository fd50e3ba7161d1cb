* core: discharge time of vs on the drawn core alone, one 1 bit at 1 Gpps in range 0
.include core_common.inc

* the core, with VDDA joined to VDD as in the macro
xdut a r1 r1_n vs VDD VDD 0 hp_core

.save v(vs) v(xdut.g)
.control
tran 1p 3n
let v50 = 0.5 * vnom
* t_dis: g at 50 % to vs at 10 % of its value then
meas tran tg when v(xdut.g)=$&v50 rise=1
meas tran vc find v(vs) at=$&tg
let v10 = 0.1 * vc
meas tran tv when v(vs)=$&v10 fall=1 td=$&tg
let t_dis_ps = (tv - tg) * 1e12
let vc_mv = vc * 1e3
print t_dis_ps vc_mv
.endc
