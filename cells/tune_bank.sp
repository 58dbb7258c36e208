* ==============================================================================
* tune_bank.sp  Tank capacitance with 4-bit switched cap_cmim bank
* ==============================================================================

.subckt tune_bank tank code3 code2 code1 code0 vdd vss

* ------------------------------------------------------------------------------
* Fixed tank capacitance
* ------------------------------------------------------------------------------
* 1.29 pF centres the tank near code 7.5 with the bank, M2, detector,
* mixer and wiring at 2 nH
xcfix   tank vss cap_cmim w=29.3u l=29.3u

* ------------------------------------------------------------------------------
* Unit branches, 1 + 2 + 4 + 8
* ------------------------------------------------------------------------------
* Each unit is 5.7 um of cmim (49 fF) over a 16 um switch: 35 ohm on gives a
* branch Q near 35, and 9 fF off leaves 40 fF a step. The 32 kohm rppd holds
* each off drain at vdd, so its junction stays reverse biased.
* code0, 1 unit
xcu0_0   tank  u0_0  cap_cmim w=5.7u l=5.7u
xsw0_0   u0_0  code0 vss vss sg13_lv_nmos w=16u l=0.13u ng=8
xru0_0   vdd   u0_0  vss rppd w=0.5u l=60u

* code1, 2 units
xcu1_0   tank  u1_0  cap_cmim w=5.7u l=5.7u
xsw1_0   u1_0  code1 vss vss sg13_lv_nmos w=16u l=0.13u ng=8
xru1_0   vdd   u1_0  vss rppd w=0.5u l=60u
xcu1_1   tank  u1_1  cap_cmim w=5.7u l=5.7u
xsw1_1   u1_1  code1 vss vss sg13_lv_nmos w=16u l=0.13u ng=8
xru1_1   vdd   u1_1  vss rppd w=0.5u l=60u

* code2, 4 units
xcu2_0   tank  u2_0  cap_cmim w=5.7u l=5.7u
xsw2_0   u2_0  code2 vss vss sg13_lv_nmos w=16u l=0.13u ng=8
xru2_0   vdd   u2_0  vss rppd w=0.5u l=60u
xcu2_1   tank  u2_1  cap_cmim w=5.7u l=5.7u
xsw2_1   u2_1  code2 vss vss sg13_lv_nmos w=16u l=0.13u ng=8
xru2_1   vdd   u2_1  vss rppd w=0.5u l=60u
xcu2_2   tank  u2_2  cap_cmim w=5.7u l=5.7u
xsw2_2   u2_2  code2 vss vss sg13_lv_nmos w=16u l=0.13u ng=8
xru2_2   vdd   u2_2  vss rppd w=0.5u l=60u
xcu2_3   tank  u2_3  cap_cmim w=5.7u l=5.7u
xsw2_3   u2_3  code2 vss vss sg13_lv_nmos w=16u l=0.13u ng=8
xru2_3   vdd   u2_3  vss rppd w=0.5u l=60u

* code3, 8 units
xcu3_0   tank  u3_0  cap_cmim w=5.7u l=5.7u
xsw3_0   u3_0  code3 vss vss sg13_lv_nmos w=16u l=0.13u ng=8
xru3_0   vdd   u3_0  vss rppd w=0.5u l=60u
xcu3_1   tank  u3_1  cap_cmim w=5.7u l=5.7u
xsw3_1   u3_1  code3 vss vss sg13_lv_nmos w=16u l=0.13u ng=8
xru3_1   vdd   u3_1  vss rppd w=0.5u l=60u
xcu3_2   tank  u3_2  cap_cmim w=5.7u l=5.7u
xsw3_2   u3_2  code3 vss vss sg13_lv_nmos w=16u l=0.13u ng=8
xru3_2   vdd   u3_2  vss rppd w=0.5u l=60u
xcu3_3   tank  u3_3  cap_cmim w=5.7u l=5.7u
xsw3_3   u3_3  code3 vss vss sg13_lv_nmos w=16u l=0.13u ng=8
xru3_3   vdd   u3_3  vss rppd w=0.5u l=60u
xcu3_4   tank  u3_4  cap_cmim w=5.7u l=5.7u
xsw3_4   u3_4  code3 vss vss sg13_lv_nmos w=16u l=0.13u ng=8
xru3_4   vdd   u3_4  vss rppd w=0.5u l=60u
xcu3_5   tank  u3_5  cap_cmim w=5.7u l=5.7u
xsw3_5   u3_5  code3 vss vss sg13_lv_nmos w=16u l=0.13u ng=8
xru3_5   vdd   u3_5  vss rppd w=0.5u l=60u
xcu3_6   tank  u3_6  cap_cmim w=5.7u l=5.7u
xsw3_6   u3_6  code3 vss vss sg13_lv_nmos w=16u l=0.13u ng=8
xru3_6   vdd   u3_6  vss rppd w=0.5u l=60u
xcu3_7   tank  u3_7  cap_cmim w=5.7u l=5.7u
xsw3_7   u3_7  code3 vss vss sg13_lv_nmos w=16u l=0.13u ng=8
xru3_7   vdd   u3_7  vss rppd w=0.5u l=60u

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
xwtank  tank vss cparasitic c=30f
xwcode3 code3 vss cparasitic c=10f
xwcode2 code2 vss cparasitic c=6f
xwcode1 code1 vss cparasitic c=4f
xwcode0 code0 vss cparasitic c=3f

.ends tune_bank
