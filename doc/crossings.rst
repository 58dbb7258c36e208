==============================
BALSA blocks at the crossings
==============================

The specification's ranges are 1.08 to 1.32 V and -40 to 85 C, with the
kit's process, resistor and capacitor corners. The four corners of the
sign-off configuration move supply, temperature and passives together with
the transistors. The block benches and the short whole-circuit decks were
also run at the crossings where those move apart. These runs are made
outside CI with ``make crossings``, which runs benches/crossings.toml.
The comparator, track-and-hold and detector figures come from their block
benches on the schematic with estimated wire loads. The whole-circuit decks
of section 5 take lna_core and tune_bank extracted with capacitance, as the
sign-off run does. Each figure names the ``signoff sim`` run that made it.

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
longer than the plan's first budget of 2 ns. The strobe is high for a whole
20 ns cycle and comp_out is sampled on the rising edge that ends it, and the
SR latch keeps comp_out after strobe falls. The budget is therefore a
decision within 10 ns at 1 mV of input (failure notes, 5.7), and the worst
figure, 5.15 ns at ss_hot, leaves more than 13 ns of the cycle for a
smaller input.

3 Track-and-hold
================

Both track-and-holds load this comparator in their bench. The table gives
the worst of the four held levels at each crossing, from ``signoff sim
benches/crossings.toml track_hold --corner NAME`` (run build/crossings_x,
commit a220a21) with this revision of the comparator. The nominal step difference only shows the two instances' loads,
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
Mismatch was not run at the crossings. These figures are of the
transmission-gate cell that the bootstrapped switches of section 3.1
replaced, and the crossings have not been rerun with the new cell.

3.1 Junction bias and droop with the inputs moving
--------------------------------------------------

The track switches are bootstrapped nMOS, and the only n-wells not on vdd
are those of the three pMOS on each bootstrap top plate. No well of the cell
is on det, thr or hold. The track_hold bench prints well_forward_v, the
largest forward bias of any junction of either instance, over 105 ns
amplifying (cal_en low, det on its 7.5 kohm load to vdd, thr on the
divider's lower 10.3 kohm to vss) and over all calibrating cycles. It also
prints droop_real_mv, the droop in 100 ns while det sits at the other level
(0.2 V held with det at vdd - 0.25 V, and the reverse) and thr at 0.29 vdd.
The table gives both on the schematic with estimated wire loads, from
``signoff sim signoff/balsa.toml track_hold --corner
tt,ss_hot,ss_cold,ff_cold --samples 0`` (run build/th_corners) and, for ff
at 1.32 V and 85 C, from ``signoff sim signoff/balsa.toml track_hold
--corner ff_cold --at temp=85 --samples 0`` (run build/th_ff85).

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Corner
     - Largest forward bias (V)
     - Droop with det moved (mV)
   * - tt
     - 0.055
     - 0.018
   * - ss_hot
     - 0.051
     - 0.0039
   * - ss_cold
     - 0.065
     - 0.0015
   * - ff_cold
     - 0.061
     - 0.077
   * - ff, 1.32 V, 85 C
     - 0.054
     - 0.216

The forward bias is positive at every corner, because every logic node
that rests on a rail holds its junctions at zero bias. What remains is the
overshoot of inverter outputs on their edges and a short dip of the top
plate below vdd when a path switches. Over eight fixed-seed mismatch samples
at typical it reads 0.054 to 0.058 V (``signoff sim signoff/balsa.toml
track_hold --corner tt --samples 8``, run build/th_mismatch).

4 Detector
==========

The env_detector bench ran at each crossing with ``signoff sim
benches/crossings.toml env_detector --corner NAME`` (run build/crossings,
commit 3b6126e, whose detector is this revision's), with the 62 fF input
coupling, mirror gains of 20 and 13 fingers, the 7.5 kohm load and the
threshold at 0.29 vdd. The table gives the figures in the higher gain
(range low), in which the range step runs, and the settling to 0.5 mV
after cal_en rises in both gains.

.. list-table::
   :header-rows: 1
   :widths: 20 13 12 15 13 14 13

   * - Corner
     - Current (uA)
     - Ripple (mV)
     - Settling after a code change (ns)
     - Settling after cal_en, higher gain (ns)
     - Settling after cal_en, lower gain (ns)
     - det_min, higher gain (V)
   * - slow_cold
     - 228.1
     - 0.227
     - 20.5
     - 50.3
     - 49.5
     - 0.100
   * - fast_hot_low
     - 199.8
     - 0.213
     - 25.4
     - 26.1
     - 23.2
     - 0.350
   * - ss_passive_fast
     - 269.8
     - 0.351
     - 25.8
     - 28.1
     - 25.3
     - 0.288
   * - ff_passive_slow
     - 214.7
     - 0.194
     - 29.1
     - 35.9
     - 33.9
     - 0.196

The current stays under 300 uA at every crossing. With 20% more signal it
reads 265.8, 236.1, 318.5 and 255.0 uA, so ss_passive_fast exceeds 300 uA
only in that margin case. The sign-off corner ff_cold gives 255.8 uA
(305.8 uA with 20% more signal) and 0.451 mV of ripple (``signoff sim
signoff/balsa.toml env_detector --corner ff_cold``, same commit).

slow_cold is the sign-off corner ss_cold. There the detector takes 50.3 ns
to settle after cal_en rises, against the block budget of 40 ns, and this
stays in signoff/pending. The range step holds det 60 ns after cal_en
rises, three clock cycles, and the calibration at ss_cold chooses the
least-tilt code. The block bench drives every corner with the same
137 mV tank swing, 20% larger in its last part, so its det_min of 0.100 V
in the higher gain at slow_cold, below the output mirror's saturation, is
not the calibration's. The whole-circuit detector bench at ss_cold reads
det_min 0.207 V in the gain that the range step chooses (failure notes,
4.8).

5 Whole circuit
===============

The figures of this section are of commit a220a21, before the package was
in the bench board, lna_core was redrawn and the bank's units grew. They
have not been rerun at the crossings with this revision. With the package,
the rows at the four sign-off corners are given in the datasheet.

The short whole-circuit decks ran at each crossing with ``signoff sim
benches/crossings.toml tank ac power --corner NAME`` (run build/crossings_x,
commit a220a21 with the ac deck of this revision), lna_core and tune_bank
extracted with capacitance. The power row of the specification holds at
typical only, so its figure here is printed. Power is the largest of codes
0, 8 and 15.

.. list-table::
   :header-rows: 1
   :widths: 22 12 11 12 13 15 15

   * - Corner
     - S11 (dB)
     - Least K
     - Range (%)
     - Tank move (LSB)
     - Half-step unit (LSB)
     - Power (mW)
   * - slow_cold
     - -15.69
     - 7.78
     - 15.47
     - 0.020
     - 0.520
     - 4.511
   * - fast_hot_low
     - -13.87
     - 6.85
     - 14.13
     - 0.014
     - 0.521
     - 5.277
   * - ss_passive_fast
     - -14.07
     - 7.63
     - 14.13
     - 0.017
     - 0.523
     - 5.513
   * - ff_passive_slow
     - -15.92
     - 6.75
     - 15.47
     - 0.017
     - 0.520
     - 6.086

Every row of the specification that these decks read holds at every
crossing. The loaded Q is 5.25 at slow_cold, 3.99 at fast_hot_low, 4.46 at
ss_passive_fast and 4.63 at ff_passive_slow, and the bank's least step
35.4 fF (ss_passive_fast) against 45.6 fF at ff_passive_slow, where the
capacitors are slow.

The power bench also gives the amplifier's wake-up, the time from a valid
supply until the mean core current over five tone periods stays within 1%
of its final value. With the deck of this revision, which averages over
exactly five periods (failure notes, 2.7), it reads 53.3 ns at slow_cold
and 20.5 ns at the other three crossings (run build/crossings_p). At the
sign-off corners it reads 20.5 ns at tt, 22.5 ns at ss_hot and 30.7 ns at
ff_cold (``signoff sim signoff/balsa.toml power``, runs build/power_tt and
build/power_corners). 20.5 ns is the window in which wake falls at 40 ns.
At slow_cold, the sign-off corner ss_cold, the current is within 1% only
3.3 ns after start is sampled at 70 ns, and the calibration holds its
first reading 60 ns later.
