* Bench-side stimulus and supply models for the Hatpulse benches (outside the macro).
* Decks include this file and one generated pattern file (prbs5.inc, prbs7.inc,
* func_prbs5.inc), then buffer each ideal node into a macro pin:
*   xbclk clk_i clk VDDB 0 hp_srcbuf   (likewise data_i->data, en_i->en, rst_i->rst_n)
* and feed the macro supply from {vdd} through hp_bondwire.

* hp_srcbuf: turns an ideal PWL/PULSE edge into the edge and source impedance of an
* on-chip logic net, as the macro sees in a system. in: ideal source node (0 / VDDB);
* out: macro pin; VDDB: clean bench supply at {vdd}, separate from the macro's VDD so
* that the stimulus energy is not counted in the macro's supply energy.
.subckt hp_srcbuf in out VDDB VSS
* inv_1 first: its small input is all the ideal source drives, and its output gives the
* next stage a real, finite edge whatever tr the deck sets
x1 m1 in VDDB VSS sg13g2_inv_1
* buf_2 then inv_2 drive the pin: edges about 38 ps rising, 28 ps falling into a macro
* input of 5-10 fF, with the source resistance of a _2 cell. This chain was picked from
* 16 kit-buffer chains (one to four cells) because its rise and fall delays match: the
* clk high time at the pin is tb/4 + 0.6 ps at tt, and within +1.7 ps at ss (1.08 V,
* -40 and 85 C) and ff (1.32 V, -40 C), run at 1 Gpps into a dfrbpq_1 + lgcp_1 clock
* load. buf_1 + buf_4 shortens it by 7 to 15 ps; inv_1 + inv_2 lengthens it by 3 to 11 ps.
x2 m2 m1 VDDB VSS sg13g2_buf_2
x3 out m2 VDDB VSS sg13g2_inv_2
.ends hp_srcbuf

* hp_bondwire: the supply path of one pin, bond wire and package: 1 nH in series with
* 0.3 ohm. Ideal L and R: bench only, between the {vdd} source and the macro's VDD
* (and, if a deck wants it, between 0 and the macro's VSS).
.subckt hp_bondwire a b
L1 a m 1n
R1 m b 0.3
.ends hp_bondwire
