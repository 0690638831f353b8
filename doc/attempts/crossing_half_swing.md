# Lumped crossing from the line's half swing

The crossing is timed from the instant the line's first step reaches half of its plateau V1, which for a ramp of current is the start of the step of equal charge, and compared with (2k - 1) T_D.

Runs: the waveforms of the runs in `crossing_wavefront.md`, 1048 crossings at each corner.

| corner | worst, error / limit | where | crossings past the limit |
|---|---|---|---|
| tt_027 | 2.53 | rising, W/W_M 1.2, 30 Ohm, T_D 2 ns, tau 0.1 T_D, k = 1 | 116 |
| ss_125 | 2.89 | the same case | 129 |

The long ramps are no longer late, but the widest inverters stay early at k = 1, so the worst figure grows.
