# Same step in the transistor run and the settling run

## What was seen
At tt the ten transistor cycles started 1011 ps off and the settling run 807 ps off, so the two runs could not be compared cycle by cycle. The transistor oscillator was also still moving before the release, from 4.975 to 4.967 GHz over the 12 ns before it.

## Causes
- The behavioural divider put its first fb edge on the grid of its later edges, 0.025 ns before the release. The transistor divider gives its first edge through the div8 output gates 0.21 ns after div_rst falls, and its later edges follow the free-running CML and TSPC stages, so the first fb period is anything up to one 1.244 GHz period longer or shorter than 32 cycles.
- The transistor deck started the tank at 0.75 and 0.55 V, 0.3 V below its own common mode, and the tail bias and the varactor charge were still recovering at the release.
- The deck that measured the tuning curve lacked the 8 fF wire load on each tank node that spice/rambist.spice carries, so the oscillator ran 15 MHz faster there than in the loop.

## Fix
- The transistor run starts the tank at 1.0 and 0.8 V, as the tuning staircase does, and the reference only at 5 ns. It releases on the clk_ctl edge of the third reference edge, 18.8 ns in, and prints the oscillator frequency over every 2 ns before that.
- Both runs release through the same path: clk_ctl into an adc_bridge, 300 ps of controller delay (d_cosim's delay in the settling run, a d_dff's in the transistor run) and a dac_bridge with 100 ps edges. The settling run puts breakpoints every 2 ps around each clk_ctl crossing seen on transistors, because adc_bridge passes an edge on at the first time point after it and the run takes 50 ps steps.
- The behavioural divider gives its first edge first_latency after div_rst crosses mid-rail and its later edges on a grid at grid_latency. Both come from the transistor run's first two fb edges, the grid from the oscillator's own cycle count between the release and the second edge. The transistor run writes those edges at the release plus one reference cycle and 2 ns, and the settling run starts then, beside it.
- The tuning staircase carries the tank and divider wire loads of the top level and cml2cmos on the divider output.

## Result
`signoff sim signoff/rambist.toml loop --corner tt`, schematic, band 7 preset at 0.8170 V:

| item | transistor run | settling run |
|---|---|---|
| release after the reference edge at the pfd | 721.4 ps | 719.7 ps |
| first fb edge after release | 209.6 ps | same, from the transistor run |
| grid of the later fb edges | 250.9 ps | same, from the transistor run |
| phase error, cycles 1 to 5 (ps) | 929.0, 949.9, 910.4, 868.4, 828.0 | 928.9, 953.3, 911.7, 869.0, 828.5 |
| phase error, cycles 6 to 10 (ps) | 788.9, 750.3, 711.7, 672.7, 633.0 | 789.3, 750.6, 711.9, 672.8, 632.8 |

The transistor oscillator read 4.97857 and 4.97868 GHz over the last two 2 ns windows before the release, so it had settled to 0.1 MHz. It ran 1.5 MHz above the tuning table at the same vctrl.

The varactors' start-up charge leaves vctrl 3.6 mV above the preset at the release in the transistor run (0.8207 V against 0.8170 V, decaying through R1 into C1). The settling run and the model start with every filter node at the preset, which is worth about 0.4 MHz for some 10 ns.

## Corners
`signoff sim signoff/rambist.toml loop --corner C`, schematic:

| corner | band | preset vctrl | release after reference, transistors and settling | first edge, grid | start error, transistors and settling |
|---|---|---|---|---|---|
| tt | 7 | 0.8170 V | 721.4, 719.7 ps | 209.6, 250.9 ps | 929.0, 928.9 ps |
| ss | 4 | 0.5795 V | 859.9, 858.2 ps | 255.0, -126.3 ps | 1112.6, 1112.4 ps |
| ff | 10 | 0.6758 V | 637.1, 638.1 ps | 181.8, 282.8 ps | 817.1, 819.4 ps |

Over the ten transistor cycles the two runs stay within 3.4 ps of each other at tt and 5.3 ps at ff, where vctrl runs up to the top of the tuning curve. At ss the loop stays in the linear part of the curve and the runs drift apart by about 5 ps a cycle, 49 ps at cycle 10.

## Open difference at ss
Two effects remain, and neither is removed:

- The staircase reads the oscillator 1.4 to 1.6 MHz below the transistor loop at the same vctrl near the preset (table_offset_mhz, from the last 2 ns before the release). Shifting the whole table by that amount brought ss to 35 ps at cycle 10 but moved tt from 3.4 to 19.5 ps, because near the top of the curve the table and the transistors agree. The table is therefore used as measured.
- From the first pump pulse on, vctrl on transistors sits about 50 mV above the settling run (11 mV of it is the start-up charge of the varactors). The staircase's vctrl charge gives the same capacitance within 2% whether it is read 0.1 ns or 1.7 ns after a step, so a slow part of the varactor charge does not explain it.

## Record for the comparison
Each run keeps its per-cycle phase error in its own folder, as time in s and error in ps (transistors/phase.txt, settling/phase.txt), and step.txt in the bench's folder holds the step that both were given:

| key | meaning |
|---|---|
| preset_band, preset_vctrl_v | forced band, every filter node at t = 0 |
| release_vctrl_v, release_vctrl_cp_v, release_vint_v | filter nodes at the transistor run's release |
| divider_latency_s | div_rst release to the first fb edge |
| divider_grid_latency_s | release to the grid of the later fb edges |
| transistor_release_s, settling_release_s | div_rst falling at mid-rail in each run |
| transistor_release_after_ref_s, settling_release_after_ref_s | the same after the last rising ref edge at the pfd |
