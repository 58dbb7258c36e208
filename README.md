# BALSA

BALSA is a 2.44 GHz low-noise amplifier for a Bluetooth Low Energy receiver on IHP SG13G2. An inductively degenerated cascode of sg13_lv nMOS drives an LC tank, which feeds the mixer input. At power-up the amplifier centres its own tank. A bench tone of -30 dBm available is applied at 2.40 GHz and at 2.48 GHz in turn. One square-law envelope detector measures the tank swing at both frequencies, two matched track-and-holds keep the readings, and a StrongARM comparator decides which is larger. A 4-bit successive-approximation search (cal_sar, SystemVerilog) moves a binary-weighted cap_cmim bank until the two band edges have equal gain, and then powers the calibration blocks down.

Both band edges pass through the same amplifier, detector and holds, so detector gain and offset, amplifier gain, kickback and hold step cancel to first order. This ratiometric tilt measurement needs no trim at test.

```
 50 ohm tone -> Lg (ext, Q 15) -> rf_in |DC block| M1 (16 units) --- rf_s -> Ls (ext, Q 15)
                                                    |
                                         M2 cascode (gate at vdd)
                                                    |
    vdd -- tank coil (2 nH, Q 8) --+------- tank ---+---- mixer input 150 fF || 2 kohm
                                   |         |
                          tune_bank (4 bit)  +--> env_detector --+--> track_hold (2.40 GHz) --+
                             code[3:0]            range, thr     +--> track_hold (2.48 GHz) --+--> strongarm --> comp_out
 cal_sar (co-simulated through d_cosim): start, comp_out -> code, range, tone_hi, track_lo, track_hi, select, strobe, cal_en, done
```

## 1 Results

lna_core and tune_bank are drawn (layout/balsa_cells.tcl) and extracted by `signoff`. Their own configurations, signoff/lna_core.toml and signoff/tune_bank.toml, judge each block alone on its extracted netlist, the core with resistance and capacitance and the bank with capacitance. The whole-circuit benches of signoff/balsa.toml take both blocks extracted with capacitance only. The other blocks are schematic with estimated wire loads. Every row not met is listed in signoff/pending.

The first table gives the rows of the drawn blocks alone, from `signoff run -j 1 signoff/lna_core.toml` and `signoff run -j 1 signoff/tune_bank.toml` on this revision's layout (extracted, IHP SG13G2 kit 0.3.0, Magic 8.3.629, ngspice 45).

| Row | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| s11 (core alone, with resistance) | at most -8 dB | -12.23 dB | -12.85 dB | -12.09 dB | -11.77 dB |
| tune_range (bank alone) | at least 12 % | 14.26 % | 14.80 % | 14.87 % | 13.66 % |

The second table gives the whole-circuit figures of this revision's work, each with its run and its netlist. The runs marked schematic were made on the schematic netlists before the layout's last changes (the 1.35 pF DC block, the bank's 6 um units and the detector's 20 and 13 finger gains), so they show the design's behaviour but are not the figures of the present netlists. The whole `signoff run signoff/balsa.toml` on the extracted cells prints every row at every corner, in mismatch and with the coil moved, in build/signoff/balsa/spec/table.md.

| Row | Limit | Figure | Run and netlist |
|---|---|---|---|
| nf | at most 4.5 dB | 2.14 dB (M1 gate 1.29 ohm, source routing 0.85 ohm) | noise, tt, extracted with resistance, by hand |
| tune_range | at least 12 % | 14.41 % (LSB 40.1 fF, half step 0.512 LSB, loaded Q 4.68, tank move with cal_en 0.028 LSB) | tank, tt, extracted |
| gain | at least 15 dB | 22.1 dB at code 5 | calibration, tt, schematic |
| s11, stability | at most -8 dB, K above 1 | -12.5 dB, K 11.3 | ac, tt, schematic |
| power | at most 10 mW | 5.61 mW (codes 0, 8 and 15 within 5 uW) | power, tt, schematic |
| cal_code | at most 1 LSB | 1 LSB at tt (code 5, crossing at 5.53) and ff_cold, 0 LSB at ss_hot and ss_cold | calibration, four corners, schematic |
| cal_code_coil | at most 1 LSB | 0 LSB with the coil at 0.92 and 1.08 | calibration, tt, schematic |
| cal_tilt | at most 0.6 dB | 0.116 dB worst (ss_cold) | calibration, four corners, schematic |
| search_cycles | at most 32 | 30 | calibration, tt, schematic |
| detector_step | at least 15 mV | 19.7 mV worst (ss_hot, higher gain); the lower gain gives 19.65 mV at ss_hot at the first tone level past the range flip | detector, four corners, schematic |
| offset_step (printed) | budget 0.2 step | -0.056 to -0.077 step | detector, four corners, schematic |
| wake_ns (printed) | start sampled at 50 ns after a valid supply | 4.1 to 20.5 ns at the four corners | copies of the power deck, schematic |
| comparator offset | sigma at most 1.5 mV | 1.32, 1.05 and 1.28 mV at 0.2, 0.55 and 0.95 V | strongarm, eight seeds at tt, schematic |
| logic_bench, logic_reset | 0 | 0 failures, 0 unknown outputs | logic |

The whole sign-off run of the schematic-only revision before the layout took 42 minutes on 8 cores. With the extracted cells the calibration and detector transients take longer. A run with the core extracted with resistance was stopped after 32 minutes with its first calibration transients unfinished, which is why balsa.toml takes the core with capacitance only. The time of the present configuration is not recorded here.

## 2 Ports

The top level `balsa` (cells/balsa.sp) has these ports.

| Port | Direction | Description |
|---|---|---|
| rf_in | in | RF input, after the external Lg |
| rf_s | inout | M1 source, to the external Ls |
| tank | out | tank node, to the mixer |
| iref | in | bias reference current, 250 uA into the 1:16 mirror |
| wake | in | high for 20 ns after the supply and iref are valid, ties M1's gate to the mirror while the amplifier starts; start may be sampled 50 ns after the supply is valid |
| code3 to code0 | in | bank code, high adds capacitance |
| half_step | in | high puts the half-step unit in the tank (amplifying), low during the search |
| cal_en | in | powers the detector, both track-and-holds and the comparator |
| range | in | detector gain setting, high is the lower gain |
| track_lo, track_hi | in | each track-and-hold tracks while its input is high |
| select | in | the 2.48 GHz track-and-hold takes the detector threshold while high |
| strobe | in | comparator clock, evaluates while high |
| comp_out | out | high when the tank amplitude at 2.40 GHz exceeds that at 2.48 GHz, or in the range step when the detector signal exceeds its threshold |
| vdd, vss | supply | 1.2 V nominal, 1.08 to 1.32 V |

## 3 Building and testing

The project needs these tools, which its machine provides: ngspice 45 with its XSPICE code models and the Icarus bridge ivlng.so, Icarus Verilog, Yosys, Magic, netgen, KLayout's Python module, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with NumPy and pytest, and `signoff`, the project's sign-off command. Only a verdict of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

| Command | Does |
|---|---|
| `make` | builds the Icarus image of cal_sar (build/rtl/cal_sar.vvp), which d_cosim loads, and the GDS of lna_core and tune_bank (build/gds) |
| `make test` | runs the pytest tests and the kit-rule check on the drawn GDS, then `signoff run` on each configuration in signoff/, then prints signoff/pending |
| `signoff sim signoff/balsa.toml BENCH --corner tt --samples 0` | runs one bench at one corner while designing |
| `make crossings` | runs the block benches at the crossings of the specification's ranges, outside CI |
| `.ci/run` | checks the tools, installs the Python packages if missing, then `make clean`, `make` and `make test` |

## 4 Layout of the project

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, balsa.sp at the top with the tank coil |
| rtl/ | cal_sar.sv |
| layout/ | the Magic Tcl script of lna_core and tune_bank, its build script, the own kit-rule check, the gate-resistance reader and the layout plots |
| benches/ | ngspice decks, the command benches' Python, the co-simulation wrapper, the bench board (coils, mixer load, logic buffers) |
| signoff/ | balsa.toml, lna_core.toml, tune_bank.toml, their locked limits files, pending |
| tests/ | pytest tests of the benches' own measurement code, and their cases |
| doc/ | design review, failure notes, the crossings of the ranges and the layout plots |

## 5 Departures from the plan

The detector could not reach 15 mV a step as a bare square-law device on an rppd load within the allowed tank loading and output resistance. Its detected current is taken through a replica subtraction and filtered mirrors to the rppd load, and the range input switches the mirror gain (20 or 13 fingers against the reference) rather than the load. The threshold is an rppd divider at 0.29 vdd rather than a replica, because a replica threshold ranked the corners the wrong way. The comparator has complementary input pairs, so that it decides over the detector's whole output range.

The comparator's input pairs are sized for offset (1.05 to 1.32 mV sigma over the input range), which makes its decision at 1 mV of input take up to 5.15 ns (ss_hot) against the plan's 2 ns. Its budget is now a decision within 10 ns, because strobe is high for a whole 20 ns cycle and comp_out is sampled on the edge that ends it.

The amplifier wakes up through a transmission gate across the gate-feed resistor while wake is high, and start is sampled 50 ns after the supply is valid. The DC block is 1.35 pF rather than 3 pF, which centres the input match with the drawn gate wiring. These are recorded in doc/failures.rst.
