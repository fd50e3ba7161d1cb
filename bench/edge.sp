* edge: output made by the driver's edges alone on the core, against the charged pulse, 1 Gpps, range 0
.include core_common.inc

.param vcharge={vdd}

* the charging path's supply apart, 0 V for the edge run
vcha vdda 0 {vcharge}
xdut a r1 r1_n vs VDD vdda 0 hp_core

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
