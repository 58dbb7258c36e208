* ==============================================================================
* tank.sp  Tank capacitance per code and its move with cal_en
* ==============================================================================
.include benches/board.sp
.include cells/balsa.sp
.include benches/fixture.sp

* ------------------------------------------------------------------------------
* Supply, code and the probes
* ------------------------------------------------------------------------------
.param code=0 enable=0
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
vrg     rgi 0 0
vto     toi 0 0
vtl     tli 0 0
vth     thi 0 0
vsl     sli 0 0
vst     sti 0 0
vce     cei 0 {vdd*enable}

.control
set c0_ff = 0
set c15_ff = 0
let code = 0
while code < 16
  set code_now = "$&code"
  alterparam code = $code_now
  reset
  ac lin 1 2.44e9 2.44e9
  let y_rest = 1/v(tank) + i(vcoil)
  let c_ff = imag(y_rest)/(2*pi*2.44e9)*1e15
  let q_loaded = imag(y_rest)/real(1/v(tank))
  echo "c_ff_code$code_now = $&c_ff"
  if $code_now = 0
    set c0_ff = "$&c_ff"
  end
  if $code_now = 8
    set c8_off_ff = "$&c_ff"
    echo "q_loaded = $&q_loaded"
  end
  if $code_now = 15
    set c15_ff = "$&c_ff"
  end
  let code = $code_now + 1
end

* code 8 with the detector, holds and comparator powered
alterparam code = 8
alterparam enable = 1
reset
ac lin 1 2.44e9 2.44e9
let y_rest = 1/v(tank) + i(vcoil)
let c8_on_ff = imag(y_rest)/(2*pi*2.44e9)*1e15

let lsb_ff = ($c15_ff - $c0_ff)/15
let range_pct = 100*($c15_ff - $c0_ff)/($c15_ff + $c0_ff)
let shift_lsb = abs(c8_on_ff - $c8_off_ff)/lsb_ff
echo "lsb_ff = $&lsb_ff"
echo "range_pct = $&range_pct"
echo "shift_lsb = $&shift_lsb"
.endc
.end
