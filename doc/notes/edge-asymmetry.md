# Comparator threshold differed between the two signs

The threshold for fb late (up first) was 95 ps and for fb early (dn first) 72 ps. We found two causes.

The main one is the load on the pfd outputs. The pump steers its up current with two 48 um lvt pfets (l = 0.35 um) on up and upb, and its down current with two 16 um nfets (l = 0.15 um) on dn and dnb, so up and upb carry the larger gate capacitance. With the same inv_4 drivers on both sides, up rose in about 250 ps (0 to 1.6 V) and dn in about 120 ps. The XNOR turns on the slow edge late, so a pulse that closes on up (fb early) was stretched and one that opens on up (fb late) was shortened.

The second is the XNOR's pull-up. The closing edge of a pulse turns on one pfet of the two-high stack, and with a single stack that pfet sat next to the supply for one sign and next to the output for the other. The internal node then had to be charged for one sign only.

The fixes are at both causes:

- Each pfd side is sized to its own load. The up pair has inv_16 output stages after an inv_4 and a buf_4, and the down pair has inv_8 after an inv_2 and a buf_2. Both flops see the same small input load, and the stages have similar fanouts.
- The XNOR pull-up is split into two halves with the input pairs stacked in opposite order.

With ideal, equal edges on up and dn the two thresholds of the phase_det alone now agree within 1 ps. With inv_16 on up and inv_4 on dn, the bench still showed up rising in 75 ps and dn in 140 ps (10 to 90%), and the thresholds came out 61 ps (fb late) and 93 ps (fb early), so dn was raised to inv_8. The pfd sizing follows the pump's switch sizes, so it has to be revisited whenever those change.
