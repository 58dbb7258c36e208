* ==============================================================================
* strongarm.sp  pMOS-input StrongARM comparator with NAND SR latch
* ==============================================================================

.subckt strongarm inp inn strobe cal_en out vdd vss

* ------------------------------------------------------------------------------
* Clock gating
* ------------------------------------------------------------------------------
* clk_n is low while evaluating and high in reset or power-down.

xgate_pn1 gate_n strobe vdd    vdd sg13_lv_pmos w=1u   l=0.13u
xgate_pn2 gate_n cal_en vdd    vdd sg13_lv_pmos w=1u   l=0.13u
xgate_nn1 gate_n strobe gate_s vss sg13_lv_nmos w=1u   l=0.13u
xgate_nn2 gate_s cal_en vss    vss sg13_lv_nmos w=1u   l=0.13u
xgate_pi  clk    gate_n vdd    vdd sg13_lv_pmos w=2u   l=0.13u
xgate_ni  clk    gate_n vss    vss sg13_lv_nmos w=1u   l=0.13u
xclk_p    clk_n  clk    vdd    vdd sg13_lv_pmos w=6u   l=0.13u  ng=3  ; drives the tail gate and four resets
xclk_n    clk_n  clk    vss    vss sg13_lv_nmos w=3u   l=0.13u  ng=2

* ------------------------------------------------------------------------------
* Latch core
* ------------------------------------------------------------------------------

xtail  tail  clk_n vdd  vdd sg13_lv_pmos w=16u l=0.13u ng=8
xin_p  int_p inp   tail vdd sg13_lv_pmos w=32u l=0.5u  ng=16  ; 16 um2 a side for offset
xin_n  int_n inn   tail vdd sg13_lv_pmos w=32u l=0.5u  ng=16
xcp_p  lat_p lat_n int_p vdd sg13_lv_pmos w=4u  l=0.2u  ng=2
xcp_n  lat_n lat_p int_n vdd sg13_lv_pmos w=4u  l=0.2u  ng=2
xcn_p  lat_p lat_n vss  vss sg13_lv_nmos w=2u  l=0.2u  ng=1
xcn_n  lat_n lat_p vss  vss sg13_lv_nmos w=2u  l=0.2u  ng=1

* reset to vss
xrst_ip int_p clk_n vss vss sg13_lv_nmos w=1u l=0.13u
xrst_in int_n clk_n vss vss sg13_lv_nmos w=1u l=0.13u
xrst_lp lat_p clk_n vss vss sg13_lv_nmos w=1u l=0.13u
xrst_ln lat_n clk_n vss vss sg13_lv_nmos w=1u l=0.13u

* ------------------------------------------------------------------------------
* Output inverters and SR latch
* ------------------------------------------------------------------------------
* lat_n rises when inp is above inn, so set_n pulls out high.

xinv_pp  rst_n lat_p vdd vdd sg13_lv_pmos w=1u   l=0.13u
xinv_pn  rst_n lat_p vss vss sg13_lv_nmos w=0.5u l=0.13u
xinv_np  set_n lat_n vdd vdd sg13_lv_pmos w=1u   l=0.13u
xinv_nn  set_n lat_n vss vss sg13_lv_nmos w=0.5u l=0.13u

* out = nand(set_n, out_n)
xsr_op1 out    set_n vdd    vdd sg13_lv_pmos w=2u l=0.13u
xsr_op2 out    out_n vdd    vdd sg13_lv_pmos w=2u l=0.13u
xsr_on1 out    set_n sr_o   vss sg13_lv_nmos w=2u l=0.13u
xsr_on2 sr_o   out_n vss    vss sg13_lv_nmos w=2u l=0.13u

* out_n = nand(rst_n, out, cal_en), so power-down forces out low
xsr_bp1 out_n  rst_n  vdd   vdd sg13_lv_pmos w=1u l=0.13u
xsr_bp2 out_n  out    vdd   vdd sg13_lv_pmos w=1u l=0.13u
xsr_bp3 out_n  cal_en vdd   vdd sg13_lv_pmos w=1u l=0.13u
xsr_bn1 out_n  rst_n  sr_b1 vss sg13_lv_nmos w=1.5u l=0.13u
xsr_bn2 sr_b1  out    sr_b2 vss sg13_lv_nmos w=1.5u l=0.13u
xsr_bn3 sr_b2  cal_en vss   vss sg13_lv_nmos w=1.5u l=0.13u

* wire loads
xw_int_p int_p vss cparasitic c=3f
xw_int_n int_n vss cparasitic c=3f
xw_lat_p lat_p vss cparasitic c=3f
xw_lat_n lat_n vss cparasitic c=3f

.ends strongarm
