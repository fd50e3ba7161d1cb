* hp_bank -- cap_cmim storage bank on vs
.subckt hp_bank vs r1 VSS
* Ce0, always on vs: 3 x 0.54 pF, one instance a unit so that mismatch draws each. Three units, not
* four: the charge energy goes as C_vs and the level does not, so C_vs is as small as the
* feedthrough kick allows
xc0a vs VSS cap_cmim w=19u l=19u
xc0b vs VSS cap_cmim w=19u l=19u
xc0c vs VSS cap_cmim w=19u l=19u
* Ce1, switched in by r1: 3 x 0.54 pF, bottom plates on bp; as many units as Ce0, so that the two
* interleave in one checkerboard
xc1a vs bp cap_cmim w=19u l=19u
xc1b vs bp cap_cmim w=19u l=19u
xc1c vs bp cap_cmim w=19u l=19u
* bottom-plate switch at the quiet VSS end: 160 um -> ~4.6 ohm at Vgs = 1.2 V (733 ohm*um
* measured at tt). R_on * Ce1 ~ 8 ps, so Ce1 follows vs through the whole discharge
xn1 bp r1 VSS VSS sg13_lv_nmos w=160u l=0.13u ng=16
.ends hp_bank
