=============================================
BALSA self-centring 2.44 GHz LNA, datasheet
=============================================

1 Description
=============

BALSA is a 2.44 GHz low-noise amplifier for a Bluetooth Low Energy receiver
on IHP SG13G2. An inductively degenerated cascode of sg13_lv nMOS (M1 is 16
units of 17.5 um at 0.13 um) drives an LC tank, which feeds the mixer input.
The core draws about 4 mA from 1.2 V.

At power-up the amplifier centres its own tank. A bench tone of -30 dBm
available is applied at 2.40 GHz and at 2.48 GHz in turn. One square-law
envelope detector measures the tank swing at both frequencies, two matched
track-and-holds keep the two readings, and a StrongARM comparator decides
which is larger. A 4-bit successive-approximation search (cal_sar) moves a
binary-weighted cap_cmim bank until both band edges have the same gain, and
then powers the detector, holds and comparator down. Both band edges pass
through the same amplifier, detector and holds, so their gain, offset,
kickback and hold step cancel to first order, and no trim at test is needed.

The signal chain is shown below.

.. code-block:: text

    50 ohm -> Lg (ext) -> rf_in |DC block 2.4 pF| M1 (16 units) --- rf_s -> Ls (ext)
                                                   |
                                        M2 cascode (gate at vdd)
                                                   |
   vdd -- tank coil (2 nH, Q 8) --+------- tank ---+---- mixer input 150 fF || 2 kohm
                                  |         |
                         tune_bank (4 bit)  +-> env_detector -+-> track_hold (2.40 GHz) -+
                           code[3:0]            range, thr    +-> track_hold (2.48 GHz) -+-> strongarm -> comp_out
   cal_sar: start, comp_out -> code, half_step, range, tone_hi, track_lo, track_hi, select, strobe, cal_en, done

2 Pins
======

The top level ``balsa`` (cells/balsa.sp) has these pins. cal_sar drives the
logic inputs through sg13g2_buf_2 cells.

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - Pin
     - Type
     - Function
   * - rf_in
     - in
     - RF input, after the external Lg
   * - rf_s
     - inout
     - M1 source, to the external Ls
   * - tank
     - out
     - tank node, to the mixer
   * - iref
     - in
     - bias reference, 250 uA into the 1:16 mirror
   * - wake
     - in
     - high for 20 ns after the supply and iref are valid; ties M1's gate to
       the mirror while the amplifier starts
   * - code3 to code0
     - in
     - bank code, high adds capacitance
   * - half_step
     - in
     - high puts the half-step unit in the tank (amplifying), low during the
       search
   * - cal_en
     - in
     - powers the detector, both track-and-holds and the comparator
   * - range
     - in
     - detector gain, high is the lower gain
   * - track_lo, track_hi
     - in
     - each track-and-hold tracks while its input is high
   * - select
     - in
     - the 2.48 GHz track-and-hold takes the detector threshold while high
   * - strobe
     - in
     - comparator clock, evaluates while high
   * - comp_out
     - out
     - high when the tank amplitude at 2.40 GHz exceeds that at 2.48 GHz,
       or in the range step when the detector signal exceeds its threshold
   * - vdd, vss
     - supply
     - 1.2 V nominal

3 Operating conditions
======================

The figures of section 4 hold over the conditions in the table below. The
sign-off corners combine them as tt (tt, 1.2 V, 27 C), ss_hot (ss, 1.08 V,
85 C, resistors and capacitors wcs), ss_cold (ss, 1.08 V, -40 C, wcs) and
ff_cold (ff, 1.32 V, -40 C, bcs).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Condition
     - Min
     - Typ
     - Max
   * - Supply vdd (V)
     - 1.08
     - 1.2
     - 1.32
   * - Temperature (C)
     - -40
     - 27
     - 85
   * - Tank coil inductance, against 2 nH
     - 0.92
     - 1.00
     - 1.08
   * - Bias reference iref (uA)
     -
     - 250
     -
   * - Calibration clock (MHz)
     -
     - 50
     -
   * - Bench tone during calibration (dBm available, 50 ohm)
     -
     - -30
     -
   * - Lg, Ls (nH, external, Q 15)
     -
     - 9.3, 0.55
     -

4 Electrical characteristics
============================

The figures of this datasheet come from the runs in the table below. All
runs are of commit e2b9e0f's circuits and layout, on IHP SG13G2 kit 0.3.0
with ngspice 45, Magic 8.3.629 and signoff 1.6c. The same ``.ci/run`` on
commit 2090f1b, whose iip3 bench steps at 5 ps rather than 2.5 ps, gave
every figure again to the last digit except the intercept.

.. list-table::
   :header-rows: 1
   :widths: 8 92

   * - Run
     - What was run
   * - CI
     - ``.ci/run`` on a clean clone with an empty HOME: ``signoff run`` of
       signoff/balsa.toml (SIGNOFF PASS, 25 of 25 rows), lna_core.toml and
       tune_bank.toml (both SIGNOFF PASS)
   * - RC
     - the noise bench of balsa.toml with lna_core and tune_bank extracted
       with resistance and capacitance, from a scratch copy of the
       configuration (``signoff sim ... noise --corner tt,ss_hot``)
   * - SW
     - ``make iip3-sweep``, the two-tone level sweep at tt
   * - PW
     - the power bench of balsa.toml at ss_hot, ss_cold and ff_cold
       (``signoff sim signoff/balsa.toml power``)

The table below gives every row of the specification and of the project's
own configuration, with its limit and its worst figure over the four
corners, the eight fixed-seed mismatch samples at tt and the coil at 0.92
and 1.08 of its value. Extracted C means that lna_core and tune_bank are
extracted with capacitance and the other blocks are schematic with
estimated wire loads.

.. list-table::
   :header-rows: 1
   :widths: 24 14 20 18 14 10

   * - Parameter
     - Limit
     - Worst figure (range)
     - Where
     - Source
     - Run
   * - Gain, available source to loaded tank, 2.44 GHz, calibrated code
     - at least 15 dB
     - 22.64 dB (22.64 to 25.00)
     - ss_hot
     - extracted C
     - CI
   * - Noise figure, 2.44 GHz, worst of 16 codes
     - at most 4.5 dB
     - 2.28 dB (1.60 to 2.28)
     - ss_hot
     - extracted C
     - CI
   * - Noise figure with the drawn routing resistance
     - at most 4.5 dB
     - 2.74 dB (2.31 at tt)
     - ss_hot
     - extracted R and C
     - RC
   * - S11, 2.40 to 2.48 GHz, worst of 16 codes
     - at most -8 dB
     - -14.82 dB (-16.33 to -14.82)
     - ss_hot
     - extracted C
     - CI
   * - S11 of the core alone with its routing resistance
     - at most -8 dB
     - -14.41 dB (-15.65 to -14.41)
     - ss_cold
     - extracted R and C
     - CI
   * - Least Rollett K, 0.1 to 10 GHz, 16 codes
     - at least 1
     - 6.89 (6.89 to 8.27)
     - ss_hot
     - extracted C
     - CI
   * - Supply power while amplifying, worst of codes 0, 8 and 15
     - at most 10 mW
     - 5.787 mW
     - tt
     - extracted C
     - CI
   * - Bank range, each way from mid capacitance
     - at least 12 %
     - 14.20 % (14.20 to 15.47)
     - ff_cold
     - extracted C
     - CI
   * - Bank range of the bank alone
     - at least 12 %
     - 13.93 % (13.93 to 15.15)
     - ff_cold
     - extracted C
     - CI
   * - Chosen code against least-tilt code, corners and coil
     - at most 1 LSB
     - 0 LSB
     - all
     - extracted C
     - CI
   * - Chosen code against least-tilt code, mismatch
     - at most 1 LSB
     - 1 LSB (samples 1, 3 and 4)
     - tt
     - extracted C
     - CI
   * - Tilt at the chosen code, corners
     - at most 0.6 dB
     - 0.094 dB (0.022 to 0.094)
     - tt
     - extracted C
     - CI
   * - Tilt at the chosen code, mismatch
     - at most 0.6 dB
     - 0.125 dB (0.088 to 0.125)
     - tt sample 4
     - extracted C
     - CI
   * - Tilt at the chosen code, coil 0.92 and 1.08
     - at most 0.6 dB
     - 0.049 dB (0.034 to 0.049)
     - coil 0.92
     - extracted C
     - CI
   * - Cycles from start until the code is set and cal_en is low
     - at most 32
     - 30
     - all
     - extracted C
     - CI
   * - Tilt at mid code before calibration (printed)
     - none
     - -0.896 to 0.924 dB
     - ff_cold, ss_cold
     - extracted C
     - CI
   * - Detector change per code step near balance, chosen gain
     - at least 15 mV
     - 24.58 mV (24.58 to 44.93)
     - tt
     - extracted C
     - CI
   * - Model gain against the transistors
     - at most 1 dB
     - 0.108 dB (0.072 to 0.108)
     - ss_hot
     - model and extracted C
     - CI
   * - Model draws with tilt under 0.4 dB (stretch)
     - at least 95 %
     - 100 % of 500
     - tt
     - model
     - CI
   * - Input third-order intercept (stretch)
     - at least -12 dBm
     - -1.17 dBm (-1.18 dBm at 5 ps steps, CI of 2090f1b)
     - tt
     - extracted C
     - CI
   * - Slope of the third-order product, -45 to -30 dBm (stretch)
     - 2.8 to 3.2
     - 3.088
     - tt
     - schematic
     - SW
   * - Search logic bench failures, unknown outputs after reset
     - 0, 0
     - 0, 0
     -
     - RTL in Icarus
     - CI
   * - Setup and hold slack, slow and fast corners, 5% derate
     - at least 0 ns
     - 5.084 ns, 0.169 ns
     -
     - routed cal_sar
     - CI
   * - Detailed-route violations of cal_sar
     - 0
     - 0
     -
     - routed cal_sar
     - CI
   * - Comparator offset sigma on holds at 0.2, 0.55 and 0.95 V
     - at most 1.5 mV
     - 1.32, 1.05 and 1.28 mV
     - tt, 8 seeds
     - schematic
     - CI
   * - Hold-step difference of the two track-and-holds
     - at most 1 mV
     - 0.606 mV
     - tt sample 4
     - schematic
     - CI

The least-tilt code was 9 at tt, 5 at ss_hot and ss_cold, 14 at ff_cold,
13 with the coil at 0.92 and 5 at 1.08, and the search chose it in each
case. In mismatch samples 1, 3 and 4 the search chose code 8, whose tilt
(-0.12 dB) is 0.02 dB larger in magnitude than that of code 9 (+0.10 dB).
The block figures at the crossings of the supply, temperature and passive
corners are given in BALSA blocks at the crossings, sections 2 to 5.

5 Calibration sequence and timing
=================================

The supply and iref must be valid before wake falls. wake is high for 20 ns
after that, and ties M1's gate to the mirror through a transmission gate
around the 18 um rppd gate feed, so the 2.4 pF DC block charges in a few
nanoseconds. start may be sampled 50 ns after the supply is valid. The
benches ramp the supply over 20 ns, hold wake until 40 ns and raise start
at 62 ns, which the 50 MHz clock samples at 70 ns (the launch edge).

A range step follows in cycles 1 to 4 at code 8 and 2.40 GHz in the higher
gain. track_lo follows the detector while track_hi, with select high,
follows the threshold. If comp_out is high at the end of cycle 4, the search
runs in the lower gain. Each of the four bits then takes six cycles, as the
table below gives. half_step is low from the launch edge until done, so
each trial is compared half a step below the capacitance that it has while
amplifying, and the search lands on the code nearest the crossing.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Time in the bit
     - Action
   * - cycle 0, rising edge
     - trial bit set, tone_hi low, track_lo high
   * - cycles 0 to 2
     - tank and detector settle at 2.40 GHz
   * - cycle 2, rising edge
     - track_lo falls (hold)
   * - cycle 2, falling edge
     - tone_hi rises, track_hi high
   * - cycles 2 to 4
     - settle at 2.48 GHz
   * - cycle 4, falling edge
     - track_hi falls (hold)
   * - cycle 5
     - strobe high, comp_out sampled at its falling edge, bit cleared if
       comp_out is high

Both holds open with nothing else switching within 10 ns, so their hold
steps are equal. done rises in cycle 29 (650 ns in the benches), cal_en
falls, half_step rises and the code is held. The search takes 30 cycles,
600 ns, against 32.

The table below gives, at each corner, the wake-up time from a valid
supply until the mean core current over five tone periods stays within 1%
of its final value, and the held difference at each strobe of the
calibration. The difference is hold_lo minus hold_hi, which is the
2.40 GHz reading minus the 2.48 GHz reading, or det minus its threshold in
the range step. det falls as the tank swing grows, so a negative
difference sets comp_out, which selects the lower gain in the range step
and clears the bit on trial.

.. list-table::
   :header-rows: 1
   :widths: 14 12 13 12 12 12 12 13

   * - Corner
     - Wake-up (ns)
     - Range step (mV)
     - Bit 3 (mV)
     - Bit 2 (mV)
     - Bit 1 (mV)
     - Bit 0 (mV)
     - Code, gain
   * - tt
     - 20.5
     - -22.9
     - +25.3
     - -66.0
     - -23.5
     - +0.7
     - 9, lower
   * - ss_hot
     - 22.5
     - +75.4
     - -60.1
     - +32.8
     - -18.1
     - +8.8
     - 5, higher
   * - ss_cold
     - 53.3
     - -234.1
     - -96.5
     - +61.7
     - -19.8
     - +24.7
     - 5, lower
   * - ff_cold
     - 30.7
     - +77.7
     - +133.6
     - +61.2
     - +1.4
     - -28.7
     - 14, higher

The wake-up at tt comes from CI and at the other corners from PW, with
lna_core and tune_bank extracted with capacitance. 20.5 ns is the window
in which wake falls. At ss_cold the current settles 3.3 ns after start is
sampled, and the first reading is held 60 ns after the launch edge. The
held differences come from CI. The last bit at tt is decided on 0.7 mV,
because the crossing in the search state lies close to code 9 there, and
either neighbouring code leaves under 0.13 dB of tilt.

One calibration run, the 670 ns transient with its 16-code AC sweep, took
840 to 933 s in CI with eight runs side by side on 8 cores.

6 Error budget of the search
============================

The search lands within one code of the least-tilt code while the
input-referred error of a comparison stays within 0.5 step. The budget is
0.4 step, 6 mV at 15 mV a step. The table below compares each part of it
with its measured figure.

.. list-table::
   :header-rows: 1
   :widths: 36 16 28 20

   * - Error
     - Budget
     - Measured
     - Source, run
   * - Comparator offset, 3 sigma
     - 4.5 mV
     - 3.96 mV (3 x 1.32 mV at 0.2 V)
     - schematic, CI
   * - Hold-capacitor mismatch, hold-step difference
     - 1 mV
     - 0.606 mV, worst of 8 samples
     - schematic, CI
   * - Ripple on det in the last 4 ns before each hold opens
     - 0.5 mV
     - 0.228 to 0.317 mV
     - extracted C, CI
   * - Tank move between calibration and amplifying
     - 0.1 LSB
     - 0.016 to 0.021 LSB
     - extracted C, CI
   * - Half-step unit
     - 0.45 to 0.55 LSB
     - 0.520 to 0.523 LSB
     - extracted C, CI
   * - Reading offset, held-difference crossing against AC crossing
     -
     - -0.071 to -0.096 step
     - extracted C, CI
   * - Nominal hold-step difference in the whole circuit
     -
     - 0.371 to 0.673 mV
     - extracted C, CI

In the smallest step of the chosen gain, 24.58 mV at tt, the comparator
offset, hold mismatch and ripple add to 4.9 mV, 0.20 step. With the
measured reading offset of up to 0.10 step, which already holds the
nominal hold-step difference and the tank move, the error stays under
0.30 step against the budget of 0.4. The reading offset does not depend
on the tone's phase against the clock: the detector bench's quarter-period
run (``make detector_sweeps``) moved it by 0.002 step at tt with an
earlier drawing of the core and bank, and was not repeated on this one.

7 Layout
========

lna_core and tune_bank are drawn by layout/balsa_cells.tcl from the kit's
device generators. The other blocks are schematic with estimated wire
loads. Both cells pass the kit's DRC and LVS in ``signoff run`` of their
own configurations, and the project's own check of LU.b and the wide-metal
spacing rules (layout/kit_rules.py) in ``make test``.

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - Cell
     - Size (um)
     - Arrangement
   * - lna_core
     - 200.1 x 130.0
     - M1's 16 units and the mirror device in one interdigitated row with
       dummies, M2's 8 units above, the DC block as four 20 um plates under
       the M1 row, TopMetal1 over M1's sources
   * - tune_bank
     - 137.0 x 190.3
     - 16 active units and a ring of dummies, the binary groups placed about
       the array's centre, the Metal4 lanes of one code side by side with
       wider gaps between codes, the switches in four rows below and the
       drain resistors under them

.. image:: lna_core.png
   :width: 48%

.. image:: tune_bank.png
   :width: 48%

The results of the layout checks are given below. DRC, LVS and the
extraction come from ``signoff run`` of each cell's configuration in CI,
and the own rule check from ``make test`` in the same CI run.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 22 20

   * - Cell
     - Area (um2)
     - DRC
     - LVS
     - LU.b and wide-metal spacing
     - Planted faults
   * - lna_core
     - 26013
     - pass
     - match
     - 0 violations
     - none listed
   * - tune_bank
     - 26056
     - pass
     - match
     - 0 violations
     - 2 of 2 caught

The bank's code steps at tt, extracted, run from 37.8 to 44.0 fF against a
mean of 40.5 fF (DNL -0.07 to +0.09 LSB), and its half-step unit from 18.4
to 22.1 fF (``signoff sim signoff/balsa.toml tank --corner tt``, commit
a220a21, whose bank is this revision's).

8 Model
=======

model/balsa_model.py computes gain, noise, match and the search's centring
error from the block figures that the model bench simulates at each corner
(M1's gm, Cgs and gate resistance at bias, the tank's capacitance per code
in both half_step states and its loss, the detector's slope and the
comparator's offset). Its 500 mismatch draws of the calibration take the
spread of cap_cmim and of the comparator's input pairs from the kit's
mismatch figures.

The model bench runs at every corner in CI. The table below compares
the model's figures with the transistors' at the model's calibrated code.
The model's code equals the calibration bench's at every corner.

.. list-table::
   :header-rows: 1
   :widths: 14 12 14 14 12 12 11 11

   * - Corner
     - Code
     - Model gain (dB)
     - AC gain (dB)
     - Error (dB)
     - Model tilt (dB)
     - Model NF (dB)
     - NF (dB)
   * - tt
     - 9
     - 24.051
     - 23.959
     - 0.092
     - 0.0915
     - 1.66
     - 1.95
   * - ss_hot
     - 5
     - 22.749
     - 22.642
     - 0.108
     - 0.0214
     - 1.99
     - 2.28
   * - ss_cold
     - 5
     - 25.025
     - 24.932
     - 0.093
     - 0.0609
     - 1.33
     - 1.64
   * - ff_cold
     - 14
     - 25.071
     - 24.999
     - 0.072
     - 0.0756
     - 1.30
     - 1.59

The model's noise figure reads about 0.3 dB under the noise bench at every
corner. It counts the source, Lg, Ls, the DC block, the gate network, M1's
channel noise, the tank and the coil, and leaves out M2 and the bias
mirror, whose noise the transistors of the noise bench carry. Its tilt agrees with the AC sweep's within 0.003 dB. Of its 500
mismatch draws at tt, 499 choose code 9 and one code 8, whereas three of
the eight transistor samples chose code 8. The model takes the comparator
offset from its own block run (0.03 mV) and not the whole circuit's
reading offset of -0.08 step, which puts the last decision at tt within
0.05 step of the threshold. Both codes leave under 0.13 dB of tilt, so the
yield figure holds either way.

9 Typical performance curves
============================

The curves below come from the folders of CI's ``signoff run
signoff/balsa.toml``, drawn by benches/datasheet_plots.py (``make
datasheet-plots``), and each names its run and netlist.

Gain and input reflection over the 16 codes at tt.

.. image:: ds_gain_s11.png

Least Rollett K over the codes against frequency, and the noise figure
against code, at the four corners.

.. image:: ds_k_nf.png

The calibration transient at tt, with the code, the held readings and the
difference at each strobe, and the comparator's decisions.

.. image:: ds_calibration.png

Tilt against code at each corner and coil case, with the code that the
search chose.

.. image:: ds_tilt.png

The model's tilt after calibration over its 500 mismatch draws at tt.

.. image:: ds_model_tilt.png
