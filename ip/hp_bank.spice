* hp_bank -- cap_cmim storage bank on vs.
*
* The bank stores E = 1/2 C_vs Vc^2 for each pulse (Shen et al., TCAS-II 2015, Sec. II-A, eq. 7).
* C_vs (with the shaper's C1 and the drains on vs) and R_seg set tau_p; R_on * C_vs of the
* discharge device sets the pulse's fall (about 25 ps in range 0, 10 ps in range 1).
* Unit capacitors of 19 um x 19 um (~0.54 pF each at 1.5 fF/um^2), as separate instances so that
* the layout can interleave Ce0 and Ce1 units and mismatch draws each unit.
* Ce0 (4 units, 2.17 pF) is always on vs. Ce1 (4 units, 2.17 pF) is switched in by r1 through a
* bottom-plate NMOS: the switch sits at the quiet VSS end, so its channel sees no swing beyond Vc
* and its gate (static r1) costs no energy per pulse.
*
* Ports: vs (storage node, top plates), r1 (static range select, 1 = range 1), VSS.
.subckt hp_bank vs r1 VSS
* Ce0: 4 x 0.54 pF
xc0a vs VSS cap_cmim w=19u l=19u
xc0b vs VSS cap_cmim w=19u l=19u
xc0c vs VSS cap_cmim w=19u l=19u
xc0d vs VSS cap_cmim w=19u l=19u
* Ce1: 4 x 0.54 pF, bottom plates on bp
xc1a vs bp cap_cmim w=19u l=19u
xc1b vs bp cap_cmim w=19u l=19u
xc1c vs bp cap_cmim w=19u l=19u
xc1d vs bp cap_cmim w=19u l=19u
* bottom-plate switch: 160 um -> ~4.6 ohm at Vgs = 1.2 V (733 ohm*um measured at tt);
* R_on * Ce1 ~ 10 ps, so Ce1 follows vs through the whole discharge
xn1 bp r1 VSS VSS sg13_lv_nmos w=160u l=0.13u ng=32
.ends hp_bank
