======================
BALSA design review
======================

The plan was reviewed before design work by readers who had no part in it.
Each finding below was shown with a failing case worked by hand from the
kit's model cards. The table gives the case, its severity, the fix taken into
the plan and the test or run that covers it now. A row or figure named here
that is not met yet is listed in signoff/pending.

1 Findings on the plan
======================

The first review found nine faults.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - One detector gain gives 30 mV a step at typical but 7.6 to 14 mV at
       ss_hot, and scaling it up for ss_hot needs 1.3 to 2.7 V of output at
       the cold corners.
     - high
     - Two detector loads, chosen by a range step against a replica
       threshold before the first bit.
     - Row detector_step at every corner (detector bench, which also prints
       the step in both ranges); the calibration bench prints the chosen
       range.
   * - R2
     - With an nMOS square-law detector whose output falls with amplitude,
       keeping the bit while comp_out is low drives a crossing at code 5.3
       to code 15.
     - high
     - comp_out is defined by tank amplitude, the comparator's inputs are
       wired to match, and the bit is cleared when comp_out is high.
     - Logic bench (crossings 4.6 and 11.4 among others, rows logic_bench
       and logic_reset); row cal_code_coil with the coil at 0.92 and 1.08.
   * - R3
     - A single 5 ns detector pole leaves about 30 mV of 2.44 GHz ripple,
       a whole step.
     - high
     - Two or three rppd and cap_cmim poles of 2 to 4 ns; ripple budget
       0.5 mV.
     - Figure ripple_mv of the detector bench, at every corner.
   * - R4
     - About 15 fC of comparator kickback onto a 0.65 pF hold on one side
       and a 0.3 pF detector node on the other gives 27 to 33 mV of
       difference.
     - high
     - Two identical track_hold instances hold both readings, so kickback
       and hold step are common mode.
     - strongarm bench (kickback_diff_mv), track_hold bench
       (hold_step_diff_mv); rows cal_code_mismatch and cal_tilt_mismatch.
   * - R5
     - A bank of exactly 24% reaches only 11.3% each way at ff_cold with cap
       bcs.
     - high
     - Plus and minus 14% at typical including the switches' off
       capacitance, 12.5% at cap bcs.
     - Row tune_range at every corner (tank bench).
   * - R6
     - The RF model adds 40 ohm of gate resistance per instance, so one
       280 um M1 gives 4.6 dB of noise figure at ss_hot.
     - high
     - M1 is 16 repeated instances, about 2.9 ohm in all.
     - Noise bench prints rg_m1_ohm beside nf_db; rows nf, s11 and gain at
       every corner.
   * - R7
     - A detector that loses 21 fF of gate capacitance when cal_en falls
       moves the tank by 0.45 LSB, and a sweep taken with cal_en high hides
       a 2 LSB error.
     - medium
     - The detector keeps gate bias and input capacitance in both states;
       the least-tilt sweep runs with cal_en low.
     - Figure shift_lsb of the tank bench; the calibration bench's sweep
       with cal_en low.
   * - R8
     - At 24 dB of gain IIP3 falls near -14 dBm.
     - medium
     - Gain target 20 to 22 dB at typical.
     - iip3 bench (stretch row) and row gain at every corner.
   * - R9
     - With the coil dominating the tank loss, the loaded Q and the tilt a
       code rise at ss_cold, and 1.5 steps of error reach 0.60 dB.
     - medium
     - The damping resistor carries a large share of the loss, and the
       error budget is 0.4 step.
     - Row cal_tilt at every corner; the tank bench prints q_loaded.

2 Second reading of the plan
============================

A second reading of the plan and the specification found three more cases.
All three hold for the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Gain, noise figure, S11, K and the model's agreement bind on the
       extracted layout, yet one configuration of kind models judges them on
       the schematic. A drawn tank wiring 0.3 pF above its estimate uses up
       the bank's range on one side unseen.
     - high
     - A configuration of kind analog for each drawn block, and the
       calibration, ac, noise and model benches simulating the extracted
       lna_core and tune_bank, failing where those netlists are missing.
     - Not built yet (layout), listed in signoff/pending.
   * - S2
     - Layout extraction drops rfmode and C-only extraction adds no routing
       resistance, so the extracted noise figure sees no gate resistance
       and can read 4.2 dB where 4.6 dB is true.
     - high
     - Keep rfmode on every extracted M1 unit, add the extracted gate and
       source routing resistance, and print M1's total gate resistance from
       the netlist that the noise bench simulates.
     - rg_m1_ohm is printed from the noise bench's own operating point
       now; the extracted part is not built yet (layout).
   * - S3
     - A code step is 1.87% of C, so at loaded Q 4 to 5 the tilt moves by
       0.17 to 0.26 dB a code, and with two ranges a band of dies sits
       below 15 mV a step.
     - high
     - Rebudget the detector on the corrected tilt, place the threshold and
       load ratio so that both ranges give 15 mV a step for a signal at the
       threshold at 1.08 V, or add a third load.
     - Detector bench prints step_high_gain_mv and step_low_gain_mv at
       every corner; open items are listed in signoff/pending.
