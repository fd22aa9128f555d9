# Kick phase read on time instead of cycle count

The first version of the phase-step fit regressed each crossing time on its own time (scaled to cycles) rather than on its cycle number. The fit was then exact with a slope of one, and every kick read a step of about 1e-12 rad while the raw residuals showed a jump of 70 fs after a kick of 0.45% of the tank charge.

The regressor is now the crossing's count in its list, with its own offset for the falling crossings, and the step is the shift of the crossing times after the kick. A test on synthetic crossings with known steps and a slow quadratic drift (tests/fit/test_jitter.py) catches a fit that returns no step, the wrong sign or the wrong scale.
