* ==============================================================================
* track_hold.sp  Transmission-gate track-and-hold with input select
* ==============================================================================

.subckt track_hold in_a in_b sel track cal_en hold vdd vss

* ------------------------------------------------------------------------------
* Switch drive
* ------------------------------------------------------------------------------
* Each input has its own track switch onto hold, so no select switch sits in
* series with the source. Both switches are open while cal_en is low.

xsel_p    sel_n   sel     vdd     vdd  sg13_lv_pmos w=1u   l=0.13u
xsel_n    sel_n   sel     vss     vss  sg13_lv_nmos w=0.5u l=0.13u
xcal_p    cal_n   cal_en  vdd     vdd  sg13_lv_pmos w=1u   l=0.13u
xcal_n    cal_n   cal_en  vss     vss  sg13_lv_nmos w=0.5u l=0.13u

* a_off = nand(track, sel_n, cal_en)
xa_p1     a_off   track   vdd     vdd  sg13_lv_pmos w=3u   l=0.13u
xa_p2     a_off   sel_n   vdd     vdd  sg13_lv_pmos w=3u   l=0.13u
xa_p3     a_off   cal_en  vdd     vdd  sg13_lv_pmos w=3u   l=0.13u
xa_n1     a_off   track   a_s1    vss  sg13_lv_nmos w=4u   l=0.13u
xa_n2     a_s1    sel_n   a_s2    vss  sg13_lv_nmos w=4u   l=0.13u
xa_n3     a_s2    cal_en  vss     vss  sg13_lv_nmos w=4u   l=0.13u
xa_ip     a_on    a_off   vdd     vdd  sg13_lv_pmos w=4u   l=0.13u
xa_in     a_on    a_off   vss     vss  sg13_lv_nmos w=2u   l=0.13u
xa_dp     a_dum   a_on    vdd     vdd  sg13_lv_pmos w=2u   l=0.13u
xa_dn     a_dum   a_on    vss     vss  sg13_lv_nmos w=1u   l=0.13u

* b_off = nand(track, sel, cal_en)
xb_p1     b_off   track   vdd     vdd  sg13_lv_pmos w=3u   l=0.13u
xb_p2     b_off   sel     vdd     vdd  sg13_lv_pmos w=3u   l=0.13u
xb_p3     b_off   cal_en  vdd     vdd  sg13_lv_pmos w=3u   l=0.13u
xb_n1     b_off   track   b_s1    vss  sg13_lv_nmos w=4u   l=0.13u
xb_n2     b_s1    sel     b_s2    vss  sg13_lv_nmos w=4u   l=0.13u
xb_n3     b_s2    cal_en  vss     vss  sg13_lv_nmos w=4u   l=0.13u
xb_ip     b_on    b_off   vdd     vdd  sg13_lv_pmos w=4u   l=0.13u
xb_in     b_on    b_off   vss     vss  sg13_lv_nmos w=2u   l=0.13u
xb_dp     b_dum   b_on    vdd     vdd  sg13_lv_pmos w=2u   l=0.13u
xb_dn     b_dum   b_on    vss     vss  sg13_lv_nmos w=1u   l=0.13u

* ------------------------------------------------------------------------------
* Track switches and hold capacitor
* ------------------------------------------------------------------------------
* The switch pMOS wells sit on the input side to remove body effect, because
* both devices of a gate otherwise cut off near mid-rail at 1.08 V and -40 C.
* An input must therefore never sit more than about 0.4 V below hold, or the
* well diode of its switch conducts. The dummy wells stay on vdd, because a
* well on the input side couples a moving input onto hold.
*
* Each dummy turns on only after its switch is off (nMOS dummy on a_dum, one
* inverter after a_on), so all of its channel charge comes from hold. Their
* widths, a quarter and over half of the switches', were set by simulation for
* the least hold step from 0.2 V to vdd - 0.25 V.

xsa_n     in_a    a_on    hold    vss  sg13_lv_nmos w=6u   l=0.13u  ng=6  ; under 5 kohm at mid-rail, ss_cold
xsa_p     in_a    a_off   hold    in_a sg13_lv_pmos w=12u  l=0.13u  ng=6
xda_n     hold    a_dum   hold    vss  sg13_lv_nmos w=1.5u l=0.13u  ng=3
xda_p     hold    a_on    hold    vdd  sg13_lv_pmos w=7u   l=0.13u  ng=3

xsb_n     in_b    b_on    hold    vss  sg13_lv_nmos w=6u   l=0.13u  ng=6
xsb_p     in_b    b_off   hold    in_b sg13_lv_pmos w=12u  l=0.13u  ng=6
xdb_n     hold    b_dum   hold    vss  sg13_lv_nmos w=1.5u l=0.13u  ng=3
xdb_p     hold    b_on    hold    vdd  sg13_lv_pmos w=7u   l=0.13u  ng=3

xchold    hold    vss     cap_cmim w=13.4u l=13.4u                   ; 0.27 pF, kT/C 0.13 mV

* ------------------------------------------------------------------------------
* Power-down clamp
* ------------------------------------------------------------------------------
* While cal_en is low an nMOS follower from vdd parks hold about one threshold
* below vdd, between the detector's threshold and its output without signal,
* so the first track after power-up moves little charge onto det or thr. With
* cal_en high both gates sit at vss, below any held level.

xclamp_1  vdd     cal_n   clamp_s vss  sg13_lv_nmos w=0.3u l=0.5u
xclamp_2  clamp_s cal_n   hold    vss  sg13_lv_nmos w=0.3u l=0.5u

* wire load
xw_hold   hold    vss     cparasitic c=5f

.ends track_hold
