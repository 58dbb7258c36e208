* ==============================================================================
* tune_bank.sp  Tank capacitance with 4-bit switched cap_cmim bank
* ==============================================================================

.subckt tune_bank tank code3 code2 code1 code0 half_step vdd vss

* ------------------------------------------------------------------------------
* Fixed tank capacitance
* ------------------------------------------------------------------------------
* Returned to vdd like the coil, so that its share of the circulating
* current stays on chip. 1.11 pF centres the tank between codes 7 and 8,
* half-step unit out, at 2 nH with the extracted bank and core, the
* detector, mixer and inter-block wiring
xcfix   tank vdd cap_cmim w=28u l=28u

* ------------------------------------------------------------------------------
* Drain bias from the complement of each bit
* ------------------------------------------------------------------------------
* An off unit's drain sits at vdd through its rppd, so its junction stays
* reverse biased; an on unit's resistor ends at ground, so no code draws DC
* current. Small inverters, because each drives only its resistors; the
* nMOS is 1 um, as the kit's generator draws a 0.5 um one with its Metal2
* gate bars closer to the strips than M2.b allows.
xinp3   code3_b code3 vdd vdd sg13_lv_pmos w=1u l=0.13u
xinn3   code3_b code3 vss vss sg13_lv_nmos w=1u l=0.13u
xinp2   code2_b code2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xinn2   code2_b code2 vss vss sg13_lv_nmos w=1u l=0.13u
xinp1   code1_b code1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xinn1   code1_b code1 vss vss sg13_lv_nmos w=1u l=0.13u
xinp0   code0_b code0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xinn0   code0_b code0 vss vss sg13_lv_nmos w=1u l=0.13u
xinph   half_step_b half_step vdd vdd sg13_lv_pmos w=1u l=0.13u
xinnh   half_step_b half_step vss vss sg13_lv_nmos w=1u l=0.13u

* ------------------------------------------------------------------------------
* Unit branches, 1 + 2 + 4 + 8
* ------------------------------------------------------------------------------
* Each unit is 6.5 um of cmim (64 fF) over a 21 um switch, which keeps the
* branch's Q near 33 when on at tt. The package's loop lies in series with
* the bank's return and takes about a tenth of the range, so the units grew
* from 6 um over 18 um. Two 10.5 um fingers: the gate is static,
* so the long finger costs nothing, the one inner drain strip keeps the
* junction on the unit node small, and the transients evaluate a quarter
* of the devices.
* code0, 1 unit
xcu0_0   tank  u0_0  cap_cmim w=6.5u l=6.5u
xsw0_0   u0_0  code0 vss vss sg13_lv_nmos w=21u l=0.13u ng=2
xru0_0   code0_b u0_0 vss rppd w=0.5u l=60u

* code1, 2 units
xcu1_0   tank  u1_0  cap_cmim w=6.5u l=6.5u
xsw1_0   u1_0  code1 vss vss sg13_lv_nmos w=21u l=0.13u ng=2
xru1_0   code1_b u1_0 vss rppd w=0.5u l=60u
xcu1_1   tank  u1_1  cap_cmim w=6.5u l=6.5u
xsw1_1   u1_1  code1 vss vss sg13_lv_nmos w=21u l=0.13u ng=2
xru1_1   code1_b u1_1 vss rppd w=0.5u l=60u

* code2, 4 units
xcu2_0   tank  u2_0  cap_cmim w=6.5u l=6.5u
xsw2_0   u2_0  code2 vss vss sg13_lv_nmos w=21u l=0.13u ng=2
xru2_0   code2_b u2_0 vss rppd w=0.5u l=60u
xcu2_1   tank  u2_1  cap_cmim w=6.5u l=6.5u
xsw2_1   u2_1  code2 vss vss sg13_lv_nmos w=21u l=0.13u ng=2
xru2_1   code2_b u2_1 vss rppd w=0.5u l=60u
xcu2_2   tank  u2_2  cap_cmim w=6.5u l=6.5u
xsw2_2   u2_2  code2 vss vss sg13_lv_nmos w=21u l=0.13u ng=2
xru2_2   code2_b u2_2 vss rppd w=0.5u l=60u
xcu2_3   tank  u2_3  cap_cmim w=6.5u l=6.5u
xsw2_3   u2_3  code2 vss vss sg13_lv_nmos w=21u l=0.13u ng=2
xru2_3   code2_b u2_3 vss rppd w=0.5u l=60u

* code3, 8 units
xcu3_0   tank  u3_0  cap_cmim w=6.5u l=6.5u
xsw3_0   u3_0  code3 vss vss sg13_lv_nmos w=21u l=0.13u ng=2
xru3_0   code3_b u3_0 vss rppd w=0.5u l=60u
xcu3_1   tank  u3_1  cap_cmim w=6.5u l=6.5u
xsw3_1   u3_1  code3 vss vss sg13_lv_nmos w=21u l=0.13u ng=2
xru3_1   code3_b u3_1 vss rppd w=0.5u l=60u
xcu3_2   tank  u3_2  cap_cmim w=6.5u l=6.5u
xsw3_2   u3_2  code3 vss vss sg13_lv_nmos w=21u l=0.13u ng=2
xru3_2   code3_b u3_2 vss rppd w=0.5u l=60u
xcu3_3   tank  u3_3  cap_cmim w=6.5u l=6.5u
xsw3_3   u3_3  code3 vss vss sg13_lv_nmos w=21u l=0.13u ng=2
xru3_3   code3_b u3_3 vss rppd w=0.5u l=60u
xcu3_4   tank  u3_4  cap_cmim w=6.5u l=6.5u
xsw3_4   u3_4  code3 vss vss sg13_lv_nmos w=21u l=0.13u ng=2
xru3_4   code3_b u3_4 vss rppd w=0.5u l=60u
xcu3_5   tank  u3_5  cap_cmim w=6.5u l=6.5u
xsw3_5   u3_5  code3 vss vss sg13_lv_nmos w=21u l=0.13u ng=2
xru3_5   code3_b u3_5 vss rppd w=0.5u l=60u
xcu3_6   tank  u3_6  cap_cmim w=6.5u l=6.5u
xsw3_6   u3_6  code3 vss vss sg13_lv_nmos w=21u l=0.13u ng=2
xru3_6   code3_b u3_6 vss rppd w=0.5u l=60u
xcu3_7   tank  u3_7  cap_cmim w=6.5u l=6.5u
xsw3_7   u3_7  code3 vss vss sg13_lv_nmos w=21u l=0.13u ng=2
xru3_7   code3_b u3_7 vss rppd w=0.5u l=60u

* ------------------------------------------------------------------------------
* Half-step unit
* ------------------------------------------------------------------------------
* Half the unit's cmim over half its switch: on minus off is half an LSB, so
* the search, run with this unit out, lands on the nearest code.
xcuh    tank  uh    cap_cmim w=4.7u l=4.7u
xswh    uh    half_step vss vss sg13_lv_nmos w=10.5u l=0.13u ng=2
xruh    half_step_b uh vss rppd w=0.5u l=60u

.ends tune_bank
