# Lumped crossing from the line's equivalent step

The crossing is timed from the start of the step of height V1 that holds the same area as the line's near end up to t0 + 1.5 T_D, which removes the charge lost while the input ramps as the line itself lost it, and compared with (2k - 1) T_D.

Runs: the waveforms of the runs in `crossing_wavefront.md`, 1048 crossings at each corner.

| corner | worst, error / limit | where | crossings past the limit |
|---|---|---|---|
| tt_027 | 2.85 | rising, W/W_M 1.2, 30 Ohm, T_D 0.5 ns, tau 0.5 T_D, k = 1 | 171 |
| ss_125 | 3.23 | rising, W/W_M 1.2, 30 Ohm, T_D 2 ns, tau 0.25 T_D, k = 1 | 166 |

The origin follows the line, but the lumped node's current still differs from the line's through lambda and the linear region, so the crossing moves away from (2k - 1) T_D on the widest and the narrowest inverters alike.
