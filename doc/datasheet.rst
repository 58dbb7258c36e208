=============================================
BALSA self-centring 2.44 GHz LNA, datasheet
=============================================

1 Description
=============

BALSA is a 2.44 GHz low-noise amplifier for a Bluetooth Low Energy receiver
on IHP SG13G2. An inductively degenerated cascode of sg13_lv nMOS (M1 is 16
units of 17.5 um at 0.13 um) drives an LC tank, which feeds the mixer input.
The core draws about 4 mA from 1.2 V. Its supply reaches it through the
package's bondwires, so the cascode's gate is decoupled to M1's source
rather than to a rail, and the core holds 14.4 pF of supply decoupling,
part of it damped, against which the bank's capacitance returns.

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

    50 ohm -> Lg (ext) -> rf_in |DC block 2.4 pF| M1 (16 units) --- rf_s -> Ls (ext) -> board ground
                                                   |             |
                                        M2 cascode, gate g2 --2.4 pF (g2 fed from vdd through 2.2 kohm)
                                                   |
   vdd_ip -- tank coil (2 nH, Q 8) --+---- tank ---+---- mixer input 150 fF || 2 kohm to vss_ip
          +-- fixed 1.2 pF ----------+     |
          +-- 9.6 pF, and 4.8 pF through 8 ohm, to vss_ip
                                  tune_bank (4 bit, to vss_ip) -> env_detector -+-> track_hold (2.40 GHz) -+
                                                                   range, thr     +-> track_hold (2.48 GHz) -+-> strongarm -> comp_out
   cal_sar: start, comp_out -> code, half_step, range, tone_hi, track_lo, track_hi, select, strobe, cal_en, done
   bench supply -- 1 nH (Q 15) -- vdd_ip      vss_ip -- 0.3 nH (Q 15) -- board ground    (package, bench board)

2 Pins
======

The top level ``balsa`` (cells/balsa.sp) has these pins. cal_sar drives the
logic inputs through sg13g2_buf_2 cells. A stiffer driver on code3 to code0
and half_step lowers the Rollett K (section 4).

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
     - 1.2 V nominal, reached through the package (a 1 nH vdd bondwire and a
       0.3 nH vss downbond in the benches); the mixer's input returns to vss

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
   * - Package, vdd bondwire and vss downbond (nH, Q 15)
     -
     - 1.0, 0.3
     -

4 Electrical characteristics
============================

The figures of this datasheet come from the runs in the table below. All
runs are of commit 7de05d1's circuits and layout, on IHP SG13G2 kit 0.3.0
with ngspice 45, Magic 8.3.629 and signoff 1.6c, with the package of the
bench board (a 1 nH vdd bondwire and a 0.3 nH vss downbond, Q 15) in every
whole-circuit bench. The tank's gain and tilt are read against the chip's
vss, as the mixer reads them.

.. list-table::
   :header-rows: 1
   :widths: 8 92

   * - Run
     - What was run
   * - CI
     - ``.ci/run`` of commit 7de05d1 on a clean clone with an empty HOME
       (2083 s on 8 cores): ``signoff run`` of signoff/balsa.toml
       (SIGNOFF OPEN, 26 of 29 rows met, the three rows of the power-down
       mode not built and listed in signoff/pending), lna_core.toml and
       tune_bank.toml (both SIGNOFF PASS)
   * - NS
     - the noise bench of balsa.toml at commit b13944b, which counts the
       50 ohm source at 290 K at every corner (``signoff sim
       signoff/balsa.toml noise``, one corner a run), and the same figures
       from ``.ci/run`` of commit d0836dd on a clean clone
   * - RC
     - the same noise bench with lna_core and tune_bank extracted with
       resistance and capacitance, from a scratch copy of the
       configuration (one corner a run, commit b13944b)
   * - SW
     - ``make iip3-sweep``, the two-tone level sweep at tt, of commit
       e2b9e0f, before the package and the redrawn core
   * - PW
     - the power bench of balsa.toml at ss_hot, ss_cold and ff_cold
       (``signoff sim signoff/balsa.toml power``, same commit)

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
     - 20.91 dB (20.91 to 23.16)
     - ss_hot
     - extracted C
     - CI
   * - Noise figure, 2.44 GHz, 290 K source, worst of 16 codes
     - at most 4.5 dB
     - 2.12 dB (1.35 to 2.12)
     - ss_hot
     - extracted C
     - NS
   * - Noise figure with the drawn routing resistance
     - at most 4.5 dB
     - 2.39 dB (1.51 to 2.39), M1 gate 3.41 ohm, source 0.98 ohm
     - ss_hot
     - extracted R and C
     - RC
   * - S11, 2.40 to 2.48 GHz, worst of 16 codes
     - at most -8 dB
     - -14.25 dB (-15.79 to -14.25)
     - ss_hot
     - extracted C
     - CI
   * - S11 of the core alone with its routing resistance, ideal rails
     - at most -8 dB
     - -19.85 dB (-20.75 to -19.85)
     - ff_cold
     - extracted R and C
     - CI
   * - Least Rollett K, 0.1 to 10 GHz, 16 codes, port 2 referred to the
       board's ground, logic inputs driven by sg13g2_buf_2 cells
     - at least 1
     - 1.233 (1.233 to 1.309), at 10 GHz and code 15
     - ss_cold
     - extracted C
     - CI
   * - Supply power while amplifying, worst of codes 0, 8 and 15
     - at most 10 mW
     - 5.779 mW
     - tt
     - extracted C
     - CI
   * - Bank range, each way from mid capacitance, across the coil
     - at least 12 %
     - 13.95 % (13.95 to 15.22)
     - ff_cold
     - extracted C
     - CI
   * - Bank range of the bank alone, ideal rails
     - at least 12 %
     - 15.39 % (15.39 to 16.69)
     - ff_cold
     - extracted C
     - CI
   * - Chosen code against least-tilt code, corners
     - at most 1 LSB
     - 0 LSB
     - all
     - extracted C
     - CI
   * - Chosen code against least-tilt code, coil 0.92 and 1.08
     - at most 1 LSB
     - 1 LSB (coil 1.08), 0 LSB (coil 0.92)
     - coil 1.08
     - extracted C
     - CI
   * - Chosen code against least-tilt code, mismatch
     - at most 1 LSB
     - 0 LSB in all 8 samples
     - tt
     - extracted C
     - CI
   * - Tilt at the chosen code, corners
     - at most 0.6 dB
     - 0.115 dB (0.045 to 0.115)
     - ss_cold
     - extracted C
     - CI
   * - Tilt at the chosen code, mismatch
     - at most 0.6 dB
     - 0.052 dB (0.048 to 0.052)
     - tt sample 1
     - extracted C
     - CI
   * - Tilt at the chosen code, coil 0.92 and 1.08
     - at most 0.6 dB
     - 0.108 dB (0.025 to 0.108)
     - coil 1.08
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
     - -0.708 to 1.186 dB
     - ff_cold, ss_cold
     - extracted C
     - CI
   * - Detector change per code step near balance, chosen gain
     - at least 15 mV
     - 18.47 mV (18.47 to 35.31)
     - ss_hot
     - extracted C
     - CI
   * - Model gain against the transistors
     - at most 1 dB
     - 0.306 dB (0.230 to 0.306)
     - ff_cold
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
     - 2.38 dBm
     - tt
     - extracted C
     - CI
   * - Slope of the third-order product, -45 to -30 dBm (stretch)
     - 2.8 to 3.2
     - 3.088, not rerun with this revision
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
     - 1.27, 1.07 and 0.86 mV
     - tt, 8 seeds
     - schematic
     - CI
   * - Hold-step difference of the two track-and-holds
     - at most 1 mV
     - 0.250 mV
     - tt sample 1
     - schematic
     - CI
   * - Largest forward bias of any hold junction, amplifying and calibrating
     - at most 0.1 V
     - 0.065 V (0.051 to 0.065)
     - ss_cold
     - schematic
     - CI
   * - Supply current in power-down, every corner and at ff, 1.32 V, 85 C
     - at most 1 uA
     - not built, listed in signoff/pending
     -
     -
     -
   * - Wake-up from pd_req to ready and a settled amplifier
     - at most 100 ns
     - not built, listed in signoff/pending
     -
     -
     -

The least-tilt code was 7 at tt, 4 at ss_hot and ss_cold, 12 at ff_cold,
12 with the coil at 0.92 and 3 at 1.08, and the search chose it in each
case but the last, where it chose code 4, whose tilt (+0.108 dB) is
0.004 dB larger in magnitude than that of code 3 (-0.104 dB). Stability
was also read with the ac bench's second port referred to the chip's vss
rather than the board's ground, on the schematic outside the bench: K was
2.53 at tt and 2.40 at ss_hot, above the 1.61 and 1.54 that the bench's
board-referred port gave on the same schematic. On the extracted core the
chip-referred K is the lower of the two at ss_hot, code 0, near 10 GHz,
and the ac bench does not measure it. The package raises the tank's
resonance at code 8 by 1.77 to 1.94 % against ideal rails (tank bench,
CI), because the bank's return crosses the supply decoupling in series
with the package loop. The block figures at the crossings of the supply,
temperature and passive corners are given in BALSA blocks at the
crossings, sections 2 to 5.

5 Calibration sequence and timing
=================================

The supply and iref must be valid before wake falls. wake is high for 20 ns
after that, and ties M1's gate to the mirror through a transmission gate
around the 18 um rppd gate feed, so the 2.4 pF DC block charges in a few
nanoseconds. start may be sampled 50 ns after the supply is valid when
the supply ramps over 20 ns. The benches ramp the supply over 20 ns, hold
wake until 40 ns and raise start at 62 ns, which the 50 MHz clock samples
at 70 ns (the launch edge). After a 1 ns ramp of the supply and iref at
ss_cold, the core current was not yet within 1 % of its final value when
start was sampled 50 ns after the supply became valid, so that condition
fails there. A whole calibration after such a ramp still chose a code
within 1 LSB of the least-tilt code (runs outside CI, lna_core and
tune_bank extracted, package in the board).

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
     - +225.1
     - -7.8
     - +75.9
     - +35.5
     - +15.3
     - 7, higher
   * - ss_hot
     - 22.5
     - +295.3
     - -53.9
     - +1.2
     - -34.6
     - -17.3
     - 4, higher
   * - ss_cold
     - 45.1
     - -24.2
     - -106.6
     - +3.8
     - -66.3
     - -31.9
     - 4, lower
   * - ff_cold
     - 26.6
     - +312.6
     - +93.0
     - +19.6
     - -28.7
     - -4.6
     - 12, higher

The wake-up at tt comes from CI and at the other corners from PW, with
lna_core and tune_bank extracted with capacitance and the package in the
board. 20.5 ns is the window in which wake falls. At ss_cold, after the
benches' 20 ns supply ramp, the current settles 45.1 ns after the supply
is valid, 4.9 ns before start is sampled.
The held differences come from CI. The closest decisions are bit 2 at
ss_hot (1.2 mV) and ss_cold (3.8 mV), where trial 4 lies near the crossing
in the search state; either neighbouring code leaves under 0.2 dB of tilt.

The whole balsa.toml check of CI took 1977 s on 8 cores with the
calibration's fourteen runs side by side with the other benches.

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
     - 3.82 mV (3 x 1.27 mV at 0.2 V)
     - schematic, CI
   * - Hold-capacitor mismatch, hold-step difference
     - 1 mV
     - 0.250 mV, worst of 8 samples
     - schematic, CI
   * - Ripple on det in the last 4 ns before each hold opens
     - 0.5 mV
     - 1.81 to 6.19 mV, over budget (signoff/pending, detector_ripple)
     - extracted C, CI
   * - Tank move between calibration and amplifying
     - 0.1 LSB
     - 0.046 to 0.058 LSB
     - extracted C, CI
   * - Half-step unit
     - 0.45 to 0.55 LSB
     - 0.522 to 0.528 LSB
     - extracted C, CI
   * - Reading offset, held-difference crossing against AC crossing
     -
     - -0.049 to -0.123 step
     - extracted C, CI
   * - Nominal hold-step difference in the whole circuit
     -
     - 0.90 to 2.51 mV
     - extracted C, CI

In the smallest step of the chosen gain, 18.47 mV at ss_hot, the
comparator offset and hold mismatch add to 4.1 mV, 0.22 step. The ripple on
det now exceeds its 0.5 mV share, because the bank's share of the tank's
current crosses the supply decoupling behind the package. Its effect on the
held readings is held in the measured reading offset, up to 0.12 step,
together with the nominal hold-step difference and the tank move, so the
error stays near 0.34 step against the budget of 0.4. The reading offset's
independence from the tone's phase against the clock was shown with an
earlier drawing of the core and bank (0.002 step at tt, ``make
detector_sweeps``) and was not repeated on this one. The budget as a table
of random and systematic terms from their own runs is not built yet.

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
     - 129.8 x 160.8
     - M1's 16 units and the mirror device in one interdigitated row with
       dummies, M2's 8 units above M1's right half, the DC block as four
       20 um plates under the M1 row, TopMetal1 over M1's sources, the
       cascode gate's capacitor over M1's left half with its bottom plate
       on the source pads, and the six 40 um supply plates in a 3 x 2 array
       on a TopMetal1 vdd sheet, their damping resistor beside the tank port
   * - tune_bank
     - 139.5 x 199.0
     - 16 active units and a ring of dummies, the binary groups placed about
       the array's centre, the Metal4 lanes of one code side by side with
       wider gaps between codes, the switches in four rows below and the
       drain resistors under them, the fixed capacitor beside the array on
       a Metal5 sheet that carries a vdd label

The RF wires of lna_core are listed below with their drawn lengths, each
measured along the merged conductor from the farthest device terminal
(KLayout on the built GDS of this revision). The longest is drain1,
62.4 um.

.. list-table::
   :header-rows: 1
   :widths: 30 14 56

   * - Wire
     - Length (um)
     - Path
   * - drain1
     - 62.4
     - farthest M1 unit along the Metal3 and Metal4 drain track to the
       first strap, then up the strap to M2
   * - g2 to its capacitor
     - 46.2
     - TopMetal1 tab and Metal3 strap to the last M2 unit
   * - tank
     - 38.0
     - M2's drains to the tank port, 45.0 to the damping resistor
   * - rf_s
     - 40.0
     - port at the TopMetal1 strap's centre to the end unit
   * - rf_in to M1's gate
     - 36.8
     - TopMetal1 bar from the port to the farthest DC-block plate, then
       about 1 um to the gate strap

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
     - 20876
     - pass
     - match
     - 0 violations
     - none listed
   * - tune_bank
     - 27752
     - pass
     - match
     - 0 violations
     - 2 of 2 caught

The bank's code steps at tt, extracted and measured across the coil with
the package, run from 36.5 to 45.8 fF against a mean of 40.9 fF (DNL
-0.11 to +0.12 LSB), falling as the code rises, and its half-step unit is
0.525 LSB (tank bench, CI).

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
The NF column is the noise bench's worst code (run NS of section 4).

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
     - 7
     - 22.223
     - 21.966
     - 0.257
     - 0.1002
     - 1.60
     - 1.74
   * - ss_hot
     - 3
     - 21.302
     - 21.037
     - 0.265
     - 0.0145
     - 1.91
     - 2.12
   * - ss_cold
     - 3
     - 23.448
     - 23.218
     - 0.230
     - 0.0416
     - 1.26
     - 1.40
   * - ff_cold
     - 11
     - 22.872
     - 22.566
     - 0.306
     - 0.0710
     - 1.27
     - 1.35

The model's tank comes from an AC deck that drives the tank from the
board's ground, while the calibration's and the model bench's gain sweeps
read the tank against the chip's vss (failure notes, 8.4). Behind the
package the two differ by about 0.1 dB of tilt, so the model's code is the
calibration's at tt and one below it at ss_hot, ss_cold and ff_cold. The
model's gain is compared at its own code on both sides, and agrees within
0.31 dB. The model's noise figure reads 0.07 dB (ff_cold) to 0.18 dB
(ss_hot) under the noise bench's at the model's own code (run NS).
It counts the source, Lg, Ls, the DC block, the gate network, M1's channel
noise, the tank and the coil, and leaves out M2, the bias mirror and the
package, whose noise the transistors of the noise bench carry. Its 500
mismatch draws take no reading offset and no noise, so its yield of 100 %
rests on the tilt a code alone.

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
