* core: discharge time of vs on the drawn core alone, one 1 bit at 1 Gpps in range 0
.include stim/sources.spice
.include ../ip/hp_core.spice
.include ../ip/hp_shaper.spice
.param tr=20p t1=0.3n tpc=250p

* supply: one bond wire; VDDD and VDDA joined as in the macro
vsup vdd_src 0 {vdd}
xbond vdd_src VDD hp_bondwire
vbuf vddb 0 {vdd}

* a: low for one charge window
va a_i 0 pwl(0 {vdd} {t1} {vdd} {t1+tr} 0 {t1+tpc} 0 {t1+tpc+tr} {vdd})
xba a_i a vddb 0 hp_srcbuf

* range 0: r1 low, r1_n high
xr1 r1 vddb vddb 0 sg13g2_inv_1
xr1n r1_n r1 vddb 0 sg13g2_inv_1

xdut a r1 r1_n vs VDD VDD 0 hp_core
xsh vs out 0 hp_shaper
rant out 0 50

.csparam vnom={vdd}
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
