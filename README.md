# BALSA

BALSA is a 2.44 GHz low-noise amplifier for a Bluetooth Low Energy receiver on IHP SG13G2. An inductively degenerated cascode of sg13_lv nMOS drives an LC tank, which feeds the mixer input. At power-up the amplifier centres its own tank. A bench tone of -30 dBm available is applied at 2.40 GHz and at 2.48 GHz in turn. One square-law envelope detector measures the tank swing at both frequencies, two matched track-and-holds keep the readings, and a StrongARM comparator decides which is larger. A 4-bit successive-approximation search (cal_sar, SystemVerilog) moves a binary-weighted cap_cmim bank until the two band edges have equal gain, and then powers the calibration blocks down.

Both band edges pass through the same amplifier, detector and holds, so detector gain and offset, amplifier gain, kickback and hold step cancel to first order. This ratiometric tilt measurement needs no trim at test.

```
 50 ohm tone -> Lg (ext, Q 15) -> rf_in |DC block| M1 (16 units) --- rf_s -> Ls (ext, Q 15) -> board ground
                                                    |            |
                                         M2 cascode, gate g2 --2.4 pF--+   (g2 fed from vdd through 2.2 kohm)
                                                    |
 vdd_ip -- tank coil (2 nH, Q 8) --+------- tank ---+---- mixer input 150 fF || 2 kohm to vss_ip
        |                          |         |
        +-- fixed 1.2 pF ----------+   tune_bank (4 bit, to vss_ip)  +--> env_detector --+--> track_hold (2.40 GHz) --+
        |                                code[3:0]                         range, thr     +--> track_hold (2.48 GHz) --+--> strongarm --> comp_out
        +-- 9.6 pF, and 4.8 pF through 8 ohm -- vss_ip

 bench supply -- 1 nH (Q 15) -- vdd_ip        vss_ip -- 0.3 nH (Q 15) -- board ground      (package of the bench board)
 cal_sar (co-simulated through d_cosim): start, comp_out -> code, range, tone_hi, track_lo, track_hi, select, strobe, cal_en, done
```

## 1 Results

lna_core and tune_bank are drawn (layout/balsa_cells.tcl) and extracted by `signoff`. Their own configurations, signoff/lna_core.toml and signoff/tune_bank.toml, judge each block alone on its extracted netlist and ideal rails, the core with resistance and capacitance and the bank with capacitance. The whole-circuit benches of signoff/balsa.toml take both blocks extracted with capacitance only, behind the package of the bench board (a 1 nH vdd bondwire and a 0.3 nH vss downbond, Q 15), and read the tank against the chip's vss, as the mixer does. The other blocks are schematic with estimated wire loads. Every row not met, and every part not built yet, is listed in signoff/pending.

The first table gives the rows of the drawn blocks alone, from `signoff run signoff/lna_core.toml` and `signoff run signoff/tune_bank.toml` in `.ci/run` on a clean clone of commit 7de05d1 with an empty HOME (extracted; IHP SG13G2 kit 0.3.0, Magic 8.3.629, ngspice 45, signoff 1.6c). Both cells pass DRC and LVS there, and both planted bank faults are caught. lna_core is 129.8 by 160.8 um (20,876 um2) and tune_bank 139.5 by 199.0 um (27,752 um2); the longest RF wire of the core is drain1, 62.4 um.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| s11 (core alone, with resistance) | at most -8 dB | -20.28 dB | -20.46 dB | -20.75 dB | -19.85 dB |
| tune_range (bank alone) | at least 12 % | 16.04 % | 16.61 % | 16.69 % | 15.39 % |

The second table gives each row's worst figure over the four corners, the eight mismatch samples and the two coil cases, from `signoff run signoff/balsa.toml` in the same `.ci/run`, which ended SIGNOFF OPEN with 26 of 29 rows met: the three rows of the power-down mode (pd_current, pd_current_hot, wake_time) have no circuit or bench yet and stand in signoff/pending. signoff's own table calls these rows "met on the schematic" because not every cell is drawn. The two nf rows come from the noise bench of commit b13944b, which has the circuits and layout of 7de05d1 and counts the 50 ohm source at 290 K at every corner (`signoff sim signoff/balsa.toml noise`, one corner a run, outside CI). The row with the drawn routing comes from a scratch copy of balsa.toml that extracts both cells with resistance. im3_slope comes from `make iip3-sweep` of commit e2b9e0f, before the package and the redrawn core.

| Row | Limit | Worst figure (range) | Where | Netlist |
|---|---|---|---|---|
| gain | at least 15 dB | 20.91 dB (20.91 to 23.16) | ss_hot | extracted C |
| nf | at most 4.5 dB | 2.12 dB (1.35 to 2.12), M1 gate 2.17 ohm | ss_hot | extracted C |
| nf with the drawn routing | at most 4.5 dB | 2.39 dB (1.51 to 2.39), M1 gate 3.41 ohm, source routing 0.98 ohm | ss_hot | extracted R and C |
| s11 | at most -8 dB | -14.25 dB (-15.79 to -14.25) | ss_hot | extracted C |
| stability | K at least 1 | 1.233 (1.233 to 1.309), at 10 GHz and code 15, port 2 referred to the board's ground, logic inputs driven by sg13g2_buf_2 cells (the chip-referred K, lower at ss_hot, code 0, near 10 GHz, is not measured) | ss_cold | extracted C |
| power | at most 10 mW | 5.779 mW (codes 0, 8 and 15 within 5 uW) | tt | extracted C |
| tune_range | at least 12 % | 13.95 % (13.95 to 15.22), across the coil with the package | ff_cold | extracted C |
| function_tt, cal_code | at most 1 LSB | 0 LSB at every corner | all | extracted C |
| cal_tilt | at most 0.6 dB | 0.115 dB (0.045 to 0.115) | ss_cold | extracted C |
| cal_code_mismatch, cal_tilt_mismatch | 1 LSB, 0.6 dB | 0 LSB in all 8 samples, 0.052 dB | tt sample 1 | extracted C |
| cal_code_coil, cal_tilt_coil | 1 LSB, 0.6 dB | 1 LSB (coil 1.08), 0.108 dB | coil 1.08 | extracted C |
| search_cycles | at most 32 | 30 | all | extracted C |
| mid_tilt (stretch, printed) | none | 0.170 dB at tt (-0.708 to 1.186) | tt | extracted C |
| detector_step | at least 15 mV | 18.47 mV (18.47 to 35.31) | ss_hot | extracted C |
| model_gain | at most 1 dB | 0.306 dB (0.230 to 0.306) | ff_cold | model against extracted C |
| model_tilt_yield (stretch) | at least 95 % | 100 % of 500 draws | tt | model |
| iip3 (stretch) | at least -12 dBm | 2.38 dBm | tt | extracted C |
| im3_slope (stretch, own) | 2.8 to 3.2 | 3.088 from -45 to -30 dBm, commit e2b9e0f | tt | schematic |
| logic_bench, logic_reset | 0 | 0 failures, 0 unknown outputs | | RTL in Icarus |
| flow_setup, flow_hold, flow_route | at least 0 ns, at least 0 ns, 0 | 5.084 ns, 0.169 ns, 0 | slow and fast corners, 5% derate | routed cal_sar (OpenROAD flow) |
| comparator_offset_low, _mid, _high (own) | sigma at most 1.5 mV | 1.27, 1.07 and 0.86 mV | tt, 8 seeds | schematic |
| hold_step_mismatch (own) | at most 1 mV | 0.250 mV | tt sample 1 | schematic |
| well_forward (own) | at most 0.1 V | 0.065 V (0.051 to 0.065) | ss_cold | schematic |
| pd_current, pd_current_hot, wake_time | 1 uA, 1 uA, 100 ns | not built (signoff/pending) | | |

Figures that no row judges, from the same run: the least-tilt code was 7 at tt, 4 at ss_hot and ss_cold, 12 at ff_cold, 12 with the coil at 0.92 and 3 at 1.08, and the search chose it every time but the last, where it chose code 4 (+0.108 dB against -0.104 dB at code 3). The detector's offset_step was -0.049 to -0.123 step over the four corners. The package raised the tank's resonance at code 8 by 1.77 to 1.94 % against ideal rails, and the range on ideal rails is 15.74 to 17.09 %. The ripple on det before the holds open, 1.81 to 6.19 mV, is over the plan's 0.5 mV (signoff/pending, detector_ripple). The loaded Q was 3.96 to 4.93, the half-step unit 0.522 to 0.528 LSB, and wake_ns 20.5 ns at tt (45.1 ns at ss_cold, `signoff sim signoff/balsa.toml power`, same commit). The datasheet gives the rest, with its curves.

`.ci/run` on a clean clone of commit 7de05d1 took 2083 s (34.7 minutes) on 8 cores with nothing else running, of which the balsa spec check took 1977 s and its faults 65 s; balsa.toml ended SIGNOFF OPEN (the power-down rows) and lna_core.toml and tune_bank.toml SIGNOFF PASS.

## 2 Ports

The top level `balsa` (cells/balsa.sp) has these ports.

| Port | Direction | Description |
|---|---|---|
| rf_in | in | RF input, after the external Lg |
| rf_s | inout | M1 source, to the external Ls |
| tank | out | tank node, to the mixer |
| iref | in | bias reference current, 250 uA into the 1:16 mirror |
| wake | in | high for 20 ns after the supply and iref are valid, ties M1's gate to the mirror while the amplifier starts; start may be sampled 50 ns after the supply is valid when the supply ramps over 20 ns |
| code3 to code0 | in | bank code, high adds capacitance |
| half_step | in | high puts the half-step unit in the tank (amplifying), low during the search |
| cal_en | in | powers the detector, both track-and-holds and the comparator |
| range | in | detector gain setting, high is the lower gain |
| track_lo, track_hi | in | each track-and-hold tracks while its input is high |
| select | in | the 2.48 GHz track-and-hold takes the detector threshold while high |
| strobe | in | comparator clock, evaluates while high |
| comp_out | out | high when the tank amplitude at 2.40 GHz exceeds that at 2.48 GHz, or in the range step when the detector signal exceeds its threshold |
| vdd, vss | supply | 1.2 V nominal, 1.08 to 1.32 V, reached through the package (1 nH and 0.3 nH in the bench board); the mixer's input returns to vss |

## 3 Building and testing

The project needs these tools, which its machine provides: ngspice 45 with its XSPICE code models and the Icarus bridge ivlng.so, Icarus Verilog, Yosys, Magic, netgen, KLayout's Python module, the OpenROAD flow scripts under `$FLOW_HOME` (default /opt/orfs/flow), the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with NumPy, pytest and Matplotlib, and `signoff`, the project's sign-off command. Only a verdict of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

| Command | Does |
|---|---|
| `make` | builds the Icarus image of cal_sar (build/rtl/cal_sar.vvp), which d_cosim loads, and the GDS of lna_core and tune_bank (build/gds) |
| `make test` | runs the pytest tests and the kit-rule check on the drawn GDS, then `signoff run` on each configuration in signoff/, then prints signoff/pending |
| `signoff sim signoff/balsa.toml BENCH --corner tt --samples 0` | runs one bench at one corner while designing |
| `make crossings` | runs the block benches at the crossings of the specification's ranges, outside CI |
| `make detector_sweeps` | runs the detector bench with its phase run at tt and its range-flip search at ss_hot and ss_cold, outside CI |
| `make iip3-sweep` | runs the two-tone sweep from -45 to -15 dBm a tone at tt on the schematic (benches/sweeps.toml) and prints the product's slope, outside CI |
| `make datasheet-plots RUN=... LABEL=...` | draws the datasheet's curves (doc/ds_*.png) from the folders of a `signoff run signoff/balsa.toml` |
| `make plots` | draws the layout plots doc/lna_core.png and doc/tune_bank.png from the built GDS |
| `make flow` | takes cal_sar through the stock OpenROAD flow on ihp-sg13g2 (build/flow) and prints its slack and route violations |
| `.ci/run` | checks the tools, installs the Python packages if missing, then `make clean`, `make` and `make test` |

## 4 Layout of the project

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, balsa.sp at the top with the tank coil |
| rtl/ | cal_sar.sv |
| model/ | the Python model of gain, noise and centring error |
| flow/ | the OpenROAD flow settings, constraints and script of cal_sar, and its report reader |
| layout/ | the Magic Tcl script of lna_core and tune_bank, its build script, the own kit-rule check, the gate-resistance reader and the layout plots |
| benches/ | ngspice decks, the command benches' Python, the co-simulation wrapper, the bench board (coils, mixer load, logic buffers) |
| signoff/ | balsa.toml, lna_core.toml, tune_bank.toml, their locked limits files, pending |
| tests/ | pytest tests of the benches' own measurement code, the model and the flow's report reader, their cases, and the planted faults |
| doc/ | datasheet with its curves, design review, failure notes, the crossings of the ranges and the layout plots |

## 5 Departures from the plan

The detector could not reach 15 mV a step as a bare square-law device on an rppd load within the allowed tank loading and output resistance. Its detected current is taken through a replica subtraction and filtered mirrors to the rppd load, and the range input switches the mirror gain (20 or 13 fingers against the reference) rather than the load. The threshold is an rppd divider at 0.29 vdd rather than a replica, because a replica threshold ranked the corners the wrong way. The comparator has complementary input pairs, so that it decides over the detector's whole output range.

The comparator's input pairs are sized for offset (0.86 to 1.27 mV sigma over the input range), which makes its decision at 1 mV of input take up to 5.15 ns (ss_hot) against the plan's 2 ns. Its budget is now a decision within 10 ns, because strobe is high for a whole 20 ns cycle and comp_out is sampled on the edge that ends it.

The amplifier wakes up through a transmission gate across the gate-feed resistor while wake is high, and start is sampled 50 ns after the supply is valid. After the benches' 20 ns supply ramp, with the package in the board, the core current comes within 1% of its final value 45.1 ns after the supply is valid at ss_cold (power bench, extracted), before start is sampled. After a 1 ns ramp of the supply and iref at ss_cold it was not yet within 1% when start was sampled 50 ns after the supply became valid, so that condition fails there, though a whole calibration after such a ramp still chose a code within 1 LSB of the least-tilt code (runs outside CI, extracted). The DC block is 2.4 pF rather than 3 pF, which centres the input match with the drawn gate wiring. The detector takes the tank through 62 fF, so that det stays above the output mirror's saturation at the drawn core's gain. M2's gate is decoupled to M1's source rather than to a rail, the fixed tank capacitance returns to vdd, and the track-and-holds use bootstrapped nMOS switches rather than transmission gates. The ripple on det exceeds the plan's 0.5 mV behind the package (signoff/pending). These are recorded in the failure notes.
