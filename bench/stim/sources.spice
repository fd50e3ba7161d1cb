* Bench-side stimulus and supply models for the Hatpulse benches (outside the macro)

* hp_srcbuf: gives an ideal source the edge and source impedance of an on-chip logic net. VDDB is
* kept apart from the macro's VDD so that the stimulus energy is not counted as the macro's.
.subckt hp_srcbuf in out VDDB VSS
* inv_1 first: its small input is all the ideal source drives, and it gives the next stage a
* real edge whatever tr the deck sets
x1 m1 in VDDB VSS sg13g2_inv_1
* buf_2 then inv_2 drive the pin. Picked from 16 kit-buffer chains because its rise and fall
* delays match (clk high time at the pin tb/4 + 0.6 ps at tt)
x2 m2 m1 VDDB VSS sg13g2_buf_2
x3 out m2 VDDB VSS sg13g2_inv_2
.ends hp_srcbuf

* hp_bondwire: supply path of one pin (bond wire and package), ideal L and R, bench only
.subckt hp_bondwire a b
L1 a m 1n
R1 m b 0.3
.ends hp_bondwire

* hp_stepgrid: holds the transient step near a fixed value where grid is 1 and leaves it to the
* error control elsewhere. A PWL grid cannot do this, because ngspice cuts the step after every PWL
* corner to a tenth of the corner spacing and drops to first order. Here three carriers 120
* degrees apart set the truncation error. Their charge (10 fF at 1 V) stays at chgtol (1e-14 C),
* so the tolerance is fixed and the step is nearly constant with few rejected steps. On 1 pF the
* tolerance follows the charge and about a quarter of the steps are rejected. At reltol = 1e-4
* and the default trtol the step goes as 1/fg: 9 GHz gives 4.8 ps (at most 5.2 ps), 18 GHz
* 2.4 ps (at most 2.5 ps) and 24 GHz 1.8 ps (at most 1.9 ps).
.subckt hp_stepgrid grid VSS fg=9g
b1 c1 VSS V = v(grid, VSS) * sin(2*pi*fg*time)
b2 c2 VSS V = v(grid, VSS) * sin(2*pi*fg*time + 2*pi/3)
b3 c3 VSS V = v(grid, VSS) * sin(2*pi*fg*time + 4*pi/3)
c1 c1 VSS 10f
c2 c2 VSS 10f
c3 c3 VSS 10f
.ends hp_stepgrid
