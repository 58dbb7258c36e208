* ==============================================================================
* strongarm.sp  Complementary-input StrongARM comparator with NAND SR latch
* ==============================================================================

.subckt strongarm inp inn strobe cal_en out vdd vss

* ------------------------------------------------------------------------------
* Clock gating
* ------------------------------------------------------------------------------
* gate_n and clk_n are high in reset, clk is high while evaluating.

xgate_pn1 gate_n  strobe  vdd     vdd  sg13_lv_pmos w=1u    l=0.13u
xgate_pn2 gate_n  cal_en  vdd     vdd  sg13_lv_pmos w=1u    l=0.13u
xgate_nn1 gate_n  strobe  gate_s  vss  sg13_lv_nmos w=1u    l=0.13u
xgate_nn2 gate_s  cal_en  vss     vss  sg13_lv_nmos w=1u    l=0.13u
xclk_p    clk     gate_n  vdd     vdd  sg13_lv_pmos w=6u    l=0.13u  ng=3
xclk_n    clk     gate_n  vss     vss  sg13_lv_nmos w=3u    l=0.13u  ng=2
xclkn_p   clk_n   clk     vdd     vdd  sg13_lv_pmos w=6u    l=0.13u  ng=3
xclkn_n   clk_n   clk     vss     vss  sg13_lv_nmos w=3u    l=0.13u  ng=2

* ------------------------------------------------------------------------------
* nMOS input pair
* ------------------------------------------------------------------------------
* Each side is eight repeated instances, because the kit draws its length
* error once an instance and a 2 nm length step moves the offset as much as the
* threshold spread does. The tail is small so that the pair stays saturated
* while the latch regenerates; a 12 um tail collapsed di_p and di_n to 40 mV
* and left the latch's own mismatch to decide at the top of the range.

xtail_n   tail_n  clk_d   vss     vss  sg13_lv_nmos w=1.5u  l=0.13u
xinn_p1   di_p    inp     tail_n  vss  sg13_lv_nmos w=5u    l=0.8u   ng=5
xinn_p2   di_p    inp     tail_n  vss  sg13_lv_nmos w=5u    l=0.8u   ng=5
xinn_p3   di_p    inp     tail_n  vss  sg13_lv_nmos w=5u    l=0.8u   ng=5
xinn_p4   di_p    inp     tail_n  vss  sg13_lv_nmos w=5u    l=0.8u   ng=5
xinn_p5   di_p    inp     tail_n  vss  sg13_lv_nmos w=5u    l=0.8u   ng=5
xinn_p6   di_p    inp     tail_n  vss  sg13_lv_nmos w=5u    l=0.8u   ng=5
xinn_p7   di_p    inp     tail_n  vss  sg13_lv_nmos w=5u    l=0.8u   ng=5
xinn_p8   di_p    inp     tail_n  vss  sg13_lv_nmos w=5u    l=0.8u   ng=5
xinn_n1   di_n    inn     tail_n  vss  sg13_lv_nmos w=5u    l=0.8u   ng=5
xinn_n2   di_n    inn     tail_n  vss  sg13_lv_nmos w=5u    l=0.8u   ng=5
xinn_n3   di_n    inn     tail_n  vss  sg13_lv_nmos w=5u    l=0.8u   ng=5
xinn_n4   di_n    inn     tail_n  vss  sg13_lv_nmos w=5u    l=0.8u   ng=5
xinn_n5   di_n    inn     tail_n  vss  sg13_lv_nmos w=5u    l=0.8u   ng=5
xinn_n6   di_n    inn     tail_n  vss  sg13_lv_nmos w=5u    l=0.8u   ng=5
xinn_n7   di_n    inn     tail_n  vss  sg13_lv_nmos w=5u    l=0.8u   ng=5
xinn_n8   di_n    inn     tail_n  vss  sg13_lv_nmos w=5u    l=0.8u   ng=5

* ------------------------------------------------------------------------------
* pMOS input pair and pull-downs
* ------------------------------------------------------------------------------
* Below about 0.45 V the nMOS pair is off. The pMOS pair then charges pre_p and
* pre_n, and the pull-downs beside the nMOS pair discharge the opposite side,
* so both pairs push the latch the same way and their kicks on the inputs
* partly cancel. Both are 1 um long, because at 0.5 um a 2 nm length error
* gave 1.5 mV of offset at 0.2 V.

xtail_p   tail_p  clk_n   vdd     vdd  sg13_lv_pmos w=12u   l=0.13u  ng=6
xinp_p1   pre_p   inp     tail_p  vdd  sg13_lv_pmos w=6u    l=1u     ng=3
xinp_p2   pre_p   inp     tail_p  vdd  sg13_lv_pmos w=6u    l=1u     ng=3
xinp_p3   pre_p   inp     tail_p  vdd  sg13_lv_pmos w=6u    l=1u     ng=3
xinp_p4   pre_p   inp     tail_p  vdd  sg13_lv_pmos w=6u    l=1u     ng=3
xinp_n1   pre_n   inn     tail_p  vdd  sg13_lv_pmos w=6u    l=1u     ng=3
xinp_n2   pre_n   inn     tail_p  vdd  sg13_lv_pmos w=6u    l=1u     ng=3
xinp_n3   pre_n   inn     tail_p  vdd  sg13_lv_pmos w=6u    l=1u     ng=3
xinp_n4   pre_n   inn     tail_p  vdd  sg13_lv_pmos w=6u    l=1u     ng=3
xpd_p1    di_p    pre_n   tail_n  vss  sg13_lv_nmos w=4u    l=1u     ng=2
xpd_p2    di_p    pre_n   tail_n  vss  sg13_lv_nmos w=4u    l=1u     ng=2
xpd_p3    di_p    pre_n   tail_n  vss  sg13_lv_nmos w=4u    l=1u     ng=2
xpd_p4    di_p    pre_n   tail_n  vss  sg13_lv_nmos w=4u    l=1u     ng=2
xpd_n1    di_n    pre_p   tail_n  vss  sg13_lv_nmos w=4u    l=1u     ng=2
xpd_n2    di_n    pre_p   tail_n  vss  sg13_lv_nmos w=4u    l=1u     ng=2
xpd_n3    di_n    pre_p   tail_n  vss  sg13_lv_nmos w=4u    l=1u     ng=2
xpd_n4    di_n    pre_p   tail_n  vss  sg13_lv_nmos w=4u    l=1u     ng=2

* ------------------------------------------------------------------------------
* Latch core
* ------------------------------------------------------------------------------
* lat_p falls when inp is above inn. The latch decides from a small imbalance
* at the top of the range, so its devices are long and split into many
* instances for the same reason as the pair.

xcn_p1    lat_p   lat_n   di_p    vss  sg13_lv_nmos w=3u    l=1u
xcn_p2    lat_p   lat_n   di_p    vss  sg13_lv_nmos w=3u    l=1u
xcn_p3    lat_p   lat_n   di_p    vss  sg13_lv_nmos w=3u    l=1u
xcn_p4    lat_p   lat_n   di_p    vss  sg13_lv_nmos w=3u    l=1u
xcn_p5    lat_p   lat_n   di_p    vss  sg13_lv_nmos w=3u    l=1u
xcn_p6    lat_p   lat_n   di_p    vss  sg13_lv_nmos w=3u    l=1u
xcn_p7    lat_p   lat_n   di_p    vss  sg13_lv_nmos w=3u    l=1u
xcn_p8    lat_p   lat_n   di_p    vss  sg13_lv_nmos w=3u    l=1u
xcn_n1    lat_n   lat_p   di_n    vss  sg13_lv_nmos w=3u    l=1u
xcn_n2    lat_n   lat_p   di_n    vss  sg13_lv_nmos w=3u    l=1u
xcn_n3    lat_n   lat_p   di_n    vss  sg13_lv_nmos w=3u    l=1u
xcn_n4    lat_n   lat_p   di_n    vss  sg13_lv_nmos w=3u    l=1u
xcn_n5    lat_n   lat_p   di_n    vss  sg13_lv_nmos w=3u    l=1u
xcn_n6    lat_n   lat_p   di_n    vss  sg13_lv_nmos w=3u    l=1u
xcn_n7    lat_n   lat_p   di_n    vss  sg13_lv_nmos w=3u    l=1u
xcn_n8    lat_n   lat_p   di_n    vss  sg13_lv_nmos w=3u    l=1u
xcp_p1    lat_p   lat_n   vdd     vdd  sg13_lv_pmos w=4u    l=1u
xcp_p2    lat_p   lat_n   vdd     vdd  sg13_lv_pmos w=4u    l=1u
xcp_p3    lat_p   lat_n   vdd     vdd  sg13_lv_pmos w=4u    l=1u
xcp_p4    lat_p   lat_n   vdd     vdd  sg13_lv_pmos w=4u    l=1u
xcp_n1    lat_n   lat_p   vdd     vdd  sg13_lv_pmos w=4u    l=1u
xcp_n2    lat_n   lat_p   vdd     vdd  sg13_lv_pmos w=4u    l=1u
xcp_n3    lat_n   lat_p   vdd     vdd  sg13_lv_pmos w=4u    l=1u
xcp_n4    lat_n   lat_p   vdd     vdd  sg13_lv_pmos w=4u    l=1u

* ------------------------------------------------------------------------------
* Reset
* ------------------------------------------------------------------------------
* Every reset device lets go before its tail turns on (pre resets on gate_n,
* nMOS tail on the delayed clk_d), so no reset fights the pairs and its
* mismatch stays out of the offset.

xrst_lp   lat_p   clk     vdd     vdd  sg13_lv_pmos w=1u    l=0.13u
xrst_ln   lat_n   clk     vdd     vdd  sg13_lv_pmos w=1u    l=0.13u
xrst_dp   di_p    clk     vdd     vdd  sg13_lv_pmos w=1u    l=0.13u
xrst_dn   di_n    clk     vdd     vdd  sg13_lv_pmos w=1u    l=0.13u
xrst_pp   pre_p   gate_n  vss     vss  sg13_lv_nmos w=1u    l=0.13u
xrst_pn   pre_n   gate_n  vss     vss  sg13_lv_nmos w=1u    l=0.13u

* Both tails are parked in reset so that neither pair conducts. A floating tail
* drifts for hundreds of ns after the input moves and drags the held inputs
* through the pairs' gate capacitance.
xrst_tn   tail_n  clk     vdd     vdd  sg13_lv_pmos w=1u    l=0.13u
xrst_tp   tail_p  gate_n  vss     vss  sg13_lv_nmos w=1u    l=0.13u

* ------------------------------------------------------------------------------
* Output buffers and SR latch
* ------------------------------------------------------------------------------
* Two inverters a side keep the SR latch's state off lat_p and lat_n, which
* otherwise gave 4 to 10 mV of hysteresis. The first inverter switches near
* 0.3 V, because both latch nodes dip to about 0.5 V before they part and a
* mid-rail threshold let that dip glitch out high.

xb1_pp    mid_p   lat_p   vdd     vdd  sg13_lv_pmos w=0.7u  l=0.2u
xb1_pn    mid_p   lat_p   vss     vss  sg13_lv_nmos w=2u    l=0.13u
xb2_pp    set_n   mid_p   vdd     vdd  sg13_lv_pmos w=1u    l=0.13u
xb2_pn    set_n   mid_p   vss     vss  sg13_lv_nmos w=0.5u  l=0.13u
xb1_np    mid_n   lat_n   vdd     vdd  sg13_lv_pmos w=0.7u  l=0.2u
xb1_nn    mid_n   lat_n   vss     vss  sg13_lv_nmos w=2u    l=0.13u
xb2_np    rst_n   mid_n   vdd     vdd  sg13_lv_pmos w=1u    l=0.13u
xb2_nn    rst_n   mid_n   vss     vss  sg13_lv_nmos w=0.5u  l=0.13u

* out = nand(set_n, out_n)
xsr_op1   out     set_n   vdd     vdd  sg13_lv_pmos w=2u    l=0.13u
xsr_op2   out     out_n   vdd     vdd  sg13_lv_pmos w=2u    l=0.13u
xsr_on1   out     set_n   sr_o    vss  sg13_lv_nmos w=2u    l=0.13u
xsr_on2   sr_o    out_n   vss     vss  sg13_lv_nmos w=2u    l=0.13u

* out_n = nand(rst_n, out, cal_en), so power-down forces out low
xsr_bp1   out_n   rst_n   vdd     vdd  sg13_lv_pmos w=1u    l=0.13u
xsr_bp2   out_n   out     vdd     vdd  sg13_lv_pmos w=1u    l=0.13u
xsr_bp3   out_n   cal_en  vdd     vdd  sg13_lv_pmos w=1u    l=0.13u
xsr_bn1   out_n   rst_n   sr_b1   vss  sg13_lv_nmos w=1.5u  l=0.13u
xsr_bn2   sr_b1   out     sr_b2   vss  sg13_lv_nmos w=1.5u  l=0.13u
xsr_bn3   sr_b2   cal_en  vss     vss  sg13_lv_nmos w=1.5u  l=0.13u

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

xw_di_p   di_p    vss     cparasitic c=3f
xw_di_n   di_n    vss     cparasitic c=3f
xw_pre_p  pre_p   vss     cparasitic c=3f
xw_pre_n  pre_n   vss     cparasitic c=3f
xw_lat_p  lat_p   vss     cparasitic c=3f
xw_lat_n  lat_n   vss     cparasitic c=3f

* ------------------------------------------------------------------------------
* nMOS tail delay
* ------------------------------------------------------------------------------

xclkd_p   clk_d   clk_n   vdd     vdd  sg13_lv_pmos w=6u    l=0.13u  ng=3
xclkd_n   clk_d   clk_n   vss     vss  sg13_lv_nmos w=3u    l=0.13u  ng=2

.ends strongarm
