# CI cost of the block benches

## What was seen

Run one at a time at tt with `signoff sim signoff/rambist.toml BENCH --corner tt --samples 0` under `/usr/bin/time`, the block benches took the CPU time below (one thread, user plus system). CI runs the pump and detector benches eleven times each (three corners and eight mismatch samples) and reruns the vco bench at every corner for the bank fault, so these four benches came to about 310 CPU-minutes of a CI run, counted at their tt figures.

| bench | CPU at tt | time steps | runs in CI |
|---|---|---|---|
| vco | 12.2 min | 128,600 | 3, and 3 for the fault |
| pump | 11.7 min | 64,800 | 11 |
| detector | 9.4 min | 38,700 | 11 |
| divider | 3.4 min | 37,700 | 3 |

Time steps are the data rows of every ngspice run of the bench. They do not depend on the load of the machine, while the CPU time moved by up to 30% between runs of the same deck while other benches ran beside it.

## Cause

Most of the work decided nothing that a shorter run would not decide:

- The vco bench started the oscillator sixteen times, once for each band, and held each start for 6 ns.
- The pump bench ran the oscillator eight times for 16 ns to find the band, the tuning and the gain, and searched the zero-charge offset with four lock runs of twelve reference cycles.
- The detector bench took 10 ps steps over the whole reference cycle, where nothing moves for most of the 6.4 ns.
- The divider bench measured two fb_half periods after each release where one decides the ratio.

## Slow settling of the oscillator

Before cutting the oscillator runs we measured how the frequency settles. Held runs of 30 ns at tt, with band and vctrl fixed, settle to within 0.1 MHz only after about 20 ns, because the tail bias node follows every change of swing with a time constant near 4 ns. The same holds after a vctrl step or a band switch within a run:

- After a vctrl step of 0.2 V the frequency moves within one period, and then lags by about 9% of the step for several ns. Two points 0.1 V apart taken 1 ns apart in one run gave a gain of 116.5 MHz/V, where two separate held runs gave 128.3 MHz/V.
- After a band switch at 0.7 V the frequency is still 22 MHz high 2 ns after eight units switch on, and 9 MHz low 4 ns after four units switch off. It comes within 1 MHz after about 6 and 10 ns.
- Each band of the old sweep started from rest, so its first levels read low while the tail bias was still settling.

Neither the old sweep nor the new one is settled, so we compared both with held runs at five points of the tuning curve (frequency of the old and new sweep minus the held run, in MHz):

| band, vctrl | held run, 26 to 30 ns | old sweep | new sweep |
|---|---|---|---|
| 0, 1.1 V | 5.27672 GHz | -1.2 | -3.8 |
| 1, 0.3 V | 5.14336 GHz | -5.0 | -0.6 |
| 7, 0.5 V | 4.96184 GHz | -2.9 | -3.3 |
| 8, 0.7 V | 4.95444 GHz | -2.3 | -5.4 |
| 15, 0.3 V | 4.69737 GHz | -3.4 | -0.8 |

Both sweeps read up to about 5 MHz low, so we take ±5 MHz as the resolution of every swept frequency. Over a band step of 32.5 MHz that is ±0.3 steps on an overlap, which is the difference of two band edges. The local gain taken from three swept points 0.2 V apart has a resolution of about ±10%. At band 6 and 0.36 V two held runs 0.1 V apart gave 104.6 MHz/V, where the old sweep gave 115.4 and the new sweep 93.8.

## Fix

### vco

The sixteen bands run as one transient. The bands follow a Gray code, so one bit switches at a time, and each band is swept upwards from 0 V to the supply like a band of its own, because a falling sweep reads high where a rising one reads low. The first point after a band switch is held for 2 ns plus 0.55 ns for each unit switched on and 1.9 ns for each unit switched off. The run starts with a hold of 12 ns, and every other level is held for 0.15 ns after its 0.1 ns ramp and measured over the next 0.7 ns, which holds the three rising edges that the measurement needs at 4.3 GHz. Steps stay at 4 ps with trap.

The 0 V point is the first after each band switch, so the local gain at the lock point now takes its three points from inside the vctrl window.

The bench later moved onto ptat_bias, and its two drift runs grew from 16 to 30 ns, measured over their last 4 ns, because a cold start at ss still crept by about 10 MHz at 16 ns. That took the bench from 65,200 to 72,200 time steps, 2.4 CPU-minutes a corner at tt, ss and ff while other benches ran beside it (doc/notes/fit-held-code-drift.md).

### pump

- The band search keeps its four held runs, each 12 ns long and measured over its second half, because band 8 lies only 6.5 MHz below the target at vsearch.
- The tuning guess takes 0.55 and 0.95 V in one run with a 6 ns start.
- The gain keeps two separate held runs, because a step within one run reads about 9% short.
- The zero-charge offset comes from two runs of three cycles that hold the fb offset at 25 and 45 ps, a line through the net charge of the last two cycles of each, and a confirming run of six cycles at the zero of that line. The lock figures come from the last four cycles of that run. A second confirming run follows if the net charge there still calls for more than 1.5 ps of correction.

The trial offsets stay near the zero, because a net charge of 17 fC a cycle takes several cycles to settle. The trials are separate runs. In one transient through both offsets the second inherited some of the net charge of the first, and the zero moved by 2 ps at ss.

### detector

The search's first pass takes 30 ps steps and the second pass 20 ps. The hit run takes 50 ps. Against 10 ps steps, the errors measured at the pfd outputs moved by up to 3.6 ps at 30 ps and 1.6 ps at 20 ps, and every capture was the same. At 50 ps they moved by up to 9 ps, which the hit run can take because its 110 ps hits lie 40 ps past the threshold. The ±20 ps cycles run in the second pass only, because in the first pass the guessed offset moves them far from zero.

The old second pass placed its errors through the offset alone, but the pfd passes the error with a gain near 1.05 on the fb-early side, which starts about 10 ps from the fb-late side. At tt the old second pass therefore found no fb-early error below the threshold, and its bracket was 12 ps wide. The second pass now places its errors through a line fitted to each side of the first pass.

### divider

The ratio is taken from one fb_half period after the first, which decides the count of 64 and 32 just as two did.

### All benches

Transient decks use KLU, which ran the oscillator deck 15% faster with the same frequencies to five digits and the pump deck with the same net charge. The .noise analyses keep the default solver.

## Results

Every figure below comes from the schematic through `signoff sim signoff/rambist.toml BENCH --corner CORNER --samples 0`. The tt column before is our own run of the old benches, and the ss and ff columns before are CI's figures in doc/datasheet.md. CPU times are user plus system time of the whole bench under `/usr/bin/time`, with other benches running beside it.

| bench | CPU before, tt | CPU after, tt | after, ss | after, ff | time steps before, tt | after, tt |
|---|---|---|---|---|---|---|
| vco | 12.2 min | 4.9 min | 6.0 min | 5.0 min | 128,600 | 65,200 |
| pump | 11.7 min | 3.9 min | 3.3 min | 4.4 min | 64,800 | 28,800 |
| detector | 9.4 min | 3.1 min | 3.2 min | 4.8 min | 38,700 | 13,500 |
| divider | 3.4 min | 2.4 min | 2.1 min | 2.7 min | 37,700 | 28,100 |

The ff corner costs more CPU per step than tt in the detector, and ss more in the vco bench, with the same number of steps.

### vco

| figure | resolution | before tt | after tt | before ss | after ss | before ff | after ff |
|---|---|---|---|---|---|---|---|
| fmin_ghz | ±0.005 | 4.694 | 4.697 | 4.599 | 4.599 | 4.774 | 4.777 |
| fmax_ghz | ±0.005 | 5.275 | 5.273 | 5.243 | 5.241 | 5.320 | 5.317 |
| overlap_steps | ±0.3 | 1.77 | 1.50 | 1.57 | 1.43 | 1.89 | 1.65 |
| band_step_mhz | ±1 | 32.6 | 32.5 | 36.6 | 36.6 | 30.4 | 30.3 |
| Kvco at the lock point (MHz/V) | ±10% | 110 to 129 | 94 to 123 | 131 to 138 | 128 to 137 | 102 to 119 | 99 to 115 |
| cv_min_v | ±0.01 | 1.257 | 1.262 | 1.234 | 1.238 | 1.252 | 1.254 |
| drift_mhz | ±5 | -97.4 | -97.2 | -77 | -77.0 | -107 | -107.1 |
| current_ma | ±0.02 | 3.72 | 3.73 | 3.75 | 3.75 | 3.63 | 3.62 |

The overlap falls by 0.15 to 0.27 steps at every corner. The new sweep reads the 0.3 V end of each band up to 5 MHz higher than the old one, which read it low while the band was still starting, and the 1.1 V end up to 3 MHz lower. Against the held runs the new 0.3 V points are the closer ones. The lowest Kvco at tt falls from 110 to 94 MHz/V. It belongs to band 6, whose lock point lies at 0.35 V, where the three points of the parabola span the bottom of the window, and the held runs there give 105 MHz/V.

### pump

| figure | resolution | before tt | after tt | before ss | after ss | before ff | after ff |
|---|---|---|---|---|---|---|---|
| ref_spur_dbc | ±0.1 | -59.3 | -59.3 | -56.5 | -56.6 | -62.2 | -62.2 |
| static_phase_error_ps | ±1.5 | 34.3 | 35.0 | 41.4 | 42.4 | 19.3 | 19.3 |
| zero_charge_offset_ps | ±1.5 | 34.6 | 35.2 | | 42.6 | | 19.5 |
| icp_up_ua, icp_dn_ua | | 500, 501 | 500, 501 | 444, 446 | 444, 446 | 574, 572 | 574, 572 |
| icp_mismatch_pct | | 1.29 | 1.29 | 1.83 | 1.83 | 0.48 | 0.48 |
| kvco_mhz_v | ±2% | 127.4 | 128.4 | | 139.6 | | 114.8 |
| lock_vctrl_v | ±0.02 | 0.632 | 0.649 | | 0.760 | | 0.653 |
| clamp_v | | 1.120 | 1.120 | 1.130 | 1.130 | 1.130 | 1.130 |
| ripple_mv | ±0.03 | 2.65 | 2.63 | | 3.31 | | 2.11 |
| linear_phase_margin_deg | ±0.3 | 60.1 | 60.0 | 54.5 | 54.7 | 65.1 | 65.3 |
| linear_bandwidth_mhz | ±0.05 | 4.72 | 4.75 | 5.26 | 5.24 | 4.24 | 4.19 |

The lock vctrl rises by 17 mV at tt, because the gain runs now end at 12 ns, where the oscillator still runs about 2 MHz below its frequency at 16 ns. The zero-charge offset moves by 0.6 ps at tt and 1.0 ps at ss, within the 1.5 ps at which the confirming run is accepted. The DC figures of the pump do not move, because the sweep is unchanged.

### detector

| figure | before tt | after tt | before ss | after ss | before ff | after ff |
|---|---|---|---|---|---|---|
| threshold_ps | 68.2 | 68.4 (fb early) | 60.3 | 55.1 (fb late) | 69.1 | 67.5 (fb late) |
| threshold_up_ps | 68.2 | 69.7 | 53.6 | 55.1 | 68.3 | 67.5 |
| threshold_dn_ps | 65.2 | 68.4 | 60.2 | 60.9 | 69.1 | 72.4 |
| reset_overlap_ps | 308 | 311 | 429 | 430 | 218 | 225 |
| hits missed, doubled | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 |

The thresholds keep a resolution of about ±4 ps. The bracket of the second pass is near 4 ps wide, and the error measured at the pfd outputs for the same fb delay differs by up to 5 ps between the two passes. The fb-early threshold at tt rises by 3 ps because the old bracket on that side was 12 ps wide. At ss the printed figure is now the fb-late side, 55.1 ps, which has the least margin to the 40 ps bound.

### divider

| figure | before tt | after tt | before ss | after ss | before ff | after ff |
|---|---|---|---|---|---|---|
| release_latency_ns | 0.183 | 0.183 | 0.23 | 0.227 | 0.16 | 0.157 |
| divide_ok | 1 | 1 | 1 | 1 | 1 | 1 |
| current_ma | 2.581 | 2.581 | 2.42 | 2.416 | 2.76 | 2.759 |

The divider's figures do not move, because the release run is unchanged up to its last fb_half period and the current is averaged over one whole fb_half period.

The bank_bit_order fault still fails band_overlap with the new vco bench (-1.39 steps at tt).

## Comparator figure

detector.threshold_ps was the larger of the fb-late and fb-early thresholds, so a low threshold on one side was hidden from the row's 40 ps bound. It is now the side with the least margin to either bound of the row (40 and 100 ps), chosen by `measure worst --min 40 --max 100 UP DN`, which prints the value, its position among the values and its margin. threshold_side is 1 when the fb-late side was chosen and -1 otherwise, and threshold_up_ps and threshold_dn_ps are printed as before. The first two mismatch samples at tt (`--samples 2`) gave 95.8 ps fb late and 89.0 ps fb early, and 55.1 and 55.9 ps, and printed the fb-late side both times.

## Bench times in the CI log

signoff's report.json records the wall time of each check as a whole (checks.spec.seconds), not of each bench or corner, and `signoff sim` writes no report.json. Every bench built on benchlib therefore prints `cpu_s` as its last figure, from os.times of the bench and every process it waited for, also when it fails. `python3 .ci/bench_times.py [NAME]` reads every command.log under build/signoff/NAME (default rambist), and prints each run with its CPU and wall time, longest CPU first, and the summed CPU time. The wall time runs from the first file that the bench writes in a folder of its own to the end of command.log, because signoff writes command.log.cmd before a queued run starts. benchlib also leaves the CPU time of each ngspice run in cpu_s.txt in the run's folder.

## Open

- At ff the detector bench takes 4.8 CPU-minutes and at ss the vco bench takes 6.0, over their budgets of 3 and 5, with the same number of steps as at tt.
- The swept frequencies keep their ±5 MHz of settling error, and the gain from three swept points its ±10%. A sweep that settles within 1 MHz would need about 10 ns a point.
- Mismatch samples of the pump bench now skip its DC sweep and linear estimate, which their row does not read.
- The pump's DC sweep takes about 350 Newton iterations a point under signoff's start-up file (ngbehavior=hsa), against 6 without it, which costs 26 to 47 s a run. The cause is not known.
- `make loop-whole` ran ngspice without signoff's start-up file, so its decks ran without ngbehavior=hsa. The oscillator deck then started from a DC point with 5% more core and buffer current, and band 1 at 0.3 V settled 17 MHz lower than under signoff. It now uses the start-up file of the last `make loop`.
- `make plots` read one folder per band. It now reads the bank_sweep folder through vco.bank_records with vco.BANK_ORDER.

## Where the wall time goes
The clean-clone CI run of 3657d3d (`.ci/run` with an empty HOME) took 46.8 minutes. signoff took 45.9 minutes: 35.5 for the spec check and 10.4 for the faults. The runs used 245.7 CPU-minutes. The times below come from the run folders' file times and from `.ci/bench_times.py`.

- signoff starts eight runs at once and queues the benches in the order in which the locked limits file first names them: vco, model, pump with its eight samples, detector with its eight samples, then loop, logic and divider. The 28 runs ahead of the loop bench take about 105 CPU-minutes, so the three loop runs started 13.1 to 14.2 minutes in.
- Each loop run is a chain: band search and staircase (about 2 minutes), the transistor run up to its release window (about 3 minutes), then the settling run, which needs that window's release timing (12 to 16 minutes). The three took 21.5, 17.6 and 21.2 minutes at tt, ss and ff. After 16.8 minutes only the three loop runs were left, so five cores stood idle for the last 18 minutes of the spec check.
- The faults check ran each fault's corners two at a time: the model bench for the R1 fault (5.3 and 5.6 minutes, then 5.0) and the vco bench for the bank fault (5.0 and 5.1, then 4.2).

So the spec check cannot end before about 32 minutes unless the runs ahead of the loop bench, or the loop bench's own chain, get much cheaper. No sample, corner or row can be dropped to get there. On a 2-core machine the 245.7 CPU-minutes alone would take about 123 minutes. The cuts left are in CPU time.

## The bank fault on a check of its own
The bank_bit_order fault swaps band3 and band2 at vco_core's ports. It used to be caught by the band_overlap row, so the faults check reran the whole vco bench at three corners for it, 14 CPU-minutes in the run above. It is now caught by `make check-bank` (tests/bank/bank_order.py), which is also part of `make test`. That is one ngspice run at tt, about 7 s: vco_core with its tail off, both tank nodes held at 0.9 V with a differential AC drive at 4.97664 GHz, and the code stepped from 0 to 15. The capacitance that the drive sees at outp must rise by one unit, within 30%, at every step, and an error line in ngspice's log stops the check as it stops a bench. On the netlist it rises by 9.53 fF at every step. With the fault's patch the capacitance rises by five units at codes 4 and 12 and falls by seven at code 8, and the check prints "bank capacitance out of code order". The band_overlap row itself still runs at every corner in the spec check.

The loop bench's fit still repeats the model bench's detector and drift runs at every corner (2 to 4 CPU-minutes a corner).

## The run after it
The clean-clone CI run of 0c78d77, which has the bank check and the same netlists, took 40.4 minutes: signoff 39.4, of which 28.7 for the spec check and 10.6 for the faults, and 181.0 CPU-minutes. Its figures equal those of the run of 3657d3d (the same spec/values.csv), but every run took about a quarter less CPU time: the pump samples 2.2 to 2.8 CPU-minutes against 3.4 to 4.5, the loop runs 22.4 to 27.6 against 28.6 to 33.0. The host's load moves CPU times by that much between runs, so a single run's time is not a fixed figure. The loop runs started 9.0 to 10.0 minutes in and took 13.8 to 18.7 minutes. The faults check was the R1 fault's three model runs, two at a time (4.8 and 5.1 minutes, then 5.8), and the bank check took 0.2 minutes.

## The R1 fault on the filter bench
After the bank check, the faults check was the R1 fault's three model runs, two at a time, about 10.6 minutes of every CI run. The R1 fault moves the loop's phase margin and bandwidth, and the model bench takes them from its linear loop with the filter that it measures in one AC run of about a second. The rest of its four CPU-minutes goes to the oscillator, pump, detector and divider runs, which the fault does not touch.

The filter bench (benches/filter.py) makes that one measurement on its own. At the corner it is given, it takes the lock point from the committed parameter file's tuning table with the model bench's own code (model.operating_point), measures the filter with the idle pump on it through blocks.filter_values, once without the oscillator's port to find the port in the file's C3 and once with it, and runs `loop_model linear` on a copy of the file with the measured R1, C1, C2 and R3. Three own rows judge it at every corner: the phase margin (at least 55 deg) and bandwidth (3 to 5 MHz) with the bounds of the specification's rows, and the largest difference of the four measured values from the file (at most 1%), so a filter changed without `make model-params` fails too. C3 stays the file's, so a slip in C3 alone does not show there. The model bench still judges the specification's phase margin and bandwidth rows at every corner.

On the netlists the filter bench gives 61.54, 59.16 and 61.66 deg and 3.906, 4.454 and 3.444 MHz at tt, ss and ff, within 0.01 deg and 0.001 MHz of the model bench, and the measured values lie within 0.03, 0.14 and 0.02% of the files. With the R1 fault's patch applied to a copy it gives 9.6 to 15.8 deg and 1.58 to 1.82 MHz, and the values differ from the files by 88%. The model bench on a patched copy at ss (`signoff sim ... model --corner ss`) missed its own rows with the same figures, 15.78 deg and 1.583 MHz, where the filter bench gives 15.78 deg and 1.583 MHz at ss. The fault now fails filter_loop_bandwidth, and in the CI run below the faults check took 23 s in all.

## The loop bench's chain at a higher priority
The loop bench is a chain: the band search and the preset band's staircase, the transistor run up to its release window, and the settling run. Its other runs, the model fit and the rest of the transistor run, go beside it. Alone on the machine, at tt, the bench took 12.5 minutes and 18.9 CPU-minutes, of which the search and staircase took 1.35 minutes, the transistor run to its window 1.8 and the settling run 557 s (our own run with `signoff sim signoff/rambist.toml loop --corner tt --samples 0`).

In CI the chain shares the machine with signoff's other runs and with the bench's own side runs, so there are more runnable simulations than cores, and in earlier CI runs the chain took 13.8 to 21.5 minutes. Every simulation of a bench now runs at niceness 5 (benchlib.SIDE_NICE), except the loop bench's chain, which keeps the default, and its transistor run, which is lowered to 5 once its release window is written. The figures do not depend on it: every figure of the CI run below equals, to its printed digits, the figure that doc/datasheet.md and the README give from the runs of 3657d3d and 0c78d77.

We also checked that the cores themselves do not slow each other much: eight copies of one 8.5 s oscillator run, run side by side, took 8.7 to 9.5 s of CPU each.

After that run, the band search of the loop bench was changed to decide each pair of bits from three runs side by side, the trial of the upper bit and both trials that can follow it, so it takes two rounds of held runs where it took four. It gives the serial search's answer, from two more runs a corner.

## Tolerances of the settling run, again
The settling run is most of the chain. Copies of its tt deck ran to 400 ns with one change each, alone on the machine:

| tolerances | CPU (s) | time points | rejected |
|---|---|---|---|
| reltol 1e-4, xtrtol 7, 50 ps largest step (the bench's) | 188 | 23,080 | 4,842 |
| reltol 1e-3, xtrtol 7 | 97 | 11,785 | 873 |
| reltol 1e-4, xtrtol 7, 100 ps largest step | 172 | 20,779 | 5,042 |

The default reltol halves the cost, but it was the cause of the numerical noise of up to 4 ps a cycle in the wander window (loop-settling-tolerance.md), so the bench keeps its tolerances.

## The run of ba2a1ed
The clean-clone CI run of ba2a1ed, with the filter bench and the priorities but still the serial band search, took 25.6 minutes: set-up, build and `make test` 0.9, the spec check 24.3, the faults 0.4. The runs used 147.6 CPU-minutes. Its figures equal those of doc/datasheet.md, from the earlier runs, to their printed digits.

- The 28 runs ahead of the loop bench ended by 10.6 minutes, and the three loop runs started 9.0 to 9.8 minutes in, as before.
- The loop runs took 13.3 to 15.7 minutes and 22.1 to 24.2 CPU-minutes. At tt the search and staircase took 1.7 minutes, the transistor run to its window 2.3, and the settling run the rest, about 12.
- From 10.6 minutes on, only the three loop runs were left.

CPU times have moved by about a quarter between CI runs with the load on the host, so a run on a busier host would take longer than this one. The loop bench's own CPU time, 22 to 24 minutes a corner, is still over its budget of 20.

## The run of a452222
The clean-clone CI run of a452222, which adds the band search in two rounds, took 26.9 minutes: set-up, build and `make test` 0.9, the spec check 25.5, the faults 0.45. The runs used 151.8 CPU-minutes, and the figures equal those of the run of ba2a1ed (the same spec/values.csv). The host was slower than in that run, and the model runs took 4.1 to 5.1 minutes against 3.8 to 4.6, so the loop runs started 9.6 to 10.6 minutes in and ended at 21.9 to 26.4 minutes, after 11.9 to 15.8 minutes and 20.6 to 25.1 CPU-minutes each.

Both runs are within the aim of 30 minutes, with 3 to 4 minutes to spare. What sets the end is the start of the loop runs, behind 28 runs of about 75 CPU-minutes in the locked row order, and the settling run of about 12 minutes at the end of each loop run's chain. A host that slows every run by a quarter, as the earlier CI runs saw, would take the run to about 32 minutes. The loop bench's CPU time is still over its budget of 20 minutes a corner.

## The run of d8d650c
The clean-clone CI run of d8d650c, whose only changes to code were a comment and the layout of the filter bench, took 38.7 minutes: set-up, build and `make test` 1.3, the spec check 36.9, the faults 0.6. The runs used 213.8 CPU-minutes for the same work and gave the same spec/values.csv. Every run was slower: the model runs took 5.9 to 7.6 minutes, the vco runs 5.9, and the loop runs started 13.5 to 14.7 minutes in and ended at 32.0 to 38.1. During that run the 12 ns oscillator deck that took 8.45 s of CPU alone earlier in the day took 19.0 s with only the three settling runs beside it, and the virtual machine showed no stolen time, so the host itself ran about twice as slow.

So the aim of 30 minutes holds at the host's usual speed, with 3 to 4 minutes to spare, and not when the host slows like this. At half speed the loop bench's chain alone, about 3 minutes of search and transistor run and 9 CPU-minutes of settling run at the usual speed, would take some 25 minutes. It stays open in signoff/pending (ci_time).

## The run of 3faa474
The clean-clone CI run of 3faa474, which moves the parameter file's reader into model.py beside its writer, took 36.7 minutes: the spec check 34.9 and the faults 0.5, with 205.7 CPU-minutes and the same spec/values.csv. The host was still slow. The reference oscillator deck took 14.7 s of CPU at the start of that run, beside its first runs, and the model runs took 6.0 to 7.0 minutes. The loop runs started 12.0 to 13.1 minutes in and ended at 29.9 to 36.1.

The model bench now measures the pump, oscillator bands 0, 8 and 15 and the filter again at the other end or ends of -40 to 105 °C for its held span, and no longer makes its two held drift runs. On the same host within the same quarter of an hour, `signoff sim signoff/rambist.toml model --corner tt --samples 0` took 121.4 s of CPU with the bench of 3faa474 and 169.4 s with the new one, of which 70.8 s went to the runs at -40 and 105 °C and 1.9 s to the nine held-span runs of the loop model. At ss and ff, with one other end, the new bench took 142.6 and 153.2 s, of which 36.4 and 32.9 s at the other end, against about 15 s of drift runs that it no longer makes. The model runs of a CI run therefore grow by about 1.5 CPU-minutes. Every simulation of the new bench goes through one pool of two, so it never has more than two ngspice processes at once, and it took 1.7 to 2.0 minutes a corner.

## The runs of 6793771 and e2b3244
The clean-clone CI runs of 6793771 and e2b3244 add the bias bench at twelve points, the vco bench on ptat_bias, the RC comparator and the model bench's runs at the other end of the temperature range. The run of 6793771 took 14.4 minutes and 91.6 CPU-minutes, and ended SIGNOFF FAIL only because a pending row stood over a stretch row that fails nothing. The run of e2b3244, which mends that and runs the bias bench's final run from the model bench's oscillator deck, took 13.1 minutes: signoff's checks 12.5 (the spec check 12.3, the faults 0.3), with 84.6 CPU-minutes, and ended SIGNOFF OPEN.

| bench | CPU a run (minutes) | runs |
|---|---|---|
| loop | 8.6 to 11.2 | 3 |
| model | 2.6 to 3.1 | 3 |
| vco | 2.5 to 2.6 | 3 |
| detector | 1.1 to 1.7 | 11 |
| pump | 1.1 to 1.9 | 11 |
| divider | 0.8 to 0.9 | 3 |
| bias | 0.6 to 0.7 | 12 |

Every bench took less CPU than in the runs of a452222 and 3faa474, also those whose decks did not change (the divider 0.8 to 0.9 against 2.1 to 2.7 CPU-minutes, the pump samples 1.1 to 1.4 against 2.2 to 2.8), so the host ran faster than in those runs and part of the drop is the host's. The bias bench adds 7.4 CPU-minutes over its twelve points. The loop runs end the spec check, as before.

The head after it, e9fc760, whose later commits change only documents and signoff/pending, was run once more the same way. It took 12.8 minutes and 81.3 CPU-minutes, ended SIGNOFF OPEN, and wrote the same spec/values.csv as the run of e2b3244. The run of ba5d2a7, whose vco bench takes ptat_bias from blocks.bias with byte-identical decks, took 12.7 minutes and 79.7 CPU-minutes, ended SIGNOFF OPEN and wrote the same spec/values.csv again.

The clean-clone CI runs of 8311e8e and 1f04b3d add the extracted oscillator core, the jitter estimate in the model bench, the monitor's model runs and cases, the OpenROAD flow of pll_ctl and the drawn core's own configuration. 8311e8e took 22.4 minutes and ended SIGNOFF FAIL for two items: the R1 fault's patch no longer applied to the refitted filter, and model_hold_low missed at tt on the extracted core. Both were mended, and 1f04b3d took 23.0 minutes and 168.6 CPU-minutes (`.ci/bench_times.py`), and ended SIGNOFF OPEN for rambist and SIGNOFF PASS for vco_core.

| bench | CPU a run (minutes) | runs |
|---|---|---|
| loop | 12.9 to 16.3 | 3 |
| model | 12.3 to 13.9 | 3 |
| vco | 6.0 to 6.4 | 3 |
| flow | 3.8 | 1 |
| pump | 2.1 to 3.0 | 11 |
| bias | 1.5 to 1.8 | 12 |
| detector | 1.2 to 1.6 | 11 |

The model bench grew by the jitter estimate, whose impulse sensitivity transient takes some 6 CPU-minutes a corner at 200 steps a cycle. The loop and vco benches grew with the extracted core's 600 devices and their wiring capacitors. The CI still stays within the 30 minutes that it aims at and the 200 CPU-minutes of its budget.

The head after it, c37ccd5, whose only code change renders the jitter decks from shared text (the decks are the same to the byte), was run once more the same way. It took 23.3 minutes and 168.5 CPU-minutes, ended SIGNOFF OPEN for rambist and SIGNOFF PASS for vco_core, and gave the same figures as 1f04b3d.

3cc243e keeps the monitor's binary count beside its Gray register in pll_ctl. Its clean-clone run took 22.3 minutes and 162.6 CPU-minutes, ended SIGNOFF OPEN for rambist and SIGNOFF PASS for vco_core, and changed no figure but the flow's slack (doc/flow.md).

The clean-clone CI run of 67e0033 (run P of doc/datasheet.md: the low-threshold NMOS pair in the extracted core, the wider up-side enable in cp, R1 at 13.0 kohm) took 34.0 minutes and 221.0 CPU-minutes (`.ci/bench_times.py`), and ended SIGNOFF OPEN for rambist and SIGNOFF PASS for vco_core. One `make loop-whole CORNER=tt` (a single ngspice run) shared the host with it for its whole length.

| bench | CPU a run (minutes) | runs |
|---|---|---|
| loop | 18.1 to 20.8 | 3 |
| model | 16.3 to 18.5 | 3 |
| vco | 7.8 to 8.5 | 3 |
| flow | 4.4 | 1 |
| pump | 2.7 to 4.0 | 11 |
| bias | 1.4 to 2.5 | 12 |
| detector | 1.3 to 2.1 | 11 |
| divider | 1.0 to 1.1 | 3 |

Every bench took 25 to 45% more CPU than in the run of 1f04b3d, the divider too, whose decks did not change (1.0 to 1.1 against 0.8 to 0.9 CPU-minutes), so most of the growth is the shared host's, and the run is over the 200 CPU-minutes of the budget by that much. The CI run of 78604a9, with the same circuits and a quiet host, took 21.7 minutes of wall time (its CPU time was not recorded here). This is noted and not chased.

The clean-clone CI run of a028c53 (run Q of doc/datasheet.md: the oscillator core of 0908608 with three PMOS pair units a side, varactors coupled through MIM with their own bias and the tail filter, and pll_ctl's tail_fast) took 26.7 minutes of wall time, 25.5 of them in signoff's checks, and 196.2 CPU-minutes over 55 runs (`.ci/bench_times.py`; the bank fault's run prints no CPU time and is left out of the sum). Both sign-off runs ended SIGNOFF PASS. The host was quiet.

| bench | CPU a run (minutes) | runs |
|---|---|---|
| loop | 15.8 to 18.5 | 3 |
| model | 14.7 to 15.7 | 3 |
| vco | 7.1 to 7.8 | 3 |
| flow | 3.6 | 1 |
| pump | 2.3 to 3.4 | 11 |
| bias | 1.6 to 2.2 | 12 |
| detector | 1.2 to 2.2 | 11 |
| divider | 0.8 to 0.9 | 3 |

It is inside the 200 CPU-minutes of the budget by 3.8 minutes, so a growth of a few percent in any of the three largest benches takes it over.

The clean-clone CI run of f5b6d4f, whose circuits and benches are those of run Q (the commits after a028c53 change documents, plots and the Makefile's plot target), took 35.2 minutes of wall time, 33.8 of them in signoff's checks, and 259.4 CPU-minutes, and both sign-off runs ended SIGNOFF PASS. Every bench took some 30% more CPU than in run Q (loop 21.5 to 24.4, model 19.7 to 21.9 and vco 9.0 to 9.4 CPU-minutes a run), with the same decks, so the growth is the shared host's. It is over the 200 CPU-minutes of the budget by that much. This is noted and not chased.

The clean-clone CI run of 993a909, the first with the tracking path (vco_track and vint_window with their decks and mismatch samples, the vco bench's four tracking runs, the pump's current codes, the model bench's tracking runs and held ramps), took 31.4 minutes of wall time, 30.2 of them in signoff's checks, and 219.6 CPU-minutes over 55 runs (.ci/bench_times.py), with `make crossings` running on three cores beside it for its first 25 minutes. That is over the budget of about 200 CPU-minutes. rambist ended SIGNOFF FAIL: the bias bench stopped at three points (signoff/pending, doc/notes/track-path.md) and the tracking step missed at ss.

The clean-clone CI run of fb73339, with the bias bench's three failing points in signoff/pending, took 27.6 minutes of wall time, 26.4 of them in signoff's checks, and 198.0 CPU-minutes over 55 runs (.ci/bench_times.py). rambist ended SIGNOFF OPEN (the tracking step at ss and the bias bench's three points are open), vco_core SIGNOFF PASS, and .ci/run exited 0.

The clean-clone CI run of 95d7552 (run R of doc/datasheet.md: every bench on the kit cells as drawn, div8 with its own flops, the new divider_count bench) took 31.9 minutes of wall time, 30.7 of them in signoff's checks, and 227.4 CPU-minutes over 61 runs (.ci/bench_times.py), with nothing else running on the host. That is over the budget of about 200 CPU-minutes.

| bench | CPU a run (minutes) | runs |
|---|---|---|
| loop | 19.8 to 22.3 | 3 |
| model | 16.4 to 18.4 | 3 |
| vco | 8.1 to 8.6 | 3 |
| flow | 5.0 | 1 |
| pump | 2.2 to 4.1 | 11 |
| detector | 1.6 to 2.5 | 11 |
| bias | 1.5 to 2.4 | 12 |
| divider | 0.8 | 3 |
| divider_count | 0.4 | 6 |

The loop bench grew by some 4 CPU-minutes a corner against the run of fb73339. Its decks carry the extracted kit cells, whose wiring capacitances add to every flop and gate of ref_buf, pfd, phase_det and div8, and the settling run's 1 Tohm shunts. The divider_count bench adds 2.4 CPU-minutes. This is noted and not chased.

The clean-clone CI run of 2783572, whose circuits and benches are those of run R (the commit after 95d7552 changes documents, the divider sweep's record and signoff/pending), took 49.6 minutes of wall time, 48.1 of them in signoff's checks, and 276.8 CPU-minutes over 61 runs, with a fresh clone's `make crossings` on three cores beside it for the whole run. The loop bench took 23.5 to 26.9 and the model bench 20.0 to 22.5 CPU-minutes a run, some 15 to 20% over run R with the same decks, so the growth is the shared host's. rambist ended SIGNOFF OPEN, vco_core SIGNOFF PASS, and .ci/run exited 0.

The clean-clone CI run of 395e304 (the divider bench's per-period tolerances back at 0.01 and 0.02, otherwise the circuits and benches of run R) took 37.4 minutes of wall time, 35.9 of them in signoff's checks, and 269.0 CPU-minutes over 61 runs, with nothing else running. Every bench took 15 to 25% more CPU than in run R with the same decks, the vco bench too (9.4 to 9.9 against 8.1 to 8.6 CPU-minutes), so the growth is the host's. rambist ended SIGNOFF OPEN (wander 11.4 ps at ss), vco_core SIGNOFF PASS, and .ci/run exited 0. This is noted and not chased.

The clean-clone CI run of 4638b77 (the settling run goes on 128 cycles after the lock flag, otherwise the circuits and benches of run R) took 32.5 minutes of wall time, 31.2 of them in signoff's checks, and 235.4 CPU-minutes over 61 runs (.ci/bench_times.py), with nothing else running. rambist ended SIGNOFF OPEN (the rows in signoff/pending; the wander is met at every corner, 1.34, 3.60 and 2.08 ps), vco_core SIGNOFF PASS, faults 3 of 3, and .ci/run exited 0.

| bench | CPU a run (minutes) | runs |
|---|---|---|
| loop | 24.4 to 27.1 | 3 |
| model | 15.2 to 16.9 | 3 |
| vco | 8.1 to 8.5 | 3 |
| flow | 4.8 | 1 |
| pump | 2.3 to 4.1 | 11 |
| bias | 1.6 to 2.7 | 12 |
| detector | 1.5 to 2.0 | 11 |
| divider | 0.8 | 3 |
| divider_count | 0.4 | 6 |

The model and vco benches took what they took in run R. The loop bench grew by 4.6 CPU-minutes a corner against run R: its settling run took 536 to 610 s of CPU, against 477 to 491 s in run S and 335 s at ss in a run of the old window, for the 95 cycles it now runs beyond the old window (about 1.6 s of CPU a cycle in run S), and its ten transistor cycles, whose deck did not change, took 416 to 463 s against 335 to 360 s in run S, so part of the growth is the host's. The run is 35 CPU-minutes over the budget of about 200; the loop, model and vco benches are 63% of it. This is noted and not chased.

`make signoff` from a fresh clone of 2876858, run beside `make crossings` and `make loop` in two other clones (a load of 12 to 20 on 8 cores), ended SIGNOFF FAIL after 59 minutes: the model bench had not finished within signoff's 30 minutes at tt, ss and ff, so its rows had no value. On a quiet host it takes 14 to 15 minutes of wall time, so a developer's machine should run `make signoff` alone. Run alone from another fresh clone of 2876858 it ended SIGNOFF OPEN after 38 minutes, with the wander at 1.47, 3.61 and 1.53 ps at tt, ss and ff.
