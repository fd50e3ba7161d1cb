* edge: output made by the driver's edges alone on the core, against the charged pulse, 1 Gpps, range 0
.include stim/sources.spice
.include ../ip/hp_core.spice
.include ../ip/hp_shaper.spice
.param tr=20p t1=0.3n tpc=250p vcharge={vdd}

* supplies: the driver's from one bond wire; the charging path's from vcharge, 0 V for the edge run
vsup vdd_src 0 {vdd}
xbond vdd_src VDD hp_bondwire
vcha vdda 0 {vcharge}
vbuf vddb 0 {vdd}

* a: low for one charge window
va a_i 0 pwl(0 {vdd} {t1} {vdd} {t1+tr} 0 {t1+tpc} 0 {t1+tpc+tr} {vdd})
xba a_i a vddb 0 hp_srcbuf

* range 0: r1 low, r1_n high
xr1 r1 vddb vddb 0 sg13g2_inv_1
xr1n r1_n r1 vddb 0 sg13g2_inv_1

xdut a r1 r1_n vs VDD vdda 0 hp_core
xsh vs out 0 hp_shaper
rant out 0 50

.csparam vnom={vdd}
.csparam tw0={t1}
.csparam tw1={t1+tpc+2n}
.save v(out)
.control
* the pulse, with the bank charged for one window
tran 1p 3n
meas tran out_max max v(out) from=$&tw0 to=$&tw1
meas tran out_min min v(out) from=$&tw0 to=$&tw1
let pulse_mv = max(out_max, -out_min) * 1e3

* the same edges with no charge on vs
alterparam vcharge=0
reset
tran 1p 3n
meas tran edge_max max v(out) from=$&tw0 to=$&tw1
meas tran edge_min min v(out) from=$&tw0 to=$&tw1
let edge_mv = max(edge_max, -edge_min) * 1e3
let pulse_mv = tran1.pulse_mv
let edge_ratio = edge_mv / pulse_mv
print pulse_mv edge_mv edge_ratio
.endc
