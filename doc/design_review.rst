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
     - Noise bench prints m1_gate_ohm beside nf_db; rows nf, s11 and gain at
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
       whole-circuit benches simulating the extracted lna_core and
       tune_bank.
     - signoff/lna_core.toml (row s11 on core.s11_db) and
       signoff/tune_bank.toml (row tune_range on bank.range_pct), with DRC,
       LVS and C-only extraction. balsa.toml gives both cells their layout,
       so the calibration, detector, ac, noise, power and tank benches run
       on the extracted netlists. A listed layout that is missing leaves
       its rows unmeasured, which fails the run. The model
       bench (row model_gain) simulates the same extracted cells.
   * - S2
     - Layout extraction drops rfmode and C-only extraction adds no routing
       resistance, so the extracted noise figure sees no gate resistance
       and can read 4.2 dB where 4.6 dB is true.
     - high
     - Keep the RF gate network on every extracted M1 device, count the
       drawn gate and source routing, and print M1's total gate resistance
       from the netlist that the noise bench simulates.
     - The first part does not hold: signoff simulates the extracted RF
       devices finger by finger with rfmode kept, and the noise bench
       prints m1_gate_ohm, m1_source_ohm and m1_fingers from the netlist
       it simulates. The routing part holds: signoff/lna_core.toml
       extracts the core with resistance, and a noise run by hand on that
       netlist gave m1_gate_ohm 1.29 ohm, m1_source_ohm 0.85 ohm and nf
       2.14 dB at tt with the seven-finger layout. With the present layout
       the noise bench of a scratch copy of balsa.toml, both cells
       extracted with resistance, gave nf 2.31 dB at tt and 2.74 dB at
       ss_hot, m1_gate_ohm 3.41 ohm and m1_source_ohm 0.99 ohm (commit
       e2b9e0f, outside CI). The first layout's 35 ohm between M1's drains and
       M2's sources was found this way and strapped. The whole-circuit
       benches still take the core with capacitance only, because the
       resistive netlist made a calibration transient run past 32 minutes
       (routing_resistance in signoff/pending).
   * - S3
     - A code step is 1.87% of C, so at loaded Q 4 to 5 the tilt moves by
       0.17 to 0.26 dB a code, and with two ranges a band of dies sits
       below 15 mV a step.
     - high
     - Mirror gains of 20 and 13 fingers (from 20 and 7), a 7.5 kohm load
       and the threshold at 0.29 vdd, set from the step ratio measured at
       ss_hot (1.3).
     - The detector bench, run by ``make detector_sweeps`` outside CI,
       steps the tone by 0.5 dB until the range flips at ss_hot and ss_cold
       and prints the lower-gain step at the first flipped level (19.65 mV
       at ss_hot, 29.1 mV at ss_cold, schematic; 25.1 mV at ss_hot and
       34.4 mV at ss_cold with the core and bank extracted, commit 41f9c77);
       row detector_step at every corner (24.58 to 44.93 mV in the chosen
       gain, ``.ci/run`` of commit e2b9e0f).

3 Findings from the first landing's runs
========================================

The runs of the first landing gave eight more findings. Figures are from
the schematic unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R10
     - The search keeps the floor of the crossing, so all fourteen runs
       chose one code below the least-tilt code.
     - high
     - A half-step unit in tune_bank on its own input half_step, low from
       start until done.
     - Tank bench half_step_lsb (0.506 at tt on the schematic, 0.520 to
       0.523 at the four corners extracted) and detector_shift_lsb; the
       calibration rows at every corner, in mismatch and with the coil
       moved.
   * - R11
     - At ss_cold the search cleared a code whose tilt was -0.117 dB, a
       reading offset of 0.55 to 1.3 steps toward lower codes.
     - high
     - Both holds open with nothing switching within 10 ns (half-cycle
       schedule), fine steps in the detector bench, the amplifier settled
       before start (R17).
     - Detector bench offset_step (-0.056 to -0.077 step at the four
       corners at 5 ps steps, schematic; -0.071 to -0.096 at the
       calibration transient's 7 ps, extracted, ``.ci/run`` of commit
       e2b9e0f), phase_shift_step (0.006 step at tt,
       schematic, and 0.002 extracted, now in ``make detector_sweeps``),
       ripple_mv read before each hold opens; logic bench edge times.
   * - R12
     - Mismatch sample 3 chose the lower gain, which gave 11.7 mV a step.
     - high
     - As S3.
     - As S3.
   * - R13
     - Hold symmetry and a second range comparison must still fit 32
       cycles.
     - medium
     - The half-cycle schedule keeps six-cycle bits; done in cycle 29.
     - Logic bench, every edge time of a bit; row search_cycles.
   * - R14
     - The intercept does not follow a slope of three.
     - medium
     - A recorded sweep from -45 to -15 dBm a tone and a slope fit, at
       2.5 ps steps. At 10 ps the product moved by up to 7 dB between
       levels as the step control varied (failure notes, 2.6).
     - ``make iip3-sweep`` (schematic, tt, commit e2b9e0f): im3_slope
       3.088 from -45 to -30 dBm (row im3_slope of benches/sweeps.toml,
       2.8 to 3.2), and the -30 dBm repeat at half the step within
       0.009 dB. The iip3 bench prints im3_slope beside iip3_dbm
       (3.095 at tt, extracted). Results in the failure notes, 2.6.
   * - R15
     - The bank's drain bias drew 37 uA through every on switch.
     - low
     - Each drain biased from the complement of its bit.
     - Power bench at codes 0, 8 and 15 (5.787, 5.781 and 5.781 mW at tt,
       extracted, ``.ci/run`` of commit e2b9e0f).
   * - R16
     - The loaded Q was 5.74 at ss_cold against 4 to 5.
     - medium
     - An rsil damping resistor, whose temperature coefficient follows
       the coil's.
     - Tank bench q_loaded at every corner; row cal_tilt.
   * - R17
     - The search started while the amplifier was still waking up, so the
       range step always chose the higher gain and ss_cold clipped.
     - high
     - A transmission gate ties M1's gate to the mirror while wake is high
       (0 to 40 ns), with an nMOS as wide as the pMOS so that opening it
       does not kick the gate.
     - Power bench wake_ns, averaged over exact tone periods (failure
       notes, 2.7): 20.5 ns at tt, 22.5 ns at ss_hot, 53.3 ns at ss_cold
       and 30.7 ns at ff_cold after a valid supply (``signoff sim
       signoff/balsa.toml power``, extracted, commit e2b9e0f). At ss_cold
       this is 3.3 ns after start is sampled, and 57 ns before the first
       held reading. Detector bench det_min_v; calibration bench held_mv
       at each strobe.

4 Findings on the drawn core and the package
============================================

A review of the drawn-core landing ran the ac bench with a package model,
an amplify-mode transient of the holds and cases between the locked rows.
Three of its findings are closed below, with a later one on the noise
bench (R30). The others (R20 to R26, R28 and R29, on the model, the
clocked blocks' noise, the power-down mode and the error budget) are not
closed yet, and the rows that they need are listed in signoff/pending
where they are locked. The runs named here are the
``.ci/run`` of commit 7de05d1 on a clean clone (CI) and the failure notes'
attempts.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R18
     - With cal_en low the holds parked at 0.74 V while thr sat near
       10 mV, so each select pMOS's well, tied to thr, was 0.6 to 0.84 V
       forward-biased, and the same junctions opened during holds.
     - high
     - Bootstrapped nMOS track switches, whose only n-wells sit on the
       bootstrap capacitor's top plate, and a pMOS that parks hold at vdd
       while cal_en is low (failure notes, 5.8).
     - Row well_forward on the track_hold bench's well_forward_v, which
       runs 105 ns with cal_en low before the calibrating cycles: 0.051 to
       0.065 V at the four corners (CI), 0.054 V at ff, 1.32 V, 85 C and
       droop_real_mv 0.216 mV there (BALSA blocks at the crossings, 3.1).
   * - R19
     - With a 1 nH vdd bondwire and a 0.3 nH vss downbond in the ac bench,
       K fell to 0.40 to 0.68 at 5.6 GHz and code 0.
     - high
     - The package is in the bench board for every whole-circuit bench.
       M2's gate is decoupled to M1's source, so the rails' movement with
       M1's returning current no longer drives the cascode; 9.6 pF of
       supply decoupling direct and 4.8 pF through 8 ohm (failure notes,
       8.1).
     - Row stability with the package: least K 1.233 at 10 GHz and code 15
       (ss_cold), 1.233 to 1.309 over the corners (CI); rows gain, nf and
       s11 with the package (CI); tests/test_package.py, which runs the ac
       bench's own package check on its netlist and fails with the package
       removed.
   * - R27
     - The package loop lay in series with the tank, so the resonance fell
       near 1.7 GHz, the gain at 2.44 GHz to 7.7 to 11.6 dB, and every code
       kept over 1.2 dB of tilt.
     - high
     - The fixed tank capacitance returns to vdd with the coil, the bank's
       return crosses the on-chip decoupling, the bank's units grew to
       6.5 um over 21 um switches and the fixed capacitor was resized
       (failure notes, 8.1 and 8.2). The gain sweeps read the tank against
       the chip's vss, as the mixer does (failure notes, 8.4).
     - Row tune_range with the package: 13.95 % at ff_cold (CI); the tank
       bench's resonance_ghz and package_shift_pct, +1.77 to +1.94 % at
       code 8 (CI); rows gain (20.91 to 23.16 dB), cal_code, cal_tilt and
       the mismatch and coil rows (CI).
   * - R30
     - The noise bench's source, given temp=16.85, sat at 317 K, so every
       NF read 0.24 to 0.28 dB high.
     - low
     - Noiseless source, F adds 4kTR at 290 K (failure notes, 2.8).
     - tests/test_noise_source.py at 27, 85 and -40 C.
