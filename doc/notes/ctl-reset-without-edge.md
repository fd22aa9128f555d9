# fb_half domain unknown after a reset without an edge

In a directed Icarus check (not kept in the repository), lock stayed unknown after the first cold start when rst_n was low from time zero and fb_half was stopped during reset. A simulator applies an asynchronous reset only on a falling edge of rst_n or on a clock edge while rst_n is low. With neither, the fb_half reset synchroniser and ref_missing stay unknown, and lock is lock_state AND NOT ref_missing. Silicon resets them without a clock.

Nothing changes in the RTL. A bench must give rst_n a falling edge after time zero or run fb_half during reset. The reset test keeps fb_half running from time zero, so it also covers a bench that never gives rst_n an edge.
