# Rambist

Rambist is a 4.97664 GHz integer-N charge-pump PLL in SKY130 at 1.8 V (±5%, -40 to 105 °C). It makes the half-rate clock of a 9.953 Gb/s OC-192 clock-and-data-recovery receiver from a 155.52 MHz reference divided by 32. The oscillator is a complementary cross-coupled LC VCO with current reuse, a long-channel PMOS tail and a tail capacitor, tuned by pfet_01v8 varactors and a 4-bit MIM bank that covers 4.85 to 5.10 GHz at every corner. The loop bandwidth is 3 to 5 MHz. A band-calibrating controller, pll_ctl, brings the loop up, picks the band, watches lock and flags a frequency error of 1% within 10.3 us.

## Block diagram

```
ref_in ─► ref_buf ─┬─ ref ─────────────────► pfd ─ up, dn ─► cp ─► vctrl_cp ─► loop_filter ─► vctrl
                   └─ clk_ctl = ref/2 ─► pll_ctl (rtl/)                                          │
                                          band[3:0], cp_en, hold, div_rst ◄─ wide ◄─ phase_det    ▼
  clk_p, clk_n ◄─ vco_buffer ◄──────────────────────────────── vco_core + coil (pi model) ◄──────┘
                      │
                      └─► div2_cml ─► cml2cmos ─► div2_tspc ─► div8 ─┬─ fb ─► pfd
                                                                     └─ fb_half ─► pll_ctl
ptat_bias ─► every analog block
```

Every analog block is one hand-written subcircuit in `spice/`, and `spice/rambist.spice` only wires them. pll_ctl is synthesisable SystemVerilog in `rtl/`, with its rules in `doc/pll_ctl.md`. The behavioural oscillator and dividers in `behavioural/` are used by the loop bench's settling run and are never part of the IP. The C++ loop model in `src/model/` closes the Verilated pll_ctl around the loop's measured blocks for cold start, relock, calibration and long runs (`doc/model.md`).

## Results

Every figure comes from the schematic (SPICE with junction areas and estimated wire loads; nothing is drawn yet), either directly or through the loop model fitted to it, at tt (1.8 V, 27 °C), ss (1.71 V, 105 °C, high R and C) and ff (1.89 V, -40 °C, low R and C). Every figure in the table comes from `signoff sim signoff/rambist.toml BENCH --corner tt,ss,ff` runs of a59f785 after `make model-params` (run J of doc/datasheet.md), except the comparator's mismatch samples and the divider, which come from the clean-clone CI run of e2b3244 (run I), and the monitor rows and the controller cases, which come from run K; where a row is judged at several points, the figure is the worst over that corner's points. CI's sign-off run leaves its own table in `build/signoff/rambist/spec/table.md`.

| row | limit | tt | ss | ff | bench, source |
|---|---|---|---|---|---|
| lowest frequency in the window | ≤ 4.85 GHz | 4.687 | 4.598 | 4.744 | vco on ptat_bias, schematic |
| highest frequency in the window | ≥ 5.10 GHz | 5.258 | 5.243 | 5.268 | vco on ptat_bias, schematic |
| least band overlap | ≥ 0.25 steps | 1.52 | 1.43 | 1.58 | vco on ptat_bias, schematic |
| held-code drift, -40 to 105 °C | reported | -179 MHz | -179 MHz | -178 MHz | vco on ptat_bias, schematic |
| reference spur | ≤ -40 dBc | -58.3 | -53.7 | -61.4 | pump, schematic (eight mismatch samples at tt: -60.7 to -55.6) |
| comparator threshold, least margin | 40 to 100 ps | 61.5 | 86.6 | 47.4 | detector, schematic (eight mismatch samples at tt, run I of the datasheet: 60.7 to 65.8, sigma 1.9 ps fb late and 2.2 ps fb early) |
| cold lock | ≤ 8 us | 3.80 | 3.87 | 3.85 | model, fitted to the schematic |
| relock after a 1 us reference gap | ≤ 3 us | 1.19 | 1.26 | 1.13 | model, fitted to the schematic |
| phase margin, worst band | ≥ 55° | 61.3 | 58.1 | 61.4 | model, fitted to the schematic |
| bandwidth, worst band | 3 to 5 MHz | 3.75 | 4.73 | 3.37 | model, fitted to the schematic |
| out-of-bank targets ending in cal_fail | 2 | 2 | 2 | 2 | model, fitted to the schematic |
| 1% frequency error flagged, worst onset and sign | ≤ 13.2 us | 10.30 | 10.30 | 10.30 | model, fitted to the schematic (run K of the datasheet) |
| monitor flags over 150 us in lock | 0 | 0 | 0 | 0 | model, the same |
| held code keeps lock up to (own row) | ≥ 67 °C | 47 | 62 | 42 | model, fitted to the schematic at both ends of the temperature range (open) |
| held code keeps lock down to (own row) | ≤ -13 °C | -28 | -23 | -18 | model, the same |
| phase margin, filter of the netlist in the committed parameter file (own row) | ≥ 55° | 61.3 | 58.1 | 61.4 | filter, linear loop of the model with the schematic's filter |
| bandwidth, the same (own row) | 3 to 5 MHz | 3.75 | 4.73 | 3.37 | filter, the same |
| filter against the committed parameter file (own row) | ≤ 1% | 0.00 | 0.00 | 0.10 | filter, schematic |
| bias outputs against tt, over -40 and 105 °C and 1.71 and 1.89 V (own rows) | 0.7 to 1.4 | 0.87 to 1.11 | 0.76 to 0.98 | 1.01 to 1.31 | bias, schematic |
| bias and oscillator settling from en, the same points (own row) | ≤ 0.36 us | 0.23 | 0.27 | 0.21 | bias, schematic |
| held frequency spread, the same points (own row) | ≤ 2 MHz | 0.71 | 0.58 | 0.36 | bias, schematic |
| C-V minimum above the clamp, the same points (own row) | ≥ 50 mV | 98 | 102 | 86 | bias, schematic |
| phase wander, 32 cycles after the lock flag | ≤ 10 ps | 3.79 | 7.49 | 1.10 | loop, settling run (behavioural oscillator and dividers, every other block on transistors, pll_ctl cosimulated) |
| phase error at start | ≥ 100 ps | 927 | 1120 | 810 | loop, settling run |
| oscillator periods per fb period | 32 | 31.989 | 31.993 | 31.997 | loop, ten reference cycles of the whole transistor loop |
| model against the transistors, worst cycle | ≤ 20% of the step | 2.3 | 4.3 | 9.0 | loop, model against both runs |
| supply power | ≤ 36 mW | 13.6 | 11.7 | 15.9 | loop, ten transistor cycles |
| controller cases failed | 0 | 0 of 53 | | | logic, model at each case's corner (run K) |
| outputs unknown after reset | 0 | 0 | | | logic, Icarus |
| pll_ctl routed, worst setup and hold slack of ss and ff with a 5% derate | ≥ 0 ns | 1.723 and 0.080 | | | flow, stock OpenROAD flow (doc/flow.md) |
| pll_ctl routed, detailed-route violations | 0 | 0 | | | flow, the same |

The whole transistor loop takes about 50 s of CPU a reference cycle at 4 ps steps, so a settling run of some 200 cycles on transistors would take close to three CPU-hours a corner, far over the 30 minutes that the specification allows. The loop bench therefore makes the two runs that the specification allows in its place: a settling run with the behavioural oscillator and dividers fitted at that corner and pll_ctl cosimulated through Verilator, which releases div_rst, enables the pump and declares lock, and ten reference cycles of the whole transistor loop started from the same preset band and vctrl with the same phase step. The loop model, fitted by the model bench's own code at the corner, is given the same preset and step and follows both runs within 9.0% of the step (run J). `make loop-whole` runs the whole transistor loop until it settles, outside CI. It has not been run on the final netlists, so no record of it is committed yet (own row loop_whole in `signoff/pending`).

The wander row is met at every corner. The window of 32 cycles after pll_ctl declares lock used to lie on the tail of the pull-in, which decays with R1·C1, and the settling run carried up to 4 ps of numerical noise a cycle. C1 is now 16 pF and the settling run uses tighter tolerances (doc/notes/filter-c1-wander.md, doc/notes/loop-settling-tolerance.md).

## Running it

Every command below does all the set-up on a fresh machine of this project's kind (Debian with the chip tools):

| job | command |
|---|---|
| closed loop at tt, printing its progress and its lock figures | `bash .ci/setup && make loop` |
| tests of the measurement code, the loop model and the loop bench | `bash .ci/setup && make test` |
| every case of the controller's bench on the loop model | `bash .ci/setup && make logic` |
| pll_ctl through the stock OpenROAD flow, with its slack, route and derate figures | `bash .ci/setup && signoff sim signoff/rambist.toml flow --corner tt` |
| every bench at every corner, as CI runs them | `bash .ci/setup && make signoff` |

`make loop CORNER=ss` runs the loop at another corner. `make model-params` reruns the model bench for each process at its own corner temperature and at the other end of -40 to 105 °C, and tt at both ends as well, and rewrites the seven parameter files `tests/cases/params_PROCESS_TEMPc.txt` that the logic and filter benches read; they are generated files and are committed with that command. `make model-params MODEL_PARAMS_JOBS=1` runs one bench at a time. `make loop-whole` runs the whole transistor loop until it settles, outside CI, and `make plots` redraws the PNG files in `doc/plots/` from the last `make signoff` (it needs matplotlib, which CI does not install).

## Tools

The project needs these tools. The machine image carries the first three, and `.ci/setup` installs the rest from Debian when they are missing:

- `signoff`, the sign-off command, which runs the benches at the corners of `signoff/rambist.limits.toml` and holds each figure to its row. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.
- ngspice 45 and the sky130A PDK under `$PDK_ROOT`, whose combined model library and `sky130_fd_sc_hd` cells are used.
- OpenROAD, Yosys and OpenROAD-flow-scripts under `$FLOW_HOME` (/opt/orfs/flow), which take pll_ctl through the flow.
- Verilator, which builds pll_ctl into the loop model and into the settling run's cosimulation, and Icarus Verilog, which runs the reset test.
- g++, make and python3 (standard library only).

## Layout of the repository

| path | contents |
|---|---|
| `spice/` | one subcircuit per analog block, and the top level `rambist` |
| `rtl/` | pll_ctl and its synchronisers |
| `flow/` | pll_ctl's configuration, constraints and report hook for the stock OpenROAD flow |
| `behavioural/` | behavioural oscillator and dividers for the settling run, and the pll_ctl cosimulation wrapper |
| `benches/` | command benches `loop`, `model`, `pump`, `detector`, `vco`, `bias`, `divider`, `filter`, `flow` and `logic`, and their shared plumbing |
| `src/measure/`, `tests/measure/` | the C++ measurement tool (edges, periods, phase error, wander, pulse widths, Fourier components, worst of a set) and its tests |
| `src/model/`, `tests/model/` | the C++ loop model, the controller's self-checking bench, and their tests |
| `tests/cases/` | the controller's case files and each process's parameter files at its temperatures |
| `tests/logic/`, `tests/faults/` | the Icarus reset test, and the planted faults that signoff applies to a copy |
| `tests/fit/`, `tests/loop/` | Python tests of the benches' fitting code and of the loop bench's helpers |
| `tests/bank/` | `make check-bank`: the band bank's capacitance against its code in one short ngspice run, the check that catches the bank fault |

The filter bench (`benches/filter.py`) measures the loop filter of the netlist with the idle pump on it at each corner, three AC runs of about a second that choose the oscillator port to give the file's C3 (doc/notes/filter-port-fit.md), and puts it into the linear loop of the committed parameter file of that corner's process at the run's temperature. Its own rows hold the phase margin and bandwidth to the specification's bounds and the measured R1, C1, C2 and R3 within 1% of the file, so a slip in the filter, or a filter changed without `make model-params`, fails in seconds. It is the row that the R1 fault of `tests/faults/` fails; the model bench still judges the specification's phase margin and bandwidth rows at every corner.
| `signoff/` | the locked limits, the configuration and the list of open items |
| `doc/` | datasheet, design review table, controller rules, model description, design notes and plots |

## Status

The analog loop, pll_ctl, the loop model and the bias bench are built. ptat_bias mixes a PTAT and a Vbe share in every output, cascodes every mirror from a gate below vdd, keeps its headroom at ss, 1.71 V and -40 °C, and settles within 0.27 us at every corner and both ends of the temperature and supply ranges, so pll_ctl waits 0.72 us before its first trial. The pump clamp follows the varactor's C-V minimum with temperature and stays at least 86 mV below it. The comparator takes its delay from a poly resistor into gate capacitance, and its eight mismatch samples lie within 60.7 to 65.8 ps. The loop model interpolates every parameter between each process's files at -40 and 105 °C. The model meets the cold lock, relock, phase margin, bandwidth and out-of-bank rows at tt, ss and ff, the controller passes its 53 cases, the frequency monitor flags a 1% error within 10.3 us and raises no flag in lock, and the loop bench locks at every corner with 1.1 to 7.5 ps of wander.

These stand open in `signoff/pending`, which CI prints after every run. A code calibrated at 27 °C keeps lock from 27 °C up to only 42 to 62 °C, because the oscillator on ptat_bias still drifts by about -250 ppm/K (doc/notes/model-held-span.md), and the oscillator does not start from a small signal at ss, -40 °C and 1.71 V. The jitter estimate is not built yet. The whole CI run took 12.7 minutes and 79.7 CPU-minutes in the last clean-clone run on this 8-core machine (doc/notes/ci-cost.md). doc/design_review.rst lists each finding with the test or run that covers it.
