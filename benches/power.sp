* ==============================================================================
* power.sp  Supply power while amplifying
* ==============================================================================
.include benches/board.sp
.include cells/balsa.sp
.include benches/fixture.sp
.option method=gear reltol=1e-4

* ------------------------------------------------------------------------------
* Supply, code and a -30 dBm tone at 2.44 GHz
* ------------------------------------------------------------------------------
vdd     vdd 0 {vdd}
iref    vdd iref 250u
* 20 mV peak open circuit is -30 dBm available from 50 ohm
vsrc    src 0 dc 0 sin(0 20m 2.44e9)

vc3     c3i 0 {vdd}
vc2     c2i 0 0
vc1     c1i 0 0
vc0     c0i 0 0
vrg     rgi 0 0
vto     toi 0 0
vtl     tli 0 0
vth     thi 0 0
vsl     sli 0 0
vst     sti 0 0
vce     cei 0 0

.control
save vdd vdd#branch
tran 10p 30n 0 10p
let supply = -v(vdd)*vdd#branch*1e3
meas tran power_mw avg supply from=10n to=30n
.endc
.end
