* tau: precharge time constant tau_p, lost window dt and feedthrough kick of range {rng}
.include common.inc
.include stim/single.inc
.param tb=10n tr=20p t0=100p rng=0
vdsel data_s data_i 0
ren en_i en {rpin}
.csparam tstop={t0+nbits_single*tb}
.csparam r1sel={rng}
.csparam vnom={vdd}
* the gate that ends the window: g in range 0, gx in range 1 (g is held low there)
.save v(xdut.xcore.vs) v(xdut.xcore.xcore.g) v(xdut.xcore.xcore.gx) v(clk)
.control
let v10 = 0.1 * vnom
let v50 = 0.5 * vnom
* Range 0 reads the same vc_lo at the lowest rate with a 20 ps bound as with 5 ps. Range 1 read
* 0.4 mV higher there (dt_ps 0.55 ps longer), so it keeps the 5 ps bound.
if r1sel < 0.5
  let tb_lo = 10e-9
  let tb_hi = 1e-9
  let tmax_lo = 20e-12
  set gate = xdut.xcore.xcore.g
else
  let tb_lo = 20e-9
  let tb_hi = 2e-9
  let tmax_lo = 5e-12
  set gate = xdut.xcore.xcore.gx
end
* lowest rate
alterparam tb=$&tb_lo
reset
tran 5p $&tstop 0 $&tmax_lo
meas tran tgr_lo when v($gate)=$&v10 rise=1
meas tran vc_lo find v(xdut.xcore.vs) at=$&tgr_lo
* top rate
alterparam tb=$&tb_hi
reset
tran 2p $&tstop 0 2p
meas tran tgr_hi when v($gate)=$&v10 rise=1
meas tran tgf_hi when v($gate)=$&v50 fall=1
meas tran vc_hi find v(xdut.xcore.vs) at=$&tgr_hi
* kick: how far vs dips below 0 just after the window's gate falls
let tk0 = tgf_hi - 20e-12
let tk1 = tgf_hi + 200e-12
meas tran vkick min v(xdut.xcore.vs) from=$&tk0 to=$&tk1
* Vc = Vdd (1 - exp(-(Tb/4 - dt)/tau_p)) at both rates gives tau_p and dt
let x_lo = -ln(1 - tran1.vc_lo / vnom)
let x_hi = -ln(1 - vc_hi / vnom)
let tau = (tb_lo - tb_hi) / 4 / (x_lo - x_hi)
let dt = tb_lo / 4 - tau * x_lo
let tau_ratio = tau / (tb_lo / 4)
let tau_ns = tau * 1e9
let dt_ps = dt * 1e12
let vc_lo_mv = tran1.vc_lo * 1e3
let vc_hi_mv = vc_hi * 1e3
let kick_mv = -vkick * 1e3
let kick_pct = kick_mv / vc_hi_mv * 100
print tau_ratio tau_ns dt_ps vc_lo_mv vc_hi_mv kick_mv kick_pct
.endc
