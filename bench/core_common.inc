* core_common.inc -- the bench around the drawn core alone, shared by the core, drv and edge decks
.include stim/sources.spice
.include ../ip/hp_core.spice
.include ../ip/hp_shaper.spice
.param tr=20p t1=0.3n tpc=250p

* supply: one bond wire; the deck joins VDDA to VDD or feeds it apart
vsup vdd_src 0 {vdd}
xbond vdd_src VDD hp_bondwire
vbuf vddb 0 {vdd}

* a: low for one charge window
va a_i 0 pwl(0 {vdd} {t1} {vdd} {t1+tr} 0 {t1+tpc} 0 {t1+tpc+tr} {vdd})
xba a_i a vddb 0 hp_srcbuf

* range 0: r1 low, r1_n high
xr1 r1 vddb vddb 0 sg13g2_inv_1
xr1n r1_n r1 vddb 0 sg13g2_inv_1

xsh vs out 0 hp_shaper
rant out 0 50
.csparam vnom={vdd}
