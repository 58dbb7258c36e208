==========================
BALSA design failure notes
==========================

Each note gives the symptom, its cause and the fix. Figures come from
schematic runs at the typical corner unless a note names another.

1 LNA core
==========

1.1 No gain on first power-up
-----------------------------
Symptom
   The first AC run gave -34 dB of gain and 1.2 mA of supply current.
Cause
   The mirror and the gate feed were drawn on an inner net, so the iref port
   reached nothing and M1 sat at 22 mV of gate bias.
Fix
   The mirror's diode, its decoupling and the gate feed now sit on the iref
   port itself.

1.2 Cascode gate through a resistor cost the tank its Q
-------------------------------------------------------
Symptom
   With the damping resistor removed, the tank's loaded Q was 5.1 with the
   real coil and only 15.7 with an ideal one, against 21.5 expected.
Cause
   M2's gate was fed from vdd through 2 kohm and decoupled by 1.4 pF, which
   leaves 48 ohm of reactance at 2.44 GHz. The cascode then loads the tank
   through its gate-drain capacitance.
Fix
   M2's gate sits on vdd directly, with the core's decoupling capacitor from
   vdd to vss. The tank's undamped Q rose to 5.8.

1.3 Tilt per code too small for the detector
--------------------------------------------
Symptom
   With 370 ohm of damping the loaded Q was 3.6 and a code step moved the
   tilt by only 0.105 dB, which needs over 0.6 V of detector signal for
   15 mV a step.
Cause
   The damping was sized for Q 4.5 from the coil and the mixer alone. The
   cascode's output, the bank's switches and the input network add about
   1.5 mS of loss that the first estimate left out.
Fix
   The damping resistor was raised to 580 ohm, which gives a loaded Q of 4.5
   at code 8 and 0.20 dB a code near balance.

2 Benches
=========

2.1 Loop figures lost between analyses
--------------------------------------
Symptom
   The noise bench printed its worst noise figure as -1, the initial value.
Cause
   Each ngspice analysis opens a new plot, and vectors made with let in an
   earlier plot are not seen from the new one.
Fix
   Values carried across analyses are kept in shell variables (set), and each
   code's figure is echoed in the plot that made it.

2.2 Co-simulated logic dead after an operating point
----------------------------------------------------
Symptom
   The first calibration transients printed "This VVP simulation has already
   run and can not be reused", and four of nine runs hung.
Cause
   The deck ran op before tran. d_cosim starts its Icarus image once, so
   the transient found it spent.
Fix
   The transient deck runs no operating point of its own. The mismatch
   check reads the drawn device parameters after the transient instead.

2.3 Calibration off by two codes from integration error
-------------------------------------------------------
Symptom
   At typical and with the coil 8% high and low, the search chose a code two
   below the least-tilt code every time (5 against 7 at typical, run
   calibration at tt with gear and 10 ps steps).
Cause
   The held difference showed a reading offset of about 0.25 dB of tilt.
   A plain RLC tank at 2.40 and 2.48 GHz, run alone, showed that gear
   integration at 10 ps steps shifts the ratio of the two band-edge
   amplitudes by +0.17 dB against the exact answer. Trapezoidal steps of
   10 ps left 0.04 dB and of 5 ps 0.01 dB.
Fix
   The calibration and detector transients use trapezoidal integration with
   5 ps steps at most.

2.4 Figures cut by ngspice's notes
----------------------------------
Symptom
   Three corner runs and three mismatch samples of the calibration bench
   failed with a figure not printed, such as ghigh_7.
Cause
   ngspice writes its notes on stderr, which shared the log with the echoed
   figures, so a note such as the start of gmin stepping landed in the
   middle of a figure's line.
Fix
   The command benches write stderr to a file of their own and read the
   figures from stdout, still failing on any error in either.

2.5 A false miss at ff_cold read from a cut log
-----------------------------------------------
Symptom
   Figures recovered by hand from the logs of note 2.4 gave +0.08 dB of tilt
   at code 7 at ff_cold, between -0.91 dB and -0.69 dB, and a code error of
   4 LSB.
Cause
   A note on stderr had cut that number, so the recovered value was wrong.
   The sign-off run with stderr kept apart reads -0.82 dB at code 7 and a
   code error of 1 LSB at ff_cold.
Fix
   None in the design. Figures are read only from logs that ngspice's
   notes do not share.

2.6 Third-order product off its slope of three
-----------------------------------------------
Symptom
   The iip3 bench read intercepts of 0.51, -2.71 and 0.44 dBm at -40, -35
   and -30 dBm a tone, so the product did not rise three times as fast as
   the tone.
Cause
   The time step. A sweep at 10 ps steps (tt, schematic) gave products of
   -124.93, -109.34, -87.13, -79.38, -61.43, -39.94 and -25.14 dBV at -45
   to -15 dBm a tone, intercepts of 1.15, 0.86, -2.75, 0.87, -0.62, -4.02
   and -4.65 dBm, and slopes between neighbouring levels of 3.12, 4.44,
   1.55, 3.59, 4.30 and 2.96, while the fundamental kept a slope of 0.999.
   A repeat of one level at 5 ps read a product 0.825 dB away from the
   10 ps one. A product 110 dB below
   the tone is set by the integration error of each step, which the step
   control varies from level to level. At -40 and -35 dBm, 2.5 ps steps
   with gear at reltol 1e-4 and with trapezoidal steps at reltol 1e-5 gave
   the same products to 0.01 dB (-109.54 and -94.19 dBV, intercepts 0.97
   and 0.79 dBm), while 10 ps steps at reltol 1e-6 gave -104.59 dBV at
   -40 dBm, further off.
Fix
   The two-tone decks share one include and step at 2.5 ps with a fixed
   print step. The iip3 bench at tt (``signoff sim
   signoff/balsa.toml iip3 --corner tt``, lna_core and tune_bank extracted,
   commit a220a21's cells, 18 minutes) reads -1.17, -1.35 and -1.65 dBm at
   -40, -35 and -30 dBm and an im3_slope of 3.095.
Result
   ``make iip3-sweep`` (tt, schematic, 2.5 ps steps, commit e2b9e0f) gave
   products of -124.92, -109.54, -94.19, -78.57, -61.05, -37.94 and
   -24.70 dBV at -45 to -15 dBm a tone, slopes of 3.077, 3.070 and 3.123
   between the levels from -45 to -30 dBm and a fitted im3_slope of 3.088
   there, with the fundamental's slope 0.999. The intercept reads 1.16,
   0.97, 0.79 and 0.48 dBm at -45 to -30 dBm. Above -30 dBm the amplifier
   compresses (slopes 3.505, 4.62 and 2.649, intercepts -0.80, -5.01 and
   -4.87 dBm). The repeat of -30 dBm at 1.25 ps moved the product by
   -0.009 dB and the intercept by 0.003 dB. The sweep took 78 minutes on
   one core, most of it beside other runs at low priority.
   In the sign-off run the iip3 bench at 2.5 ps starts last and took
   18 minutes, which made the whole `.ci/run` of commit e2b9e0f take
   3071 s (51 minutes, the spec check 2950 s), past the aim of 45. At
   5 ps the same bench reads -1.18, -1.35 and -1.66 dBm and an im3_slope
   of 3.094 (a copy of the deck at tt, extracted), against -1.17, -1.35,
   -1.65 dBm and 3.095 at 2.5 ps, so the bench steps at 5 ps and the sweep
   keeps 2.5 ps. The whole `.ci/run` of commit 2090f1b then took 2362 s
   (39.4 minutes, the spec check 2229 s) and read -1.18 dBm.

2.7 A late wake-up read from RF left in the window means
---------------------------------------------------------
Symptom
   With lna_core and tune_bank extracted, the power bench read wake_ns of
   63.5, 38.9, 112.7 and 22.5 ns at the four crossings (``signoff sim
   benches/crossings.toml power``, run build/crossings_x), past the 50 ns
   after which start may be sampled.
Cause
   The bench. The coil current carries a large 2.44 GHz current, and
   meas avg over five tone periods of the raw time steps left up to 0.8%
   of it in each window mean, repeating every 50 ns. A copy of the deck
   at ss_passive_fast ran to 300 ns and averaged the current exactly over
   whole periods: it is within 1% of its final value from 25 ns after the
   supply is valid, except in the window in which wake falls at 40 ns
   (-3.1%), and within 0.56% from 45 ns.
Fix
   The power deck steps at a fortieth of the tone period and linearizes
   the coil current, so that each window is exactly 200 points and five
   periods. The same copy then reads wake_ns 20.5 ns at ss_passive_fast.

2.8 Noise figure read with a hot source
---------------------------------------
Symptom
   The noise bench read 2.00 dB at tt and 2.36 dB at ss_hot (extracted C,
   worst code), while a noiseless two-port placed behind the fixture's
   source read 0.387 dB and a matched 50 ohm resistor at 290 K read
   3.21 dB, at 27, 85 and -40 C alike (tests/test_noise_source.py).
Cause
   The bench. The fixture gave the source resistor temp=16.85 to hold it
   at 290 K, but ngspice 45 counts such a resistor's noise at 317 K
   whatever the circuit's temperature. Every noise figure read 0.24 to
   0.28 dB high.
Fix
   The source resistor is noiseless, and the noise bench takes
   F = 1 + inoise^2 / (4 k 290 K 50 ohm). The two known cases then read
   0 dB and 3.01 dB at all three temperatures, and the noise bench of
   commit b13944b read 1.74 dB at tt and 2.12 dB at ss_hot (1.35 to
   2.12 dB over the corners), with no change to the circuit.

3 Calibration chain
===================

3.1 Range step read an unsettled detector
-----------------------------------------
Symptom
   With the first detector, the range step chose the higher gain at typical
   and the detector then clipped near 0.1 V for every bit.
Cause
   After cal_en rose, the detector output took about 25 ns to recover from a
   dip and the holds started from 0 V, so hold_lo still read 0.675 V against
   a threshold of 0.343 V at the range step's strobe.
Fix
   The second detector parks its mirror gate at vdd while powered down, so
   its output starts near its no-signal level and settles within 34 ns of
   cal_en rising at every corner.

3.2 Unequal hold steps on the two holds
---------------------------------------
Symptom
   In the calibration transient at typical the 2.40 GHz hold stepped by
   -2.6 mV when it opened and the 2.48 GHz hold by +2.2 mV, which adds
   about 5 mV to the held difference.
Cause
   track_lo falls on the clock edge on which track_hi rises, so the
   2.40 GHz hold opens while the other hold's switch turns on and kicks
   the detector output. The 2.48 GHz hold opens with nothing else moving.
Fix
   cal_sar now raises tone_hi and track_hi on the falling clock edge 10 ns
   after the 2.40 GHz hold opens, and the 2.48 GHz hold opens on a falling
   edge 10 ns before the strobe. The detector bench reads a hold-step
   difference of -0.28 to +0.31 mV over the four corners (schematic).

4 Detector
==========

4.1 A bare square-law device cannot reach the step
--------------------------------------------------
Symptom
   A detector nMOS loaded by rppd gave 3 to 7 uA of detected current at
   ss_hot (6.4 uA for 10 um at 80 mV of gate swing), only 30 to 70 mV of
   signal into 10 kohm against about 0.5 V needed.
Cause
   Within 30 fF of tank loading and 10 kohm of output resistance the
   device's conversion is too small, and its quiescent current uses the
   headroom.
Fix
   A replica takes off most of the quiescent current, and mirrors with RC
   gate filters carry the detected current to an rppd load with a gain of
   10 (3.5 in the lower gain).

4.2 First detector clipped at ff_cold and rippled
-------------------------------------------------
Symptom
   The sub-threshold first detector clipped in both ranges at ff_cold, had
   0.6 to 1.5 mV of ripple and dipped to 0.06 V when cal_en rose.
Cause
   A sub-threshold law steepens as it cools, so the spread over corners
   exceeded its load ratio of 1.9.
Fix
   The second detector runs its device in strong inversion near 40 uA, uses
   a gain ratio of 2.86, and parks its mirror gate at vdd while powered
   down.

4.3 Threshold from a replica ranked the corners wrongly
-------------------------------------------------------
Symptom
   A threshold that tracks the detector's quiescent current sent typical and
   ss_cold to the wrong ranges in a hand estimate.
Cause
   The quiescent current and the detected signal move in different ways
   over the corners.
Fix
   The threshold is 0.35 vdd from an rppd divider, switched off with cal_en.

4.4 Slow recovery through off switches at cold
----------------------------------------------
Symptom
   The detector output took 84 to 93 ns to settle after cal_en rose at ss.
Cause
   nMOS switches passing about 0.6 V at 1.08 V were nearly off, so the
   bias recovered through 1.5 Mohm.
Fix
   A transmission gate in front of the mirror gate, the bias helper
   switched at its diode's source, and a 5 kohm gate resistor.

4.5 Reading offset from the time step
-------------------------------------
Symptom
   With 10 ps steps the detector bench read an offset of -0.21 to -0.23
   step at tt, ss_hot and ss_cold.
Cause
   The trapezoidal rule lowers the tank's resonance by (w h)^2/12, about
   0.2% at 10 ps, which is 0.21 step.
Fix
   The readings run at 5 ps. The offset is now -0.056 to -0.077 step at the
   four corners, and a run at 2.5 ps at tt agrees within 0.04 step.

4.6 Lower gain too small, higher gain clipping at cold
------------------------------------------------------
Symptom
   With mirror gains of 20 and 7 fingers, a 6 kohm load and the threshold
   at 0.35 vdd, ss_hot gave 18.8 mV a step in the higher gain and 7.9 mV in
   the lower, and at ss_cold the higher gain read det at 0.095 to 0.17 V,
   below the mirror's saturation voltage of about 0.15 V.
Cause
   The gain ratio was too wide and the threshold too high. The measured
   step ratio was 2.4 with 20 to 7 fingers, and at ss_hot it is 1.3 for
   20 to 13.
Fix
   20 and 13 fingers, a 7.5 kohm load and the threshold at 0.29 vdd. At the
   first level past the range flip the lower gain gives 19.65 mV a step at
   ss_hot and 29.1 mV at ss_cold.

4.7 det_min read low
--------------------
Symptom
   det_min read 0.080 V at ss_cold.
Cause
   The window included det recovering after the switch out of the higher
   gain.
Fix
   det_min is read in the last 4 ns before each hold opens (0.268 V).

4.8 det below the output mirror's saturation after the core was redrawn
-----------------------------------------------------------------------
Symptom
   With the two-finger core of note 9.2 the detector bench read det_min
   of 0.109 V at ss_cold in the lower gain, against the output mirror's
   0.171 V of saturation, and the higher gain gave only 5.9 mV a step
   there (`signoff run signoff/balsa.toml` in the working tree of commit
   3664e6e, extracted).
Cause
   The redrawn gate wiring carries less capacitance to ground, so the
   gain into the tank rose by about 1.6 dB (20.96 to 22.58 dB at ss_hot),
   and the detector saw that much more swing.
Fix
   The detector's coupling capacitor is 62 fF (6.4 um square) rather than
   150 fF, which puts 71% of the tank swing on its gate rather than 86%.
   det_min is then 0.207 V at ss_cold against 0.157 V, 0.256 to 0.540 V
   at the other corners, and the step in the chosen gain 24.5 to 51.0 mV
   (`signoff sim signoff/balsa.toml detector` at the four corners, commit
   3b6126e's cells).

4.9 Slow settling after cal_en at slow and cold
-----------------------------------------------
Symptom
   The env_detector bench settles to 0.5 mV 50.3 ns after cal_en rises at
   slow_cold in the higher gain and 49.5 ns in the lower, against the
   block budget of 40 ns (``signoff sim benches/crossings.toml
   env_detector``, run build/crossings, commit 3b6126e). slow_cold is the
   sign-off corner ss_cold. The other crossings settle in 23.2 to 35.9 ns.
Cause
   Not investigated. The gain mirrors start from off (pg parked at vdd),
   so every node of the filter starts from rest when cal_en rises.
Fix
   None yet, and no attempt has been made. The range step holds det
   three clock cycles (60 ns) after cal_en rises, and the calibration at
   ss_cold chooses the least-tilt code with a range-step difference of
   -234 mV, so the miss costs no code there. It stays in signoff/pending.

5 Track-and-hold and comparator
===============================

5.1 No decision at the top of the input range
---------------------------------------------
Symptom
   The first comparator, a pMOS-input StrongARM, never decided with its
   inputs at vdd - 0.3 V, at any corner.
Cause
   The pair had 0.3 V of gate drive against a threshold of 0.40 to 0.50 V,
   and the tail's kick at strobe pushed both holds up by 130 to 250 mV.
Fix
   A complementary-input StrongARM: an nMOS pair with pull-downs driven by a
   pMOS pair, both tails parked during reset. It decides from 0.2 V to
   vdd - 0.25 V at every corner, in 2.7 ns at worst (ss_hot).

5.2 Large hold step
-------------------
Symptom
   The hold stepped by 7 to 13 mV when it opened.
Cause
   The nMOS dummy turned on before the switch turned off, so its charge came
   from the source rather than from the hold.
Fix
   The dummy is driven one inverter after the switch gate. The step is now
   3.3 to 5.0 mV.

5.3 Transmission gate cut off at cold
-------------------------------------
Symptom
   The hold did not reach a mid-rail input in 40 ns at ss_cold.
Cause
   Both devices of a 2 um over 4 um gate cut off near 0.5 to 0.6 V at 1.08 V
   and -40 C.
Fix
   Switch pMOS wells tied to the input, wider switches, and one track
   switch for each input in place of a series select switch. The wells on
   the input later proved forward-biased (5.8), and the transmission gates
   gave way to bootstrapped nMOS switches.

5.4 Comparator offset from the latch
------------------------------------
Symptom
   Offset sigma of 2.0 mV over eight seeds, 3.6 mV at 0.95 V of input.
Cause
   Small cross-coupled nMOS weigh as much as an input instance when the
   pair has high overdrive.
Fix
   Cross-coupled nMOS of four 6 um by 1 um instances; 1.18 mV over eight
   seeds at 0.55 V. At 0.2 V and 0.95 V it is still about 2.1 mV rms on four
   seeds.

5.6 Comparator offset at the ends of the input range
----------------------------------------------------
Symptom
   Offset sigma of 3.02 mV at 0.2 V and 3.25 mV at 0.95 V of input on eight
   fixed seeds at tt (1.18 mV at 0.55 V), against 1.5 mV.
Cause
   At 0.95 V the pair's drains fell to 40 mV within 0.2 ns of the strobe, so
   the latch decided on its own mismatch: 2 mV of threshold shift on the
   cross-coupled devices moved the offset by 2.3 to 2.4 mV. A 2 nm length
   change on one side of the 0.5 um pMOS pair moved it by 1.5 mV at 0.2 V.
   Removing the track-and-holds' mismatch did not change the spread.
Fix
   An nMOS pair of eight 5 um by 0.8 um instances a side, a 1.5 um tail,
   a pMOS pair of four 6 um by 1 um instances a side, and longer latch and
   pull-down devices. Offset sigma is now 1.32, 1.05 and 1.28 mV at 0.2,
   0.55 and 0.95 V (eight seeds at tt, schematic).

5.7 Decision time traded for offset
-----------------------------------
Symptom
   With the cell of note 5.6 the decision at 1 mV of input takes 3.57 ns at
   tt and 5.15 ns at ss_hot, against 1.62 and 2.70 ns before and the plan's
   2 ns.
Cause
   The weaker tail and the longer latch devices that took the offset in.
   A 3 um tail gave 3.2 ns at tt, but one sample at the top of the range
   already reached -2.19 mV of offset, and a weaker tail alone left the
   latch's share of the offset too large.
Fix
   None in the cell. The budget is set by the search instead: strobe is
   high for a whole 20 ns cycle and comp_out is sampled on the clock edge
   that ends it, while the SR latch holds the decision. Decision within
   10 ns at 1 mV of input is the budget now, and the worst figure is
   5.15 ns (ss_hot, `signoff sim signoff/balsa.toml strongarm`, schematic).

5.8 Switch wells forward-biased by the held level
-------------------------------------------------
Symptom
   In an amplify-mode transient of the whole circuit both holds parked at
   0.74 V (tt) while thr rested at 9 to 16 mV, and 1 to 1.5 uA flowed from
   each hold into thr and the substrate. With det moved to its other level
   during a hold, the track_hold bench read 49 to 235 mV of droop in 100 ns
   and a forward bias of 0.62 to 0.91 V on the switch junctions
   (schematic, the old cell in the new bench).
Cause
   The pMOS of each transmission gate had its n-well on its input, because
   both devices cut off near mid-rail at 1.08 V and -40 C with body effect.
   Its p+ drain sits on hold, so the junction conducted whenever hold stood
   above the input: with cal_en low (thr near vss, hold clamped one
   threshold below vdd), on the unused thr switch while a det reading was
   held, whenever det moved down during a hold, and at the start of every
   track that stepped down. Moving the wells alone did not help. Wells
   switched between vdd and the input still reached 0.49 V at a track's
   start, and wells on vdd left the switch dead at 0.5 V at ss_cold.
Fix
   Bootstrapped nMOS switches, whose gate a 150 fF capacitor lifts about
   0.9 vdd above the input. Only the capacitor's top plate, the highest
   node of its path, carries n-wells. While cal_en is low a pMOS parks hold
   at vdd. The track_hold bench runs 105 ns with cal_en low before the
   calibrating cycles and prints well_forward_v, 0.051 to 0.065 V at the
   four corners, and droop_real_mv, 0.077 mV at ff_cold and 0.216 mV at
   ff, 1.32 V, 85 C (schematic, ``signoff sim signoff/balsa.toml
   track_hold``). The hold-step difference in the 8 mismatch samples is
   0.057 to 0.387 mV.

5.5 Hysteresis and a glitch at the SR latch
-------------------------------------------
Symptom
   4 to 10 mV of hysteresis, then a 0.3 ns glitch on comp_out at every low
   decision.
Cause
   The NAND gates loaded the latch nodes directly, and both latch nodes dip
   to about 0.5 V before they separate.
Fix
   Two inverters on each side, the first switching near 0.3 V.

6 Search logic
==============

6.1 Co-simulation stalled with default bridge delays
----------------------------------------------------
Symptom
   The co-simulation stopped at 492 ns with a timestep too small at
   vdd#branch, and outputs moved 2 ns after each clock edge.
Cause
   adc_bridge and d_cosim delays default to 1 ns. The mechanism of the stall
   was not analysed beyond that.
Fix
   Bridge delays of 10 ps and a d_cosim delay of 100 ps.

6.2 Reset not seen before the first clock
-----------------------------------------
Symptom
   The code read 0 before the first clock edge with rst_n low from t = 0.
Cause
   Icarus sees no falling edge on rst_n at t = 0, so the asynchronous reset
   acts only from the first clock edge.
Fix
   The calibration bench runs the clock during reset, so the reset state is
   set before start.

7 Calibration margin
====================

7.1 Every search one code low
-----------------------------
Symptom
   All fourteen calibration runs of the first landing chose one code below
   the least-tilt code: 6 against 7 at typical and in all eight mismatch
   samples, 11 against 12 at ff_cold, 2 against 3 at ss_hot and with the
   coil at 1.08.
Cause
   The search keeps the largest code whose tilt reads below zero, which is
   the floor of the crossing, while the row measures against the nearest
   code.
Fix
   tune_bank has a half-step unit on its own input half_step, which cal_sar
   holds low from start until done. Each trial is then compared half a step
   below the capacitance that it will have while amplifying. The tank bench
   reads half_step_lsb as 0.506 at tt, 0.505 at ss_hot, 0.506 at ss_cold and
   0.504 at ff_cold, and detector_shift_lsb as 0.028 at tt (schematic,
   `signoff sim signoff/balsa.toml tank` at each corner).

7.2 Bank bias current through the on switches
---------------------------------------------
Symptom
   Each on unit drew 37 uA through its 32 kohm drain bias, 0.56 mA at
   code 15, and the power bench ran at code 8 only.
Cause
   Every off drain was held at vdd, whatever its bit.
Fix
   Each unit's drain bias comes from the complement of its bit, so an on
   switch sees its drain resistor to ground. The power bench now runs at
   codes 0, 8 and 15 and reads 5.608, 5.603 and 5.604 mW at tt (schematic,
   `signoff sim signoff/balsa.toml power --corner tt`).

7.3 Loaded Q over budget at cold
--------------------------------
Symptom
   The tank bench read a loaded Q of 5.74 at ss_cold against the budget of
   4 to 5 (4.32 at ss_hot, 4.44 at tt), so a code moved the tilt by
   0.31 dB near balance there.
Cause
   The rppd damping resistor has almost no temperature coefficient, while
   the coil's resistance falls 3.9e-3 per K below 27 C and carries about
   half of the loss.
Fix
   The damping resistor is rsil, whose resistance rises 3.1e-3 per K and so
   takes a smaller share of the loss as the coil's grows. Attempts, loaded Q
   from the tank bench at ss_cold, ff_cold, ss_hot and tt, on the schematic
   unless the row says otherwise. The drawn bank adds capacitance, which
   raises the last row's Q at the cold corners a little:

   .. list-table::
      :header-rows: 1

      * - Damping
        - ss_cold
        - ff_cold
        - ss_hot
        - tt
      * - rppd, 580 ohm
        - 5.74
        - not run
        - 4.32
        - 4.44
      * - rsil, w 1 um, l 68 um
        - 4.68
        - 4.24
        - 3.87
        - 4.12
      * - rsil, w 1 um, l 80 um
        - 4.92
        - 4.51
        - 3.98
        - 4.30
      * - rsil, w 1 um, l 83 um (kept), drawn core and bank extracted
          with capacitance only, tank bench of a whole ``signoff run``
        - 5.14
        - 4.76
        - 4.11
        - 4.49

   The extracted 5.14 at ss_cold is still above the budget's 5. In the same
   run the search at ss_cold chose the least-tilt code (0 LSB, tilt
   0.13 dB) and the detector step read 43.2 mV in the lower gain, so the
   higher Q costs nothing that a row judges; it stays a known departure.

7.4 Search started while the amplifier was waking up
----------------------------------------------------
Symptom
   At ss_cold the detector output was still 1.08 V at 90 ns and 0.70 V when
   the range step held it, and settled near 0.16 V only by 250 ns. The range
   step kept the higher gain in every locked run.
Cause
   M1's gate is fed through 10 kohm into the 3 pF DC block, 35 ns a time
   constant, and the search started at 50 ns.
Fix
   A transmission gate ties the gate to the mirror while the input wake is
   high (0 to 40 ns in every bench). Opening it must not disturb the gate,
   because the feed then takes several time constants to settle.
   wake_ns is the time from a valid supply until the core current stays
   within 1% of its final value, with a -30 dBm tone at 2.44 GHz and
   code 15. The first two rows were read with 2 ns windows, which do not
   hold whole tone periods, the others with windows of five tone periods.
   The last row comes from copies of the power deck run by hand at each
   corner (schematic).

   .. list-table::
      :header-rows: 1

      * - Bypass nMOS, pMOS, inverter pMOS
        - Result, tt unless named
      * - 10 um, 20 um, 2 um
        - within 1% only at 182 ns
      * - 10 um, 60 um, 2 um
        - within 1% at 52 ns with the tone, 77 ns without
      * - 10 um, 60 um, 2 um, whole tone periods
        - wake_ns 79.9, the gate jumps 6.4 mV when wake falls
      * - 10 um, 60 um, inverter pMOS 0.5 um by 4 um (slow edge)
        - wake_ns 96
      * - 10 um, 60 um, inverter pMOS 0.5 um by 10 um
        - wake_ns 127
      * - 35 um, 60 um, 2 um
        - wake_ns 65.6
      * - 50 um, 60 um, 2 um (kept)
        - wake_ns 8.2 (tt), 20.5 (ss_cold), 20.5 (ss_hot), 4.1 (ff_cold)

   The slow edge made it worse, so the jump is the overlap charge of the
   60 um pMOS rather than its channel charge. An nMOS of nearly the same
   width cancels it at the four corners. At the crossings of the ranges
   (BALSA blocks at the crossings, section 5) the balance is less even:
   with the transistors slow and the resistors and capacitors fast, the
   gate still jumps 1.9 mV and
   the current is back within 1% about 55 ns after time zero. start is
   therefore sampled at 70 ns, 50 ns after the supply is valid.

8 Layout
========

8.1 Bank range lost to the drawn dummies
----------------------------------------
Symptom
   The first extracted bank gave 11.93% of range at tt and 11.43% at
   ff_cold against 12%.
Cause
   Dummies tied to the tank put 47 fF on it, and the unit branch carries
   about 7 fF more off capacitance than the schematic, most of it inside
   the switch as the kit's generator draws it.
Fix
   Shorted dummies held at vss, TopMetal1 stripes over the active rows
   only, a 7.5 um row pitch, a narrower drain strap and a smaller fixed
   capacitor (28.2 um). The range is 12.07% at ff_cold, extracted.

8.2 Floating dummies stopped the operating point
------------------------------------------------
Symptom
   The whole-circuit tank bench failed with a singular matrix at a bank
   dummy.
Cause
   Shorted dummies had no DC path.
Fix
   Every dummy is tied to vss.

8.3 Gate routing of 77 ohm
--------------------------
Symptom
   The first RC extraction of lna_core gave about 77 ohm in the gate path.
Cause
   The signal ran through single 9 ohm vias and a 120 um gate bus.
Fix
   The DC block is four plates under the M1 row, strapped on Metal3 to
   Metal5 with via arrays. The gate path is now 1.28 ohm. The wider buses
   then coupled the gate to vss and iref and cost S11 1 dB, which trimming
   the buses recovered (-10.15 dB at tt, extracted).

8.4 Kit generator devices failing DRC
-------------------------------------
Symptom
   About 150 Metal2 and Metal3 area errors, an M2.b error at each bank
   inverter and EXTB.c at the damping resistor.
Cause
   Lone 0.3 by 0.3 um via pads are under the minimum area, the generator's
   0.5 um nMOS puts its gate bars too near its strips, and the resistor's
   guard ring sits too near EXTBlock.
Fix
   0.3 by 0.5 um pads, 1 um inverter nMOS, and the resistor drawn without
   its guard ring (LVS still matches).

8.5 Input match lost to the wider bypass and the drawn gate wiring
------------------------------------------------------------------
Symptom
   With the 50 um bypass nMOS of note 7.4 the extracted core gave s11 of
   -7.96 dB at ss_cold and -8.42 dB at tt (-14.6 dB on the schematic).
Cause
   About 176 fF of extracted wiring on the gate net (44 fF to iref in the
   bypass strips, 54 fF to vss) and the larger bypass put the input
   resonance near 2.24 GHz, with about 32 ohm of real input impedance.
Fix
   The DC block is 1.35 pF (30 um square, four 15 um plates) rather than
   3 pF, which moves the resonance back into the band. The sweep was made
   by editing the block's size in the extracted netlist. Since the units
   have two fingers (note 9.2) the block is 2.4 pF (40 um, four 20 um
   plates).

8.6 Resistive and capacitive extraction disagreeing by 4 dB
-----------------------------------------------------------
Symptom
   Cutting the source routing resistance made the resistive extraction's
   s11 worse (-8.37 dB at ss_cold), and a 0.94 pF block tuned for it gave
   -12.3 dB with resistance but -7.98 dB without.
Cause
   35 ohm between M1's drains and M2's sources, through one drop of single
   Via3 cuts, which moved the resonance near 2.30 GHz.
Fix
   2 um Metal4 straps between the rows (1.41 ohm) and TopMetal1 over M1's
   sources with the rf_s port at the row's centre (0.85 ohm, from
   4.17 ohm). lna_core is now extracted with resistance, and its s11 is
   -11.8 to -12.9 dB over the four corners (`signoff run
   signoff/lna_core.toml`, extracted).

8.7 Bank range margin at ff_cold
--------------------------------
Symptom
   12.07% at ff_cold, extracted, against 12%.
Cause
   The drawn switch's off capacitance, as note 8.1.
Fix
   Attempts at ff_cold, extracted: 5.9 um units with 16 um switches gave
   13.20% but a unit Q of 29.7 at tt; 5.9 um with 18 um switches 12.88%;
   6.0 um units with 18 um switches and a 27.25 um fixed capacitor 13.66%
   (kept, 14.26% at tt). The unit Q is 32.6 at tt, 45.3 at ff_cold, 25.2 at
   ss_cold and 21.3 at ss_hot, from a single unit in a scratch deck, so
   the branch Q is under 30 at the slow corners.

8.8 Bank code steps uneven from lane coupling
---------------------------------------------
Symptom
   The extracted bank's code steps at tt ran from 31.0 to 52.4 fF against
   a mean of 40.1 fF (DNL -0.23 to +0.31 LSB), and the half-step unit
   read 32.6 fF at code 0 but 13.5 fF at code 10 (`signoff sim
   signoff/balsa.toml tank --corner tt`, extracted, commit 3b6126e).
Cause
   The Metal4 lanes that carry each unit's node down to its switch ran
   0.32 um apart in slot order, so lanes of different codes coupled by
   6 to 8 fF. A lane beside an off neighbour of another code adds to one
   step and takes from another.
Fix
   The lanes of one code run side by side at 0.6 um pitch, with wider gaps
   between codes, the array's row pitch is 8.5 um rather than 7.5 um, and
   the lanes jog on Metal4 under the bottom dummy row into their switch
   column. The same tank bench now reads code steps of 37.8 to 44.0 fF
   against 40.5 fF (DNL -0.07 to +0.09 LSB), a range of 14.83% and a
   half-step unit of 18.4 to 22.1 fF (half_step_lsb 0.522), extracted.
   The bank is 137.0 by 190.3 um.

9 Sign-off run time
===================

9.1 Whole run past CI's two hours
---------------------------------
Symptom
   With lna_core and tune_bank extracted, `signoff run signoff/balsa.toml`
   on a clean clone of commit 41f9c77 took 2 h 38 min on 8 cores (the spec
   check alone 9482 s), and CI stopped at its limit of 2 hours. One
   calibration transient took 2060 to 2246 s and the detector bench 40 to
   87 minutes a corner. The ac bench at tt was killed at 7.4 GB, and the
   power bench at tt did not finish in 30 minutes.
Cause
   signoff simulates RF transistors finger by finger, so the extracted core
   holds 168 non-quasi-static fingers for M1 and M2 where the schematic
   has 24 instances, and 517 transistors with the bank. Under a profiler,
   Sparse 1.3 took 46% of a 30 ns slice of the calibration transient and
   the PSP models 43%. The detector bench also ran its 90-degree phase run
   at tt and up to 26 range-flip transients at ss_hot and ss_cold, at 5 ps
   steps. The ac bench kept every vector of 64 sweeps and reset the netlist
   for each code. The power bench ran three 250 ns transients with gear and
   reltol 1e-4.
Fix
   KLU in every transient and in the ac and tank decks (not in the noise
   deck, where KLU breaks .noise): the first 60 ns of the calibration
   transient took 136 s against 202 s, three runs side by side, with the
   same code and tilt in the full runs. The detector bench
   steps at 7 ps like the calibration transient, and its phase and flip
   sweeps run by `make detector_sweeps` outside CI. The ac bench saves its
   four port vectors and alters the code sources between sweeps (77 MB,
   about 2.5 minutes at tt); the command benches' 16-code sweeps do the
   same, with the same gains to the last digit. The power bench reads the
   50 tone periods before 160 ns. Times of this revision's benches at tt,
   from `signoff sim signoff/balsa.toml BENCH --corner tt` with ten to
   twelve ngspice runs sharing 8 cores: calibration transient 1886 to
   1918 s (tt and mismatch samples 1 to 7), detector transient 1836 s,
   power 21 minutes, ac 2.5 minutes.
Still open then
   A calibration transient of the extracted cells still took 1618 to
   1653 s (`.ci/run` of commit 84d3bcb, eight runs sharing 8 cores), so the
   fourteen calibration runs and the four detector runs set the whole
   run's time: 82 minutes, against the plan's aim of under 45. The step of
   7 ps is kept for its 0.1 step of resonance error. Note 9.2 takes the
   transistor count down.

9.2 Fingers that the sign-off run evaluates one by one
------------------------------------------------------
Symptom
   The 82 minutes of note 9.1.
Cause
   A 30 ns slice of the calibration transient at tt, with one kind of
   device taken out of the extracted cells at a time (five runs side by
   side, 73 s whole): the 168 rf fingers of M1 and M2 cost about 0.24 s
   each (half of them out saved 20 s), the 134 bank transistors 20 s, the
   28 dummy fingers 6 s, and everything else, the schematic detector,
   holds and comparator included, about 7 s.
Fix
   Fewer, longer fingers wherever the finger length does not cost the
   design. M1, M2 and the mirror are 16, 8 and 1 units of 17.5 um in two
   8.75 um fingers (from seven of 2.5 um), with the drain on the middle
   strip; M1's extracted gate resistance is 2.17 ohm against 0.77 ohm
   (noise bench at tt), and nf at tt 1.96 dB. The bank's switches are two
   9 um fingers (from eight of 2.25 um; the half-step switch two of
   4.5 um), and the start-up bypass five and six 10 um fingers (from ten
   and twelve of 5 um); their gates are static, and the drawn junction on
   the unit node and on the gate net stays as it was. The extracted
   transistors went from 361 in core and bank to 151, and the same 30 ns
   slice from 63.6 s to 33.2 s, three runs side by side, before the
   bypass was changed.
Attempts on the way
   With the 2-finger units and the 30 um DC block, lna_core.toml gave s11
   of -9.50 dB at tt and -8.67 dB at ff_cold (extracted with resistance):
   the input was 35.8 - j20 ohm at 2.44 GHz against 31.0 + j1.2 ohm, as
   the shorter gate strap and the 32 finger ends carry less capacitance.
   A 40 um block (2.4 pF) gives -14.5 to -15.7 dB. Four 4.5 um switch
   fingers first: the bank passed, and a calibration run at tt with all
   its samples and coils chose the least-tilt code in all eleven, with
   transients of about 13.5 minutes, eleven runs on 8 cores. Going to two
   fingers, the resistor row first overlapped the taller switch rows
   (KLayout Rppd.c, LVS and a 10% range); the row now moves down with the
   finger length.
Result
   `signoff run signoff/balsa.toml` in the working tree of commit 3664e6e
   took 2518 s on 8 cores (42 minutes, other jobs running at low
   priority beside it), against 4920 s for commit 84d3bcb. A calibration
   transient took about 14.5 minutes with eight runs side by side. The
   lanes that run a corner's calibration, then a mismatch sample, then a
   detector corner set the time, so it scales with one transient's time.
   The calibration run now stops at 670 ns, 20 ns after cal_en falls,
   rather than 690 ns.
   The whole `.ci/run` on a clean clone of commit 3b6126e, with an empty
   HOME and nothing else running, took 2070 s (34.5 minutes): the spec
   check of balsa.toml 1954 s and its faults 80 s, with all three
   configurations ending SIGNOFF PASS.


8 Package and supply
====================

8.1 Unstable and off band behind the package
--------------------------------------------
Symptom
   With the package in the bench board (a 1 nH vdd bondwire and a 0.3 nH
   vss downbond, each with a Q of 15), the ac bench read a least K of 0.448
   at 5.62 GHz and code 0 at tt, with the core and bank extracted. The gain
   peak fell from 2.51 GHz to between 1.6 and 1.8 GHz, the gain at
   2.44 GHz to 7.75 dB (code 15) to 11.63 dB (code 0), and every code kept
   +1.25 to +1.39 dB of tilt.
Cause
   Two faults. The tank's capacitance returned to vss and its coil to vdd,
   so its circulating current crossed the package loop, whose +j34 ohm
   against the 1.35 pF decoupling added about 2.2 nH to the coil. And M1's
   current returns to the board through Ls and then to the chip's rails
   through the package, so the rails move with the output current. M2's
   gate sat on vdd and followed them, which turned the cascode into a
   negative resistance at the tank. Tying M2's gate to the board's ideal
   supply in a test copy brought K to 1.99, and tying M1's bulk to the
   board's ground did not help (0.70).
Fix
   M2's gate is fed from vdd through 2.2 kohm and decoupled to M1's source
   by 2.4 pF, so the cascode's gate follows the node that M1's current is
   referred to. lna_core holds 9.6 pF of supply decoupling directly and
   4.8 pF through 8 ohm, which lowers the rails' resonance with the package
   loop near 1.2 GHz from 68 to 42 ohm. The fixed tank capacitance returns
   to vdd, and the bank's units grew (8.2).

   The attempts are listed below, all at tt. Least K comes with its
   frequency and code, from the ac bench's 16 codes. Until the tank bench
   measured across the coil, the range is taken from the gain peaks at
   codes 0 and 15. The gain is the ac bench's at 2.44 GHz over the 16
   codes.

   .. list-table::
      :header-rows: 1
      :widths: 34 12 18 18 18

      * - Attempt
        - Netlist
        - Least K (GHz, code)
        - Range
        - Gain at 2.44 GHz (dB)
      * - As before, package in the board
        - extracted
        - 0.448 (5.62, 0)
        - tank near 1.7 GHz
        - 7.75 to 11.63
      * - As before, package in the board
        - schematic
        - 0.959 (5.62, 0)
        - tank near 1.7 GHz
        - 6.72 to 10.91
      * - 19.2 pF from vdd to vss
        - extracted
        - -0.148 (5.01, 0)
        - 11.8 % (2.77 and 2.46 GHz)
        - 20.11 to 23.70
      * - 19.2 pF from vdd to vss
        - schematic
        - 0.734 (5.62, 0)
        - 13.8 % (2.85 and 2.48 GHz)
        - 17.96 to 22.47
      * - As above, M2's gate on the board's supply (a test of the cause)
        - schematic
        - 1.986 (10.0, 15)
        - 14.0 % (2.82 and 2.45 GHz)
        - 17.81 to 21.42
      * - As above, M1's bulk on the board's ground (a test of the cause)
        - schematic
        - 0.698 (6.31, 0)
        - 13.8 % (2.85 and 2.48 GHz)
        - 18.04 to 22.61
      * - M2's gate through 1.1 kohm, 2.4 pF to vss, 19.2 pF
        - schematic
        - 1.050 (5.62, 0)
        - 13.7 % (2.79 and 2.43 GHz)
        - 17.84 to 20.96
      * - M2's gate 2.4 pF to rf_s, 19.2 pF
        - schematic
        - 1.636 (10.0, 15)
        - 13.6 % (2.82 and 2.46 GHz)
        - 16.89 to 20.47
      * - As above, fixed capacitance returned to vdd
        - schematic
        - 1.631 (10.0, 15)
        - 14.5 % (2.73 and 2.36 GHz)
        - 18.62 to 21.19
      * - 9.6 pF direct and 4.8 pF through 8 ohm (kept), M2's gate 2.4 pF
          to rf_s through 2.2 kohm, fixed capacitance to vdd
        - schematic
        - 1.612 (10.0, 15)
        - 15.2 % (tank bench)
        - 18.25 to 20.57
      * - As above, core redrawn, bank of 6 um units
        - extracted
        - 1.287 (10.0, 15)
        - 13.3 % (12.8 % at ff_cold)
        - 20.53 to 22.25
      * - As above, bank of 6.5 um units, fixed capacitor 28 um (kept),
          worst of the four corners in the CI run of commit 7de05d1
        - extracted
        - 1.233 (10.0, 15, ss_cold)
        - 13.95 % at ff_cold (14.55 % at tt)
        - 20.91 to 23.16 at the calibrated code

   Runs at the other corners with the kept circuit are in 8.2. With the
   package's inductances moved (0.5 to 3 nH on vdd, 0.1 to 1 nH on vss)
   the least K on the schematic stayed between 1.22 and 6.24 at tt. With
   port 2 of the ac bench referred to the chip's vss rather than the
   board's ground, K is 2.53 at tt and 2.40 at ss_hot (schematic, outside
   the bench), so the bench keeps the board's ground, the lower of the two.

8.2 Bank range lost to the package
----------------------------------
Symptom
   With the redrawn core and the kept decoupling, the tank bench read a
   range of 13.33 % at tt and 12.76 % at ff_cold, against 14.91 % and
   14.28 % on ideal rails, and 2.44 GHz needed code 17.5 at ff_cold and
   code 6.3 at ss_hot (from the resonance at each code), so no fixed
   capacitance could bring every corner into the bank.
Cause
   The bank returns to vss, so its capacitance reaches the coil through
   the decoupling in series with the package loop, which acts as about
   C_d - 3.3 pF and takes about a tenth of each step. The corners span
   19 % of the tank's capacitance from ss_hot to ff_cold.
Fix
   Units of 6.5 um over 21 um switches (the half-step unit 4.7 um over
   10.5 um) and a fixed capacitor of 28.2 um, then 28 um. With 28.2 um the
   tank bench read a range of 14.42 % at tt and 13.82 % at ff_cold, and the
   ac bench's tilt crossed zero at code 2.80 (ss_hot), 3.02 (ss_cold),
   6.38 (tt) and 11.39 (ff_cold), both cells extracted. The 28 um
   capacitor moves every crossing about 0.4 code up, to leave about three
   codes at each end. In the CI run of commit 7de05d1 the range reads
   14.55 % at tt and 13.95 % at ff_cold, and the search chose code 4 at
   ss_hot and ss_cold, 7 at tt, 12 at ff_cold, 12 with the coil at 0.92 and
   4 with it at 1.08, each the least-tilt code but the last, where code 3
   (tilt -0.104 dB) and code 4 (+0.108 dB) are nearly tied.

8.3 Fixed capacitor returned through 86 ohm
-------------------------------------------
Symptom
   The bank's fixed capacitor reached its rail through a 0.28 um Metal4
   drop of 154 um and the 0.45 um Metal3 bus, 85.8 ohm in an extraction
   with wire resistance (a scratch copy, outside CI), in series with its
   59 ohm reactance at 2.44 GHz.
Cause
   The drop was drawn as a signal wire. The whole-circuit benches extract
   capacitance only, so no bench saw the loss.
Fix
   The capacitor's bottom plate continues as a Metal5 sheet of its full
   width, which carries a second vdd label of the bank, 0.052 ohm from the
   capacitor in the same scratch extraction.

8.4 Four searches one code high behind the package
--------------------------------------------------
Symptom
   With the package in the board, the calibration bench chose the
   least-tilt code at tt and ff_cold but one code above it at ss_hot,
   ss_cold and with the coil at 0.92 and 1.08 (4 against 3 three times,
   12 against 11), each time with the decisive bit read on the wrong side
   by about 10 mV, a third of a step.
Cause
   The AC sweep read the tank against the board's ground, while the
   detector, like the mixer, reads it against the chip's vss, which
   carries M1's current back from the board through the downbond. Against
   vss_ip every code's tilt read 0.09 to 0.12 dB lower at ss_hot, which
   moves the crossing 0.43 code up.
Fix
   The gain sweeps of the calibration, detector and model benches read the
   tank against vss_ip. The same six AC decks reread that way gave the
   chosen code as the least-tilt code in all six (ngspice on copies of
   each run's calibration_ac.sp, outside CI).

8.5 Ripple on det from the supply
---------------------------------
Symptom
   Behind the package the detector bench read 10.4 mV of ripple on det at
   ss_hot and a hold-step difference of 5.6 mV, against 0.23 to 0.32 mV and
   0.37 to 0.67 mV before.
Cause
   Most of it was the reference. vss_ip moves by about 17 mV peak to peak
   at the tone against the board's ground, and the bench read det against
   the board. Read against vss_ip, which the holds and the comparator share,
   the same transient gave 2.1 mV of ripple and -0.8 mV of hold-step
   difference. What remains comes from the supply itself: the bank's share
   of the tank's current crosses the decoupling, which leaves about 39 mV
   peak to peak at the tone between vdd_ip and vss_ip, and det's 7.5 kohm
   load from vdd passes part of it.
Fix
   The detector bench reads det and the holds against vss_ip. In the CI run
   of commit 7de05d1 the ripple reads 1.81 mV (ss_hot) to 6.19 mV
   (ff_cold) and the whole-circuit hold-step difference 0.90 to 2.51 mV,
   while the reading offset, which holds both, stays at -0.049 to
   -0.123 step. The ripple is over the plan's 0.5 mV and stays listed in
   signoff/pending (detector_ripple). No fix has been tried yet; a filtered
   supply for the detector's load, or more decoupling, are the candidates.
