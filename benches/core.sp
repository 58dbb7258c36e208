* ==============================================================================
* core.sp  Input reflection of the drawn LNA core alone
* ==============================================================================
.include benches/board.sp
.include cells/balsa.sp

* ------------------------------------------------------------------------------
* Board, core and tank
* ------------------------------------------------------------------------------
* crest stands in for the bank at mid code, the detector and the wiring: with
* the core's own drain capacitance it centres the 2 nH tank near 2.44 GHz.
.param c_rest=1.78p
vdd     vdd 0 {vdd}
iref    vdd iref 250u
vwake   wake 0 0
vsrc    src 0 dc 0 ac 1
rs      src in 50
xlg     in rf_in bond_coil l=9.3n
xls     rf_s 0 bond_coil l=0.55n
xdut    rf_in rf_s tank iref wake vdd 0 lna_core
xcoil   vdd tank tank_coil
crest   tank 0 {c_rest}
xmix    tank 0 mixer_load

* ------------------------------------------------------------------------------
* Worst reflection in the band
* ------------------------------------------------------------------------------
* With a 1 V source behind 50 ohm, s11 = 2 v(in) - 1.
.control
ac lin 33 2.40e9 2.48e9
let s11 = 2*v(in) - 1
let s11_mag = mag(s11)
let s11_db = 20*log10(vecmax(s11_mag))
echo "s11_db = $&s11_db"
.endc
.end
