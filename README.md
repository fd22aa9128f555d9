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

RESULTS_TABLE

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

STATUS_TEXT
