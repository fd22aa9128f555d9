# pll_ctl through the OpenROAD flow

pll_ctl is taken from its RTL to a routed layout by the stock OpenROAD-flow-scripts of the machine ($FLOW_HOME) on the sky130hd platform. The project keeps only its own part of that flow:

| file | contents |
|---|---|
| `flow/config.mk` | the design's configuration for the flow's Makefile |
| `flow/constraint.sdc` | clocks, derate, port delays, drivers and loads |
| `flow/report.tcl` | worst setup and hold slack at each corner and the constraints as timed, written at the end of the final report step |
| `benches/flow.py` | the `flow` bench, which runs the flow in a fresh folder and prints its figures |

The flow reads every `rtl/*.sv` as it stands when it runs, so a change to pll_ctl needs no change here. The layout, the logs and the reports stay in the run folder under `build/` and are not committed.

## Running it

```
signoff sim signoff/rambist.toml flow --corner tt
```

runs the bench under signoff and holds its four figures to the rows flow_setup, flow_hold, flow_route and flow_derate. The flow's folder is then `build/signoff/rambist.sim.flow/spec/flow/tt/flow`. `python3 benches/flow.py` runs the same bench outside signoff in `build/flow`. Either way the folder is emptied first, so a figure can only come from the run that just ended.

The bench prints these figures:

| figure | read from | rule |
|---|---|---|
| setup_slack_ns | `6_flow_slack.rpt` | worst of the slow and fast corners after routing and extraction |
| hold_slack_ns | `6_flow_slack.rpt` | the same for hold |
| route_violations | `logs/.../5_2_route.json` | the detailed router's own count of design-rule violations at its last iteration |
| derate_pct | `6_flow_timed.sdc` | smallest derate, early or late, on cell and net delays of clock and data paths |

The derate is read back from the SDC that OpenSTA writes from its own state in the final step, not from `flow/constraint.sdc`. The bench also checks in the final step's log that a Liberty file was read for each of the two corners. A report that is missing or cannot be read leaves its figure unprinted, and the bench then exits non-zero, as it does when the flow itself stops.

## Settings

| setting | value | why |
|---|---|---|
| front end | slang (`SYNTH_HDL_FRONTEND`) | the RTL is SystemVerilog |
| synthesis | `SYNTH_ARGS = -noabc`, flat, mapped to the typical Liberty | Yosys's generic ABC pass makes slow ripple adders on sky130hd, so the adders are left to the flow's own mapping |
| corners | `CORNERS = slow fast` | |
| slow Liberty | `sky130_fd_sc_hd__ss_100C_1v60.lib` | below the 1.71 V supply and close to 105 °C |
| fast Liberty | `sky130_fd_sc_hd__ff_n40C_1v95.lib` | above the 1.89 V supply at -40 °C |
| floorplan | `CORE_UTILIZATION = 40`, `PLACE_DENSITY = 0.60` | |
| hold repair | `HOLD_SLACK_MARGIN = 0.1` ns | |
| run | `NUM_CORES = 2`, `OR_SEED = 1`, `TMPDIR=/tmp` | yosys-abc can hang under a long TMPDIR |

Both corners are timed in one OpenROAD session and repaired together. The platform's OpenRCX rules give one extraction, which both corners use.

## Constraints

| item | constraint |
|---|---|
| clk_ctl | 12.860 ns (77.76 MHz), propagated after the clock tree |
| fb_half | 11.900 ns (84.0 MHz, the oscillator at 5.38 GHz over 64), propagated after the clock tree |
| crossings | every path between clk_ctl and fb_half held to 11.9 ns without clock latency, hold checks cut |
| uncertainty | 0.20 ns setup, 0.05 ns hold |
| derate | 0.95 early, 1.05 late, on cells and nets |
| reg_addr, reg_write, reg_wdata | input delay 30% of the period, 0 ns at least |
| wide | input delay 0.25 of the period at least and 0.75 of it plus 0.6 ns at most |
| rst_n, vint_hi, vint_lo | false path |
| bias_en, osc_en, tail_fast, band, track, icp, hold, cp_en, div_rst | output delay 50% of the period, 0 ns at least |
| reg_rdata, lock | output delay 30% of the period, 0 ns at least |
| inputs | driven by sky130_fd_sc_hd__buf_4 |
| outputs | 20 fF load |

Only the synchronisers named in doc/pll_ctl.md and fb_enable cross between the two clocks. Their data paths are held to one fb_half period, because the monitor's Gray count must reach u_sync_fb_count with less skew than one edge, and their hold checks are cut, because the clocks are unrelated in phase. wide changes after each falling ref edge, which falls a quarter and three quarters of a clk_ctl period after its rising edge, so its budget is the half-cycle path that the RTL expects. rst_n asserts asynchronously and is released by the reset synchronisers, whose own stages are timed, as are the recovery and removal checks of the synchronised resets. vint_hi and vint_lo come from comparators that are unrelated to either clock, and each enters through its own synchroniser. The host sits on the register port in the clk_ctl domain, and the analog blocks take their enables and codes as levels, so they get the larger output budget.

## Results

The run of `signoff sim signoff/rambist.toml flow --corner tt` on commit 0ee259c, which adds the tracking and pump current codes and the 4-bit register address, gave:

| figure | slow | fast | row |
|---|---|---|---|
| setup slack | 1.508 ns | 2.572 ns | 1.508 ns, met (at least 0) |
| hold slack | 0.295 ns | 0.118 ns | 0.118 ns, met (at least 0) |
| route violations | | | 0, met (at most 0) |
| derate | | | 5%, met (at least 5) |

The run took 3.1 minutes and 278 CPU-seconds on two cores. Synthesis gave 1071 cells with 225 flops and no latch, and the placed design fills 47% of a 26,951 µm² core. These counts follow the RTL and are not checked.

The worst setup path at slow runs from reg_addr[1] through the register read multiplexer to reg_rdata[1] (1.51 ns). It has the two 30% port budgets against it and the delay cells that the hold repair puts on the register inputs, whose earliest arrival of 0 ns lies under the clock tree's latency at the fast corner, so its slack moves with placement (0.37 ns in the run of 3cc243e, 2.05 ns in the run of a8e54ff). The fb_half domain has 8.53 ns at 84 MHz, since the monitor keeps a binary count beside its Gray register, where the Gray increment that decoded its own code had 1.72 ns. The crossings have 5.10 ns or more within their 11.9 ns. The worst hold check is held to the 0.1 ns margin by the repair.

## What is not checked

- The crossings are bounded in delay only. That they are safe rests on the rules in doc/pll_ctl.md and on the logic bench.
- Port delays count from the clock ports with an ideal source, not from the mean arrival of the clock at the registers.
- No typical corner and no slow corner at -40 °C are timed, and the one extraction has no minimum or maximum RC.
- Beyond the router's own count, the layout gets no DRC, LVS, antenna figure, equivalence check or gate-level simulation, and the IR drop that the flow reports is not judged.
- The delay from clk_ctl to div_rst at div8, which biases the race threshold, is not measured against the divider.
