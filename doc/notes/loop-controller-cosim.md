# pll_ctl in the settling run

The settling run closes the loop with pll_ctl itself. The RTL is Verilated into a d_cosim library by `make cosim` (part of `make all`):

```
cd build/cosim && ngspice -b vlnggen -- --top-module pll_ctl_cosim \
  behavioural/pll_ctl_cosim.v rtl/pll_ctl.sv rtl/sync_2ff.sv rtl/reset_sync.sv
```

with absolute paths to the sources. vlnggen lists a Verilated module's ports in its own order, so behavioural/pll_ctl_cosim.v packs pll_ctl into one 16-bit input and one 18-bit output, and the deck connects them bit by bit, MSB first. The wrapper is bench plumbing and not part of the IP.

## Connections

| signal | source | into pll_ctl |
|---|---|---|
| clk_ctl | transistor ref_buf | adc_bridge, mid-rail, 1 ps |
| fb_half | behavioural divider | adc_bridge, mid-rail, 1 ps |
| wide | transistor phase_det | adc_bridge, mid-rail, 1 ps |
| rst_n, reg_addr, reg_write, reg_wdata | d_source table written by the bench | direct |

| output | use |
|---|---|
| div_rst, cp_en, hold | dac_bridge, 100 ps edges, into the behavioural divider and the transistor pump |
| lock | dac_bridge, ends the run 32 cycles after it rises |
| band, osc_en | dac_bridge, checked and recorded only |
| bias_en, reg_rdata | unused: ptat_bias is on from the start |

d_cosim's delay is 300 ps, taken as a flop's clock-to-output time. The XSPICE defaults of 1 ns on every bridge and on d_cosim would have moved the release by several hundred ps.

## Sequence
rst_n is held low through the first clk_ctl edge and released half a reference cycle later. The bench then writes CTRL with force_band and BAND with the preset code, each held over one whole clk_ctl period. pll_ctl leaves its bias wait, loads the forced band, holds div_rst for SETTLE_WAIT and releases it with cp_en on one clk_ctl edge, about 109 ns into the run. The run ends 32 reference cycles after lock rises.

CTRL must come first. The sequencer leaves IDLE on the third clk_ctl edge after rst_n, and from the next edge on pll_ctl raises hold in its bias wait unless force_band is already set. A hold pulse there would pull vctrl_cp towards vsearch before the release.

The wrapper cuts two waits for this bench only. BIAS_WAIT goes from 39 to 3 cycles, because the bias is on from the start and the 0.5 us wait would be idle simulation. Three cycles still let both writes land before the wait ends, whichever reference edges clk_ctl follows. SETTLE_WAIT goes from 8 to its least value of 2, because the behavioural oscillator has no bank plates to settle, and this moves the release from 186 ns to 109 ns.

With force_band set, pll_ctl never raises hold (it leaves reset low and the forced path clears it), so hold cannot drag vctrl from the preset. The bench fails if hold rises or if the band at the release is not the preset.

## Hazard
Verilated flops start at zero, and d_cosim evaluates the model only on an input change. Until the first clk_ctl edge every output is therefore low, div_rst included, which the behavioural divider would take as a release. The divider ignores div_rst before t_armed, one and a half reference cycles after the reference's first edge.
