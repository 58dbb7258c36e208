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
* the source resistor is noiseless, so the input-referred noise is the
* amplifier's own and F adds it to the source's 4kTR at 290 K; loop values
* live in shell variables because each analysis opens a new plot
set nf_worst = -1
set nf_code = -1
let code = 0
while code < 16
  set code_now = "$&code"
  alterparam code = $code_now
  reset
  noise v(tank) vsrc lin 1 2.44e9 2.44e9
  let nf = 10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*50))
  echo "nf_db_code$code_now = $&nf"
  if nf > $nf_worst
    set nf_worst = "$&nf"
    set nf_code = $code_now
  end
  let code = $code_now + 1
end

* M1's gate resistance from the netlist simulated here, extracted or not:
* every finger's model rg at the operating point, with the gate net's own
* resistors where the extraction gives them
op
show n : rg > m1_rg.txt
shell python3 $ROOT/layout/gate_ohm.py cells.spice m1_rg.txt || echo "Error: gate_ohm.py found no M1 gate resistance"
echo "nf_db = $nf_worst"
echo "nf_code = $nf_code"
.endc
.end
