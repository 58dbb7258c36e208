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
* over the 50 tone periods before 160 ns; the largest is the figure
set power_mw = 0
set power_code = -1
foreach code_now 0 8 15
  alterparam code = $code_now
  reset
  tran 10p 160n 0 10p
  let supply = -v(vdd)*vdd#branch*1e3
  meas tran power_now avg supply from=139.508n to=160n
  echo "power_mw_code$code_now = $&power_now"
  if $&power_now > $power_mw
    set power_mw = "$&power_now"
    set power_code = $code_now
  end

  * wake-up: the last window after the supply is valid whose mean core
  * current lies more than 1% from the settled mean. A window holds exactly
  * five tone periods, so the coil's RF current averages out.
  if $code_now = 15
    let icore = l.xdut.xcoil.l1#branch
    meas tran settled avg icore from=139.508n to=160n
    let wake_ns = 0
    let period5 = 5/2.44e9
    let window = 20n
    while window < 135n
      let window_end = window + period5
      meas tran window_mean avg icore from=$&window to=$&window_end
      if abs(window_mean - settled) > 0.01*abs(settled)
        let wake_ns = (window_end - 20n)*1e9
      end
      let window = window_end
    end
    echo "wake_ns = $&wake_ns"
  end
end
echo "power_mw = $power_mw"
echo "power_code = $power_code"
.endc
.end
