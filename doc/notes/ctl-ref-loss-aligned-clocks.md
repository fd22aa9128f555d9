# False reference loss with aligned clocks

The first reference-loss detector synchronised a single clk_ctl toggle into fb_half and counted fb_half edges without a change. In lock, fb_half and clk_ctl both rise a few hundred picoseconds after the same ref edge, so the synchroniser samples the toggle right on its transition. We ran a directed Icarus check (not kept in the repository) with fb_half at the clk_ctl period and each edge placed at random within 2 ps of a clk_ctl edge, so that every sample took the old or the new value at random. The toggle detector raised ref_missing 219 times in 200 us. A toggle read as new, old, new, old keeps one value, so runs of five equal samples are common.

We now synchronise a 2-bit Gray count (ref_gray) instead. A sample on a transition reads as the old or the new count, and in lock three consecutive samples can never agree while clk_ctl runs. The same check gives no alarm in 200 us.
