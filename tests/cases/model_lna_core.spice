* lna_core with two M1 fingers, a bypass switch and the DC block
.subckt lna_core rf_in rf_s tank iref wake vdd vss
X1 drain1 gate rf_s vss sg13_lv_nmos w=8.75u l=0.13u rfmode=1
X6 rf_s gate drain1 vss sg13_lv_nmos w=8.75u l=0.13u rfmode=1
X8 gate wake iref vss sg13_lv_nmos w=10u l=0.13u
X13 rf_in gate cap_cmim l=20u w=20u
X65 iref gate vss rppd l=18u w=0.5u
.ends lna_core
