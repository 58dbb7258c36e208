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
   Not fixed yet. The two holds need to open under the same conditions, for
   example with track_hi rising half a cycle after track_lo falls.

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
   switch for each input in place of a series select switch.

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
