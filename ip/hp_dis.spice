* hp_dis -- NMOS impulse discharge device on vs
.subckt hp_dis g gx gb gxb vs VSS
* base segment, range 0 (g is held low in range 1): 108 um in 12 fingers of 9 um -> R_on ~ 6.8
* ohm (733 ohm*um at Vgs = 1.2 V, tt; the shaper bench reads 6.3 ohm small-signal with the loop's
* 0.76 ohm). 90 um left the 100 Mpps level at ss_hot under the floor on the extracted core; a
* lower R_on lifts every rate alike, where a shorter tau_p lifts 500 Mpps more than 100 Mpps.
* R_on * C_vs,0 ~ 21 ps, ~0.15 pF of gate on g
xb vs g VSS VSS sg13_lv_nmos w=108u l=0.13u ng=12
* range-1 segment, alone on vs in range 1: 378 um in 42 fingers of 9 um, the base segment's
* finger -> R_on ~ 1.9 ohm (shaper bench: 1.95 ohm small-signal with the loop's 0.36 ohm), near
* what 324 um and the base gave together; it lifts range 1 at ss_hot. ~0.53 pF on gx
xr vs gx VSS VSS sg13_lv_nmos w=378u l=0.13u ng=42
* dummies: half the width of each segment, drain and source both on vs, since a dummy's channel
* takes half the charge of the segment's. Each dummy's gate is held low in the other range, so
* there it adds only its overlap to C_vs
xdb vs gb vs VSS sg13_lv_nmos w=54u l=0.13u ng=6
xdr vs gxb vs VSS sg13_lv_nmos w=189u l=0.13u ng=21
.ends hp_dis
