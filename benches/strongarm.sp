strongarm bench: offset, decision time and kickback with both inputs on holds
* ==============================================================================
* strongarm.sp  StrongARM comparator on two held track-and-holds
* ==============================================================================

.param vcm=0.5 vdiff=0 vpre=-20m

* ------------------------------------------------------------------------------
* Supplies and logic
* ------------------------------------------------------------------------------
* A first strobe decides on a difference of vdiff+vpre while the holds track,
* so the second strobe, after 39 ns of tracking vdiff and 20 ns of hold, always
* starts from a known out.

vdd        vdd       0  {vdd}

vcal       cal_src   0  pwl(0 0 2n 0 2.1n {vdd})
vtrack     trk_src   0  pwl(0 0 3n 0 3.1n {vdd} 70n {vdd} 70.1n 0)
vstrobe    stb_src   0  pwl(0 0 10n 0 10.1n {vdd} 30n {vdd} 30.1n 0
+                             90n 0 90.1n {vdd} 110n {vdd} 110.1n 0)

xbuf_cal   cal_en    cal_src  vdd 0 sg13g2_buf_2
xbuf_tlo   track_lo  trk_src  vdd 0 sg13g2_buf_2
xbuf_thi   track_hi  trk_src  vdd 0 sg13g2_buf_2
xbuf_stb   strobe    stb_src  vdd 0 sg13g2_buf_2

* ------------------------------------------------------------------------------
* Detector stand-in
* ------------------------------------------------------------------------------

vdet_hi  src_hi 0 pwl(0 {vcm+(vdiff+vpre)/2} 31n {vcm+(vdiff+vpre)/2} 31.1n {vcm+vdiff/2})
vdet_lo  src_lo 0 pwl(0 {vcm-(vdiff+vpre)/2} 31n {vcm-(vdiff+vpre)/2} 31.1n {vcm-vdiff/2})
vthr     src_th 0 {vcm}

xr_dhi   det_hi src_hi 0 rppd w=1u l=38.7u   ; 10 kohm
xr_dlo   det_lo src_lo 0 rppd w=1u l=38.7u
xr_thi   thr_hi src_th 0 rppd w=1u l=38.7u
xr_tlo   thr_lo src_th 0 rppd w=1u l=38.7u

* ------------------------------------------------------------------------------
* Holds, comparator and load
* ------------------------------------------------------------------------------

xth_lo det_lo thr_lo 0 track_lo cal_en hold_lo vdd 0 track_hold
xth_hi det_hi thr_hi 0 track_hi cal_en hold_hi vdd 0 track_hold
xw_lo  hold_lo 0 cparasitic c=10f
xw_hi  hold_hi 0 cparasitic c=10f

xcomp  hold_hi hold_lo strobe cal_en comp_out vdd 0 strongarm
xw_out comp_out 0 cparasitic c=20f
xload  comp_load comp_out vdd 0 sg13g2_buf_2

.option method=gear reltol=1e-4
.save v(vdd) v(hold_lo) v(hold_hi) v(strobe) v(comp_out)

.control
* Loop state is kept in shell variables because each run opens a new plot.
set valid = 1
op
let half_v = v(vdd)/2
let mid_v = (v(vdd) - 0.1)/2
let top_v = v(vdd) - 0.25
set half = "$&half_v"
set cm_mid = "$&mid_v"
set cm_top = "$&top_v"

* ------------------------------------------------------------------------------
* Offset, decision and kickback at three common modes
* ------------------------------------------------------------------------------
* The flip is placed between the held differences, not the source ones, so the
* hold-step difference of the two instances stays out of the offset. A search
* that never sees both outcomes in its window is invalid.

set decided = 1
set decision_worst = 0
set kick_worst = 0
set kick_mean_worst = 0
set index = 1
foreach cm 0.2 $cm_mid $cm_top
  alterparam vcm = $cm
  alterparam vpre = -20m
  set low = -8m
  set high = 8m
  set held_low = 0
  set held_high = 0
  set seen_low = 0
  set seen_high = 0
  set k = 0
  while $k < 9
    let trial_v = ($low + $high)/2
    set trial = "$&trial_v"
    alterparam vdiff = $trial
    reset
    tran 20p 112n 0 100p
    let out_end = 1e9
    let hi_0 = 1e9
    let lo_0 = 1e9
    meas tran out_end find v(comp_out) at=109.5n
    meas tran hi_0 find v(hold_hi) at=89.9n
    meas tran lo_0 find v(hold_lo) at=89.9n
    if out_end > 1e8 | hi_0 > 1e8 | lo_0 > 1e8
      set valid = 0
    end
    let held_v = hi_0 - lo_0
    if out_end > $half
      set high = $trial
      set held_high = "$&held_v"
      set seen_high = 1
    else
      set low = $trial
      set held_low = "$&held_v"
      set seen_low = 1
    end
    let k_v = $k + 1
    set k = "$&k_v"
  end
  if $seen_low = 0 | $seen_high = 0
    set valid = 0
    echo "common mode $cm V: offset outside the 8 mV search window"
  end
  let offset_v = ($held_low + $held_high)/2*1e3
  let flip_v = ($low + $high)/2
  set offset_cm = "$&offset_v"
  set flip_cm = "$&flip_v"
  echo "common mode $cm V: offset $offset_cm mV"

  set decision_cm = 0
  set decided_cm = 1
  foreach sign 1 -1
    let trial_v = $flip_cm + $sign*1m
    let pre_v = -$sign*20m
    set trial = "$&trial_v"
    set pre = "$&pre_v"
    alterparam vdiff = $trial
    alterparam vpre = $pre
    reset
    tran 20p 112n 0 100p
    let t_strobe = 1e9
    let t_out = 1e9
    let hi_0 = 1e9
    let lo_0 = 1e9
    meas tran t_strobe when v(strobe)=$half rise=2
    meas tran hi_0 find v(hold_hi) at=89.9n
    meas tran lo_0 find v(hold_lo) at=89.9n
    if $sign > 0
      meas tran t_out when v(comp_out)=$half rise=1 from=90n
    else
      meas tran t_out when v(comp_out)=$half fall=1 from=90n
    end
    if t_strobe > 1e8 | hi_0 > 1e8 | lo_0 > 1e8
      set valid = 0
    end
    if t_out > 1e8
      set decided = 0
      set decided_cm = 0
      echo "common mode $cm V, sign $sign: no decision within the strobe"
    else
      let delay = (t_out - t_strobe)*1e9
      let kick_diff = abs((v(hold_hi) - hi_0) - (v(hold_lo) - lo_0))
      let kick_mean = abs((v(hold_hi) - hi_0) + (v(hold_lo) - lo_0))/2
      let kick_max = 1e9
      let mean_max = 1e9
      meas tran kick_max max kick_diff from=$&t_strobe to=$&t_out
      meas tran mean_max max kick_mean from=$&t_strobe to=$&t_out
      if kick_max > 1e8 | mean_max > 1e8
        set valid = 0
      end
      let kick_mv = kick_max*1e3
      let mean_mv = mean_max*1e3
      echo "common mode $cm V, sign $sign: decision $&delay ns, kickback difference $&kick_mv mV, mean $&mean_mv mV"
      let d_v = max(delay, $decision_cm)
      set decision_cm = "$&d_v"
      let d_v = max(delay, $decision_worst)
      set decision_worst = "$&d_v"
      let d_v = max(kick_mv, $kick_worst)
      set kick_worst = "$&d_v"
      let d_v = max(mean_mv, $kick_mean_worst)
      set kick_mean_worst = "$&d_v"
    end
  end
  if $decided_cm = 0
    set decision_cm = -1
  end

  if $index = 1
    set offset_low = $offset_cm
    set decision_low = $decision_cm
  end
  if $index = 2
    set offset_mid = $offset_cm
    set decision_mid = $decision_cm
  end
  if $index = 3
    set offset_high = $offset_cm
    set decision_high = $decision_cm
  end
  let index_v = $index + 1
  set index = "$&index_v"
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

if $valid > 0
  echo "offset_low_mv = $offset_low"
  echo "offset_mid_mv = $offset_mid"
  echo "offset_high_mv = $offset_high"
  if $decided > 0
    echo "decision_ns = $decision_worst"
  else
    echo "strongarm bench: no decision at some common mode, decision_ns not printed"
  end
  if $decision_low > 0
    echo "decision_low_ns = $decision_low"
  end
  if $decision_mid > 0
    echo "decision_mid_ns = $decision_mid"
  end
  if $decision_high > 0
    echo "decision_high_ns = $decision_high"
  end
  echo "kickback_diff_mv = $kick_worst"
  echo "kickback_mv = $kick_mean_worst"
else
  echo "strongarm bench: a measure failed, no figures printed"
end
.endc
.end
