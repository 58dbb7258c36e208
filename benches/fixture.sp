* ==============================================================================
* fixture.sp  Board, bias reference and IP shared by every bench
* ==============================================================================
* A bench that includes this drives src (the 50 ohm source's far end), vdd,
* the bias reference iref (250 uA, 4 mA / 16 into the mirror), the start-up
* input wki and the logic inputs c3i c2i c1i c0i hsi rgi toi tli thi sli sti cei.

* 50 ohm source, external Lg and Ls
* The source resistor is noiseless because the noise bench adds its 290 K
* noise in F itself. ngspice 45 counts a resistor given temp=16.85 at 317 K.
rs      src in 50 noisy=0
xlg     in rf_in bond_coil l=9.3n
xls     rf_s 0 bond_coil l=0.55n

* package between the bench supply and the IP's rails
xpkg    vdd 0 vdd_ip vss_ip package

* logic outputs through kit buffers, then the IP and the mixer input
xlogic  c3i c2i c1i c0i hsi rgi toi tli thi sli sti cei
+       code3 code2 code1 code0 half_step range tone_hi track_lo track_hi select strobe cal_en
+       vdd_ip vss_ip logic_buffers
xbwake  wake wki vdd_ip vss_ip sg13g2_buf_2
xdut    rf_in rf_s tank iref wake code3 code2 code1 code0 half_step cal_en range
+       track_lo track_hi select strobe comp_out vdd_ip vss_ip balsa
xmix    tank vss_ip mixer_load
