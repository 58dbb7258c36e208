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
