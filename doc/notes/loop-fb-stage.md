# fb edge in the settling run

## What was seen
The settling run's behavioural divider drove fb straight from a B-source, with a 77 ps edge. On transistors fb leaves div8 through its output stage, and the pfd's zero-charge point moves by tens of ps with the shape of that edge (pump-static-phase.md, edge-pfd-input-edges.md). The settling run therefore did not lock at the offset of the transistor loop.

## Fix
The behavioural divider now stops at stage0_n, the input of div8's fb output stage, and the settling run drives fb through div8_fb_out itself (nor2_1, inv_2 and inv_8), with div8's reset inverter as a load on div_rst. The bench stops if div8 no longer joins stage0_n to fb through the same subcircuit that the settling run uses.

Two transistor-run figures place the behavioural stage0_n:

- the grid of its falling edges, from the oscillator's cycle count between the release and the first fall of stage0_n after it (in place of the grid of the fb edges),
- the sharpness of its B-source, set so that its first fall after the release takes as long from 90 to 10% as the transistor flop's.

The second was added after the first tt run with div8_fb_out. With the B-source's old sharpness of 30 its fall took 75 ps against 46 ps on transistors. The nor2_1 switches below mid-rail on a falling input, so every fb edge after the first came 11.7 ps late against the transistor run, from cycle 2 to cycle 10.

## Result
`signoff sim signoff/rambist.toml loop --corner C`, schematic, per-cycle phase error of the settling run against the transistor run over the ten transistor cycles:

| figure | tt | ss | ff |
|---|---|---|---|
| stage0_n sharpness from the transistor fall | 49.0 | 35.6 | 63.3 |
| cycle 1, transistors and settling (ps) | 927.0, 927.6 | 1120.4, 1120.5 | 809.1, 809.1 |
| largest difference over cycles 2 to 10 (ps) | 6.8 | 6.8 | 5.6 |

With the old sharpness the tt run differed by 11.7 ps at cycle 2 and by 14.0 ps at its worst.
