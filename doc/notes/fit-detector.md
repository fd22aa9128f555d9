# Locked offset, reset overlap and comparator thresholds for the loop model

The model bench measures pfd_offset_s, pfd_reset_s, comparator_up_s and comparator_dn_s on one deck of the pfd, the pump, the loop filter and phase_det with their real neighbours. ref reaches the pfd through ref_buf from a 190 ps edge behind 100 Ω and a 0.3 pF pad, and fb comes from div8's own output stage (div8_fb_out: a kit nor2_1, inv_2 and inv_8), driven from a source. The offset run starts from each corner's measured skew between the two paths, and a second offset run follows only when the zero-charge error lies more than 25 ps from the first run's centre. The top level's wire loads sit on ref, fb, up, upb, dn, dnb, vctrl_cp and vctrl, a kit flop on clk_ctl reads wide, and vctrl carries the oscillator port's measured capacitance. Every error is taken at the pfd pins, fb rising minus ref rising at half the supply, as the model defines it. The time step is at most 20 ps. In an early comparison at tt (made without signoff's start-up file) 20 ps gave the zero-charge error of 10 ps steps within 0.5 ps and 50 ps made pulse widths alternate by 13 ps from cycle to cycle, and on the final deck 25 ps moved the error by 4 ps and the slope by 30%.

## Zero-charge error and reset overlap

One transient holds the error near 0 ps for eight cycles and then steps it 20 ps earlier for five. The pump's charge per cycle (the current into vctrl_cp over one reference period) needs about six cycles to settle after the start and three after a step, and it rings by ±0.3 fC with a period of five to six cycles. The mean of the last three cycles at the centre gives the charge there, the last two cycles of the step give the slope, and pfd_offset_s is the centre's error less its charge over the slope. A slope that has not quite settled only scales the short way from the centre to the answer. The slope comes out within about 5% of its settled value, so an answer up to 25 ps from the centre is good to about a picosecond. Further out, a second run is centred on it. pfd_reset_s is the narrower of the up and dn pulses at the centre, which is the dn pulse at every corner so far.

We checked the method against the pump bench's secant search (runs of 12 cycles, the charge averaged over the last six) at tt:

| deck | method | runs | zero-charge error at the pins | CPU |
|---|---|---|---|---|
| pump bench's own (50 Ω sources, 60 ps edges, 10 ps steps) | pump.py static_offset | 4 runs of 12 cycles | 32.5 ps | 408 s |
| pump bench's own | stepped segments at 10, 35 and 60 ps | 1 run of 18 cycles | 32.0 ps | 160 s |
| pump bench's own | stepped segments at -20, 5 and 30 ps | 1 run of 18 cycles | 36.2 ps | 132 s |
| model bench's (ref_buf, nor2_2, vctrl 0.797 V) | two runs of 12 cycles at -1 and 3 ps | 2 runs of 12 cycles | -0.05 ps | 150 s |
| model bench's | centre and one step, as the bench runs it | 1 run of 13 cycles | 0.03 ps | 85 s |

An earlier form of the stepped method moved by 3.7 ps when the answer lay 6 ps outside its segments, because the last segment had not settled, which is why the bench now keeps its centre cycles next to the answer.

Note that the drivers move the answer a long way. With ref_buf and the nor2_2 fb gate the zero-charge error at tt is about 0 ps, against 32 ps with two stiff sources. The loop bench's settling run, whose fb comes from a behavioural source, therefore sees a larger static error than the transistor loop will.

## Comparator thresholds

After the offset, short runs of one settling cycle and then single cycles of alternating sign bracket each threshold, four trials a side over 36 ps, then further passes until each bracket is 8 ps wide or less (at most three runs). A cycle counts as a hit when phase_det's capture flop (cap1) holds one just before the next rising ref edge. The threshold is the middle of the bracket, so it is good to 4 ps.

In errors at the pfd pins the two thresholds differ widely, because at zero error the up pulse comes out wider than dn, by 37 ps at tt and about 70 ps at ss. In the width difference of the two pulses they move much less, 76 to 88 ps with up wider and 31 to 45 ps with dn wider, so the first trials are placed from the width asymmetry measured in the offset run.

## Dependence on vctrl

The figures move with the pump output's voltage, so the bench takes them at the lock point of the band that the search picks for the nominal target. Two runs at tt show by how much:

| vctrl | zero-charge error | up width less dn width | comparator_up_s | comparator_dn_s |
|---|---|---|---|---|
| 0.797 V (band 7's lock point) | 0.0 ps | 37.4 ps | 45.8 ps | 82.7 ps |
| 1.0 V | -7.4 ps | 29.0 ps | 60.1 ps | 70.7 ps |

The model carries one value of each, so a band that locks far from the searched band's lock point sees a locked offset and thresholds several ps away from its own.

## Results

| figure | tt | ss | ff |
|---|---|---|---|
| lock point of the searched band, where the deck sits (V) | 0.797 | 0.561 | 0.642 |
| pfd_offset_s (ps) | 0.0 | -6.3 | 5.2 |
| pfd_reset_s (ps) | 304.8 | 419.1 | 216.0 |
| comparator_up_s (ps) | 43.6 | 6.7 | 51.1 |
| comparator_dn_s (ps) | 82.7 | 100.3 | 75.1 |
| up width less dn width at zero error (ps) | 37.4 | 69.5 | 37.3 |
| CPU of the detector runs (s) | 152 | 129 | 137 |

The figures come from the model bench on the schematic (`signoff sim signoff/rambist.toml model --corner C`). The detector bench reports its thresholds in the rise-time difference at the pfd outputs and the larger of the two sides, so its figures differ from these by the pfd's own skew.
