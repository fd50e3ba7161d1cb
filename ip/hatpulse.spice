* hatpulse -- IR-UWB impulse transmitter hard macro, IHP SG13G2 (sg13_lv, 1.2 V)
.include hp_logic.spice
.include hp_core.spice
.include hp_shaper.spice

.subckt hatpulse clk data en rst_n rng out VDD VSS
* one supply pin for all three supply groups
xcore clk data en rst_n rng out VDD VDD VDD VSS hatpulse_core
.ends hatpulse

* hatpulse_core: the macro's wiring. The supply is split (VDDL hp_logic, VDDD hp_drv and its decap,
* VDDA hp_sw's charging path) only so that the energy bench can meter each share.
.subckt hatpulse_core clk data en rst_n rng out VDDL VDDD VDDA VSS
xlogic clk data en rst_n rng rz_n r1 r1_n VDDL VSS hp_logic
xcore rz_n r1 r1_n vs VDDD VDDA VSS hp_core
xshaper vs out VSS hp_shaper

* wire loads outside the drawn core, estimated
* vs: from the core's edge to the shaper's C1
cw_vs vs VSS 10f
* r1: hp_logic to the core's range-select gates
cw_r1 r1 VSS 10f
.ends hatpulse_core
