# Lumped crossing from the start of the input ramp

The crossing is timed from the start of the input ramp, the origin that the reference paper's ideal step implies, and compared with (2k - 1) T_D.

Runs: the waveforms of the runs in `crossing_wavefront.md`, 1048 crossings at each corner.

| corner | worst, error / limit | where | crossings past the limit |
|---|---|---|---|
| tt_027 | 5.72 | falling, W/W_M 0.2, 75 Ohm, T_D 0.5 ns, tau 0.5 T_D, k = 1 | 589 |
| ss_125 | 5.96 | the same case | 610 |

Every crossing is late by at least the charge lost while the input ramps.
