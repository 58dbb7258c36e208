* ==============================================================================
* core.sp  Input reflection of the drawn LNA core alone
* ==============================================================================
.include benches/block_board.sp
.include cells/tune_bank.sp

* ------------------------------------------------------------------------------
* Core and bank
* ------------------------------------------------------------------------------
* The bank sits at mid code 8 with the half-step unit in, as while
* amplifying.
vsrc    src 0 dc 0 ac 1
xdut    rf_in rf_s tank iref 0 vdd 0 lna_core
xbank   tank vdd 0 0 0 vdd vdd 0 tune_bank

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
