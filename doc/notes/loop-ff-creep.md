# Locked error still creeping at ff

In CI's loop bench at ff (band 11, preset vctrl 0.81 V), the settling run settled from 707 ps within about 40 reference cycles, but the locked error then rose by about 0.5 ps a cycle to the end of the 160-cycle run, 5 ps at cycle 131 and 17.6 ps at cycle 160. The wander over the last 32 cycles was 12.8 ps against 10 ps. A copy of the settling run in a scratch folder (same deck, ten transistor cycles left out) gave 10.5 ps of wander, a mean of 7.7 ps and 14.0 ps at the last cycle.

## Where the slow node is

We first looked for a slow node in the pump. An open-loop run of ptat_bias, pfd, phase_det, cp and loop_filter at ff held fb 20 ps after ref for 1 us (155 cycles, vctrl starting at 0.81 V). The net charge per cycle went from 3.6 fC in the first cycle to 4.7 fC by cycle 8 and 5.0 fC by cycle 32. After 0.3 us it rose only with vctrl's own ramp (5.04 to 5.51 fC while vctrl rose by 16 mV), which the static offset's dependence on vctrl explains. The replica amplifier output and its compensation node, nbias, the replica node, the dump node, both cascode gates, the amplifier tail and ib_cp all settled within about 50 ns, and the compensation node moved by less than 0.4 mV after 0.3 us. A second open-loop run stepped the offset from -25 to +25 ps at cycle 40. The net charge took 83% of its step in the first cycle and all of it within five cycles (30 ns). Nothing in the pump moves the charge on the time scale of the creep.

The slow node is the filter's own C1 node (vint). In the closed run vint rose from 0.807 to 0.881 V while the loop pulled in the 773 ps start error, and it then fell back with the loop's low-frequency pole, close to the zero at R1·C1 (0.47 us at ff). While vint sits above its lock value, a mean pump current must flow through R1 to hold vctrl at the lock value, so the phase error sits below its zero-charge value and follows vint back. The per-cycle charge taken from vint over the last 30 cycles matched that picture. A behavioural loop in a short script (filter ODE, the pump as charge per cycle, the fitted oscillator) reproduced the 74 mV rise of vint and the -50 ps undershoot only once the pump's own output capacitance (0.24 to 0.3 pF, from an .ac run of cp) was counted in C2. With it the first filter had about 62 deg of phase margin at ff and 50 deg at the worst band of ss (filter-recentre.md), so the undershoot and the tail after it were large.

## Fix

The filter was resized with the pump's output capacitance counted (see filter-recentre.md): R1 13.8 kohm, C1 80 pF, C2 0.15 pF, R3 2 kohm and C3 0.1 pF. The larger C1 moves the zero to about 140 kHz, so vint rises less during pull-in and the tail that follows is smaller and flatter. The settling-run copy at ff with R1 14 kohm then gave:

| figure | before | after |
|---|---|---|
| phase wander, last 32 cycles | 10.5 ps | 1.9 ps |
| undershoot after pull-in | -50 ps | -40 ps |
| vint rise during pull-in | 74 mV | 42 mV |
| mean phase error, last 32 cycles | 7.7 ps | -21.0 ps |

The loop bench itself after the change (signoff sim, schematic, final filter with R1 13.8 kohm):

| figure | tt | ff |
|---|---|---|
| band, preset vctrl | 7, 0.696 V | 11, 0.807 V |
| start_phase_error_ps | 906 | 728 |
| phase_wander_ps | 2.0 | 1.8 |
| mean_phase_error_ps | 5.8 | -20.2 |
| transistor_count | 31.994 | 31.998 |
| power_mw | 13.6 | 13.6 |

The wander row now passes at ff with a wide margin. Note that the mean error at cycle 160 is not the static error yet. The tail decays with R1·C1 (0.81 us at ff, 1.1 us at tt), and after a start error of 0.7 to 0.9 ns it still holds the error 10 to 20 ps below its final value at the end of a 160-cycle run. Copies of the settling run started close to lock (same band, preset and fitted oscillator, divider latency shifted by the start error, first error -12 ps at ff and -126 ps at tt) settled to -1.2 ps at ff, flat to 0.1 ps over the last 32 of 70 cycles, and to 20 to 22 ps at tt, so the tail was about -19 ps at ff and -15 ps at tt. A smaller C1 shortens the tail but lets the undershoot after pull-in reach the phase comparator's threshold, and a larger one barely changes the error at cycle 160, so the mean error of this run is left to carry the tail.

CPU times: open-loop 1 us run 21.5 min, offset step 12.9 min, each 160-cycle settling copy 17.5 min, each 70-cycle copy 6 min, loop bench 34.6 min at ff and 30.9 min at tt.

## Wander window after the loop bench change

The loop bench then took the wander over the 32 cycles after pll_ctl declared lock, and stopped the settling run there, with the old filter and pump. At ff (band 10, preset 0.676 V) that window held cycles 103 to 135, where the error still rose by about 0.25 ps a cycle, and the wander was 8.9 ps. A 280-cycle run at tt with the measured tuning table (loop-slew-settling.md) showed the rise ending near the static error after some 250 cycles, so it is the tail of the settling after the release step rather than a node that drifts on its own. Those runs predate the filter above, and the loop bench's figures with it are in README.md.
