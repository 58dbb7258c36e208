* ==============================================================================
* noise.sp  Noise figure at 2.44 GHz over the 16 codes
* ==============================================================================
.include benches/board.sp
.include cells/balsa.sp
.include benches/fixture.sp
.option sparse

* ------------------------------------------------------------------------------
* Supply, code and source
* ------------------------------------------------------------------------------
.param code=0
vdd     vdd 0 {vdd}
iref    vdd iref 250u
vsrc    src 0 dc 0 ac 1

vc3     c3i 0 {vdd*floor(code/8)}
vc2     c2i 0 {vdd*(floor(code/4)-2*floor(code/8))}
vc1     c1i 0 {vdd*(floor(code/2)-2*floor(code/4))}
vc0     c0i 0 {vdd*(code-2*floor(code/2))}
vhs     hsi 0 {vdd}
vwk     wki 0 0
vrg     rgi 0 0
vto     toi 0 0
vtl     tli 0 0
vth     thi 0 0
vsl     sli 0 0
vst     sti 0 0
vce     cei 0 0

.control
* the source resistor sits at 290 K, so F is the input-referred noise over
* that resistor's own 4kTR; loop values live in shell variables because each
* analysis opens a new plot
set nf_worst = -1
set nf_code = -1
let code = 0
while code < 16
  set code_now = "$&code"
  alterparam code = $code_now
  reset
  noise v(tank) vsrc lin 1 2.44e9 2.44e9
  let nf = 10*log10(inoise_spectrum^2/(4*1.380649e-23*290*50))
  echo "nf_db_code$code_now = $&nf"
  if nf > $nf_worst
    set nf_worst = "$&nf"
    set nf_code = $code_now
  end
  let code = $code_now + 1
end

* gate resistance of M1 from the operating point, 16 units in parallel
op
let conductance = 0
let unit = 0
while unit < 16
  if unit < 10
    let conductance = conductance + 1/@n.xdut.xcore.xm1_0{$&unit}.nsg13_lv_nmos[rg]
  else
    let conductance = conductance + 1/@n.xdut.xcore.xm1_{$&unit}.nsg13_lv_nmos[rg]
  end
  let unit = unit + 1
end
let rg_m1 = 1/conductance
echo "nf_db = $nf_worst"
echo "nf_code = $nf_code"
echo "rg_m1_ohm = $&rg_m1"
.endc
.end
