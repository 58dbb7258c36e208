* ==============================================================================
* power.sp  Supply power while amplifying, and the wake-up time
* ==============================================================================
.include benches/board.sp
.include cells/balsa.sp
.include benches/fixture.sp
* KLU, because the extracted core's fingers make Sparse the larger cost
.option method=gear klu

* ------------------------------------------------------------------------------
* Power-up, wake pulse, code and a -30 dBm tone at 2.44 GHz
* ------------------------------------------------------------------------------
* Supply and reference are valid at 20 ns. wake is high until 40 ns, as the
* datasheet asks, and start may be sampled from 70 ns.
.param code=15
vdd     vdd 0 pwl(0 0 20n {vdd})
iref    vdd iref pwl(0 0 20n 250u)
* 20 mV peak open circuit is -30 dBm available from 50 ohm
vsrc    src 0 dc 0 sin(0 20m 2.44e9)

vc3     c3i 0 {vdd*floor(code/8)}
vc2     c2i 0 {vdd*(floor(code/4)-2*floor(code/8))}
vc1     c1i 0 {vdd*(floor(code/2)-2*floor(code/4))}
vc0     c0i 0 {vdd*(code-2*floor(code/2))}
vhs     hsi 0 {vdd}
vwk     wki 0 pwl(0 0 20n {vdd} 40n {vdd} 40.1n 0)
vrg     rgi 0 0
vto     toi 0 0
vtl     tli 0 0
vth     thi 0 0
vsl     sli 0 0
vst     sti 0 0
vce     cei 0 0

.control
save vdd vdd#branch l.xdut.xcoil.l1#branch

* power at the codes of least and most bank capacitance and at mid code,
* over the 50 tone periods before 160 ns; the largest is the figure. The
* step is a fortieth of the tone period, so the wake-up windows below hold
* whole periods on the linearized grid.
set power_mw = 0
set power_code = -1
foreach code_now 0 8 15
  alterparam code = $code_now
  reset
  tran 10.2459p 160n 0 10.2459p
  let supply = -v(vdd)*vdd#branch*1e3
  meas tran power_now avg supply from=139.508n to=160n
  echo "power_mw_code$code_now = $&power_now"
  if $&power_now > $power_mw
    set power_mw = "$&power_now"
    set power_code = $code_now
  end

  * wake-up: the last window after the supply is valid whose mean core
  * current lies more than 1% from the mean of the last 50 tone periods.
  * A window is 200 points, exactly five tone periods, so the coil's RF
  * current averages out. meas avg over windows of the raw steps left up to
  * 0.8% of RF in each window mean, which read as a late wake-up.
  if $code_now = 15
    let icore_raw = l.xdut.xcoil.l1#branch
    linearize icore_raw
    let icore = icore_raw
    let step_s = time[1] - time[0]
    let last = length(icore) - 1
    let settled = mean(icore[last-1999,last])
    let wake_ns = 0
    let k = floor(20n/step_s)
    while k + 199 < last - 2000
      let window_mean = mean(icore[k,k+199])
      if abs(window_mean - settled) > 0.01*abs(settled)
        let wake_ns = (time[k+199] - 20n)*1e9
      end
      let k = k + 200
    end
    echo "wake_ns = $&wake_ns"
  end
end
echo "power_mw = $power_mw"
echo "power_code = $power_code"
.endc
.end
