env_detector testbench
* ==============================================================================
* env_detector.sp  Detector signal, slope, ripple, settling and power
* ==============================================================================

.param amp  = 0.137
.param per  = '1/2.44g'

* ------------------------------------------------------------------------------
* Supplies and logic
* ------------------------------------------------------------------------------
vddl   vddl   0   {vdd}
vddh   vddh   0   {vdd}
vddq   vddq   0   {vdd}
vcal   cal_en 0   dc {vdd} pulse(0 {vdd} 10n 100p 100p 1 2)
vlow   rlow   0   0
vhigh  rhigh  0   {vdd}

* ------------------------------------------------------------------------------
* Tank drive, 150 ohm
* ------------------------------------------------------------------------------
* Each delayed sine starts at a whole period, so the steps add in phase: the
* tone is on from the start, plus 1 % at 269 periods, plus 20 % at 513.
vt0    s0a    0    dc {vdd} ac 1 sin({vdd} {amp}       2.44g)
vt1    s0b    s0a  sin(0 {0.01*amp}  2.44g {269*per})
vt2    s0     s0b  sin(0 {0.202*amp} 2.44g {513*per})
rs0    s0     tank0 150
vu0    u0a    0    sin({vdd} {amp}       2.44g)
vu1    u0b    u0a  sin(0 {0.01*amp}  2.44g {269*per})
vu2    u0     u0b  sin(0 {0.202*amp} 2.44g {513*per})
rs1    u0     tank1 150
vsense tank0  in0  dc 0 ac 0
vquiet tankq  0    dc {vdd}

* ------------------------------------------------------------------------------
* Detectors: range low, range high, and two without a tone
* ------------------------------------------------------------------------------
xlo    in0    det0 thr0 rlow  cal_en vddl 0 env_detector
xhi    tank1  det1 thr1 rhigh cal_en vddh 0 env_detector
xq0    tankq  detq0 thrq0 rlow  cal_en vddq 0 env_detector
xq1    tankq  detq1 thrq1 rhigh cal_en vddq 0 env_detector

* ------------------------------------------------------------------------------
* Track-and-hold stand-ins, 1 kohm and 0.4 pF
* ------------------------------------------------------------------------------
* One hold capacitor tracks det at a time and the other one tracks thr in the
* range step, so each output carries one.
xh0    det0   h0   0 rppd     w=1u l=3.8u
xc0    h0     0    cap_cmim   w=16.3u l=16.3u
xt0    thr0   t0   0 rppd     w=1u l=3.8u
xd0    t0     0    cap_cmim   w=16.3u l=16.3u
xh1    det1   h1   0 rppd     w=1u l=3.8u
xc1    h1     0    cap_cmim   w=16.3u l=16.3u
xt1    thr1   t1   0 rppd     w=1u l=3.8u
xd1    t1     0    cap_cmim   w=16.3u l=16.3u
xhq0   detq0  hq0  0 rppd     w=1u l=3.8u
xcq0   hq0    0    cap_cmim   w=16.3u l=16.3u
xhq1   detq1  hq1  0 rppd     w=1u l=3.8u
xcq1   hq1    0    cap_cmim   w=16.3u l=16.3u

.option method=gear reltol=1e-4
.save v(det0) v(det1) v(thr0) v(thr1) v(h0) v(h1) v(detq0) v(detq1) v(thrq0)
+ i(vddl) i(vddh) v(in0) i(vsense)

.control
let f0 = 2.44e9
let t10 = 10/f0
let t2 = 2/f0

* input capacitance, on and off
ac lin 3 2.43g 2.45g
let c_on = imag(i(vsense)/v(in0))/(2*pi*frequency)
let c_on_ff = 1e15*real(c_on[1])
alter vcal dc=0
ac lin 3 2.43g 2.45g
let c_off = imag(i(vsense)/v(in0))/(2*pi*frequency)
let c_off_ff = 1e15*real(c_off[1])
let cin_ff = ac1.c_on_ff
let cin_delta_ff = ac1.c_on_ff - c_off_ff
echo "cin_ff = $&cin_ff"
echo "cin_delta_ff = $&cin_delta_ff"

* transient: off with the tone, cal_en rises, +1 %, +20 %
tran 10p 320n 0
let tstep1 = 269/f0
let tstep2 = 513/f0
meas tran m_ioff  avg i(vddl)  from=4n    to=9.5n
meas tran m_q0    avg v(detq0) from=100n  to=105n
meas tran m_q1    avg v(detq1) from=100n  to=105n
meas tran m_tq    avg v(thrq0) from=100n  to=105n
meas tran m_i0    avg i(vddl)  from='tstep1-t10' to=tstep1
meas tran m_i1    avg i(vddh)  from='tstep1-t10' to=tstep1
meas tran m_i0b   avg i(vddl)  from='320n-t10' to=320n
meas tran m_i1b   avg i(vddh)  from='320n-t10' to=320n
meas tran m_d0a   avg v(det0)  from='tstep1-t10' to=tstep1
meas tran m_d1a   avg v(det1)  from='tstep1-t10' to=tstep1
meas tran m_t0a   avg v(thr0)  from='tstep1-t10' to=tstep1
meas tran m_t1a   avg v(thr1)  from='tstep1-t10' to=tstep1
meas tran m_d0b   avg v(det0)  from='tstep2-t10' to=tstep2
meas tran m_d1b   avg v(det1)  from='tstep2-t10' to=tstep2
meas tran m_d0c   avg v(det0)  from='320n-t10' to=320n
meas tran m_d1c   avg v(det1)  from='320n-t10' to=320n
meas tran m_r0    pp  v(det0)  from='tstep2-t2' to=tstep2
meas tran m_r1    pp  v(det1)  from='tstep2-t2' to=tstep2
meas tran m_rh0   pp  v(h0)    from='tstep2-t2' to=tstep2
meas tran m_rh1   pp  v(h1)    from='tstep2-t2' to=tstep2
meas tran m_min0  min v(det0)  from=10n to=320n
meas tran m_min1  min v(det1)  from=10n to=320n

* settling: the last time det or thr lies outside a 0.5 mV band about its
* settled value, after the 20 % step and after cal_en rises
let late0 = (abs(v(det0) - m_d0c) gt 0.5m) * (time gt tstep2)
let late1 = (abs(v(det1) - m_d1c) gt 0.5m) * (time gt tstep2)
let on0   = (abs(v(det0) - m_d0a) gt 0.5m) * (time gt 10n) * (time lt tstep1)
let on1   = (abs(v(det1) - m_d1a) gt 0.5m) * (time gt 10n) * (time lt tstep1)
let ont0  = (abs(v(thr0) - m_t0a) gt 0.5m) * (time gt 10n) * (time lt tstep1)
let m_s0  = vecmax(late0 * time)
let m_s1  = vecmax(late1 * time)
let m_p0  = vecmax(on0 * time)
let m_p1  = vecmax(on1 * time)
let m_pt0 = vecmax(ont0 * time)

let idd_r0_ua        = -m_i0*1e6
let idd_r1_ua        = -m_i1*1e6
let idd_r0_step_ua   = -m_i0b*1e6
let idd_r1_step_ua   = -m_i1b*1e6
let idd_off_ua       = -m_ioff*1e6
let det_quiet_r0_v   = m_q0
let det_quiet_r1_v   = m_q1
let thr_quiet_v      = m_tq
let vsig_r0_mv       = (m_q0 - m_d0a)*1e3
let vsig_r1_mv       = (m_q1 - m_d1a)*1e3
let slope_r0_mv_pct  = (m_d0a - m_d0b)*1e3
let slope_r1_mv_pct  = (m_d1a - m_d1b)*1e3
let det_r0_v         = m_d0a
let det_r1_v         = m_d1a
let det_step_r0_v    = m_d0c
let det_step_r1_v    = m_d1c
let det_min_r0_v     = m_min0
let det_min_r1_v     = m_min1
let thr_v            = m_t0a
let ripple_r0_mv     = m_r0*1e3
let ripple_r1_mv     = m_r1*1e3
let ripple_hold_r0_mv = m_rh0*1e3
let ripple_hold_r1_mv = m_rh1*1e3
let settle_r0_ns     = (m_s0 - tstep2)*1e9
let settle_r1_ns     = (m_s1 - tstep2)*1e9
let settle_on_r0_ns  = (m_p0 - 10n)*1e9
let settle_on_r1_ns  = (m_p1 - 10n)*1e9
let settle_thr_ns    = (m_pt0 - 10n)*1e9
echo "idd_r0_ua = $&idd_r0_ua"
echo "idd_r1_ua = $&idd_r1_ua"
echo "idd_r0_step_ua = $&idd_r0_step_ua"
echo "idd_r1_step_ua = $&idd_r1_step_ua"
echo "idd_off_ua = $&idd_off_ua"
echo "det_quiet_r0_v = $&det_quiet_r0_v"
echo "det_quiet_r1_v = $&det_quiet_r1_v"
echo "thr_quiet_v = $&thr_quiet_v"
echo "vsig_r0_mv = $&vsig_r0_mv"
echo "vsig_r1_mv = $&vsig_r1_mv"
echo "slope_r0_mv_pct = $&slope_r0_mv_pct"
echo "slope_r1_mv_pct = $&slope_r1_mv_pct"
echo "det_r0_v = $&det_r0_v"
echo "det_r1_v = $&det_r1_v"
echo "det_step_r0_v = $&det_step_r0_v"
echo "det_step_r1_v = $&det_step_r1_v"
echo "det_min_r0_v = $&det_min_r0_v"
echo "det_min_r1_v = $&det_min_r1_v"
echo "thr_v = $&thr_v"
echo "ripple_r0_mv = $&ripple_r0_mv"
echo "ripple_r1_mv = $&ripple_r1_mv"
echo "ripple_hold_r0_mv = $&ripple_hold_r0_mv"
echo "ripple_hold_r1_mv = $&ripple_hold_r1_mv"
echo "settle_r0_ns = $&settle_r0_ns"
echo "settle_r1_ns = $&settle_r1_ns"
echo "settle_on_r0_ns = $&settle_on_r0_ns"
echo "settle_on_r1_ns = $&settle_on_r1_ns"
echo "settle_thr_ns = $&settle_thr_ns"
.endc
.end
