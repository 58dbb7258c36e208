* ==============================================================================
* iip3.sp  Two-tone intercept at 2.43 and 2.45 GHz, swept in level
* ==============================================================================
.include benches/board.sp
.include cells/balsa.sp
.include benches/fixture.sp
.option method=gear reltol=1e-4 klu

* ------------------------------------------------------------------------------
* Supply, mid code and two tones of equal level
* ------------------------------------------------------------------------------
* amp is each tone's open-circuit peak; 11.25 mV is -35 dBm available
.param amp=11.25m
vdd     vdd 0 {vdd}
iref    vdd iref 250u
vtone1  src mid dc 0 sin(0 {amp} 2.43e9)
vtone2  mid 0 dc 0 sin(0 {amp} 2.45e9)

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

.control
set wr_singlescale
set wr_vecnames
* 100 ns after 20 ns of settling holds a whole number of cycles of every tone
* and product on the 10 MHz grid
foreach level -40 -35 -30
  let level_now = $level
  let amp_now = sqrt(8*50*10^((level_now-30)/10))
  alterparam amp = $&amp_now
  reset
  save tank
  tran 10p 120n 20n 10p
  linearize v(tank)
  wrdata iip3_{$level}.txt v(tank)
end
.endc
.end
