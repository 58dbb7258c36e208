* ==============================================================================
* ac.sp  Input match and Rollett K over the 16 codes
* ==============================================================================
.include benches/board.sp
.include cells/balsa.sp
.include benches/fixture.sp
* KLU, because the extracted core's fingers make Sparse the larger cost
.option klu

* ------------------------------------------------------------------------------
* Supply, code and the two ports
* ------------------------------------------------------------------------------
vdd     vdd 0 {vdd}
iref    vdd iref 250u
vsrc    src 0 dc 0 ac 1
* probe between the IP's rails, idle but in the package check below
ipkg    vss_ip vdd_ip dc 0 ac 0
* port 2 at the tank through a DC block, so the tank keeps its bias
vport2  p2 0 dc 0 ac 0
rport2  p2 p2r 50
cport2  p2r tank 1

* code 0 to start; the loop below alters them
vc3     c3i 0 0
vc2     c2i 0 0
vc1     c1i 0 0
vc0     c0i 0 0
vhs     hsi 0 {vdd}
vwk     wki 0 0
* calibration blocks powered down, as while amplifying
vrg     rgi 0 0
vto     toi 0 0
vtl     tli 0 0
vth     thi 0 0
vsl     sli 0 0
vst     sti 0 0
vce     cei 0 0

.control
* only the port vectors: with every node kept, 64 sweeps of the extracted
* netlist passed 7 GB and the run was killed
save in src tank vport2#branch vdd vdd_ip vss_ip l.xpkg.xbondvdd.l1#branch l.xpkg.xbondvss.l1#branch
set wr_singlescale
set wr_vecnames
option numdgt=10

* package check: 1 A between the IP's rails at 0.1 GHz, and each bondwire's
* inductance from the voltage across it over its own current
alter vsrc acmag=0
alter ipkg acmag=1
ac lin 1 0.1e9 0.1e9
let package_vdd_nh = imag((v(vdd) - v(vdd_ip))/l.xpkg.xbondvdd.l1#branch)/(2*pi*0.1e9)*1e9
let package_vss_nh = imag(v(vss_ip)/l.xpkg.xbondvss.l1#branch)/(2*pi*0.1e9)*1e9
echo "package_vdd_nh = $&package_vdd_nh"
echo "package_vss_nh = $&package_vss_nh"
alter ipkg acmag=0
* end of the package check

* the loop's vectors live in the const plot, which every sweep can see
setplot const
* the code is set by altering the four code sources, not by alterparam and
* reset: each reset of the extracted netlist kept about 0.5 GB
let vsup = @vdd[dc]
let code = 0
while code < 16
  let v3 = vsup*floor(code/8)
  let v2 = vsup*(floor(code/4)-2*floor(code/8))
  let v1 = vsup*(floor(code/2)-2*floor(code/4))
  let v0 = vsup*(code-2*floor(code/2))
  alter vc3 dc = $&v3
  alter vc2 dc = $&v2
  alter vc1 dc = $&v1
  alter vc0 dc = $&v0
  alter vsrc acmag=1
  alter vport2 acmag=0
  ac lin 91 2.0e9 2.9e9
  wrdata ac_near_{$&code}_a.txt v(in) v(src) v(tank) i(vport2)
  ac dec 20 0.1e9 10e9
  wrdata ac_wide_{$&code}_a.txt v(in) v(src) v(tank) i(vport2)
  alter vsrc acmag=0
  alter vport2 acmag=1
  ac lin 91 2.0e9 2.9e9
  wrdata ac_near_{$&code}_b.txt v(in) v(src) v(tank) i(vport2)
  ac dec 20 0.1e9 10e9
  wrdata ac_wide_{$&code}_b.txt v(in) v(src) v(tank) i(vport2)
  let code = code + 1
end
.endc
.end
