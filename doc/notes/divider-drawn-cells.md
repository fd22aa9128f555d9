# div8 miscounted at ss with the kit flops as drawn

Every bench used to include the kit's combined cell netlist, whose devices carry no junction areas and none of the cells' wiring. On that netlist div8's Johnson counter of dfrtp_1 and dfrbp_1 counted 8 at every corner. Once the cells were simulated from their own layouts (`make kit-cells`, a Magic extraction of each kit cell that rambist uses, with junction areas and wiring capacitance), the chain failed at ss and 1.71 V. The divider bench's count mode (`signoff sim signoff/rambist.toml divider_count --corner ss` on e4d3fd0) saw 52 input periods in an fb period at 5.35 GHz at both -40 and 27 °C, and the divider bench's own ratio row failed at the ss corner itself. At 1.89 V, and at tt and ff, the old counter still counted 8.

## Cause

Each stage of the counter has one clock period of div8's input for clock-to-Q and setup around the loop. That is 0.80 ns at 4.977 GHz and 0.75 ns at 5.35 GHz. The kit's Liberty, characterised on the drawn cells, gives dfrtp_1 a clock-to-Q of about 0.5 ns and a setup of about 0.2 ns at ss, -40 °C and 1.76 V, which leaves nothing at 1.71 V. The earlier set-flop failure (doc/notes/divider-set-flop.md) was the same lack of speed, seen on the plain netlists.

## Fix

The four stages are now static master-slave flops of our own in spice/div8.spice: transmission-gate latches with light clocked keepers, a NAND on the master's output that takes the reset, and one pair of clock-phase inverters for all four stages. The loop from one stage's clock edge to the next stage's master is five light gates. Reset still holds the state just before fb rises, and only stage 1 changes on the first clock after release. The fb_half toggle stays a kit dfrbp_1, because it is clocked at 155.52 MHz.

We checked the result in three runs on the schematic, kit cells as drawn:

- div8 alone at ss, 1.71 V, -40 °C, clocked from a 60 ps square through a kit inv_2 and inv_4 with its wire and pfd loads (a scratch deck, not kept), counts 8 clocks per fb period at 1.3, 2.0, 2.4 and 2.6 GHz and 12 at 2.8 GHz. The top of the bench's range needs 1.34 GHz.
- `make divider-sweep` (doc/runs/divider-sweep.txt) counts exactly 32 and 64 at 4.60, 4.977 and 5.35 GHz at tt, ss and ff with -40, 27 and 105 °C and 1.71 and 1.89 V.
- The divider bench at tt, ss and ff gives a release latency of 0.248, 0.324 and 0.197 ns and divides by 32 and 64 at 4.60, 4.977 and 5.35 GHz.
