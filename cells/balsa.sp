* ==============================================================================
* balsa.sp  Self-centring 2.44 GHz LNA, top level
* ==============================================================================

* ------------------------------------------------------------------------------
* Tank coil
* ------------------------------------------------------------------------------
* The kit has no inductor model, so the on-chip coil is an ideal L with a
* series R: 2 nH scaled by the corner's coil, Q 8 at 2.44 GHz and 27 C, and
* the metal's 3.9e-3 per K on the resistance.
.subckt tank_coil a b
l1 a mid {2n*coil}
r1 mid b {6.2832*2.44e9*2n*coil/8} tc1=3.9e-3
.ends tank_coil

* ------------------------------------------------------------------------------
* Top level
* ------------------------------------------------------------------------------
.subckt balsa rf_in rf_s tank iref wake code3 code2 code1 code0 half_step cal_en range
+ track_lo track_hi select strobe comp_out vdd vss

* amplifier and tank
xcore   rf_in rf_s tank iref wake vdd vss lna_core
xbank   tank code3 code2 code1 code0 half_step vdd vss tune_bank
xcoil   vdd tank tank_coil

* tilt measurement
xdet    tank det thr range cal_en vdd vss env_detector
xholdlo det thr vss    track_lo cal_en hold_lo vdd vss track_hold
xholdhi det thr select track_hi cal_en hold_hi vdd vss track_hold
* the detector output falls with amplitude, so the 2.48 GHz hold goes to inp
* and comp_out is high when the 2.40 GHz amplitude is the larger
xcomp   hold_hi hold_lo strobe cal_en comp_out vdd vss strongarm

* estimated wire loads between blocks
xwtank  tank vss cparasitic c=40f
xwdet   det vss cparasitic c=12f
xwthr   thr vss cparasitic c=12f
xwlo    hold_lo vss cparasitic c=6f
xwhi    hold_hi vss cparasitic c=6f
xwcomp  comp_out vss cparasitic c=10f

.ends balsa
