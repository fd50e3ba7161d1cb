* common.inc -- the bench around the Hatpulse macro, shared by the whole-circuit decks
.include ../ip/hatpulse.spice
.include stim/sources.spice
* supply: ideal {vdd} behind one bond wire (1 nH, 0.3 ohm), VSS at the bench ground
vsup vdd_src 0 {vdd}
xbond vdd_src VDD hp_bondwire
* clean supply of the stimulus buffers, apart from the macro's
vbuf vddb 0 {vdd}
xbclk clk_i clk vddb 0 hp_srcbuf
* data_s and en_s come from the including deck, which picks them from its pattern files
xbdata data_s data vddb 0 hp_srcbuf
xben en_s en vddb 0 hp_srcbuf
xbrst rst_i rst_n vddb 0 hp_srcbuf
* static range pin
vrng rng_i 0 {rng*vdd}
xbrng rng_i rng vddb 0 hp_srcbuf
* the macro
xdut clk data en rst_n rng out VDD 0 hatpulse
* the 50 ohm antenna port
rant out 0 50
