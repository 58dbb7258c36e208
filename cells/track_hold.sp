* ==============================================================================
* track_hold.sp  Bootstrapped track-and-hold with input select
* ==============================================================================

.subckt track_hold in_a in_b sel track cal_en hold vdd vss

* ------------------------------------------------------------------------------
* Switch drive
* ------------------------------------------------------------------------------
* Each input has its own track switch onto hold, so no select switch sits in
* series with the source. Both switches are open while cal_en is low.
*
* No gate here has a series nMOS stack. Each pull-down ends on vss or on a
* driven complement (cal_n, sel_buf, sel_n), so no internal node is left
* floating at vss to be coupled below it when an input falls.

* select and enable
xsel_p    sel_n    sel      vdd      vdd  sg13_lv_pmos w=1u   l=0.13u
xsel_n    sel_n    sel      vss      vss  sg13_lv_nmos w=0.5u l=0.13u
xsel_c    sel_n    vss      cap_cmim w=3u l=3u                 ; takes the kick of xa_n1
xbuf_p    sel_buf  sel_n    vdd      vdd  sg13_lv_pmos w=1u   l=0.13u
xbuf_n    sel_buf  sel_n    vss      vss  sg13_lv_nmos w=0.5u l=0.13u
xbuf_c    sel_buf  vss      cap_cmim w=3u l=3u                 ; takes the kick of xb_n1
xcal_p    cal_n    cal_en   vdd      vdd  sg13_lv_pmos w=1u   l=0.13u
xcal_n    cal_n    cal_en   vss      vss  sg13_lv_nmos w=0.5u l=0.13u
xcal_c    cal_n    vss      cap_cmim w=3u l=3u                 ; takes the kick of xact_n

* active = and(track, cal_en)
xact_p1   active_n track    vdd      vdd  sg13_lv_pmos w=1u   l=0.13u
xact_p2   active_n cal_en   vdd      vdd  sg13_lv_pmos w=1u   l=0.13u
xact_n    active_n track    cal_n    vss  sg13_lv_nmos w=1u   l=0.13u
xact_c    active_n vss      cap_cmim w=2u l=2u                 ; overshoot under 0.1 V
xact_ip   active   active_n vdd      vdd  sg13_lv_pmos w=2u   l=0.13u
xact_in   active   active_n vss      vss  sg13_lv_nmos w=1u   l=0.13u

* a_off = nand(active, sel_n)
xa_p1     a_off    active   vdd      vdd  sg13_lv_pmos w=0.7u l=0.13u  ; slow edge, a_on overshoot
xa_p2     a_off    sel_n    vdd      vdd  sg13_lv_pmos w=0.7u l=0.13u
xa_n1     a_off    active   sel_buf  vss  sg13_lv_nmos w=1u   l=0.13u
xa_ip     a_on     a_off    vdd      vdd  sg13_lv_pmos w=2u   l=0.13u
xa_in     a_on     a_off    vss      vss  sg13_lv_nmos w=1u   l=0.13u
xa_lp     a_late   a_on     vdd      vdd  sg13_lv_pmos w=0.5u l=0.13u
xa_ln     a_late   a_on     vss      vss  sg13_lv_nmos w=0.3u l=0.5u   ; slow fall
xa_lc     a_late   vss      cap_cmim w=3u l=3u

* b_off = nand(active, sel_buf)
xb_p1     b_off    active   vdd      vdd  sg13_lv_pmos w=0.7u l=0.13u
xb_p2     b_off    sel_buf  vdd      vdd  sg13_lv_pmos w=0.7u l=0.13u
xb_n1     b_off    active   sel_n    vss  sg13_lv_nmos w=1u   l=0.13u
xb_ip     b_on     b_off    vdd      vdd  sg13_lv_pmos w=2u   l=0.13u
xb_in     b_on     b_off    vss      vss  sg13_lv_nmos w=1u   l=0.13u
xb_lp     b_late   b_on     vdd      vdd  sg13_lv_pmos w=0.5u l=0.13u
xb_ln     b_late   b_on     vss      vss  sg13_lv_nmos w=0.3u l=0.5u
xb_lc     b_late   vss      cap_cmim w=3u l=3u

* ------------------------------------------------------------------------------
* Bootstrapped track switches and hold capacitor
* ------------------------------------------------------------------------------
* While a path is off its capacitor charges to vdd between top and bottom.
* When it tracks, the bottom plate goes to the input and the top plate drives
* the switch gate, which then sits about 0.9 vdd above the input at every
* level. An nMOS alone then conducts at mid-rail at 1.08 V and -40 C, where a
* transmission gate needed its pMOS well on the input, and that well was
* forward-biased whenever hold stood above the input. Only the top plate
* carries n-wells here, and it is the highest node of its path.
*
* The order of the edges keeps the top plate from dipping below vdd. At track
* start xoff_a lets go of the gate first (a_off), then xpre_a lifts it to
* vdd - Vt before xlink_a joins it to the top plate (a_on), while a_late
* still holds the bottom plate at vss. At track end xoff_a pulls the gate down
* one stage before xup_a turns xlink_a off, which costs the top plate a
* little charge that xtop_a returns before the next track.
*
* The dummy turns on with a_late, after its switch is off, so all of its
* channel charge comes from hold. Its width was set by simulation for the
* least hold step from 0.2 V to vdd - 0.25 V.

* input a
xsa_n     in_a     gate_a   hold     vss  sg13_lv_nmos w=2u   l=0.13u  ng=2  ; under 0.8 kohm at ss_cold
xda_n     hold     a_late   hold     vss  sg13_lv_nmos w=1.8u l=0.13u  ng=1
xboot_a   top_a    bottom_a cap_cmim w=10u l=10u               ; 150 fF, 15 times the gate
xbase_a   bottom_a vss      cap_cmim w=4u l=4u                 ; plates not dragged by the gate
xtop_a    top_a    gate_a   vdd      top_a  sg13_lv_pmos w=1u   l=0.13u
xlink_a   gate_a   link_a   top_a    top_a  sg13_lv_pmos w=0.3u l=0.13u  ; small, drains little at track end
xbottom_a in_a     gate_a   bottom_a vss  sg13_lv_nmos w=0.5u l=0.13u
xclear_a  bottom_a a_late   vss      vss  sg13_lv_nmos w=0.15u l=1u    ; slow, top plate held at vdd
xup_a     link_a   a_on     vdd      top_a  sg13_lv_pmos w=0.5u l=0.13u
xdown_a   link_a   a_on     bottom_a vss  sg13_lv_nmos w=0.3u l=0.3u
xlink_c_a link_a   vss      cap_cmim w=2u l=2u                 ; a_on kick under 0.1 V
xpre_a    gate_a   a_on     vdd      vss  sg13_lv_nmos w=2u   l=0.13u  ; less charge taken from top_a
xcasc_a   gate_a   vdd      foot_a   vss  sg13_lv_nmos w=1u   l=0.13u  ; xoff_a sees at most vdd - Vt
xoff_a    foot_a   a_off    vss      vss  sg13_lv_nmos w=1u   l=0.13u

* input b
xsb_n     in_b     gate_b   hold     vss  sg13_lv_nmos w=2u   l=0.13u  ng=2
xdb_n     hold     b_late   hold     vss  sg13_lv_nmos w=1.8u l=0.13u  ng=1
xboot_b   top_b    bottom_b cap_cmim w=10u l=10u
xbase_b   bottom_b vss      cap_cmim w=4u l=4u
xtop_b    top_b    gate_b   vdd      top_b  sg13_lv_pmos w=1u   l=0.13u
xlink_b   gate_b   link_b   top_b    top_b  sg13_lv_pmos w=0.3u l=0.13u
xbottom_b in_b     gate_b   bottom_b vss  sg13_lv_nmos w=0.5u l=0.13u
xclear_b  bottom_b b_late   vss      vss  sg13_lv_nmos w=0.15u l=1u
xup_b     link_b   b_on     vdd      top_b  sg13_lv_pmos w=0.5u l=0.13u
xdown_b   link_b   b_on     bottom_b vss  sg13_lv_nmos w=0.3u l=0.3u
xlink_c_b link_b   vss      cap_cmim w=2u l=2u
xpre_b    gate_b   b_on     vdd      vss  sg13_lv_nmos w=2u   l=0.13u
xcasc_b   gate_b   vdd      foot_b   vss  sg13_lv_nmos w=1u   l=0.13u
xoff_b    foot_b   b_off    vss      vss  sg13_lv_nmos w=1u   l=0.13u

xchold    hold     vss      cap_cmim w=13.4u l=13.4u           ; 0.27 pF, kT/C 0.13 mV

* ------------------------------------------------------------------------------
* Power-down park
* ------------------------------------------------------------------------------
* While cal_en is low a pMOS ties hold to vdd. Without a driven level the
* operating point rests on leakage and ngspice may not find it. The long
* channel keeps its leakage into hold small at 85 C.

xpark     hold     cal_en   vdd      vdd  sg13_lv_pmos w=0.3u l=2u

* wire load
xw_hold   hold     vss      cparasitic c=5f

.ends track_hold
