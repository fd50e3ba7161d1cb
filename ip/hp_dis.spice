* hp_dis -- NMOS impulse discharge device on vs
.subckt hp_dis g gx gb gxb vs VSS
* base segment, both ranges: 90 um in 10 fingers of 9 um -> R_on ~ 8.1 ohm (733 ohm*um at
* Vgs = 1.2 V, tt), wide enough that the 100 Mpps level holds at ss_hot. R_on * C_vs,0 ~ 25 ps,
* ~0.12 pF of gate on g
xb vs g VSS VSS sg13_lv_nmos w=90u l=0.13u ng=10
* range-1 segment: 324 um in 36 fingers of 9 um, the base segment's finger -> R_on ~ 1.8 ohm
* with the base (414 um), which lifts range 1 at ss_hot,
* ~0.45 pF on gx
xr vs gx VSS VSS sg13_lv_nmos w=324u l=0.13u ng=36
* dummies: half the width of each segment, drain and source both on vs, since a dummy's channel
* takes half the charge of the segment's. gxb is held low in range 0, so there the range-1 dummy
* adds only its overlap to C_vs,0
xdb vs gb vs VSS sg13_lv_nmos w=45u l=0.13u ng=5
xdr vs gxb vs VSS sg13_lv_nmos w=162u l=0.13u ng=18
.ends hp_dis
