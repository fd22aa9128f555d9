# Slow fb edge at the pfd

## What was seen
In the loop's transistor cycles at tt, fb from div8's nor2_2 output gate rose in 363 ps (10 to 90%) into the 20 fF route and the pfd, against 135 ps for ref from ref_buf. A kit flip-flop's clock switches above mid-rail, so the pfd clocked the slow fb edge late and the pump's zero-charge point moved. The pump bench, whose sources have 60 ps edges, gives 3, 8 and -6 ps at tt, ss and ff, but with a 454 ps fb ramp the zero-charge offset at tt went to -53 ps (pump-static-phase.md). With main's netlists the model bench put pfd_offset_s at -46.1 ps at ss and -23.6 ps at ff, and a scratch run of its detector step gave -24.8 ps at tt.

## Fix
fb and ref now leave their blocks through output stages of the same shape, so both edges are fast and similar at every corner.

- div8: the fb gate is a nor2_1, which loads stage0_n lightly, followed by an inv_2 and an inv_8 that drive the route. fb_half keeps its own nor2_1 gate.
- ref_buf: inv_4 and inv_12 in place of inv_2 and inv_4. ref carries about half as much load again as fb (the pfd, phase_det and the divide-by-two flop, with 25 fF of wire, against the pfd and 20 fF on fb), so its last stage is half as large again as fb's.

Before settling on this we tried two slower reference chains against the new fb stage, in scratch lock runs at tt with fb from the whole div8:

| ref_buf stages | ref rise (ps) | fb rise (ps) |
|---|---|---|
| inv_2, inv_8 | 80 | 64 |
| inv_1, inv_1, inv_2, inv_8 | 82 | 64 |
| inv_4, inv_12 (kept) | 59 | 65 |

## Results
Edges at the pfd pins, 10 to 90%, from scratch runs of the model bench's lock deck with fb from the whole div8 (clocked by a kit inv_4 in place of the TSPC output) and ref through ref_buf, schematic, final netlists:

| edge | tt before | tt after | ss after | ff after |
|---|---|---|---|---|
| ref rising (ps) | 136 | 61 | 73 | 53 |
| fb rising (ps) | 362 | 64 | 80 | 55 |
| ref falling (ps) | 67 | 45 | 56 | 38 |
| fb falling (ps) | 77 | 46 | 64 | 44 |

The before column has main's ref_buf and fb from a nor2_2 like main's div8 gate.

Zero-charge offset (fb after ref at zero net pump charge) and the pump bench, schematic:

| figure | source | tt | ss | ff |
|---|---|---|---|---|
| pfd offset, before (ps) | model bench, main's netlists (tt from a scratch run of its detector step) | -24.8 | -46.1 | -23.6 |
| pfd offset, after (ps) | scratch detector step with fb from the whole div8 | 1.0 | -0.7 | -9.5 |
| pfd_offset_s, after (ps) | scratch copy of the model bench with div8's output stage in place of its nor2_2 | -0.5 | 1.5 | -12.8 |
| pfd_offset_s, after (ps) | model bench as it stands, fb from its own nor2_2 | -43.6 | bench failed | -37.5 |
| static_phase_error_ps, before / after | pump bench, 60 ps source edges | 3.1 / 2.1 | | |
| ref_spur_dbc, before / after | pump bench | -57.6 / -57.2 | | |

The offset now stays inside the 20 ps budget at every corner, with fb from the real divider or from its output stage. The model bench still drives the pfd through its own nor2_2, a copy of div8's old output gate, while ref now comes through the faster ref_buf. Its offsets are therefore 25 to 45 ps off, and at ss the zero-charge search failed because the offset (-69 ps) lay 44 ps from the centre of its second run, both before and after the last resistor change in phase_det. The bench's lock deck must take div8's output stage (nor2_1, inv_2, inv_8) before pfd_offset_s can be used. This is open.

div8's release latency stays far below the 1 ns row (divider bench, worst of six release phases):

| release_latency_ns | tt | ss | ff |
|---|---|---|---|
| before (main) | 0.183 | 0.23 | 0.16 |
| after | 0.198 | 0.258 | 0.159 |
