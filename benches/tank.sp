* ==============================================================================
* tank.sp  Tank capacitance per code, package shift and cal_en move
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
* 1 A across the coil's terminals, so that the coil sees the rest of the
* tank in parallel, the path from vss_ip back through the package included
itank   vdd_ip tank dc 0 ac 1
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
    let y_rest = 1/(v(tank) - v(vdd_ip)) + i(vcoil)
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
        let q_loaded = imag(i(vcoil))/real(1/(v(tank) - v(vdd_ip)))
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
let y_rest = 1/(v(tank) - v(vdd_ip)) + i(vcoil)
let c8_on_ff = imag(y_rest)/(2*pi*2.44e9)*1e15

let lsb_ff = ($c15_ff - $c0_ff)/15
let range_pct = 100*($c15_ff - $c0_ff)/($c15_ff + $c0_ff)
let detector_shift_lsb = abs(c8_on_ff - $c8_off_ff)/lsb_ff
let half_step_lsb = ($c8_off_ff - $c8_search_ff)/lsb_ff
echo "lsb_ff = $&lsb_ff"
echo "range_pct = $&range_pct"
echo "detector_shift_lsb = $&detector_shift_lsb"
echo "half_step_lsb = $&half_step_lsb"

* ------------------------------------------------------------------------------
* Resonance with the package and on ideal rails
* ------------------------------------------------------------------------------
* Code 8 while amplifying. The bondwires are then shorted by alter, and the
* codes are set on their sources from here on, because a reset would
* restore the bondwires.
alterparam enable = 0
reset
ac lin 281 1.8e9 3.2e9
let y_im = imag(1/(v(tank) - v(vdd_ip)))
meas ac f_package when y_im=0 cross=1
set f_package_now = "$&f_package"
alter @l.xpkg.xbondvdd.l1[inductance] = 1e-15
alter @l.xpkg.xbondvss.l1[inductance] = 1e-15
alter @r.xpkg.xbondvdd.r1[resistance] = 1e-6
alter @r.xpkg.xbondvss.r1[resistance] = 1e-6
ac lin 281 1.8e9 3.2e9
let y_im = imag(1/(v(tank) - v(vdd_ip)))
meas ac f_ideal when y_im=0 cross=1
let resonance_ghz = $f_package_now/1e9
let resonance_ideal_ghz = f_ideal/1e9
let package_shift_pct = 100*($f_package_now/f_ideal - 1)
echo "resonance_ghz = $&resonance_ghz"
echo "resonance_ideal_ghz = $&resonance_ideal_ghz"
echo "package_shift_pct = $&package_shift_pct"

let vsup = @vdd[dc]
set vsup_now = "$&vsup"
alter vc3 dc = 0
alter vc2 dc = 0
alter vc1 dc = 0
alter vc0 dc = 0
ac lin 1 2.44e9 2.44e9
let y_rest = 1/(v(tank) - v(vdd_ip)) + i(vcoil)
let c0_ideal_ff = imag(y_rest)/(2*pi*2.44e9)*1e15
set c0_ideal_now = "$&c0_ideal_ff"
alter vc3 dc = $vsup_now
alter vc2 dc = $vsup_now
alter vc1 dc = $vsup_now
alter vc0 dc = $vsup_now
ac lin 1 2.44e9 2.44e9
let y_rest = 1/(v(tank) - v(vdd_ip)) + i(vcoil)
let c15_ideal_ff = imag(y_rest)/(2*pi*2.44e9)*1e15
let range_ideal_pct = 100*(c15_ideal_ff - $c0_ideal_now)/(c15_ideal_ff + $c0_ideal_now)
echo "range_ideal_pct = $&range_ideal_pct"
.endc
.end
