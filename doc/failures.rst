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
