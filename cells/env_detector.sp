* ==============================================================================
* env_detector.sp  Square-law envelope detector with divider threshold
* ==============================================================================

.subckt env_detector tank det thr range cal_en vdd vss

* ------------------------------------------------------------------------------
* Input coupling and gate bias
* ------------------------------------------------------------------------------
* 62 fF against about 25 fF of gate keeps 71 % of the tank swing on the
* gate. The drawn core's input gives 1.6 dB more gain than the schematic's
* wiring estimate did, and with 150 fF (86 %) det fell to 0.11 V at ss_cold
* in the lower gain, below the output mirror's 0.17 V of saturation.
xcc    tank   gate   cap_cmim     w=6.4u l=6.4u
* 5 kohm sets a 1 ns gate recovery. The output moves about 60 mV per mV of
* gate bias, so a slower recovery shows as a long settling tail.
xrg    bias   gate   vss  rppd    w=0.5u l=9.5u
* 1.5 Mohm and one minimum-width finger hold the bias with cal_en low; the
* narrow finger puts the detector near 40 uA, in strong inversion
xrb    vdd    bias   vss  rppd    w=0.5u l=2800u
xmb    bias   bias   vss  vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
xcb    bias   vss    cap_cmim     w=14u  l=14u
* twenty copies at twenty times the current keep the bias voltage and cut
* its impedance while cal_en is high
xpb2   top2   cal_b  vdd  vdd  sg13_lv_pmos w=1u   l=0.13u
xrb2   top2   bias   vss  rppd    w=0.5u l=140u
xmb2   bias   bias   foot2 vss sg13_lv_nmos w=3u   l=0.13u ng=20
xnb2   foot2  cal_en vss  vss  sg13_lv_nmos w=2u   l=0.13u ng=2

* ------------------------------------------------------------------------------
* Detector and quiescent subtraction
* ------------------------------------------------------------------------------
* six 2 um fingers at the shortest L give the most square-law current per fF
xm1    md     gate   vss  vss  sg13_lv_nmos w=12u  l=0.13u ng=6
xpd    md     md     vsw  vdd  sg13_lv_pmos w=12u  l=0.5u  ng=6
xcmd   md     vdd    cap_cmim     w=12u  l=12u
* A third-size replica feeds 17 fingers against its own 5, so Psub returns
* all but a few percent of the quiescent current. The 3.4:3 overdrawing
* makes up for the replica's higher drain voltage.
xm1s   sub    bias   vss  vss  sg13_lv_nmos w=4u   l=0.13u ng=2
xpds   sub    sub    vsw  vdd  sg13_lv_pmos w=10u  l=0.5u  ng=5
xpsub  md     sub    vsw  vdd  sg13_lv_pmos w=34u  l=0.5u  ng=17

* ------------------------------------------------------------------------------
* Gain mirrors
* ------------------------------------------------------------------------------
* 4 kohm with 55 fF, then 1:0.5 into the nMOS diode
xrf1   md     pgx    vss  rppd    w=0.5u l=8u
xcf1   vdd    pg     cap_cmim     w=6u   l=6u
xpm    nd     pg     vsw  vdd  sg13_lv_pmos w=6u   l=0.5u  ng=3
xnd    nd     nd     vss  vss  sg13_lv_nmos w=2u   l=0.5u  ng=2
* 6 kohm with about 150 fF of output mirror gates, 1 ns
xrf2   nd     ng     vss  rppd    w=0.5u l=12u
* 20 fingers (1:10) in the higher gain, 13 fingers (1:6.5) with range high,
* so that both gains give 15 mV a step at ss_hot for a signal at the
* threshold. The step ratio measured at ss_hot is 1.3, not the 1.54 of the
* fingers.
xnma   det    ng     vss  vss  sg13_lv_nmos w=13u  l=0.5u  ng=13
xnmb   db     ng     vss  vss  sg13_lv_nmos w=7u   l=0.5u  ng=7
xswb   det    range_b db  vss  sg13_lv_nmos w=4u   l=0.13u ng=2

* ------------------------------------------------------------------------------
* Load
* ------------------------------------------------------------------------------
* 7.5 kohm with the hold capacitor gives a 3.7 ns output pole
xrl    vdd    det    vss  rppd    w=1u   l=28.4u
xcdet  det    vss    cap_cmim     w=8u   l=8u

* ------------------------------------------------------------------------------
* Threshold
* ------------------------------------------------------------------------------
* 0.29 vdd, 36 kohm in all. At ss_hot this leaves det about 0.12 V above
* the output mirror's saturation voltage for a signal at the threshold.
* 7.5 kohm behind the hold capacitor settles it in about 30 ns.
xpth   top3   cal_b  vdd  vdd  sg13_lv_pmos w=4u   l=0.13u ng=2
xrta   top3   thr    vss  rppd    w=1u   l=97u
xrtb   thr    vss    vss  rppd    w=1u   l=40u

* ------------------------------------------------------------------------------
* Power-down switches
* ------------------------------------------------------------------------------
* The header cuts every pMOS while the gate bias stays, so the detector
* rests at zero drain voltage with its gate still at the bias.
xphd   vsw    cal_b  vdd  vdd  sg13_lv_pmos w=8u   l=0.13u ng=4
xnoff  nd     cal_b  vss  vss  sg13_lv_nmos w=0.5u l=0.13u
* pg is parked at vdd and opened from md, so the mirror starts from off and
* det does not dip when cal_en rises
xsgn   pgx    cal_en pg   vss  sg13_lv_nmos w=1u   l=0.13u
xsgp   pgx    cal_b  pg   vdd  sg13_lv_pmos w=2u   l=0.13u
xpup   pg     cal_en vdd  vdd  sg13_lv_pmos w=0.5u l=0.13u

* ------------------------------------------------------------------------------
* Logic inverters
* ------------------------------------------------------------------------------
xicp   cal_b  cal_en vdd  vdd  sg13_lv_pmos w=1u   l=0.13u
xicn   cal_b  cal_en vss  vss  sg13_lv_nmos w=0.5u l=0.13u
xirp   range_b range vdd  vdd  sg13_lv_pmos w=1u   l=0.13u
xirn   range_b range vss  vss  sg13_lv_nmos w=0.5u l=0.13u

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
xwtank tank   vss    cparasitic   c=5f
xwgate gate   vss    cparasitic   c=3f
xwdet  det    vss    cparasitic   c=20f

.ends env_detector
