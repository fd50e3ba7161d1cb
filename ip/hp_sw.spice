* hp_sw -- segmented PMOS charging switch of the Hatpulse storage node vs
.subckt hp_sw g gx r1 r1_n vs VDD VSS
* the resistor sits on the vs side, so the switch's gate-drain charge reaches vs only through R_seg
* ---- range-0 segment (selected when r1 = 0) ----
* select: 32 um -> ~62 ohm at |Vgs| = 1.2 V (1980 ohm*um measured at tt), static gate
xs0 a0 r1 VDD VDD sg13_lv_pmos w=32u l=0.13u ng=8
* switch: 20 um -> ~99 ohm, ~160 ohm with the select (~11 % of R_seg,0), 22 fF on g
xp0 b0 g a0 VDD sg13_lv_pmos w=20u l=0.13u ng=5
* R_seg,0: 1 um wide, 5.0 squares -> ~1.37 kohm with its heads (tt). 5.47 squares left range 0
* at 100 Mpps, ss_hot under the floor on the extracted core (its wiring lengthens tau_p); 4.6
* (trial p13) lifted 500 Mpps more than 100 Mpps at tt and broke the spread row
xr0 b0 vs VSS rppd w=1u l=5.0u
* ---- range-1 segment (selected when r1 = 1): narrower ----
* select: 32 um, as in segment 0 (static, in series with the ~1.4 kohm resistor)
xs1 a1 r1_n VDD VDD sg13_lv_pmos w=32u l=0.13u ng=8
* switch: 16 um -> ~124 ohm for the narrower segment. Its gate is gx, which times range 1 alone
* and is held low in range 0, where the select is off: range 0 does not pay for this gate
xp1 b1 gx a1 VDD sg13_lv_pmos w=16u l=0.13u ng=4
* R_seg,1: 0.8 um wide, 5.0 squares -> ~1.4 kohm with its heads (tt), ~1.0 R_seg,0, so that
* tau_p,1 ~ 1.4 tau_p,0 with C_vs,1 ~ 1.55 C_vs,0. Shortened from 6.4 squares once hp_dis's
* range-1 segment discharges vs alone in range 1: 50 Mpps at ss_hot then sat on the floor, and
* gx's shorter window had left the spread 1.6 dB of room there. tau_ratio 1.47 at ff_cold,
* range 1 (extracted)
xr1 b1 vs VSS rppd w=0.8u l=4.0u
.ends hp_sw
