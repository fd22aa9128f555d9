# Static phase error above its budget

The zero-charge search puts fb 33 ps after ref at tt, 39 ps at ss and 20 ps at ff, against the 20 ps that the phase comparator budget leaves for locked phase error. The DC currents agree within 0.2% at the lock point, so the offset is dynamic charge.

In a tt run at zero offset (earlier pfd drivers) the current waveform showed two parts. The up and dn pulses rose together, but the pump's up current ended about 50 ps after its down current, which left about 16 fC per cycle. The rest, about 5 fC, flowed after the pulse while the switch-side nodes settled. Half-size dummy switches on the complementary signals made it worse (21 fC and 8 fC) and were taken out. When the pfd drivers were resized for the phase comparator, the sign of the offset changed (from -38 ps to +33 ps at tt), so the pfd's edge alignment into this pump's switch loads sets most of it.

We have not closed this. The next steps are to align the closing edges of up and dn at the switch gates (pfd drivers against the 48 um lvt pfets and the 16 um nfets), and to shorten the settling of the switch-side nodes after each pulse.
