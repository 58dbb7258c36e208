track_hold bench: hold step, step difference, droop, settling and junction bias of two instances
* ==============================================================================
* track_hold.sp  Two matched track-and-holds on the comparator
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies and logic
* ------------------------------------------------------------------------------
* cal_en stays low (amplifying) for the first 105 ns. The calibrating cycles
* follow every 150 ns from 110 ns.

vdd        vdd       0  {vdd}

vcal       cal_src   0  pwl(0 0 105n 0 105.1n {vdd})
vtrack_lo  tlo_src   0  pulse(0 {vdd} 110n 100p 100p 39.9n 150n)
vtrack_hi  thi_src   0  pulse(0 {vdd} 110n 100p 100p 39.9n 150n)
vselect    sel_src   0  pwl(0 {vdd} 540n {vdd} 540.1n 0)
vstrobe    stb_src   0  0

xbuf_cal   cal_en    cal_src  vdd 0 sg13g2_buf_2
xbuf_tlo   track_lo  tlo_src  vdd 0 sg13g2_buf_2
xbuf_thi   track_hi  thi_src  vdd 0 sg13g2_buf_2
xbuf_sel   select    sel_src  vdd 0 sg13g2_buf_2
xbuf_stb   strobe    stb_src  vdd 0 sg13g2_buf_2

* ------------------------------------------------------------------------------
* Detector stand-in
* ------------------------------------------------------------------------------
* The level changes 6 ns before each track, after 100 ns of hold with a still
* input. The 50 mV step of the fourth cycle is for settling, and thr leaves
* det in that cycle while both instances track det. In the last two cycles
* det moves to the other level 2 ns after the hold while thr sits at the
* divider's 0.29 vdd, as in a calibration. Each instance gets its own 10 kohm
* copies of det and thr because at the top the two never track one output
* together. Until 105 ns cal_en is low and det sits at vdd and thr at vss
* through them, as the detector's 7.5 kohm load and 10.3 kohm divider leg
* hold them while amplifying.

vdet   det_src 0 pwl(0 {vdd}  104n {vdd}  105n 0.2  254n 0.2  255n {vdd-0.25}
+                    404n {vdd-0.25}  405n 0.5  554n 0.5  555n 0.55  704n 0.55
+                    705n 0.2  752n 0.2  753n {vdd-0.25}  902n {vdd-0.25}  903n 0.2)
vthr   thr_src 0 pwl(0 0  104n 0  105n 0.2  254n 0.2  255n {vdd-0.25}
+                    404n {vdd-0.25}  405n 0.5  554n 0.5  555n 0.55  580n 0.55
+                    581n 0.45  704n 0.45  705n {0.29*vdd})

xr_dlo det_lo det_src 0 rppd w=1u l=38.7u   ; 10 kohm
xr_dhi det_hi det_src 0 rppd w=1u l=38.7u
xr_tlo thr_lo thr_src 0 rppd w=1u l=38.7u
xr_thi thr_hi thr_src 0 rppd w=1u l=38.7u

* ------------------------------------------------------------------------------
* Track-and-holds and comparator load
* ------------------------------------------------------------------------------

xth_lo det_lo thr_lo 0      track_lo cal_en hold_lo vdd 0 track_hold
xth_hi det_hi thr_hi select track_hi cal_en hold_hi vdd 0 track_hold
xw_lo  hold_lo 0 cparasitic c=10f
xw_hi  hold_hi 0 cparasitic c=10f

xcomp  hold_hi hold_lo strobe cal_en comp_out vdd 0 strongarm
xload  comp_load comp_out vdd 0 sg13g2_buf_2

.option method=gear reltol=1e-4
.save v(vdd) v(hold_lo) v(hold_hi) v(det_src) v(track_lo)
+     v(det_lo) v(det_hi) v(thr_lo) v(thr_hi)
+     v(xth_lo.sel_n) v(xth_lo.sel_buf) v(xth_lo.cal_n) v(xth_lo.active_n) v(xth_lo.active)
+     v(xth_lo.a_off) v(xth_lo.a_on) v(xth_lo.a_late)
+     v(xth_lo.gate_a) v(xth_lo.top_a) v(xth_lo.bottom_a) v(xth_lo.link_a) v(xth_lo.foot_a)
+     v(xth_lo.b_off) v(xth_lo.b_on) v(xth_lo.b_late)
+     v(xth_lo.gate_b) v(xth_lo.top_b) v(xth_lo.bottom_b) v(xth_lo.link_b) v(xth_lo.foot_b)
+     v(xth_hi.sel_n) v(xth_hi.sel_buf) v(xth_hi.cal_n) v(xth_hi.active_n) v(xth_hi.active)
+     v(xth_hi.a_off) v(xth_hi.a_on) v(xth_hi.a_late)
+     v(xth_hi.gate_a) v(xth_hi.top_a) v(xth_hi.bottom_a) v(xth_hi.link_a) v(xth_hi.foot_a)
+     v(xth_hi.b_off) v(xth_hi.b_on) v(xth_hi.b_late)
+     v(xth_hi.gate_b) v(xth_hi.top_b) v(xth_hi.bottom_b) v(xth_hi.link_b) v(xth_hi.foot_b)

.control
tran 20p 1010n 0 100p

* Every measure starts from a sentinel, and no figure is printed if one stays.
let valid = 1
let none = 1e9

* ------------------------------------------------------------------------------
* Hold step, droop and feedthrough, one cycle a level
* ------------------------------------------------------------------------------

let levels = vector(4)
let steps = vector(4)
let step_diffs = vector(4)
let droops = vector(4)
let feeds = vector(3)
let k = 0
while k < 4
  let tc = 110n + k*150n
  let t_pre = tc + 39.5n
  let t_post = tc + 42n
  let t_end = tc + 142n
  let t_move = tc + 149n
  let pre_lo = none
  let pre_hi = none
  let post_lo = none
  let post_hi = none
  let end_lo = none
  let end_hi = none
  let src_end = none
  let src_move = none
  let move_lo = none
  meas tran pre_lo   find v(hold_lo) at=$&t_pre
  meas tran pre_hi   find v(hold_hi) at=$&t_pre
  meas tran post_lo  find v(hold_lo) at=$&t_post
  meas tran post_hi  find v(hold_hi) at=$&t_post
  meas tran end_lo   find v(hold_lo) at=$&t_end
  meas tran end_hi   find v(hold_hi) at=$&t_end
  if pre_lo > 1e8 | pre_hi > 1e8 | post_lo > 1e8 | post_hi > 1e8 | end_lo > 1e8 | end_hi > 1e8
    let valid = 0
  end
  let levels[k] = pre_lo
  let steps[k] = max(abs(post_lo - pre_lo), abs(post_hi - pre_hi))*1e3
  let step_diffs[k] = ((post_hi - pre_hi) - (post_lo - pre_lo))*1e3
  let droops[k] = max(abs(end_lo - post_lo), abs(end_hi - post_hi))*1e3
  if k < 3
    meas tran src_end  find v(det_src) at=$&t_end
    meas tran src_move find v(det_src) at=$&t_move
    meas tran move_lo  find v(hold_lo) at=$&t_move
    if src_end > 1e8 | src_move > 1e8 | move_lo > 1e8
      let valid = 0
    end
    let feeds[k] = abs((move_lo - end_lo)/(src_move - src_end))*100
  end
  let step_k = (post_lo - pre_lo)*1e3
  let diff_k = step_diffs[k]
  let droop_k = droops[k]
  echo "level $&pre_lo V: step $&step_k mV, step difference $&diff_k mV, droop $&droop_k mV"
  let k = k + 1
end

* ------------------------------------------------------------------------------
* Droop with det at the other level
* ------------------------------------------------------------------------------
* The fifth cycle holds 0.2 V while det sits at vdd - 0.25 V, the sixth the
* reverse. Both are timed from 1 ns after det has moved.

let droops_real = vector(2)
let k = 0
while k < 2
  let tc = 710n + k*150n
  let t_post = tc + 44n
  let t_end = tc + 144n
  let post_lo = none
  let post_hi = none
  let end_lo = none
  let end_hi = none
  meas tran post_lo  find v(hold_lo) at=$&t_post
  meas tran post_hi  find v(hold_hi) at=$&t_post
  meas tran end_lo   find v(hold_lo) at=$&t_end
  meas tran end_hi   find v(hold_hi) at=$&t_end
  if post_lo > 1e8 | post_hi > 1e8 | end_lo > 1e8 | end_hi > 1e8
    let valid = 0
  end
  let droops_real[k] = max(abs(end_lo - post_lo), abs(end_hi - post_hi))*1e3
  let droop_k = droops_real[k]
  echo "held $&post_lo V with det moved: droop $&droop_k mV"
  let k = k + 1
end

* ------------------------------------------------------------------------------
* Power-down level and the first track after it
* ------------------------------------------------------------------------------
* cal_en rises at 105 ns and the first track starts from the parked level.

let parked = none
let first_end = none
meas tran parked    find v(hold_lo) at=109.5n
meas tran first_end find v(hold_lo) at=149.5n
if parked > 1e8 | first_end > 1e8
  let valid = 0
end
let first_error = abs(first_end - 0.2)*1e3

* ------------------------------------------------------------------------------
* Settling of the fourth cycle, 50 mV from 10 kohm
* ------------------------------------------------------------------------------

let tc = 560n
let t_stop = tc + 39.5n
let error_lo = abs(v(hold_lo) - v(det_src))
let error_hi = abs(v(hold_hi) - v(det_src))
let t_rise = none
let t_lo = none
let t_hi = none
meas tran t_rise when v(track_lo)=0.6 rise=1 from=$&tc
meas tran t_lo   when error_lo=0.5m fall=last from=$&tc to=$&t_stop
meas tran t_hi   when error_hi=0.5m fall=last from=$&tc to=$&t_stop
if t_rise > 1e8 | t_lo > 1e8 | t_hi > 1e8
  let valid = 0
end
let settle = (max(t_lo, t_hi) - t_rise)*1e9

* ------------------------------------------------------------------------------
* Junction bias over the whole run
* ------------------------------------------------------------------------------
* Forward bias is p+ against its n-well for a pMOS and the substrate (vss)
* against n+ for an nMOS, over both modes. The node lists follow the cell:
* the n-wells are on vdd except under xtop, xlink and xup, whose well is the
* top plate, and terminals tied to their own body are left out.

let well_fwd = -1
foreach inst xth_lo xth_hi
  foreach node sel_n sel_buf cal_n active_n active a_off a_on a_late b_off b_on b_late
    let f = none
    let f = vecmax(v({$inst}.{$node}) - v(vdd))
    if f > 1e8
      let valid = 0
    end
    let well_fwd = max(well_fwd, f)
  end
  foreach side a b
    let f = none
    let f = vecmax(max(max(v(vdd), v({$inst}.gate_{$side})), v({$inst}.link_{$side})) - v({$inst}.top_{$side}))
    if f > 1e8
      let valid = 0
    end
    let well_fwd = max(well_fwd, f)
  end
  foreach node sel_n sel_buf cal_n active_n active a_off a_on a_late gate_a bottom_a link_a foot_a b_off b_on b_late gate_b bottom_b link_b foot_b
    let f = none
    let f = -vecmin(v({$inst}.{$node}))
    if f > 1e8
      let valid = 0
    end
    let well_fwd = max(well_fwd, f)
  end
end
foreach pin hold_lo hold_hi det_lo det_hi thr_lo thr_hi
  let f = none
  let f = -vecmin(v({$pin}))
  if f > 1e8
    let valid = 0
  end
  let well_fwd = max(well_fwd, f)
end
foreach pin hold_lo hold_hi
  let f = none
  let f = vecmax(v({$pin}) - v(vdd))
  if f > 1e8
    let valid = 0
  end
  let well_fwd = max(well_fwd, f)
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

let step_worst = vecmax(steps)
let diff_worst = vecmax(abs(step_diffs))
let droop_worst = vecmax(droops)
let droop_real = vecmax(droops_real)
let feed_worst = vecmax(feeds)
let step_low = steps[0]
let step_high = steps[1]
let step_mid = steps[2]
if valid > 0
  echo "hold_step_mv = $&step_worst"
  echo "hold_step_low_mv = $&step_low"
  echo "hold_step_mid_mv = $&step_mid"
  echo "hold_step_high_mv = $&step_high"
  echo "hold_step_diff_mv = $&diff_worst"
  echo "droop_mv = $&droop_worst"
  echo "droop_real_mv = $&droop_real"
  echo "feedthrough_pct = $&feed_worst"
  echo "settle_ns = $&settle"
  echo "parked_v = $&parked"
  echo "first_track_error_mv = $&first_error"
  echo "well_forward_v = $&well_fwd"
else
  echo "track_hold bench: a measure failed, no figures printed"
end
.endc
.end
