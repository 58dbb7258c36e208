* ==============================================================================
* tune_bank.sp  Tank capacitance with 4-bit switched cap_cmim bank
* ==============================================================================

.subckt tune_bank tank code3 code2 code1 code0 half_step vdd vss

* ------------------------------------------------------------------------------
* Fixed tank capacitance
* ------------------------------------------------------------------------------
* 1.29 pF centres the tank near code 7.5 with the bank, M2, detector,
* mixer and wiring at 2 nH
xcfix   tank vss cap_cmim w=29.3u l=29.3u

* ------------------------------------------------------------------------------
* Drain bias from the complement of each bit
* ------------------------------------------------------------------------------
* An off unit's drain sits at vdd through its rppd, so its junction stays
* reverse biased; an on unit's resistor ends at ground, so no code draws DC
* current. Minimum inverters, because each drives only its resistors.
xinp3   code3_b code3 vdd vdd sg13_lv_pmos w=1u l=0.13u
xinn3   code3_b code3 vss vss sg13_lv_nmos w=0.5u l=0.13u
xinp2   code2_b code2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xinn2   code2_b code2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xinp1   code1_b code1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xinn1   code1_b code1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xinp0   code0_b code0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xinn0   code0_b code0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xinph   half_step_b half_step vdd vdd sg13_lv_pmos w=1u l=0.13u
xinnh   half_step_b half_step vss vss sg13_lv_nmos w=0.5u l=0.13u

* ------------------------------------------------------------------------------
* Unit branches, 1 + 2 + 4 + 8
* ------------------------------------------------------------------------------
* Each unit is 5.7 um of cmim (49 fF) over a 16 um switch: 35 ohm on gives a
* branch Q near 35, and 9 fF off leaves 40 fF a step.
* code0, 1 unit
xcu0_0   tank  u0_0  cap_cmim w=5.7u l=5.7u
xsw0_0   u0_0  code0 vss vss sg13_lv_nmos w=16u l=0.13u ng=8
xru0_0   code0_b u0_0 vss rppd w=0.5u l=60u

* code1, 2 units
xcu1_0   tank  u1_0  cap_cmim w=5.7u l=5.7u
xsw1_0   u1_0  code1 vss vss sg13_lv_nmos w=16u l=0.13u ng=8
xru1_0   code1_b u1_0 vss rppd w=0.5u l=60u
xcu1_1   tank  u1_1  cap_cmim w=5.7u l=5.7u
xsw1_1   u1_1  code1 vss vss sg13_lv_nmos w=16u l=0.13u ng=8
xru1_1   code1_b u1_1 vss rppd w=0.5u l=60u

* code2, 4 units
xcu2_0   tank  u2_0  cap_cmim w=5.7u l=5.7u
xsw2_0   u2_0  code2 vss vss sg13_lv_nmos w=16u l=0.13u ng=8
xru2_0   code2_b u2_0 vss rppd w=0.5u l=60u
xcu2_1   tank  u2_1  cap_cmim w=5.7u l=5.7u
xsw2_1   u2_1  code2 vss vss sg13_lv_nmos w=16u l=0.13u ng=8
xru2_1   code2_b u2_1 vss rppd w=0.5u l=60u
xcu2_2   tank  u2_2  cap_cmim w=5.7u l=5.7u
xsw2_2   u2_2  code2 vss vss sg13_lv_nmos w=16u l=0.13u ng=8
xru2_2   code2_b u2_2 vss rppd w=0.5u l=60u
xcu2_3   tank  u2_3  cap_cmim w=5.7u l=5.7u
xsw2_3   u2_3  code2 vss vss sg13_lv_nmos w=16u l=0.13u ng=8
xru2_3   code2_b u2_3 vss rppd w=0.5u l=60u

* code3, 8 units
xcu3_0   tank  u3_0  cap_cmim w=5.7u l=5.7u
xsw3_0   u3_0  code3 vss vss sg13_lv_nmos w=16u l=0.13u ng=8
xru3_0   code3_b u3_0 vss rppd w=0.5u l=60u
xcu3_1   tank  u3_1  cap_cmim w=5.7u l=5.7u
xsw3_1   u3_1  code3 vss vss sg13_lv_nmos w=16u l=0.13u ng=8
xru3_1   code3_b u3_1 vss rppd w=0.5u l=60u
xcu3_2   tank  u3_2  cap_cmim w=5.7u l=5.7u
xsw3_2   u3_2  code3 vss vss sg13_lv_nmos w=16u l=0.13u ng=8
xru3_2   code3_b u3_2 vss rppd w=0.5u l=60u
xcu3_3   tank  u3_3  cap_cmim w=5.7u l=5.7u
xsw3_3   u3_3  code3 vss vss sg13_lv_nmos w=16u l=0.13u ng=8
xru3_3   code3_b u3_3 vss rppd w=0.5u l=60u
xcu3_4   tank  u3_4  cap_cmim w=5.7u l=5.7u
xsw3_4   u3_4  code3 vss vss sg13_lv_nmos w=16u l=0.13u ng=8
xru3_4   code3_b u3_4 vss rppd w=0.5u l=60u
xcu3_5   tank  u3_5  cap_cmim w=5.7u l=5.7u
xsw3_5   u3_5  code3 vss vss sg13_lv_nmos w=16u l=0.13u ng=8
xru3_5   code3_b u3_5 vss rppd w=0.5u l=60u
xcu3_6   tank  u3_6  cap_cmim w=5.7u l=5.7u
xsw3_6   u3_6  code3 vss vss sg13_lv_nmos w=16u l=0.13u ng=8
xru3_6   code3_b u3_6 vss rppd w=0.5u l=60u
xcu3_7   tank  u3_7  cap_cmim w=5.7u l=5.7u
xsw3_7   u3_7  code3 vss vss sg13_lv_nmos w=16u l=0.13u ng=8
xru3_7   code3_b u3_7 vss rppd w=0.5u l=60u

* ------------------------------------------------------------------------------
* Half-step unit
* ------------------------------------------------------------------------------
* Half the unit's cmim over half its switch: on minus off is half an LSB, so
* the search, run with this unit out, lands on the nearest code.
xcuh    tank  uh    cap_cmim w=4.14u l=4.14u
xswh    uh    half_step vss vss sg13_lv_nmos w=8u l=0.13u ng=4
xruh    half_step_b uh vss rppd w=0.5u l=60u

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
xwtank  tank vss cparasitic c=30f
xwcode3 code3 vss cparasitic c=10f
xwcode2 code2 vss cparasitic c=6f
xwcode1 code1 vss cparasitic c=4f
xwcode0 code0 vss cparasitic c=3f
xwhalf  half_step vss cparasitic c=3f

.ends tune_bank
