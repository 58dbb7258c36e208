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

The table below gives each locked row at the typical corner, from the schematic with estimated wire loads. Each figure names the `signoff` run that made it. No layout exists yet, so no figure here is from an extracted netlist, and no model figure exists yet. The rows at the other corners, in mismatch and with the coil moved are in build/signoff/balsa/spec/table.md after a run, and every row not met is listed in signoff/pending.

Each figure below comes from `signoff sim signoff/balsa.toml BENCH --corner tt` on the schematic netlists of this revision (cells/*.sp with estimated wire loads, the kit's typical models, 1.2 V, 27 C).

| Row | Limit | Typical | Bench |
|---|---|---|---|
| gain | at least 15 dB | 22.6 dB at code 6 | calibration |
| nf | at most 4.5 dB | 2.03 dB (M1 gate resistance 2.91 ohm) | noise |
| s11 | at most -8 dB | -19.1 dB | ac |
| stability | K above 1 | 10.6 | ac |
| power | at most 10 mW | 6.00 mW | power |
| tune_range | at least 12 % | 14.4 % (loaded Q 4.4, tank move with cal_en 0.028 LSB) | tank |
| function_tt, cal_code | at most 1 LSB | 1 LSB (code 6, least-tilt code 7) | calibration |
| search_cycles | at most 32 | 30 | calibration |
| cal_tilt | at most 0.6 dB | 0.13 dB | calibration |
| cal_code_coil | at most 1 LSB | 1 LSB at coil 0.92 (code 10, least tilt 11) and at 1.08 (code 2, least tilt 3) | calibration |
| cal_tilt_coil | at most 0.6 dB | 0.22 dB | calibration |
| mid_tilt (printed) | none | +0.28 dB at code 8 | calibration |
| detector_step | at least 15 mV | 39.5 mV in the higher gain, chosen at typical (11.6 mV in the lower gain) | detector |
| iip3 (stretch) | at least -12 dBm | +0.5 dBm at -40 dBm a tone | iip3 |
| logic_bench, logic_reset | 0 | 0 failures, 0 unknown outputs | logic |

Over the four corners, the eight fixed-seed mismatch samples at typical and the two coil cases, the whole `signoff run signoff/balsa.toml` of this revision (schematic) gave these worst figures: gain 21.0 dB (ss_hot), NF 2.39 dB (ss_hot), S11 -16.3 dB (ss_cold), K 9.9 (ff_cold), tune range 13.95 % (ff_cold), code error 1 LSB everywhere, tilt at the chosen code 0.41 dB (ss_cold) and 0.144 dB in mismatch, and a detector step of 39.5 mV (tt). The rows of the model and the flow are not measured, because those parts are not built yet.

The calibration bench's transient (670 ns with cal_sar co-simulated, trapezoidal steps of 7 ps at most) took 986 s at the typical corner, with three other runs sharing the machine, and its 16-code AC sweep 23 s. The whole sign-off run took 47.7 minutes on 8 cores, with the detector bench at 7 ps steps; its steps are now 10 ps, to bring the run under 45 minutes.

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

The project needs these tools, which its machine provides: ngspice 45 with its XSPICE code models and the Icarus bridge ivlng.so, Icarus Verilog, Yosys, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with NumPy and pytest, and `signoff`, the project's sign-off command. Only a verdict of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

| Command | Does |
|---|---|
| `make` | builds the Icarus image of cal_sar (build/rtl/cal_sar.vvp), which d_cosim loads |
| `make test` | runs the pytest tests, then `signoff run` on each configuration in signoff/, then prints signoff/pending |
| `signoff sim signoff/balsa.toml BENCH --corner tt --samples 0` | runs one bench at one corner while designing |
| `.ci/run` | checks the tools, installs the Python packages if missing, then `make clean`, `make` and `make test` |

## 4 Layout of the project

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, balsa.sp at the top with the tank coil |
| rtl/ | cal_sar.sv |
| benches/ | ngspice decks, the command benches' Python, the co-simulation wrapper, the bench board (coils, mixer load, logic buffers) |
| signoff/ | balsa.toml, the locked balsa.limits.toml, pending |
| tests/ | pytest tests of the benches' own measurement code, and their cases |
| doc/ | design review and failure notes |

## 5 Departures from the plan

The detector could not reach 15 mV a step as a bare square-law device on an rppd load within the allowed tank loading and output resistance. Its detected current is taken through a replica subtraction and filtered mirrors to the rppd load, and the range input switches the mirror gain (20 or 13 fingers against the reference) rather than the load. The threshold is an rppd divider at 0.29 vdd rather than a replica, because a replica threshold ranked the corners the wrong way. The comparator has complementary input pairs, so that it decides over the detector's whole output range.

The comparator's input pairs are sized for offset (1.05 to 1.32 mV sigma over the input range), which makes its decision at 1 mV of input take up to 5.15 ns (ss_hot) against the plan's 2 ns. Its budget is now a decision within 10 ns, because strobe is high for a whole 20 ns cycle and comp_out is sampled on the edge that ends it.

The amplifier wakes up through a transmission gate across the gate-feed resistor while wake is high, and start is sampled 50 ns after the supply is valid. The DC block is 1.35 pF rather than 3 pF, which centres the input match with the drawn gate wiring. These are recorded in doc/failures.rst.
