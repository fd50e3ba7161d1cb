* tau: precharge time constant tau_p, lost window dt and feedthrough kick of range {rng}
.include common.inc
.include stim/single.inc
.param tb=10n tr=20p t0=100p rng=0
vdsel data_s data_i 0
ren en_i en {rpin}
.csparam tstop={t0+nbits_single*tb}
.csparam r1sel={rng}
.csparam vnom={vdd}
* Step grid of the rate that runs: from the charge's start to 1.5 ns after its end the step is
* held near 1.8 ps (at most 1.9 ps), and ngspice's error control takes the idle bits. Carriers
* at 24 GHz, because a 5 ps step reads vc_lo about 0.1 mV low.
bgsel grid_s 0 v = {tb} < 1.5e-9 ? v(charge_grid_1000_i) : ({tb} < 5e-9 ? v(charge_grid_0500_i)
+ : ({tb} < 15e-9 ? v(charge_grid_0100_i) : v(charge_grid_0050_i)))
xgrid grid_s 0 hp_stepgrid fg=24g
* the gate that ends the window: g in range 0, gx in range 1 (g is held low there)
.save v(xdut.xcore.vs) v(xdut.xcore.xcore.g) v(xdut.xcore.xcore.gx) v(clk) v(grid_s)
.control
let v10 = 0.1 * vnom
let v50 = 0.5 * vnom
if r1sel < 0.5
  let tb_lo = 10e-9
  let tb_hi = 1e-9
  set gate = xdut.xcore.xcore.g
else
  let tb_lo = 20e-9
  let tb_hi = 2e-9
  set gate = xdut.xcore.xcore.gx
end
* lowest rate
alterparam tb=$&tb_lo
reset
tran 2p $&tstop 0 100p
meas tran tgr_lo when v($gate)=$&v10 rise=1
meas tran vc_lo find v(xdut.xcore.vs) at=$&tgr_lo
meas tran grid_lo find v(grid_s) at=$&tgr_lo
* top rate
alterparam tb=$&tb_hi
reset
tran 2p $&tstop 0 100p
meas tran tgr_hi when v($gate)=$&v10 rise=1
meas tran tgf_hi when v($gate)=$&v50 fall=1
meas tran vc_hi find v(xdut.xcore.vs) at=$&tgr_hi
* kick: how far vs dips below 0 just after the window's gate falls
let tk0 = tgf_hi - 20e-12
let tk1 = tgf_hi + 200e-12
meas tran vkick min v(xdut.xcore.vs) from=$&tk0 to=$&tk1
meas tran grid_k0 find v(grid_s) at=$&tk0
meas tran grid_k1 find v(grid_s) at=$&tk1
meas tran grid_hi find v(grid_s) at=$&tgr_hi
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
* no figure from a gate edge or a kick outside the fine step
if tran1.grid_lo > 0.999 & grid_k0 > 0.999 & grid_k1 > 0.999 & grid_hi > 0.999
  print tau_ratio tau_ns dt_ps vc_lo_mv vc_hi_mv kick_mv kick_pct
else
  echo tau: no figure because a gate edge or the kick lies outside the step grid
end
.endc
