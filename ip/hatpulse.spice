* hatpulse -- IR-UWB impulse transmitter hard macro, IHP SG13G2 (sg13_lv, 1.2 V).
*
* Limited monocycle precharge (Shen et al., "A 0.76-pJ/Pulse 0.1-1 Gpps Microwatt IR-UWB CMOS Pulse
* Generator with Adaptive PSD Control Using a Limited Monocycle Precharge Technique", IEEE TCAS-II
* 62(8), 2015, Sec. II): for each 1 bit of return-to-zero OOK data the charging switch fills the
* storage node vs only for the clk high time Tpc = Tb/4, so the stored energy follows
* E = 1/2 C_vs Vdd^2 (1 - exp(-Tpc/tau_p))^2 and falls as Tb^2 while Tpc << tau_p: the discrete
* PSD stays flat over a tenfold rate change with no amplitude tuning.
*
*   clk data en rst_n rng -> hp_logic -> rz_n -> hp_drv -> g, gx (gb, gxb) -> hp_sw / hp_dis
*   hp_sw charges vs (hp_bank), hp_dis discharges it, hp_shaper rings the step into out (50 ohm).
*
* Ports: clk (bit clock, high for Tb/4), data (NRZ, sampled at clk rising), en (0 = silent),
*        rst_n (asynchronous, active low), rng (static: 0 = 100 M-1 G, 1 = 50-500 M pulses/s),
*        out (50 ohm antenna port), VDD, VSS.
* The blocks are in their own files; the wire loads below are estimates for the schematic and
* are dropped net by net as blocks are drawn and extracted.
.include hp_logic.spice
.include hp_drv.spice
.include hp_sw.spice
.include hp_bank.spice
.include hp_dis.spice
.include hp_shaper.spice

.subckt hatpulse clk data en rst_n rng out VDD VSS
* the macro: one supply; the benches that split the supply energy use hatpulse_core directly
xcore clk data en rst_n rng out VDD VDD VDD VSS hatpulse_core
.ends hatpulse

* hatpulse_core -- the macro's wiring, with its supply split three ways only so that a bench can
* measure each share (VDDL: hp_logic; VDDD: hp_drv and its decap; VDDA: hp_sw's charging path).
* In the macro all three are VDD.
.subckt hatpulse_core clk data en rst_n rng out VDDL VDDD VDDA VSS
xlogic clk data en rst_n rng rz_n r1 r1_n VDDL VSS hp_logic
xdrv rz_n r1 g gx gb gxb VDDD VSS hp_drv
xsw g r1 r1_n vs VDDA VSS hp_sw
xbank vs r1 VSS hp_bank
xdis g gx gb gxb vs VSS hp_dis
xshaper vs out VSS hp_shaper
* estimated wire loads (plain capacitors, schematic only)
* g: driver to the discharge fingers and both switch gates, ~60 um of wide metal
cw_g g VSS 20f
* gx: driver to the range-1 discharge fingers
cw_gx gx VSS 20f
* gb, gxb: driver to the dummies, beside g and gx
cw_gb gb VSS 15f
cw_gxb gxb VSS 15f
* vs: straps joining switch, bank, discharge device and shaper input
cw_vs vs VSS 40f
* r1: logic to the range-select gates in hp_sw, hp_bank and hp_drv
cw_r1 r1 VSS 10f
.ends hatpulse_core
