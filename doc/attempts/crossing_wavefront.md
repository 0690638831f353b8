# Lumped crossing from the line's first wavefront

The crossing of the lumped C_t copy with the line's plateau k is timed from t0, the instant the line's near end leaves its initial level by 2 % of VDDIO, and compared with (2k - 1) T_D. This is the origin that the staircase sampling uses and the one that `signoff/driver.toml` gates.

Runs: `ketline driver --part line` at tt_027 and ss_125 on 2026-12-22, 1048 crossings at each corner over the gated grid and bands.

| corner | worst, error / limit | where | crossings past the limit |
|---|---|---|---|
| tt_027 | 2.41 | falling, W/W_M 0.5, 75 Ohm, T_D 0.5 ns, tau 0.5 T_D, k = 1 | 171 |
| ss_125 | 2.35 | the same case | 164 |

The misses are late at k = 1 on the long ramps, where t0 lies early in the input ramp and the charge that the ramp loses is still to come, and early at k = 1 for the widest inverters, whose lumped node passes through a higher V_DS than the line's first plateau holds and so draws more current through lambda. Later plateaus that start near the edge of saturation are late, because the lumped node's current falls as V_DS enters the linear region.
