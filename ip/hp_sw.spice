* hp_sw -- segmented PMOS charging switch of the Hatpulse storage node vs.
*
* Limited monocycle precharge (Shen et al., "A 0.76-pJ/Pulse 0.1-1 Gpps Microwatt IR-UWB CMOS Pulse
* Generator with Adaptive PSD Control Using a Limited Monocycle Precharge Technique", IEEE TCAS-II
* 62(8), 2015, Sec. II-A, eq. 8-11): while g is low (the charge window Tpc = Tb/4 - dt) vs charges
* towards VDD with tau_p = R_seg * C_vs, and tau_p is kept longer than Tpc so that the stored energy
* falls as Tpc^2 with the rate. Here R_seg is an rppd resistor (260 ohm/sq, +-10 % over corners), not
* the PMOS channel, so tau_p follows the passives (rppd and cap_cmim) rather than the transistor.
*
* One segment per range; the static range-select PMOS (gate r1 or r1_n) picks the segment, the
* switch PMOS (gate g) opens and closes the window. Order VDD -> select -> switch -> rppd -> vs: the
* resistor sits on the vs side, so the switch's gate-drain charge reaches vs only through R_seg
* (low-pass with C_vs), and the switch always sees the full gate drive.
* Budget: switch + select on-resistance <= about 10 % of R_seg, so that tau_p moves with the
* passives; range-1 segment narrower (higher R_seg,1 ~ 1.2 R_seg,0) for tau_p,1 ~ 2 tau_p,0 with
* the larger range-1 bank.
* VSS is only the substrate terminal of the rppd bodies.
*
* Ports: g (switch gate, low = charge), r1 / r1_n (static range select), vs (storage node),
*        VDD, VSS.
.subckt hp_sw g r1 r1_n vs VDD VSS
* ---- range-0 segment (selected when r1 = 0) ----
* select: 32 um -> ~62 ohm at |Vgs| = 1.2 V (1980 ohm*um measured at tt), static gate
xs0 a0 r1 VDD VDD sg13_lv_pmos w=32u l=0.13u ng=8
* switch: 24 um -> ~82 ohm; with the select ~145 ohm, ~12 % of R_seg,0; 26 fF on g
xp0 b0 g a0 VDD sg13_lv_pmos w=24u l=0.13u ng=6
* R_seg,0: 1 um wide, 4.6 squares -> 1.25 kohm with its heads (tt); tau_p,0 ~ 5 ns with C_vs,0 ~ 3.5 pF
xr0 b0 vs VSS rppd w=1u l=4.6u
* ---- range-1 segment (selected when r1 = 1): narrower ----
* select: 32 um, as in segment 0 (static; in series with the 1.5 kohm resistor)
xs1 a1 r1_n VDD VDD sg13_lv_pmos w=32u l=0.13u ng=8
* switch: 16 um -> ~124 ohm (narrower segment); 17 fF on g
xp1 b1 g a1 VDD sg13_lv_pmos w=16u l=0.13u ng=4
* R_seg,1: 0.8 um wide, 5.5 squares -> 1.50 kohm with its heads (tt), 1.2 R_seg,0;
* tau_p,1 ~ 2 tau_p,0 with C_vs,1 ~ 1.6 C_vs,0
xr1 b1 vs VSS rppd w=0.8u l=4.4u
.ends hp_sw
