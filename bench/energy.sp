* energy: whole Hatpulse, 1 G pulses/s, range 0, PRBS7: supply energy per emitted pulse
.include ../ip/hatpulse.spice
.include stim/sources.spice
.include stim/prbs7.inc
.param tb=1n tr=20p t0=100p rng=0
vsup vdd_src 0 {vdd}
xbond vdd_src VDD hp_bondwire
vbuf vddb 0 {vdd}
xbclk clk_i clk vddb 0 hp_srcbuf
xbdata data_i data vddb 0 hp_srcbuf
* en, rst_n and rng hold still after reset: an ideal source behind a kit inv_2's output
* resistance, as in common.inc
.param rpin=750
ren en_i en {rpin}
rrst rst_i rst_n {rpin}
vrng rng_i 0 {rng*vdd}
rrng rng_i rng {rpin}
* ammeters between the macro pin and each supply group
vil VDD vddl 0
vid VDD vddd 0
via VDD vdda 0
xdut clk data en rst_n rng out vddl vddd vdda 0 hatpulse_core
rant out 0 50
.csparam tstop={t0+nbits_prbs7*tb}
* one PRBS7 period: clk rising edges 9 to 136, 64 pulses
.csparam tw0={t0+9*tb}
.csparam tw1={t0+136*tb}
.csparam vnom={vdd}
.save v(VDD) i(vsup) i(vil) i(vid) i(via) v(out)
.control
tran 5p $&tstop 0 5p
* meas integ stops quietly at the end of the data, so a run cut short would meter part of the
* window: it prints no figure instead
let tlast = time[length(time) - 1]
if tlast < tw1
  echo "energy: the run stopped at $&tlast s, before the window's end at $&tw1 s"
else
  * total from the ideal source, shares at the macro pin's voltage
  let pvdd = -vnom * i(vsup)
  let pl = v(VDD) * i(vil)
  let pd = v(VDD) * i(vid)
  let pa = v(VDD) * i(via)
  meas tran etot integ pvdd from=$&tw0 to=$&tw1
  meas tran elog integ pl from=$&tw0 to=$&tw1
  meas tran edrv integ pd from=$&tw0 to=$&tw1
  meas tran echg integ pa from=$&tw0 to=$&tw1
  let pj_per_pulse = etot / 64 * 1e12
  let logic_pj = elog / 64 * 1e12
  let drv_pj = edrv / 64 * 1e12
  let charge_pj = echg / 64 * 1e12
  print pj_per_pulse logic_pj drv_pj charge_pj
end
.endc
