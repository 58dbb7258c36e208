* ==============================================================================
* bank.sp  Tank capacitance span of the drawn bank alone
* ==============================================================================
.include benches/block_board.sp
.include cells/lna_core.sp

* ------------------------------------------------------------------------------
* Code and bank
* ------------------------------------------------------------------------------
* The half-step unit is in, as while amplifying.
.param code=0
vsrc    src 0 dc 0 ac 0
vc3     code3 0 {vdd*floor(code/8)}
vc2     code2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vc1     code1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vc0     code0 0 {vdd*(code-2*floor(code/2))}

xbank   tank code3 code2 code1 code0 vdd vdd 0 tune_bank
xcore   rf_in rf_s tank iref 0 vdd 0 lna_core

* ------------------------------------------------------------------------------
* Probes
* ------------------------------------------------------------------------------
* A second coil alone gives the coil's admittance, which is taken off the
* tank's to leave the capacitance of everything else.
itank   0 tank dc 0 ac 1
vcoil   coilref 0 dc 0 ac 1
xcoilref coilref 0 tank_coil

* ------------------------------------------------------------------------------
* Capacitance at codes 0 and 15
* ------------------------------------------------------------------------------
.control
foreach code_now 0 15
  alterparam code = $code_now
  reset
  ac lin 1 2.44e9 2.44e9
  let y_rest = 1/v(tank) + i(vcoil)
  let c_ff = imag(y_rest)/(2*pi*2.44e9)*1e15
  echo "c_ff_code$code_now = $&c_ff"
  set c{$code_now}_ff = "$&c_ff"
end
let range_pct = 100*($c15_ff - $c0_ff)/($c15_ff + $c0_ff)
echo "range_pct = $&range_pct"
.endc
.end
