* hatpulse -- IR-UWB impulse transmitter hard macro, IHP SG13G2 (sg13_lv, 1.2 V)
.include hp_logic.spice
.include hp_drv.spice
.include hp_sw.spice
.include hp_bank.spice
.include hp_dis.spice
.include hp_shaper.spice

.subckt hatpulse clk data en rst_n rng out VDD VSS
* one supply pin for all three supply groups
xcore clk data en rst_n rng out VDD VDD VDD VSS hatpulse_core
.ends hatpulse

* hatpulse_core: the macro's wiring. The supply is split (VDDL hp_logic, VDDD hp_drv and its decap,
* VDDA hp_sw's charging path) only so that the energy bench can meter each share.
.subckt hatpulse_core clk data en rst_n rng out VDDL VDDD VDDA VSS
xlogic clk data en rst_n rng rz_n r1 r1_n VDDL VSS hp_logic
xdrv rz_n r1 g gx gb gxb VDDD VSS hp_drv
xsw g gx r1 r1_n vs VDDA VSS hp_sw
xbank vs r1 VSS hp_bank
xdis g gx gb gxb vs VSS hp_dis
xshaper vs out VSS hp_shaper
* estimated wire loads, schematic only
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
