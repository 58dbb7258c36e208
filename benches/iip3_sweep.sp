* ==============================================================================
* iip3_sweep.sp  Two-tone level sweep from -45 to -15 dBm a tone, outside CI
* ==============================================================================
* Each level runs 20 ns of settling and a 100 ns window, which holds a whole
* number of cycles of both tones and both third-order products, at the
* iip3 bench's 2.5 ps steps. The level of -30 dBm runs again at 1.25 ps, to
* show that the products are not set by the integration.
.include benches/two_tone.sp

.control
set wr_singlescale
set wr_vecnames
foreach level -45 -40 -35 -30 -25 -20 -15
  let level_now = $level
  let amp_now = sqrt(8*50*10^((level_now-30)/10))
  alterparam amp = $&amp_now
  reset
  save tank
  tran 2.5p 120n 20n 2.5p
  linearize v(tank)
  wrdata iip3_{$level}.txt v(tank)
end
let amp_now = sqrt(8*50*10^((-30-30)/10))
alterparam amp = $&amp_now
reset
save tank
tran 1.25p 120n 20n 1.25p
linearize v(tank)
wrdata iip3_30_half_step.txt v(tank)
.endc
.end
