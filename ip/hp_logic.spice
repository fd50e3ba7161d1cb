* hp_logic -- return-to-zero gate of the Hatpulse transmitter, kit standard cells only
.subckt hp_logic clk data en rst_n rng rz_n r1 r1_n VDD VSS
* d = data*en: smallest AND, with the whole 3/4 tb clk low phase to settle
xand d data en VDD VSS sg13g2_and2_1
* k = d at clk rising edge, cleared at once by rst_n: the kit's smallest flop with an asynchronous
* reset (_2 adds only output drive). Its clk-to-Q is far longer than the gate latch's hold
xff k clk d rst_n VDD VSS sg13g2_dfrbpq_1
* glitch-free gate, the kit's one size: its latch is transparent while clk is low, so gclk = clk*k
* is the whole high phase of cycle k+1 or nothing
xicg gclk clk k VDD VSS sg13g2_lgcp_1
* rz_n = not gclk into ~10 fF: inv_2 gives 39 ps fall and 44 ps rise (10-90 %) at tt. The edge
* follows gclk's own 66 ps rise, so a larger inverter buys little
xinv rz_n gclk VDD VSS sg13g2_inv_2
* range buffers: static, so _1 cells. Each output is one stage from rng
xr1 r1 rng VDD VSS sg13g2_buf_1
xr1n r1_n rng VDD VSS sg13g2_inv_1
.ends hp_logic
