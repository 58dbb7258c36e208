* ==============================================================================
* iip3.sp  Two-tone intercept at 2.43 and 2.45 GHz, swept in level
* ==============================================================================
.include benches/two_tone.sp

.control
set wr_singlescale
set wr_vecnames
* 100 ns after 20 ns of settling holds a whole number of cycles of every tone
* and product on the 10 MHz grid. Steps of 5 ps: at 10 ps the product at
* -35 dBm moved by 7 dB between runs as the step control varied, while 5 ps
* and 2.5 ps gave the same intercepts to 0.01 dB at tt.
foreach level -40 -35 -30
  let level_now = $level
  let amp_now = sqrt(8*50*10^((level_now-30)/10))
  alterparam amp = $&amp_now
  reset
  save tank
  tran 5p 120n 20n 5p
  linearize v(tank)
  wrdata iip3_{$level}.txt v(tank)
end
.endc
.end
