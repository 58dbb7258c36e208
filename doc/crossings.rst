==============================
BALSA blocks at the crossings
==============================

The specification's ranges are 1.08 to 1.32 V and -40 to 85 C, with the
kit's process, resistor and capacitor corners. The four corners of the
sign-off configuration move supply, temperature and passives together with
the transistors. The block benches and the short whole-circuit decks were
also run at the crossings where those move apart. These runs are made
outside CI with ``make crossings``, which runs benches/crossings.toml.
Every figure below comes from the schematic with estimated wire loads and
names the ``signoff sim`` run that made it.

1 Crossings
===========

The crossings are defined in benches/crossings.toml as follows. No HBT is
used, so the HBT corner follows the transistors.

.. list-table::
   :header-rows: 1
   :widths: 22 10 10 10 12 12

   * - Corner
     - Process
     - vdd (V)
     - Temp (C)
     - rppd
     - cap_cmim
   * - slow_cold
     - ss
     - 1.08
     - -40
     - wcs
     - wcs
   * - fast_hot_low
     - ff
     - 1.08
     - 85
     - bcs
     - bcs
   * - ss_passive_fast
     - ss
     - 1.2
     - 27
     - bcs
     - bcs
   * - ff_passive_slow
     - ff
     - 1.2
     - 27
     - wcs
     - wcs

2 Comparator
============

The StrongARM has a complementary input. An nMOS pair of eight 5 um by
0.8 um instances a side works from mid-rail up, and a pMOS pair of four
6 um by 1 um instances with 1 um pull-downs works from 0.2 V. The nMOS tail is
1.5 um wide, so the pair stays saturated while the latch regenerates. The
cross-coupled devices are 1 um long and repeated, because the kit draws its
length error once an instance.

2.1 Offset
----------

The offset is found by bisection of the held difference at three common
modes, 0.2 V, (vdd - 0.1 V)/2 and vdd - 0.25 V. The table gives its spread
over the eight fixed-seed mismatch samples (seeds 1 to 8) at the typical
corner, from ``signoff sim`` on a configuration with a strongarm row of
``samples = 8`` and ``statistic = "sigma"``. The limit is 1.5 mV, which is
4.5 mV for three sigma in the 6 mV error budget of a 15 mV step.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Cell revision
     - 0.2 V (mV)
     - 0.55 V (mV)
     - 0.95 V (mV)
   * - Before (12 um tails, 0.4 to 0.5 um latch and pMOS pair)
     - 3.02
     - 1.18
     - 3.25
   * - This revision
     - 1.32
     - 1.05
     - 1.28

Before the change, a 2 mV shift of one side's threshold and a 2 nm change of
one side's length were applied to each group of devices at typical. At
0.95 V the latch devices moved the offset by 1.1 to 1.2 times their threshold
shift, because di_p and di_n fell to 40 mV within 0.2 ns of the strobe and
the pair then reached the latch only through its triode resistance. At
0.2 V a 2 nm length step of the two 0.5 um pMOS instances of one side moved
the offset by 1.5 mV. Threshold and length errors of those devices together
account for the spread measured before.

2.2 Decision time and kickback
------------------------------

The decision time runs from strobe at mid-supply to comp_out at mid-supply
for 1 mV beyond the flip, worst of the three common modes and both signs.
The kickback difference is the largest difference of the two holds' moves
until the decision, and the kickback is their largest common move. The
table gives the nominal figures of ``signoff sim signoff/balsa.toml
strongarm --corner NAME`` and of ``signoff sim benches/crossings.toml
strongarm --corner NAME`` for this revision.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Corner
     - Decision (ns)
     - At 0.2 V (ns)
     - Kickback difference (mV)
     - Kickback (mV)
   * - tt
     - 3.57
     - 3.38
     - 3.23
     - 225
   * - ss_hot
     - 5.15
     - 4.71
     - 4.88
     - 177
   * - ss_cold, slow_cold
     - 4.96
     - 4.24
     - 7.02
     - 176
   * - ff_cold
     - 2.48
     - 2.48
     - 6.27
     - 268
   * - fast_hot_low
     - 4.26
     - 4.26
     - 4.87
     - 192
   * - ss_passive_fast
     - 3.92
     - 3.53
     - 4.52
     - 228
   * - ff_passive_slow
     - 3.30
     - 3.30
     - 4.69
     - 219

The comparator decides at every common mode and corner. The decision takes
longer than the 2 ns of the block budget. The strobe is high for a whole
20 ns cycle and comp_out is sampled on the rising edge that ends it, and the
SR latch keeps comp_out after strobe falls. The decision therefore has about
19 ns, and 5.2 ns leaves more than 13 ns for a smaller input. The 2 ns budget
is not met, and is listed in signoff/pending until the budget is set against
that window.

3 Track-and-hold
================

Both track-and-holds load this comparator in their bench. The table gives
the worst of the four held levels at each crossing, from ``signoff sim
benches/crossings.toml track_hold --corner NAME`` with this revision of the
comparator. The nominal step difference only shows the two instances' loads,
so the mismatch figure follows below.

.. list-table::
   :header-rows: 1
   :widths: 26 16 18 14 14

   * - Corner
     - Hold step (mV)
     - Step difference (mV)
     - Droop in 100 ns (mV)
     - Settling (ns)
   * - slow_cold
     - 4.56
     - 0.0009
     - 0.0032
     - 36.2
   * - fast_hot_low
     - 3.15
     - 0.0007
     - 0.091
     - 24.0
   * - ss_passive_fast
     - 3.98
     - 0.0008
     - 0.0087
     - 24.6
   * - ff_passive_slow
     - 3.55
     - 0.0009
     - 0.089
     - 28.4

Over eight fixed-seed mismatch samples at typical the largest hold-step
difference was 0.61 mV (0.24 to 0.61 mV, sigma 0.14 mV), against 1 mV. The
settling time is that of a 50 mV step from 10 kohm to 0.5 mV. At slow_cold
it is 36.2 ns of the 40 ns that a bit tracks, because the larger pMOS pair
adds gate capacitance to the hold (34.4 ns with the earlier comparator).
Mismatch was not run at the crossings.

4 Detector
==========

The env_detector bench ran at each crossing with ``signoff sim
benches/crossings.toml power env_detector --corner NAME`` (run
build/crossings2), after the mirror gains were set to 20 and 13 fingers,
the load to 7.5 kohm and the threshold to 0.29 vdd. The table gives the
figures in the higher gain (range low), in which the range step runs, and
the settling after cal_en rises in both gains.

.. list-table::
   :header-rows: 1
   :widths: 22 14 14 16 17 17

   * - Corner
     - Current (uA)
     - Ripple (mV)
     - Settling after a code change (ns)
     - Settling after cal_en, higher gain (ns)
     - Settling after cal_en, lower gain (ns)
   * - slow_cold
     - 256
     - 0.26
     - 12.8
     - 38.0
     - 42.5
   * - fast_hot_low
     - 228
     - 0.28
     - 22.1
     - 27.7
     - 25.2
   * - ss_passive_fast
     - 309
     - 0.48
     - 16.8
     - 28.5
     - 26.5
   * - ff_passive_slow
     - 241
     - 0.24
     - 16.8
     - 35.1
     - 34.3

The detector draws 309 uA at ss_passive_fast against 300 uA, and its
ripple there is 0.48 mV against 0.5 mV. In the lower gain it settles in
42.5 ns after cal_en rises at slow_cold against 40 ns. The search enters
the lower gain only after the range step, when cal_en has been high for
100 ns, so that case does not arise in a calibration. The current is
listed in signoff/pending.

5 Whole circuit
===============

The short whole-circuit decks ran at each crossing with ``signoff sim
benches/crossings.toml tank ac power --corner NAME``. The power row of the
specification holds at typical only, so its figure here is printed.

.. list-table::
   :header-rows: 1
   :widths: 26 15 15 15 15 14

   * - Corner
     - S11 (dB)
     - Least K
     - Range (%)
     - Tank move (LSB)
     - Power (mW)
   * - slow_cold
     - -12.8
     - 13.5
     - 14.68
     - 0.030
     - 4.37
   * - fast_hot_low
     - -14.9
     - 10.3
     - 13.66
     - 0.025
     - 5.12
   * - ss_passive_fast
     - -17.1
     - 12.9
     - 13.68
     - 0.032
     - 5.34
   * - ff_passive_slow
     - -12.4
     - 9.81
     - 14.67
     - 0.025
     - 5.92

Every row of the specification that these decks read holds at every
crossing. The figures in the table above come from the revision before
the wake-up bypass was balanced and before the detector change of
section 4.

The power bench also gives the amplifier's wake-up, the time from a valid
supply until the core current stays within 1% of its final value. With
the balanced bypass (run build/crossings2, with 20 ps steps) it read 43 ns
at slow_cold, 119 ns at fast_hot_low, 176 ns at ss_passive_fast and
20.5 ns at ff_passive_slow. The waveforms of a copy of the deck showed
that two effects add. With transistors slow and resistors and capacitors
fast the gate still jumps 1.9 mV when wake falls, and the current is
within 1% about 55 ns after time zero. The rest was error in the
windowed average at 20 ps steps, which the bench now avoids by running at
10 ps. start is sampled at 70 ns, 50 ns after the supply is valid.
