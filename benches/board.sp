* ==============================================================================
* board.sp  External coils and mixer load for the benches
* ==============================================================================

* ------------------------------------------------------------------------------
* Bondwire plus external coil, Q 15 at 2.44 GHz
* ------------------------------------------------------------------------------
.subckt bond_coil a b l=1n
l1 a mid {l}
r1 mid b {6.2832*2.44e9*l/15}
.ends bond_coil

* ------------------------------------------------------------------------------
* Package
* ------------------------------------------------------------------------------
* The bench supply sits on the board. vdd reaches the IP through a 1 nH
* bondwire and vss returns through a 0.3 nH downbond, each with a Q of 15
* at 2.44 GHz. The 50 ohm source, Lg and Ls return to the board's ground.
.subckt package vdd_board gnd_board vdd vss l_vdd=1n l_vss=0.3n
xbondvdd vdd_board vdd bond_coil l={l_vdd}
xbondvss vss gnd_board bond_coil l={l_vss}
.ends package

* ------------------------------------------------------------------------------
* Mixer input
* ------------------------------------------------------------------------------
* The 2 kohm is noiseless because its noise belongs to the mixer.
.subckt mixer_load tank vss
c1 tank vss 150f
r1 tank vss 2k noisy=0
.ends mixer_load

* ------------------------------------------------------------------------------
* Output cells of the search logic
* ------------------------------------------------------------------------------
* The logic's outputs reach the analog blocks through kit buffers, so the
* edges are real. Every bench that drives the IP uses this one subcircuit,
* in the same place, so that a mismatch draw lands on the same devices.
.subckt logic_buffers code3_in code2_in code1_in code0_in half_step_in range_in
+ tone_hi_in track_lo_in track_hi_in select_in strobe_in cal_en_in
+ code3 code2 code1 code0 half_step range tone_hi track_lo track_hi select strobe cal_en
+ vdd vss
xbcode3    code3    code3_in    vdd vss sg13g2_buf_2
xbcode2    code2    code2_in    vdd vss sg13g2_buf_2
xbcode1    code1    code1_in    vdd vss sg13g2_buf_2
xbcode0    code0    code0_in    vdd vss sg13g2_buf_2
xbhalf     half_step half_step_in vdd vss sg13g2_buf_2
xbrange    range    range_in    vdd vss sg13g2_buf_2
xbtone     tone_hi  tone_hi_in  vdd vss sg13g2_buf_2
xbtracklo  track_lo track_lo_in vdd vss sg13g2_buf_2
xbtrackhi  track_hi track_hi_in vdd vss sg13g2_buf_2
xbselect   select   select_in   vdd vss sg13g2_buf_2
xbstrobe   strobe   strobe_in   vdd vss sg13g2_buf_2
xbcalen    cal_en   cal_en_in   vdd vss sg13g2_buf_2
.ends logic_buffers
