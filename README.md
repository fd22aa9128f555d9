# Rambist

Rambist is a 4.97664 GHz integer-N charge-pump PLL in SKY130 at 1.8 V (±5%, -40 to 105 °C). It makes the half-rate clock of a 9.953 Gb/s OC-192 clock-and-data-recovery receiver from a 155.52 MHz reference divided by 32. The oscillator is a complementary cross-coupled LC VCO with current reuse, a long-channel PMOS tail and a tail capacitor, tuned by pfet_01v8 varactors and a 4-bit MIM bank that covers 4.85 to 5.10 GHz at every corner. The loop bandwidth is 3 to 5 MHz. A band-calibrating controller, pll_ctl, brings the loop up, picks the band, watches lock and flags a frequency error of 1% within 10.3 us.

## Block diagram

```
ref_in ─► ref_buf ─┬─ ref ─────────────────► pfd ─ up, dn ─► cp ─► vctrl_cp ─► loop_filter ─► vctrl
                   └─ clk_ctl = ref/2 ─► pll_ctl (rtl/)                     vint │              │
                      outputs: band[3:0], icp[1:0], cp_en, hold, div_rst         ▼              │
                               track[4:0] ─► vco_track ─► vtrack       vint_window              │
                      inputs:  wide ◄─ phase_det, vint_hi and vint_lo ◄─ vint_window            ▼
  clk_p, clk_n ◄─ vco_buffer ◄──────────────────────────────── vco_core + coil (pi model) ◄──────┘
                      │
                      └─► div2_cml ─► cml2cmos ─► div2_tspc ─► div8 ─┬─ fb ─► pfd
                                                                     └─ fb_half ─► pll_ctl
ptat_bias ─► every analog block
```

Every analog block is one hand-written subcircuit in `spice/`, and `spice/rambist.spice` only wires them. pll_ctl is synthesisable SystemVerilog in `rtl/`, with its rules in `doc/pll_ctl.md`. The behavioural oscillator and dividers in `behavioural/` are used by the loop bench's settling run and are never part of the IP. The C++ loop model in `src/model/` closes the Verilated pll_ctl around the loop's measured blocks for cold start, relock, calibration and long runs (`doc/model.md`).

## Results

The oscillator core is drawn in Magic and simulated from its extraction in every bench that uses it, and so are the kit's standard cells (`make kit-cells`). Every other analog block is a schematic (SPICE with junction areas), and the loop model is fitted to both at the corner: tt (1.8 V, 27 °C), ss (1.71 V, 105 °C, high R and C) and ff (1.89 V, -40 °C, low R and C). Every figure in the table comes from the clean-clone CI run of 95d7552 (run R of doc/datasheet.md, which has every row with its margin), except the phase wander, which comes from `make loop` at each corner on 9b526c4 (run S); where a row is judged at several points, the figure is the worst over that corner's points. CI's sign-off run leaves its own table in `build/signoff/rambist/spec/table.md`.

| row | limit | tt | ss | ff | bench, source |
|---|---|---|---|---|---|
| lowest frequency in the window | ≤ 4.85 GHz | 4.698 | 4.547 | 4.816 | vco, extracted core |
| highest frequency in the window | ≥ 5.10 GHz | 5.373 | 5.337 | 5.400 | vco, extracted core |
| least band overlap | ≥ 0.25 steps | 1.10 | 1.12 | 1.22 | vco, extracted core |
| drawn core alone, highest frequency | ≥ 5.10 GHz | 5.381 | 5.347 | 5.410 | core, extracted core |
| reference spur | ≤ -40 dBc | -60.1 | -56.3 | -60.3 | pump (eight mismatch samples at tt: -66.2 to -56.3) |
| comparator threshold, least margin | 40 to 100 ps | 62.1 | 85.6 | 45.7 | detector, schematic (eight samples at tt: 60.1 to 77.2) |
| cold lock | ≤ 8 us | 3.78 | 3.84 | 3.78 | model |
| relock after a 1 us reference gap | ≤ 3 us | 1.30 | 1.14 | 0.95 | model |
| phase margin, worst band | ≥ 55° | 62.3 | 55.9 | 60.8 | model |
| bandwidth, worst band | 3 to 5 MHz | 3.90 | 3.36 | 3.36 | model |
| random jitter, 10 kHz to 77.76 MHz, an estimate | ≤ 1.5 ps at ss | | 0.93 | | model, extracted core (doc/jitter.md) |
| the same at every corner (own row; stretch row 1.0 ps) | ≤ 1.5 ps | 0.62 | 0.93 | 0.55 | model, extracted core |
| 1% frequency error to freq_err | ≤ 13.2 us | 10.3 | 10.3 | 10.3 | model with the Verilated pll_ctl |
| monitor flags in lock | 0 | 0 | 0 | 0 | model with the Verilated pll_ctl |
| held code keeps lock up to (own row) | ≥ 67 °C | 105 | 105 | 105 | model |
| held code keeps lock down to (own row) | ≤ -13 °C | -40 | -40 | -40 | model |
| divides by exactly 32 and 64 at 1.71 V, -40 and 27 °C (own row) | yes | yes | yes | yes | divider_count, schematic |
| bias outputs against tt, -40 and 105 °C, 1.71 and 1.89 V (own rows) | 0.7 to 1.4 | 0.87 to 1.11 | 0.85 to 0.96, three points not measured | 1.01 to 1.31 | bias |
| C-V minimum above the clamp, the same points (own row) | ≥ 50 mV | 156 | 184, three points not measured | 157 | bias |
| phase wander, last 32 of 128 cycles after the lock flag | ≤ 10 ps | 1.17 | 3.79 | 1.61 | loop, settling run: schematic blocks, behavioural oscillator (run S) |
| model against the transistors, worst cycle | ≤ 20% of the step | 4.4 | 19.9 | 7.4 | loop |
| supply power | ≤ 36 mW | 14.14 | 12.27 | 17.24 | loop, ten transistor cycles (the row is judged at tt) |
| controller cases failed | 0 | 0 of 64 | | | logic (one listed miss) |
| pll_ctl routed, worst setup and hold slack of ss and ff with a 5% derate | ≥ 0 ns | 0.91 and 0.11 | | | flow, stock OpenROAD flow (doc/flow.md) |
| tracking code step (own row) | ≤ 4 MHz | 3.99 | 4.74 (missed) | 3.52 | vco, extracted core |
| oscillator's pull by its tail current (own stretch row) | within ±70 MHz/mA | -100 | -58 | -121 | model, extracted core (missed at tt and ff) |
| oscillator's figure of merit at 1 MHz (own stretch row) | ≤ -180 dBc/Hz | -168.8 | -175.8 | -165.4 | model, an estimate (missed at every corner) |
| supply pushing with band and vctrl held (no bound) | | -121 | -252 | -217 MHz/V | vco, extracted core |
| tail headroom (no bound) | | 0.31 | 0.19 | 0.38 V | vco, extracted core |

The whole transistor loop takes about 20 s of CPU a reference cycle at 4 ps steps, so a settling run of some 200 cycles on transistors takes over an hour of CPU a corner, over the 30 minutes that the specification allows. The loop bench therefore makes the two runs that the specification allows in its place: a settling run with the behavioural oscillator and dividers fitted at that corner and pll_ctl cosimulated through Verilator, and ten reference cycles of the whole transistor loop started from the same preset band and vctrl with the same phase step. The loop model follows both runs within 19.9% of the step (run R), and the settling run goes on 128 reference cycles after the lock flag, so the wander is taken on the settled loop. `make loop-whole` runs the whole transistor loop until it settles, outside CI; its records at the three corners are in `doc/runs/` (doc/datasheet.md, "Loop model and closed loop").

## Running it

Every command below does all the set-up on a fresh machine of this project's kind (Debian with the chip tools):

| job | command |
|---|---|
| closed loop at tt, printing its progress and its lock figures | `bash .ci/setup && make loop` |
| tests of the measurement code, the loop model, the loop bench and pll_ctl's tracking rules | `bash .ci/setup && make test` |
| every case of the controller's bench on the loop model | `bash .ci/setup && make logic` |
| pll_ctl through the stock OpenROAD flow, with its slack, route and derate figures | `bash .ci/setup && signoff sim signoff/rambist.toml flow --corner tt` |
| every bench at every corner, as CI runs them | `bash .ci/setup && make signoff` |
| the drawn oscillator core: GDS, DRC, LVS, extraction and its own bench | `bash .ci/setup && make layout && signoff run signoff/vco_core.toml` |
| each block's shortest bench at the crossings, outside CI (doc/crossings.md) | `bash .ci/setup && make crossings` |

`make loop CORNER=ss` runs the loop at another corner. `make model-params` reruns the model bench for each process at its own corner temperature and at the other end of -40 to 105 °C, and tt at both ends as well, and rewrites the seven parameter files `tests/cases/params_PROCESS_TEMPc.txt` that the logic and filter benches read; they are generated files and are committed with that command. `make model-params MODEL_PARAMS_JOBS=1` runs one bench at a time. `make loop-whole` runs the whole transistor loop until it settles, outside CI, and `make plots` redraws the tuning and lock plots in `doc/plots/` from the last `make signoff`, and `make phase-noise-plot PHASE_NOISE_CORNER=ss` (or tt) the phase noise by source (both need matplotlib, which CI does not install). `make divider-sweep` counts the divider chain against its input at every process with -40, 27 and 105 °C and 1.71 and 1.89 V, outside CI (doc/runs/divider-sweep.txt). `make pushing-split CORNER=C` splits the oscillator's pull by its tail current into the part through the tank's common mode and the rest, outside CI (doc/runs/pushing-split-C.txt).

## Tools

The project needs these tools. The machine image carries the first four, and `.ci/setup` installs the rest from Debian when they are missing:

- `signoff`, the sign-off command, which runs the benches at the corners of `signoff/rambist.limits.toml` and holds each figure to its row. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.
- ngspice 45 and the sky130A PDK under `$PDK_ROOT`, whose combined model library and `sky130_fd_sc_hd` cells are used. `make kit-cells` extracts each kit cell that rambist uses from the kit's Magic view, with junction areas and wiring, and every bench simulates those extractions, because the kit's plain cell netlist has neither and its flops run faster there than as drawn (doc/notes/divider-drawn-cells.md).
- Magic, which writes the oscillator core's GDS and extracts the kit's cells, and netgen and KLayout, which sign-off uses on the core.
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
| `tests/logic/`, `tests/faults/` | the Icarus reset and tracking tests, and the planted faults that signoff applies to a copy |
| `tests/fit/`, `tests/loop/` | Python tests of the benches' fitting code and of the loop bench's helpers |
| `tests/bank/` | `make check-bank`: the band bank's capacitance against its code in one short ngspice run, the check that catches the bank fault |

| `signoff/` | the locked limits, the configuration and the list of open items |
| `doc/` | datasheet, design review table, controller rules, model description, design notes and plots |

The filter bench (`benches/filter.py`) measures the loop filter of the netlist with the idle pump on it at each corner, three AC runs of about a second that choose the oscillator port to give the file's C3 (doc/notes/filter-port-fit.md), and puts it into the linear loop of the committed parameter file of that corner's process at the run's temperature. Its own rows hold the phase margin and bandwidth to the specification's bounds and the measured R1, C1, C2 and R3 within 1% of the file, so a slip in the filter, or a filter changed without `make model-params`, fails in seconds. It is the row that the R1 fault of `tests/faults/` fails; the model bench still judges the specification's phase margin and bandwidth rows at every corner.

## Status

Every part of the specification is built: the analog loop with its drawn and extracted oscillator core, pll_ctl with its frequency and phase monitors and its OpenROAD flow, the loop model, the jitter estimate, the whole transistor loop's records, and the bias, crossing and fault runs. Since the kit's cells are simulated as drawn, div8 counts with static flops of its own, because the kit's flops missed counts at ss and 1.71 V (doc/notes/divider-drawn-cells.md). The clean-clone CI run of 95d7552 (run R) took 31.9 minutes and 227.4 CPU-minutes on this 8-core machine, over the budget of about 200 (doc/notes/ci-cost.md). Its rambist sign-off ended SIGNOFF FAIL on the wander at ss, with all three of its faults caught, and vco_core ended SIGNOFF PASS. That wander was taken over the 32 cycles right after the lock flag, while the error still closed on its locked point; the settling run now goes on 128 cycles after the flag, and the row is met at every corner (run S: 1.17, 3.79 and 1.61 ps at tt, ss and ff, doc/notes/loop-start-drawn-cells.md). The last CI run, the clean clone of 4638b77 with the same circuits, ended SIGNOFF OPEN for rambist, with the wander met at every corner (1.34, 3.60 and 2.08 ps) and all three faults caught, and SIGNOFF PASS for vco_core, and exited 0 after 32.5 minutes and 235.4 CPU-minutes, over the budget of about 200 (doc/notes/ci-cost.md). The stretch rows on the oscillator's pull by its tail current and its figure of merit are missed; they gate nothing.

These stand open in `signoff/pending`, which CI prints after every run:

- With the kit cells as drawn, the pump's locked offset at the pfd pins reaches 49.2 ps at ss and -40 °C, over the architecture's budget of 20 ps, and the comparator's fb-late threshold lies 15.9 ps from it there (comparator_centre).
- At the crossings outside CI every row of the specification and the held-span rows are met, the bandwidth within 0.17 and 0.05 MHz of its bounds at ss_passive_low and ff_passive_high. Own rows miss there: the tracking step at three crossings, mid-scale to code 0 at ff_passive_high, and the pump's codes 0, 1 and 3 on mismatch at ff_hot and ss_passive_low. The filter bench has no parameter file there, and the loop and bias benches were not run on this core (crossings, doc/crossings.md). On the kit cells as drawn (95d7552) the divider divides correctly at every crossing, but the detector bench stops at ss_cold and the model bench did not finish at ss_passive_low on a shared host.
- No bench runs the oscillator's start from rest with pll_ctl's timing; it was run once outside CI (start_from_rest).
- The tracking code step is 4.74 MHz at ss, over its row of 4 MHz, with the range rows met at every corner (rambist:spec:track_step, doc/notes/vco-tracking-code-step.md).
- The tracking varactors share their gates with the vctrl varactors, so vb reaches the frequency through both, and the supply pushing and the held-code drift grew (tracking_gate_bias, doc/notes/track-path.md).
- The bias bench stops at ss, -40 °C at either supply and at ss, 105 °C, 1.89 V, because the oscillator is still drifting at the end of its 28 ns run, so its five rows have no value there (rambist:spec:bias_output_low and the four rows after it).
- One controller case, track_clear_ss, never locks, because its target lies beyond band 5's reach at ss; track_clear_mid_ss runs the same sequence at a reachable target.

doc/design_review.rst lists each finding with the test or run that covers it.
