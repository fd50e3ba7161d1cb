* hp_logic: return-to-zero gate of the Hatpulse transmitter, kit standard cells only.
* clk    bit clock, high for tb/4 (the charge window); data NRZ, sampled at clk rising,
*        changes at clk falling; en 0 holds the output silent; rst_n asynchronous,
*        active low; rng static range select.
* rz_n   low for the clk high time of cycle k+1 when data*en = 1 at clk rising edge k;
*        high through 0 bits, en = 0 and reset. Drives hp_drv's first stage (~10 fF).
* r1, r1_n  rng buffered and inverted; static, ~60 fF of range-select gates each.
* Run at tt (1.2 V, 27 C, 10 fF on rz_n, sources through hp_srcbuf): clk rising to
* rz_n falling 130 ps, clk falling to rz_n rising 113 ps, so rz_n is low 17 ps less
* than clk is high (33 ps at ss 1.08 V -40 C); supply energy 0.16 pJ per pulse at
* 1 Gpps with PRBS7, of which the clocks of the flop and the gate take 34 fJ every
* cycle, pulse or not.
.subckt hp_logic clk data en rst_n rng rz_n r1 r1_n VDD VSS
* d = data*en: smallest AND; it has the whole 3/4 tb clk low phase to settle
xand d data en VDD VSS sg13g2_and2_1
* k = d at clk rising edge, cleared at once by rst_n: the kit's smallest flop with an
* asynchronous reset (_2 adds only output drive); its one load is the gate's latch
* input, and its clk-to-Q is far longer than that latch's hold after clk rising
xff k clk d rst_n VDD VSS sg13g2_dfrbpq_1
* glitch-free gate: its latch is transparent while clk is low, so it holds k (set at
* edge k) through the whole high phase of cycle k+1, and gclk = clk*k is exactly that
* high phase or nothing; the kit has this one size
xicg gclk clk k VDD VSS sg13g2_lgcp_1
* rz_n = not gclk into ~10 fF: inv_2 gives 39 ps fall and 44 ps rise (10-90 %) at tt.
* The edge is set by gclk's own slope (66 ps rise from the gate's _1 output stage):
* inv_4 gains only 1-7 ps of edge for 12 ps more delay and 12 fJ more a pulse, while
* inv_1 gives 56 / 72 ps edges
xinv rz_n gclk VDD VSS sg13g2_inv_2
* range buffers, static: _1 cells hold the 60 fF loads at their rails; their speed only
* sets how fast a range change settles. Each output is one stage from rng.
xr1 r1 rng VDD VSS sg13g2_buf_1
xr1n r1_n rng VDD VSS sg13g2_inv_1
.ends hp_logic
