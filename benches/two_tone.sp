* ==============================================================================
* two_tone.sp  Two tones at 2.43 and 2.45 GHz into the IP at mid code
* ==============================================================================
* Shared by the iip3 bench and its level sweep. amp is each tone's
* open-circuit peak through the 50 ohm source; the decks set it per level as
* sqrt(8 * 50 ohm * P), P the available power of one tone.
.include benches/board.sp
.include cells/balsa.sp
.include benches/fixture.sp
.option method=gear reltol=1e-4 klu

.param amp=11.25m
vdd     vdd 0 {vdd}
iref    vdd iref 250u
vtone1  src mid dc 0 sin(0 {amp} 2.43e9)
vtone2  mid 0 dc 0 sin(0 {amp} 2.45e9)

* code 1000 with the half-step unit in, calibration blocks off
vc3     c3i 0 {vdd}
vc2     c2i 0 0
vc1     c1i 0 0
vc0     c0i 0 0
vhs     hsi 0 {vdd}
vwk     wki 0 0
vrg     rgi 0 0
vto     toi 0 0
vtl     tli 0 0
vth     thi 0 0
vsl     sli 0 0
vst     sti 0 0
vce     cei 0 0
