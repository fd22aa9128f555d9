# Reference loss flagged in the first trial

In a directed Icarus check (not kept in the repository), every cold start set ref_lost during the first trial of the band search, although the reference never stopped. The edge count of the detector was cleared by fb_enable, but the toggle synchroniser was held by the fb_half reset synchroniser, which releases only on the second fb_half edge of that trial. The synchroniser output stayed at its reset value for four edges while the count ran, and the fifth edge set ref_missing.

The count synchroniser, its last sample and the edge count are now all cleared by fb_enable, which is released while fb_half is still held. The first three edges after each restart compare stale stages and are not counted. The check then showed no false flag in any cold start, and a real 1 us gap still dropped lock within 95 ns.
