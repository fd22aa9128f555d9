# Rambist

Rambist is a 4.97664 GHz integer-N charge-pump PLL in SKY130 at 1.8 V (±5%, -40 to 105 °C). It makes the half-rate clock of a 9.953 Gb/s OC-192 clock-and-data-recovery receiver from a 155.52 MHz reference divided by 32. The oscillator is a complementary cross-coupled LC VCO with current reuse, a long-channel PMOS tail and a tail capacitor, tuned by pfet_01v8 varactors and a 4-bit MIM bank that covers 4.85 to 5.10 GHz at every corner. The loop bandwidth is 3 to 5 MHz. A band-calibrating controller and a lock monitor complete the IP; they are not built yet (see Status).

## Block diagram

```
ref_in ─► ref_buf ─┬─ ref ─────────────────► pfd ─ up, dn ─► cp ─► vctrl_cp ─► loop_filter ─► vctrl
                   └─ clk_ctl = ref/2 ─► pll_ctl (not built yet)                                 │
                                          band[3:0], cp_en, hold, div_rst ◄─ wide ◄─ phase_det    ▼
  clk_p, clk_n ◄─ vco_buffer ◄──────────────────────────────── vco_core + coil (pi model) ◄──────┘
                      │
                      └─► div2_cml ─► cml2cmos ─► div2_tspc ─► div8 ─┬─ fb ─► pfd
                                                                     └─ fb_half ─► pll_ctl
ptat_bias ─► every analog block
```

Every block is one hand-written subcircuit in `spice/`, and `spice/rambist.spice` only wires them. The behavioural oscillator and dividers in `behavioural/` are used by the loop bench's settling run and are never part of the IP.

## Results

Every figure comes from the schematic (SPICE with junction areas and estimated wire loads; nothing is drawn yet) and from the CI sign-off run (`signoff run signoff/rambist.toml` in a clean clone) of the named bench at tt (1.8 V, 27 °C), ss (1.71 V, 105 °C, high R and C) and ff (1.89 V, -40 °C, low R and C). Each CI run leaves its own table in `build/signoff/rambist/spec/table.md`.

| row | limit | tt | ss | ff | bench and run |
|---|---|---|---|---|---|
| lowest frequency in the window | ≤ 4.85 GHz | 4.694 | 4.599 | 4.774 | vco, transient sweep of every band |
| highest frequency in the window | ≥ 5.10 GHz | 5.276 | 5.243 | 5.320 | vco |
| least band overlap | ≥ 0.25 steps | 1.77 | 1.57 | 1.89 | vco |
| reference spur | ≤ -40 dBc | -59.3 | -56.5 | -62.2 | pump, pfd, pump and filter in lock with the measured Kvco |
| comparator threshold | 40 to 100 ps | 68.2 | 60.3 | 69.1 | detector, search on pulse width (over eight mismatch samples at tt: 10.6 to 100.3, open) |
| phase wander, last 32 cycles | ≤ 10 ps | 4.7 | 3.8 | 12.8 (missed, open) | loop, settling run (behavioural oscillator and dividers, other blocks transistors) |
| phase error at start | ≥ 100 ps | 807 | 1353 | 707 | loop, settling run |
| oscillator periods per fb period | 32 | 31.996 | 31.997 | 31.999 | loop, ten reference cycles of the whole transistor loop |
| supply power | ≤ 36 mW | 13.6 | | | loop, whole transistor loop |
| static phase error, no trim | reported | 36 | 49 | 10 | loop, settling run (ps) |

Other figures at the same corners: Kvco at the lock point 110 to 129 MHz/V at tt, 131 to 138 at ss and 102 to 119 at ff; the varactor's C-V minimum at 1.257, 1.234 and 1.252 V; the clamp at 1.120, 1.130 and 1.130 V; pump current mismatch over the window 1.3%, 1.8% and 0.5%; divider release latency 0.18, 0.23 and 0.16 ns; linear-loop estimates of 60.1°, 54.5° and 65.1° phase margin at 4.72, 5.26 and 4.24 MHz bandwidth (pump bench). The datasheet in `doc/datasheet.md` has the rest.

The whole transistor loop (646 MOSFETs at 4 ps steps) took about 20 ms a time step in a 30 ns run at tt, so a settling run on transistors would take about 45 minutes a corner, over the 30 minutes allowed. The loop bench therefore makes the two runs that the specification allows in its place: a settling run with the behavioural oscillator and dividers fitted at that corner, and ten reference cycles of the whole transistor loop started from the preset band and vctrl, which show the count of 32 and a correction of the right sign. `make loop-whole` runs the whole transistor loop until it settles, outside CI.

## Running it

Both commands do all the set-up on a fresh machine of this project's kind (Debian with the chip tools):

| job | command |
|---|---|
| closed loop at tt, printing its lock figures | `bash .ci/setup && make loop` |
| tests of the measurement code | `bash .ci/setup && make test` |

`make signoff` runs every bench at every corner, as CI does, and `make plots` redraws the PNG files in `doc/plots/` from that run (it needs matplotlib, which CI does not install). `make loop CORNER=ss` runs the loop at another corner.

## Tools

The project needs these tools, which the machine image carries:

- `signoff`, the sign-off command, which runs the benches at the corners of `signoff/rambist.limits.toml` and holds each figure to its row. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.
- ngspice 45 and the sky130A PDK under `$PDK_ROOT`, whose combined model library and `sky130_fd_sc_hd` cells are used.
- g++, make and python3 (standard library only), which `.ci/setup` installs from Debian when they are missing.

## Layout of the repository

| path | contents |
|---|---|
| `spice/` | one subcircuit per block, and the top level `rambist` |
| `behavioural/` | behavioural oscillator and dividers for the settling run |
| `benches/` | command benches `vco`, `divider`, `pump`, `detector` and `loop`, and their shared plumbing |
| `src/measure/`, `tests/measure/` | the C++ measurement tool (edges, periods, phase error, wander, pulse widths, Fourier components) and its tests |
| `signoff/` | the locked limits, the configuration and the list of open items |
| `doc/` | datasheet, design review table, controller rules, design notes and plots |

## Status

The loop settles at tt and ss in the loop bench's settling run (behavioural oscillator and dividers, every other block on transistors), and at ff its locked error still creeps at the end of the run, so the wander row misses there. Ten cycles of the whole transistor loop show the count of 32 and a correction of the right sign at each corner. These parts are not built yet and stand in `signoff/pending`, which CI prints after every run: the controller pll_ctl with its band search, lock detector, monitor and register block; the C++ loop model that runs the cold start, relock, phase margin, bandwidth, jitter and monitor rows; the OpenROAD flow of pll_ctl; the drawn oscillator core; and three of the four planted faults. The comparator threshold misses its row over mismatch samples after three recorded attempts, and the held-code drift over temperature, the locked phase error budget and the temperature crossings of some benches are open too. The rules that pll_ctl must keep, including the cases found on a second reading of the plan, are in `doc/pll_ctl.md`, and `doc/design_review.rst` lists each finding with the test or run that covers it.
