* tautop: top-rate charge Vc and feedthrough kick of range 0, one mismatch sample a run
.include common.inc
.include stim/single.inc
.param tb=1n tr=20p t0=100p rng=0
vdsel data_s data_i 0
ren en_i en {rpin}
.csparam tstop={t0+nbits_single*tb}
.csparam vnom={vdd}
* fine step from the charge's start to 1.5 ns after its end, as in the tau bench
bgsel grid_s 0 v = v(charge_grid_1000_i)
xgrid grid_s 0 hp_stepgrid fg=24g
.save v(xdut.xcore.vs) v(xdut.xcore.xcore.g) v(clk) v(grid_s)
.control
let v10 = 0.1 * vnom
let v50 = 0.5 * vnom
tran 2p $&tstop 0 100p
meas tran tgr when v(xdut.xcore.xcore.g)=$&v10 rise=1
meas tran tgf when v(xdut.xcore.xcore.g)=$&v50 fall=1
meas tran vc find v(xdut.xcore.vs) at=$&tgr
* kick: how far vs dips below 0 just after g falls
let tk0 = tgf - 20e-12
let tk1 = tgf + 200e-12
meas tran vkick min v(xdut.xcore.vs) from=$&tk0 to=$&tk1
meas tran grid_k0 find v(grid_s) at=$&tk0
meas tran grid_k1 find v(grid_s) at=$&tk1
meas tran grid_hi find v(grid_s) at=$&tgr
let vc_hi_mv = vc * 1e3
let kick_mv = -vkick * 1e3
* no figure from a gate edge or a kick outside the fine step
if grid_k0 > 0.999 & grid_k1 > 0.999 & grid_hi > 0.999
  print vc_hi_mv kick_mv
else
  echo tautop: no figure because the gate edge or the kick lies outside the step grid
end
.endc
