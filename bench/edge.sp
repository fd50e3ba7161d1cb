* edge: output of the discharge edge alone on the core, against the charged pulse, 1 Gpps, range 0
.include core_common.inc

* the core, with VDDA joined to VDD as in the macro
xdut a r1 r1_n vs VDD VDD 0 hp_core

* Hold of vs, a measuring element of the bench. The switch closes in the quiet lead-in, holds vs
* at 0 V through the window and opens at trelease, the instant at which g crosses 10 % of VDD
* rising in the charged run (where the tau bench reads Vc), so that from then on only the
* discharge edge reaches the shaper. It is a resistor whose value its control voltage picks, with
* no capacitance from the control to vs, so its edges inject no charge. 10 mohm against the
* ~0.8 mA that hp_sw passes holds vs within about 10 uV, and 1 Tohm leaves vs unloaded when open.
.param hold=0 tclose={t1/2} trelease={t1+tpc}
vhold hold_gate 0 pwl(0 0 {tclose} 0 {tclose+1p} {hold} {trelease} {hold} {trelease+1p} 0)
shold vs 0 hold_gate 0 holdsw
.model holdsw sw vt=0.5 vh=0 ron=10m roff=1e12

.csparam tw0={t1}
.csparam tw1={t1+tpc+2n}
.csparam tq0={t1/4}
.save v(out) v(vs) v(xdut.g)
.control
let v10 = 0.1 * vnom

* charged pulse, hold open
tran 1p 3n
meas tran tg10 when v(xdut.g)=$&v10 rise=1
set trelease = "$&tg10"
meas tran vc find v(vs) at=$&tg10
meas tran out_max max v(out) from=$&tw0 to=$&tw1
meas tran out_min min v(out) from=$&tw0 to=$&tw1
let pulse_mv = max(out_max, -out_min) * 1e3
let vc_mv = vc * 1e3

* charge-start kick: the output before the read instant
meas tran kick_max max v(out) from=$&tw0 to=$&tg10
meas tran kick_min min v(out) from=$&tw0 to=$&tg10
let kick_mv = max(kick_max, -kick_min) * 1e3

* vs held through the window, released at the read instant
alterparam hold=1
alterparam trelease=$trelease
reset
tran 1p 3n
meas tran edge_max max v(out) from=$&tw0 to=$&tw1
meas tran edge_min min v(out) from=$&tw0 to=$&tw1
let edge_mv = max(edge_max, -edge_min) * 1e3

* vs while held, and the output over the switch's own closing in the lead-in
meas tran held_max max v(vs) from=$&tw0 to=$trelease
meas tran held_min min v(vs) from=$&tw0 to=$trelease
meas tran close_max max v(out) from=$&tq0 to=$&tw0
meas tran close_min min v(out) from=$&tq0 to=$&tw0
let hold_mv = max(held_max, -held_min) * 1e3
let switch_uv = max(close_max, -close_min) * 1e6

let pulse_mv = tran1.pulse_mv
let kick_mv = tran1.kick_mv
let vc_mv = tran1.vc_mv
let edge_ratio = edge_mv / pulse_mv
print pulse_mv edge_mv edge_ratio kick_mv vc_mv hold_mv switch_uv
.endc
