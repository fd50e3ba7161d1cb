* hp_core -- drawn core of Hatpulse: driver, charging switches, storage bank, discharge device
.include hp_drv.spice
.include hp_sw.spice
.include hp_bank.spice
.include hp_dis.spice

.subckt hp_core a r1 r1_n vs VDDD VDDA VSS
* wired as in hatpulse_core, without the wire loads that the extraction gives
xdrv a r1 r1_n g gx gb gxb VDDD VSS hp_drv
xsw g gx r1 r1_n vs VDDA VSS hp_sw
xbank vs r1 VSS hp_bank
xdis g gx gb gxb vs VSS hp_dis
.ends hp_core
