# Bias wait from the bias bench

## What failed
pll_ctl waited 0.5 us (39 clk_ctl cycles) from bias_en to osc_en and then started the search. The loop model puts the oscillator on its settled table from the instant osc_en rises, so nothing checked that the bias had settled by the first trial. At tt the MSB trial compares code 8 at vsearch, about 25 MHz below the target, and a tail current a few percent short of its final value raises the frequency by that much. With the oscillator held 30 MHz high through the first trial, the model at tt takes code 8's decision the wrong way, the loop times out and searches again, and lock comes at 10.0 us, past the 8 us row (`loop_model run tests/cases/params_tt_27c.txt --osc-offset 30e6:1.3`). With 26 MHz it still picks band 7.

## Fix
The bias bench measures, at tt, ss and ff and at both ends of the temperature and supply ranges, the time from en until ptat_bias holds the oscillator's inputs within 0.1% of their final values, plus the time that the oscillator takes to come within 1 MHz on a settled bias. The worst is 0.331 us at ss, -40 °C and 1.71 V (`signoff sim signoff/rambist.toml bias --corner tt,ss,ff`, schematic). BIAS_WAIT is now 56 cycles (0.72 us), a little over twice that, and the bench's settling row holds the settling to half of BIAS_WAIT (0.36 us). The cold lock rises by the 17 cycles, to 3.80, 3.86 and 3.85 us at tt, ss and ff (model bench).

The logic case bias_offset_tt holds the oscillator 1 MHz high, the settling row's bound, until 1.3 us, past the end of the first trial, and the search still ends on the rule's band.

The model test that checks the dumped phase error at the end of a run against the file's locked offset stopped at 6 us. With the longer wait the lock comes 0.22 us later and the error was still 2 ps short of the offset there, so the run now ends at 7 us.
