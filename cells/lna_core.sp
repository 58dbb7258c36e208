* ==============================================================================
* lna_core.sp  Inductively degenerated cascode LNA core
* ==============================================================================

.subckt lna_core rf_in rf_s tank iref wake vdd vss

* ------------------------------------------------------------------------------
* Input DC block and gate feed
* ------------------------------------------------------------------------------
* 40 um square is 2.4 pF, 27 ohm at 2.44 GHz. It cancels what the drawn
* gate wiring and the bypass switches add to Cgs, which with 3 pF put the
* input resonance near 2.24 GHz and s11 at -8 dB. With 7-finger units it
* was 30 um (1.35 pF); the 2-finger units' shorter gate strap and fewer
* finger ends left the extracted input at 35.8 - j20 ohm with it.
xcblock rf_in gate cap_cmim w=40u l=40u
* 10 kohm keeps the feed's noise current far below the 50 ohm source's
xrfeed  iref gate vss rppd w=0.5u l=18u

* ------------------------------------------------------------------------------
* Start-up bypass of the gate feed
* ------------------------------------------------------------------------------
* The feed and the DC block take 35 ns a time constant, so while wake is high
* a transmission gate ties the gate to the mirror. The pMOS carries it at
* 1.08 V and cold, where the nMOS is barely on at a gate near 0.6 V.
* The nMOS is as wide as the pMOS so that their overlap and channel charge
* cancel on the gate when wake falls. With a 10 um nMOS the gate jumped
* 6.4 mV and the core current took 80 ns to return within 1%.
xwkp    wake_b wake vdd vdd sg13_lv_pmos w=2u l=0.13u
xwkn    wake_b wake vss vss sg13_lv_nmos w=1u l=0.13u
* 10 um fingers, as the gates move once at wake-up and their resistance
* does not matter; the drawn junction on the gate net stays as it was.
xbypn   iref wake gate vss sg13_lv_nmos w=50u l=0.13u ng=5
xbypp   iref wake_b gate vdd sg13_lv_pmos w=60u l=0.13u ng=6

* ------------------------------------------------------------------------------
* Bias mirror, 1:16 with M1
* ------------------------------------------------------------------------------
* one M1 unit, so iref of 250 uA sets about 4 mA in M1
xmb     iref iref vss vss sg13_lv_nmos w=17.5u l=0.13u ng=2
* 0.6 pF shorts the feed resistor's far end at RF
xcbias  iref vss cap_cmim w=20u l=20u

* ------------------------------------------------------------------------------
* M1, 16 units of 17.5 um
* ------------------------------------------------------------------------------
* RGO adds 40 ohm per instance whatever its fingers, so the 16 instances
* here give about 2.9 ohm of gate resistance. Drawn, each finger is its own
* rf instance, and two 8.75 um fingers a unit read 2.2 ohm in the noise
* bench at tt (0.8 ohm with seven of 2.5 um). The sign-off transients then
* evaluate 48 rf fingers in M1 and M2 instead of 168. Drain1 on the middle
* strip keeps the drawn drain junction to one strip a unit.
* 280 um at 4 mA is the power-constrained optimum near Cgs of 0.3 pF.
xm1_00  drain1 gate rf_s vss sg13_lv_nmos w=17.5u l=0.13u ng=2 rfmode=1
xm1_01  drain1 gate rf_s vss sg13_lv_nmos w=17.5u l=0.13u ng=2 rfmode=1
xm1_02  drain1 gate rf_s vss sg13_lv_nmos w=17.5u l=0.13u ng=2 rfmode=1
xm1_03  drain1 gate rf_s vss sg13_lv_nmos w=17.5u l=0.13u ng=2 rfmode=1
xm1_04  drain1 gate rf_s vss sg13_lv_nmos w=17.5u l=0.13u ng=2 rfmode=1
xm1_05  drain1 gate rf_s vss sg13_lv_nmos w=17.5u l=0.13u ng=2 rfmode=1
xm1_06  drain1 gate rf_s vss sg13_lv_nmos w=17.5u l=0.13u ng=2 rfmode=1
xm1_07  drain1 gate rf_s vss sg13_lv_nmos w=17.5u l=0.13u ng=2 rfmode=1
xm1_08  drain1 gate rf_s vss sg13_lv_nmos w=17.5u l=0.13u ng=2 rfmode=1
xm1_09  drain1 gate rf_s vss sg13_lv_nmos w=17.5u l=0.13u ng=2 rfmode=1
xm1_10  drain1 gate rf_s vss sg13_lv_nmos w=17.5u l=0.13u ng=2 rfmode=1
xm1_11  drain1 gate rf_s vss sg13_lv_nmos w=17.5u l=0.13u ng=2 rfmode=1
xm1_12  drain1 gate rf_s vss sg13_lv_nmos w=17.5u l=0.13u ng=2 rfmode=1
xm1_13  drain1 gate rf_s vss sg13_lv_nmos w=17.5u l=0.13u ng=2 rfmode=1
xm1_14  drain1 gate rf_s vss sg13_lv_nmos w=17.5u l=0.13u ng=2 rfmode=1
xm1_15  drain1 gate rf_s vss sg13_lv_nmos w=17.5u l=0.13u ng=2 rfmode=1

* ------------------------------------------------------------------------------
* M2 cascode, half of M1
* ------------------------------------------------------------------------------
* 140 um keeps the pole at drain1 above 10 GHz and M2 saturated with
* 0.25 V of tank swing at 1.08 V; two fingers a unit like M1, the tank on
* the middle strip to keep its junction small
xm2_0   tank g2 drain1 vss sg13_lv_nmos w=17.5u l=0.13u ng=2 rfmode=1
xm2_1   tank g2 drain1 vss sg13_lv_nmos w=17.5u l=0.13u ng=2 rfmode=1
xm2_2   tank g2 drain1 vss sg13_lv_nmos w=17.5u l=0.13u ng=2 rfmode=1
xm2_3   tank g2 drain1 vss sg13_lv_nmos w=17.5u l=0.13u ng=2 rfmode=1
xm2_4   tank g2 drain1 vss sg13_lv_nmos w=17.5u l=0.13u ng=2 rfmode=1
xm2_5   tank g2 drain1 vss sg13_lv_nmos w=17.5u l=0.13u ng=2 rfmode=1
xm2_6   tank g2 drain1 vss sg13_lv_nmos w=17.5u l=0.13u ng=2 rfmode=1
xm2_7   tank g2 drain1 vss sg13_lv_nmos w=17.5u l=0.13u ng=2 rfmode=1

* ------------------------------------------------------------------------------
* Cascode gate
* ------------------------------------------------------------------------------
* M2's gate is biased from vdd but decoupled to M1's source, so the stack
* keeps one RF reference. M1's current returns to the board through Ls and
* then through the package to the chip's rails, which move by that current
* times the bondwires' reactance. With the gate on vdd, or decoupled to vss,
* that movement drove the cascode's gate and K fell to 0.45 at 5.6 GHz.
* 2.2 kohm with 2.4 pF settles in 5 ns; the bottom plate is on rf_s.
xrg2    vdd g2 vss rppd w=0.5u l=4u
xcg2    g2 rf_s cap_cmim w=40u l=40u

* ------------------------------------------------------------------------------
* Supply decoupling
* ------------------------------------------------------------------------------
* The bank's capacitance returns to vss, so the tank's circulating current
* crosses from vss to vdd here rather than through the package. 9.6 pF
* direct and 4.8 pF through 8 ohm, which damps the rails' resonance with the
* 1.3 nH package loop near 1.2 GHz from 68 to 42 ohm.
xcsup0  vdd vss cap_cmim w=40u l=40u
xcsup1  vdd vss cap_cmim w=40u l=40u
xcsup2  vdd vss cap_cmim w=40u l=40u
xcsup3  vdd vss cap_cmim w=40u l=40u
xcsupd0 vdd sup_damp cap_cmim w=40u l=40u
xcsupd1 vdd sup_damp cap_cmim w=40u l=40u
xrsupd  sup_damp vss vss rsil w=20u l=22u

* ------------------------------------------------------------------------------
* Tank damping
* ------------------------------------------------------------------------------
* 580 ohm sets the loaded Q near 4.5 at 27 C. The coil carries about half of
* the loss and its resistance rises 3.9e-3 per K, so the damping is rsil,
* whose +3.1e-3 per K takes its share down as the coil's goes up.
xrdamp  vdd tank vss rsil w=1u l=83u

.ends lna_core
