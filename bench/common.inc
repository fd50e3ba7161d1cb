* common.inc -- the bench around the Hatpulse macro, shared by the whole-circuit decks.
* Ideal sources feed the macro through kit buffers (hp_srcbuf: real edges and source impedance);
* VDD comes from {vdd} through the bond-wire model; out is loaded by the 50 ohm antenna.
* The deck includes a pattern file (stim/*.inc) that drives clk_i, data_i, en_i and rst_i, and
* sets .param tb, tr, t0 and rng.
.include ../ip/hatpulse.spice
.include stim/sources.spice
* supply: ideal {vdd} behind one bond wire (1 nH, 0.3 ohm); VSS is the bench ground
vsup vdd_src 0 {vdd}
xbond vdd_src VDD hp_bondwire
* clean supply of the stimulus buffers, apart from the macro's
vbuf vddb 0 {vdd}
xbclk clk_i clk vddb 0 hp_srcbuf
xbdata data_s data vddb 0 hp_srcbuf
xben en_i en vddb 0 hp_srcbuf
xbrst rst_i rst_n vddb 0 hp_srcbuf
* static range pin
vrng rng_i 0 {rng*vdd}
xbrng rng_i rng vddb 0 hp_srcbuf
* the macro
xdut clk data en rst_n rng out VDD 0 hatpulse
* the 50 ohm antenna port
rant out 0 50
