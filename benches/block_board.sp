* ==============================================================================
* block_board.sp  Board, bias and tank load around a drawn block
* ==============================================================================
* A bench that includes this places lna_core and tune_bank on rf_in, rf_s
* and tank, and drives src with its own vsrc.
.include benches/board.sp
.include cells/balsa.sp
.include cells/env_detector.sp

* ------------------------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------------------------
vdd     vdd 0 {vdd}
iref    vdd iref 250u

* ------------------------------------------------------------------------------
* 50 ohm source, external Lg and Ls
* ------------------------------------------------------------------------------
rs      src in 50
xlg     in rf_in bond_coil l=9.3n
xls     rf_s 0 bond_coil l=0.55n

* ------------------------------------------------------------------------------
* Rest of the tank
* ------------------------------------------------------------------------------
* The detector is powered down, as while amplifying.
xcoil   vdd tank tank_coil
xdet    tank det thr 0 0 vdd 0 env_detector
xwtank  tank 0 cparasitic c=40f
xmix    tank 0 mixer_load
