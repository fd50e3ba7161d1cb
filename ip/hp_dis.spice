* hp_dis -- NMOS impulse discharge device on vs.
*
* At the end of the charge window g (and gx in range 1) rises and hp_dis pulls vs from Vc to VSS:
* the step reaches the shaper behind R_on (Shen et al., TCAS-II 2015, Sec. II-A: M10 "discharges
* the stored energy, generating a current impulse"). The level per range goes as Vc^2 k / R_on
* (line PSD = 0.5 Vc^2 k / (16 pi^2 f^2 R_on Tb^2)), so range 1, whose tau_p is twice range 0's,
* needs about a quarter of range 0's R_on: a base segment (both ranges, gate g) and a range-1
* segment (gate gx, held low in range 0). Separate instances, no m, so each draws its own mismatch.
*
* Feedthrough: as g moves, the channel charge and gate-drain overlap of the discharge devices
* couple a step into vs (about 20 mV at tt for the base segment, against Vc ~ 50 mV at 1 Gpps).
* Half-size dummy NMOS with drain and source on vs, driven by the complements gb / gxb, take up
* that charge on each edge (classic dummy-switch cancellation).
*
* Ports: g, gx (gates of the base and range-1 segments), gb, gxb (their complements, to the
* dummies), vs (storage node), VSS.
.subckt hp_dis g gx gb gxb vs VSS
* base segment: 80 um in 20 fingers of 4 um -> R_on ~ 9.2 ohm (733 ohm*um at Vgs = 1.2 V, tt);
* R_on * C_vs,0 ~ 25 ps; ~0.11 pF of gate on g
xb vs g VSS VSS sg13_lv_nmos w=80u l=0.13u ng=20
* range-1 segment: 256 um in 64 fingers -> with the base 336 um, R_on ~ 2.2 ohm; ~0.34 pF on gx
xr vs gx VSS VSS sg13_lv_nmos w=256u l=0.13u ng=64
* dummies: half the width of each segment, drain and source both on vs (a dummy's channel takes
* half the charge of the segment's). gxb is held low in range 0, so the range-1 dummy's channel is
* off there and adds only its overlap to C_vs,0.
xdb vs gb vs VSS sg13_lv_nmos w=40u l=0.13u ng=10
xdr vs gxb vs VSS sg13_lv_nmos w=128u l=0.13u ng=32
.ends hp_dis
