* ==============================================================================
* tank.sp  Tank capacitance per code and its move with cal_en
* ==============================================================================
.include benches/board.sp
.include cells/balsa.sp
.include benches/fixture.sp
* KLU, because the extracted core's fingers make Sparse the larger cost
.option klu

* ------------------------------------------------------------------------------
* Supply, code and the probes
* ------------------------------------------------------------------------------
.param code=0 enable=0 half=1
vdd     vdd 0 {vdd}
iref    vdd iref 250u
vsrc    src 0 dc 0 ac 0
itank   0 tank dc 0 ac 1
* a second coil alone gives the coil's admittance at this temperature, which
* is taken off the tank's to leave the capacitance of everything else
vcoil   coilref 0 dc 0 ac 1
xcoilref coilref 0 tank_coil

vc3     c3i 0 {vdd*floor(code/8)}
vc2     c2i 0 {vdd*(floor(code/4)-2*floor(code/8))}
vc1     c1i 0 {vdd*(floor(code/2)-2*floor(code/4))}
vc0     c0i 0 {vdd*(code-2*floor(code/2))}
vhs     hsi 0 {vdd*half}
vwk     wki 0 0
vrg     rgi 0 0
vto     toi 0 0
vtl     tli 0 0
vth     thi 0 0
vsl     sli 0 0
vst     sti 0 0
vce     cei 0 {vdd*enable}

.control
* both half_step states, amplifying (1) first
set c0_ff = 0
set c15_ff = 0
let half = 1
while half >= 0
  set half_now = "$&half"
  alterparam half = $half_now
  let code = 0
  while code < 16
    set code_now = "$&code"
    alterparam code = $code_now
    reset
    ac lin 1 2.44e9 2.44e9
    let y_rest = 1/v(tank) + i(vcoil)
    let c_ff = imag(y_rest)/(2*pi*2.44e9)*1e15
    echo "c_ff_half$half_now""_code$code_now = $&c_ff"
    if $half_now = 1
      if $code_now = 0
        set c0_ff = "$&c_ff"
      end
      if $code_now = 8
        set c8_off_ff = "$&c_ff"
        * the coil's susceptance over the tank's conductance is the loaded Q
        * at the code that centres the tank, whatever the cap corner
        let q_loaded = imag(i(vcoil))/real(1/v(tank))
        echo "q_loaded = $&q_loaded"
      end
      if $code_now = 15
        set c15_ff = "$&c_ff"
      end
    else
      if $code_now = 8
        set c8_search_ff = "$&c_ff"
      end
    end
    let code = $code_now + 1
  end
  let half = $half_now - 1
end

* code 8 with the detector, holds and comparator powered
alterparam half = 1
alterparam code = 8
alterparam enable = 1
reset
ac lin 1 2.44e9 2.44e9
let y_rest = 1/v(tank) + i(vcoil)
let c8_on_ff = imag(y_rest)/(2*pi*2.44e9)*1e15

let lsb_ff = ($c15_ff - $c0_ff)/15
let range_pct = 100*($c15_ff - $c0_ff)/($c15_ff + $c0_ff)
let detector_shift_lsb = abs(c8_on_ff - $c8_off_ff)/lsb_ff
let half_step_lsb = ($c8_off_ff - $c8_search_ff)/lsb_ff
echo "lsb_ff = $&lsb_ff"
echo "range_pct = $&range_pct"
echo "detector_shift_lsb = $&detector_shift_lsb"
echo "half_step_lsb = $&half_step_lsb"
.endc
.end
