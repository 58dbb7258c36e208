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

SECTION4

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

SECTION5

6 Error budget of the search
============================

SECTION6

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

SECTION7

8 Model
=======

model/balsa_model.py computes gain, noise, match and the search's centring
error from the block figures that the model bench simulates at each corner
(M1's gm, Cgs and gate resistance at bias, the tank's capacitance per code
in both half_step states and its loss, the detector's slope and the
comparator's offset). Its 500 mismatch draws of the calibration take the
spread of cap_cmim and of the comparator's input pairs from the kit's
mismatch figures.

SECTION8

9 Typical performance curves
============================

Each plot names the run that made it. benches/datasheet_plots.py draws them
from the run folders of ``signoff run signoff/balsa.toml``.

.. image:: ds_gain_s11.png

.. image:: ds_k_nf.png

.. image:: ds_calibration.png

.. image:: ds_tilt.png

.. image:: ds_model_tilt.png
