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
