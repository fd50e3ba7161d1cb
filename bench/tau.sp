* tau: precharge time constant tau_p and the lost window dt of range {rng} (F3), kick (F2)
*
* The whole macro (hp_logic + hp_drv + hp_sw + hp_bank, loaded by hp_dis and hp_shaper) charges an
* empty bank once (pattern 'single': one 1 bit after reset and idle bits) at the lowest and at the
* top rate of the range. Vc is vs at the moment g starts to rise (10 % of VDD), the end of the
* charge window. With Vc = Vdd (1 - exp(-(Tpc - dt)/tau_p)) and Tpc = Tb/4 at both rates:
*   x = -ln(1 - Vc/Vdd) = (Tpc - dt)/tau_p  ->  tau_p = (Tpc_lo - Tpc_hi)/(x_lo - x_hi),
*   dt = Tpc_lo - tau_p x_lo.
* Prints tau_ratio = tau_p / Tpc at the lowest rate (row >= 1.35), tau_ns, dt_ps, vc_lo_mv,
* vc_hi_mv, and at the top rate kick_mv (how far vs falls below 0 within 200 ps of g's falling
* edge: the same-sign feedthrough step) and kick_pct (kick_mv against vc_hi_mv, budget 8 %).
.include common.inc
.include stim/single.inc
.param tb=10n tr=20p t0=100p rng=0
vdsel data_s data_i 0
.csparam tstop={t0+nbits_single*tb}
.csparam r1sel={rng}
.csparam vnom={vdd}
.save v(xdut.xcore.vs) v(xdut.xcore.g) v(clk)
.control
let v10 = 0.1 * vnom
let v50 = 0.5 * vnom
if r1sel < 0.5
  let tb_lo = 10e-9
  let tb_hi = 1e-9
else
  let tb_lo = 20e-9
  let tb_hi = 2e-9
end
* lowest rate
alterparam tb=$&tb_lo
reset
tran 5p $&tstop 0 5p
meas tran tgr_lo when v(xdut.xcore.g)=$&v10 rise=1
meas tran vc_lo find v(xdut.xcore.vs) at=$&tgr_lo
* top rate
alterparam tb=$&tb_hi
reset
tran 2p $&tstop 0 2p
meas tran tgr_hi when v(xdut.xcore.g)=$&v10 rise=1
meas tran tgf_hi when v(xdut.xcore.g)=$&v50 fall=1
meas tran vc_hi find v(xdut.xcore.vs) at=$&tgr_hi
let tk0 = tgf_hi - 20e-12
let tk1 = tgf_hi + 200e-12
meas tran vkick min v(xdut.xcore.vs) from=$&tk0 to=$&tk1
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
