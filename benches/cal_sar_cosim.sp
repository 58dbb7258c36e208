* ==============================================================================
* cal_sar_cosim.sp  Search logic co-simulated in Icarus through d_cosim
* ==============================================================================

.subckt cal_sar_cosim clk rst_n start comp_out code3 code2 code1 code0 half_step range
+ tone_hi track_lo track_hi select strobe cal_en done vdd vss

* Input bridges
* The thresholds sit at half the deck's vdd parameter, referred to vss. The
* bridge's own delay is cut from its default of 1 ns to 10 ps.
ain [%vd(clk vss) %vd(rst_n vss) %vd(start vss) %vd(comp_out vss)]
+ [clk_d rst_n_d start_d comp_out_d] cal_sar_in
.model cal_sar_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* Icarus image
* The vectors follow the port order of module cal_sar, code MSB first. The
* output delay of 100 ps stands for the flip-flops' clock-to-output time.
alogic [clk_d rst_n_d start_d comp_out_d]
+ [code3_d code2_d code1_d code0_d half_step_d range_d tone_hi_d track_lo_d track_hi_d select_d strobe_d
+ cal_en_d done_d]
+ cal_sar_logic
.model cal_sar_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cal_sar.vvp"] delay=100p

* Output bridges
* Give the edges explicitly, because the bridge's default is 1 ns. The kit
* buffers that follow are logic_buffers of the bench board, shared with the
* decks that hold the logic still.
aout [code3_d code2_d code1_d code0_d half_step_d range_d tone_hi_d track_lo_d track_hi_d select_d strobe_d
+ cal_en_d done_d]
+ [%vd(code3 vss) %vd(code2 vss) %vd(code1 vss) %vd(code0 vss) %vd(half_step vss) %vd(range vss)
+ %vd(tone_hi vss) %vd(track_lo vss) %vd(track_hi vss) %vd(select vss) %vd(strobe vss) %vd(cal_en vss)
+ %vd(done vss)]
+ cal_sar_out
.model cal_sar_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p

.ends cal_sar_cosim
