* common.inc -- the bench around the Hatpulse macro, shared by the whole-circuit decks
.include ../ip/hatpulse.spice
.include stim/sources.spice
* supply: ideal {vdd} behind one bond wire (1 nH, 0.3 ohm), VSS at the bench ground
vsup vdd_src 0 {vdd}
xbond vdd_src VDD hp_bondwire
* clean supply of the stimulus buffers, apart from the macro's
vbuf vddb 0 {vdd}
xbclk clk_i clk vddb 0 hp_srcbuf
* data_s comes from the including deck, which picks it from its pattern files
xbdata data_s data vddb 0 hp_srcbuf
* Pins that hold still after reset are driven by an ideal source behind the output resistance
* of a kit inv_2 (540 ohm pulling down, 920 ohm up, at tt), because a buffer of three kit cells
* on each costs run time and changes nothing. The including deck drives en, through rpin where
* en is static and through hp_srcbuf where it moves.
.param rpin=750
rrst rst_i rst_n {rpin}
vrng rng_i 0 {rng*vdd}
rrng rng_i rng {rpin}
* the macro
xdut clk data en rst_n rng out VDD 0 hatpulse
* the 50 ohm antenna port
rant out 0 50
