# Feedback divider chain

The feedback divider takes the oscillator's 4.97664 GHz from the buffer's divider followers and divides it by 32 to fb (155.52 MHz) and by 64 to fb_half (77.76 MHz). A CML master-slave stage divides by 2, cml2cmos restores rail levels, a TSPC stage divides by 2 again, and div8 is a Johnson counter of kit flip-flops with one more toggle for fb_half.

## Blocks

| block | ports | current at tt |
|---|---|---|
| div2_cml | inp inn i_p i_n q_p q_n ib_cml vdd vss | 2.0 mA (ib_cml sinks 20 uA) |
| cml2cmos | inp inn out vdd vss | 0.38 mA |
| div2_tspc | clk out vdd vss | 0.11 mA |
| div8 | clk div_rst fb fb_half vdd vss | 0.08 mA |

### div2_cml

Two CML latches with high-poly loads of about 510 ohm and 1 mA each from a 45x mirror of ib_cml. The master gives i_p/i_n and the slave q_p/q_n, a quarter input period apart. Only i_p/i_n drive cml2cmos, and q_p/q_n are left for later use with their wire loads only.

The clock inputs are AC-coupled through 240 fF MIM capacitors, and both clock gates are biased at about 1.1 V from a 10 uA resistor divider with 40 kOhm feeds. This holds the tail node at 0.27 V (ss) to 0.50 V (ff) for any buffer common mode, where a DC-coupled input at 0.7 V would leave the mirror in triode. The data and latch pairs are lvt for the same reason. The input capacitance seen by the buffer is 34 to 38 fF per side, measured at 4.98 GHz.

### cml2cmos

An nfet pair with a pfet mirror load and a kit-resistor tail. The tail current follows the input common mode, which div2_cml sets from its own loads, so the block needs no bias pin. Two inverters follow. The output duty cycle is 47% at tt and 37% at ff and -40 C, which the TSPC stage tolerates because it uses rising edges only.

### div2_tspc

A nine-transistor TSPC flip-flop with qb fed back to its input, followed by two inverters that drive the div8 clock spine. The qb pull-down stack is narrower than the evaluation stack so that the output duty cycle is 50% at tt.

### div8

A four-stage Johnson counter (dfrbp_1 and dfrtp_1) clocked at 1.244 GHz gives fb, and a dfrbp_1 toggled by fb gives fb_half. Every flop is a reset flop. Stage 0 and the toggle flop store their outputs inverted, so the reset state is the one right after fb and fb_half rise.

## Release from div_rst

While div_rst is high the flops hold the state right after both outputs rise, and two NOR gates force fb and fb_half low. When div_rst falls the gates release both outputs at once, so the first rising edges follow the release by one gate delay for every phase of the input clock. Only stage 1 changes on the first clock after release, so a release inside the flops' recovery window delays the count by one clock without leaving the Johnson sequence. fb_half does not move while div_rst is high.

Later edges are on the divided clock grid. With t1 the first rising edge of the 1.244 GHz clock after release (0 < t1 - release ≤ 0.80 ns) and T4 its period, measured at tt:

| edge | time |
|---|---|
| first fb and fb_half | release + 0.12 ns (fb), release + 0.18 ns (fb_half) |
| fb edge k ≥ 1 | t1 + (8k - 1) T4 + 0.38 ns |
| fb_half edge k ≥ 1 | t1 + (16k - 1) T4 + 0.74 ns |

The first fb_half period is therefore between 15 T4 + 0.56 ns and 16 T4 + 0.56 ns, and the band search and the loop model must carry it.

## Testbench

benches/divider.py drives inp/inn with a 0.25 V peak sine at 0.9 V common mode through 200 ohm per side and feeds ib_cml from a 20 uA source. fb is loaded with a dfrtp_1 clock pin and 10 fF, fb_half with 10 fF. At 4.97664 GHz, div_rst is released at six phases spaced one sixth of the 1.244 GHz period apart, and then the chain runs for two whole fb_half periods, over which the fb and fb_half periods and the supply current are measured. Short runs at 4.60 and 5.35 GHz check the ratios. divide_ok is 1 only when every ratio is right and fb_half stayed still while div_rst was high. The input capacitance is an AC run of div2_cml with cml2cmos at 4.98 GHz.

| corner | release_latency_ns | fb_ratio | fb_half_ratio | divide_ok | current_ma | div2_cml_input_cap_ff | runtime |
|---|---|---|---|---|---|---|---|
| tt | 0.183 | 32 | 64 | 1 | 2.58 | 35.4 | 3.2 min |
| ss | 0.227 | 32 | 64 | 1 | 2.42 | 37.7 | 3.8 min |
| ff | 0.157 | 32 | 64 | 1 | 2.76 | 34.2 | 4.0 min |
| ss, 1.71 V, -40 C | 0.293 | 32 | 64 | 1 | 2.57 | 37.4 | 3.2 min |
| ff, 1.71 V, 105 C | 0.162 | 32 | 64 | 1 | 2.49 | 33.8 | 2.8 min |
