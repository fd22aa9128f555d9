# Static phase error above its budget

The zero-charge search of the pump bench put fb 33 ps after ref at tt, 39 ps at ss and 20 ps at ff, against the 20 ps that the phase comparator budget leaves for locked phase error. The DC currents agree within 0.2% at the lock point, so the offset is dynamic charge.

## First findings

In a tt run at zero offset (earlier pfd drivers) the current waveform showed two parts. The up and dn pulses rose together, but the pump's up current ended about 50 ps after its down current, which left about 16 fC per cycle. The rest, about 5 fC, flowed after the pulse while the switch-side nodes settled. Half-size dummy switches on the complementary signals made it worse (21 fC and 8 fC) and were taken out. When the pfd drivers were resized for the phase comparator, the sign of the offset changed (from -38 ps to +33 ps at tt), so the pfd's edge alignment into this pump's switch loads sets part of it.

## Offset against vctrl

Lock runs of the pump bench's deck at fixed offsets in a scratch folder showed that the offset also moves with vctrl. At ff with fb 15 ps late, the net charge was -3.6 fC per cycle at 0.5 V and +7.5 fC at 1.0 V, about 40 ps/V of zero-charge offset. With the dump buffer replaced by an ideal follower in the same runs the charge was -5.3 and +7.9 fC, so the buffer's offset (18 mV above out at 0.5 V, 9 mV below at 1.0 V) is not the cause.

The cause was the switch stack. The path to out has two switches in series (xpuo with xpuoe, xndo with xndoe), and the dump path had only one. pcas therefore sat 40 to 85 mV higher while the up current went to out than while it went to dump, and ncas about 55 mV lower on the down side. At each pulse pcas had to charge by that step from the up current, and the step follows the switches' on-resistance, which falls as vctrl rises. The charge waveform showed it as a deficit of 30 to 100 uA of up current during the whole reset overlap at 0.5 V.

## Fix

The dump paths now carry a copy of the series enable devices (xpude on upen_b, xndde on cp_en), so pcas and ncas stay at the same level on either side. The disable devices (xpudo, xnddo) still bypass both, so the enable and clamp behaviour is unchanged.

Zero-charge offset over the window after the change (scratch lock runs of the pump bench's deck, two offsets each, schematic, first filter):

| vctrl | tt | ss | ff |
|---|---|---|---|
| 0.35 V | -5.6 ps | -11.8 ps | -7.7 ps |
| 0.70 V | 7.1 ps | 12.4 ps | -3.1 ps |
| 1.05 V | 0.6 ps | 5.9 ps | -13.7 ps |

The remaining spread comes from the up current arriving later than the down current at the start of each pulse and leaving later at its end, by amounts that depend on the switch gate edges and the source voltage of the lvt switches. It is open. Narrowing it needs the closing edges of up and dn aligned at the switch gates over the corners.

Pump bench at its own lock point (signoff sim, schematic, no mismatch samples):

| figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| zero_charge_offset_ps | 33.5 | 3.3 | 39.3 | 8.3 | 19.5 | -5.8 |
| static_phase_error_ps | 34.3 | 3.1 | 41.4 | 8.1 | 19.3 | -6.0 |
| lock vctrl (V) | 0.63 | 0.63 | 0.76 | 0.76 | 0.62 | 0.62 |

The before figures at tt and ss are CI's, and the after figures come from the final netlists (filter of filter-recentre.md).

## Settling run and the fb edge

The settling run's mean error over its last 32 cycles is not the static error, because the run ends on the tail that follows pull-in (see loop-ff-creep.md). Started near lock, the same run settles to -1.2 ps at ff (band 11, 0.807 V) and to 20 to 22 ps at tt (band 7, 0.696 V). Its edges differ from the pump bench's. The ref edge comes from ref_buf (125 to 135 ps from 10 to 90%) and the fb edge from the behavioural divider (77 ps), where the pump bench drives both with 60 ps edges. With ref through ref_buf and a 77 ps fb edge, an open-loop run put the zero-charge offset at 16.3 ps at tt and 0.70 V, against 7.1 ps with the bench's edges.

The real fb edge is much slower. In the loop bench's ten transistor cycles at tt, fb from div8 rises in 363 ps (10 to 90%) against 135 ps for ref. A kit flip-flop's clock switches above mid-rail, so a slow rising edge clocks it late. With a 454 ps fb ramp and a 60 ps ref edge, the zero-charge offset at tt and 0.70 V moved to -53 ps, and two kit buffers in front of each pfd flip-flop did not help (-61 ps). The locked error of the whole transistor loop is therefore set mostly by the fb driver in div8, and no run here covers it. The fb edge should be brought close to the ref edge at the divider's output.
