# Results

Every figure here names the run that made it. The runs up to 2026-12-20 were made on an 8-core AMD EPYC machine, those of 2026-12-21 up to db88426 on an 8-core Intel Xeon at 2.0 GHz, which ran the line comparison of tt_027 (`ketline driver --part line`) under `taskset -c 0,1` in 127 s against the EPYC's 101 s, and those from the merged pad netlist on (d4153a9 to 61c90c4, 2026-12-21 and 22) on an 8-core AMD EPYC at 2.0 GHz with 23 GB, which `lscpu` names no further. On this machine the CPU of one step of the same code varies by up to a factor of two from run to run: the hd characterisation at tt_027 took 2,931 CPU seconds on eight workers in the 8-core CI run of 25d18c1 and 1,392 in that of 17c4c93 two hours later, and 1,537 and 1,012 on two workers in the 2-core runs of the same two commits, with nothing else running. Costs are therefore compared only between runs made side by side.

## Libraries

The hd libraries come from `ketline characterise --corners tt_027,ss_n40,ff_n40,ss_125` of 2026-12-22 (400 s on 8 cores, 45 CPU-minutes, nothing cached but ebufn_2 at tt_027), with each enable edge of ebufn_2 characterised from Z held at the other rail since the operating point (section "Enable arc from a held output"). Every other table is the same as in the clean-clone CI runs of 25d18c1 and the `make full` of cd0fe9c (section "Make full"). Both split one axis of a table where one suffices (section "Splitting one axis of a table"). `signoff run signoff/cells.toml` passed 101 of 102 arcs items at tt_027, and `signoff/full/cells.toml` 229 of 231 at the other three corners, the constraint checks of dfrtp_4 among them; the three misses are enable items of ebufn_2 under a `tool:` row of the pending list.

| corner | cells written | left out |
|---|---|---|
| tt_027 | all six | none |
| ss_n40 | all six | none; buf_8 was left out before the split of one axis, at 10.37 % with it (make full of 8b44c1b) |
| ff_n40 | buf_8, dfrtp_4, conb_1 | a2bb2o_1 and inv_1 (signoff's reference check); ebufn_2 (its disable fall_transition misses 9.8 % between grid points at the smallest slews) |
| ss_125 | all six | none; the kit ships no table at this corner |

signoff's reference check took three runs at ff_n40 and one at each other corner. Its corner medians, against the bound of 10 %:

| corner | first run | left out | last run |
|---|---|---|---|
| tt_027 | 8.55 % (inv_1 furthest, 10.1 %) | none | 8.55 % |
| ss_n40 | 9.93 % (buf_8 furthest, 21.7 %) | none | 9.93 % |
| ff_n40 | 17.80 % (a2bb2o_1 furthest, 25.2 %), then 12.28 % (inv_1, 24.7 %) | a2bb2o_1, inv_1 | 9.66 % |

Each written cell's median error against the kit's tables, taken over its rows of signoff's `build/signoff/cells/models/reference.CORNER.csv` of the last run (`build/char/reference.json`):

| cell | tt_027 | ss_n40 | ff_n40 |
|---|---|---|---|
| sky130_fd_sc_hd__buf_8 | 6.9 % | 21.7 % | 6.1 % |
| sky130_fd_sc_hd__inv_1 | 10.1 % | 14.8 % | left out |
| sky130_fd_sc_hd__dfrtp_4 | 3.0 % | 12.1 % | 11.1 % |
| sky130_fd_sc_hd__a2bb2o_1 | 10.0 % | 4.0 % | left out |
| sky130_fd_sc_hd__ebufn_2 | 9.2 % | 9.8 % | left out |

The mapping test maps the counter onto the tt_027 and ss_125 libraries, and onto ss_n40 since the `make full` of 8177852 first wrote buf_8 there; before it, ABC mapped nothing onto a library without a buffer. The ff_n40 library has no inverter and stands in `signoff/pending` as a listed miss.

## Enable arc from a held output

The enable arc of ebufn_2 is characterised with each edge in a transient of its own and Z held at the other rail through 100 Ohm from the operating point until 50 ps before TE_B falls. A disabled ebufn_2 with A high lets Z float at 1.34 V (tt_027), and the node between its enable and data PMOS starts there. Held at 0 V only for the 1.5 ns before the edge, as the tables were made before, that node is still at 0.80 V when TE_B falls, against 0.47 V once settled, and the rise comes 3.5 ps early at 1 fF. `tests/test_three_state.py` runs a plain deck with Z held from the operating point at six points and holds both enable tables to it, delay and transition, within 5 % or 2 ps (run of 2026-12-22):

| corner | cell_rise, 0.01655 ns, 1.027 fF: table / ngspice | cell_rise, 0.08755 ns, 0.647 fF | cell_fall, 0.01655 ns, 1.027 fF | worst share of the bound over the six points, delay and transition |
|---|---|---|---|---|
| tt_027, tables of the floating start | 54.39 / 57.94 ps (1.22 of the bound) | 80.48 / 86.19 ps (1.32) | 89.56 / 92.62 ps (0.66) | not run |
| tt_027 | 57.91 / 57.94 ps | 85.31 / 86.19 ps | 92.74 / 92.62 ps | 0.37 (rise_transition at 0.08755 ns) |
| ss_n40 | 104.84 / 104.84 ps | 141.84 / 141.96 ps | 177.76 / 177.61 ps | 0.19 |
| ss_125 | 81.86 / 81.90 ps | 110.35 / 111.00 ps | 140.98 / 140.91 ps | 0.15 |

ff_n40 has no ebufn_2, which stays left out for its disable arc. signoff's arcs check starts its enable runs from a floating Z, and three of its items now miss: tt_027 rise_transition at 0.651 ns and 3.19 fF (table 124.6 ps, signoff 132.6 ps), and at ss_125 fall_transition at 1.244 ns and 2.357 fF between grid points (61.29 against 64.54 ps) and cell_rise at 10 ps and 2.86 fF (99.26 against 93.8 ps). A plain deck whose Z floats until the last 1.5 ns before the edge gives 132.14, 63.87 and 93.70 ps there, and the held deck 124.36, 61.11 and 99.25 ps, so these items stand under a `tool:` row. The enable arc at tt_027 took 25.9 CPU seconds, against 38.4 for its three-phase transient before.

## Kit gap at one point

`ketline kit-gap --cells sky130_fd_sc_hd__buf_8,sky130_fd_sc_hd__inv_1` (slew 0.1 ns, load 0.02 pF), error against the kit's table value at that point, run on 2026-12-20 before the changes above:

| corner | cell | extracted C, combined models | extracted RC, combined | extracted C, libs.tech/ngspice | schematic, combined |
|---|---|---|---|---|---|
| tt_027 | buf_8 rise / fall | -5.9 / -3.7 % | +7.2 / +6.2 % | -12.0 / -8.1 % | -16.8 / -14.5 % |
| tt_027 | inv_1 rise / fall | +23.5 / -2.8 % | +30.0 / +2.2 % | +14.2 / -10.8 % | +19.4 / -5.5 % |
| ss_n40 | buf_8 rise / fall | -20.6 / -18.8 % | -9.5 / -10.9 % | -12.2 / -4.7 % | -30.0 / -30.2 % |
| ss_n40 | inv_1 rise / fall | +21.4 / -12.6 % | +27.3 / -8.3 % | +34.7 / -10.4 % | +17.0 / -15.2 % |
| ff_n40 | buf_8 rise / fall | +6.3 / +8.1 % | +24.4 / +19.4 % | -15.3 / -8.0 % | -6.7 / -3.1 % |
| ff_n40 | inv_1 rise / fall | +37.8 / +6.6 % | +44.7 / +13.2 % | +10.9 / -8.4 % | +33.6 / +4.1 % |

The first column is the setup that is characterised and signed off. No variant brings both cells within 10 % of the kit at ss_n40 and ff_n40, so the gap is between ngspice on the kit's models and the kit's tables, not in the benches. `tests/test_kitgap.py` repeats the inv_1 row at tt_027 and gave the same four pairs.

## Side states of a2bb2o_1

From the same CI run (`build/report/characterise.md`), at a slew of 0.122 ns and the middle load: A1_N and A2_N are slowest with B2 high and B1 low; with B2 low as well their cell_fall is 24 % faster, with B1 high instead 11 % faster, and their cell_rise 2 % faster. B1 and B2 differ by at most 0.2 % between side states. The arcs are written at the slowest state without `when`.

## Constraints

### Recovery and removal from a settled flip-flop

signoff's arcs check failed the dfrtp_4 removal at ff_n40 (CLK slew 10 ps, RESET_B slew 500 ps) once the cell entered that library: the table gave 303 ps and the cell still failed at 318 ps in signoff's run. In a plain deck of signoff's stimulus the cell kept Q low from 322 to 326 ps on, with this project's load and tolerances too. The project's search released the clear at 0.1 ns and asserted it again at 0.9 ns, 3.9 ns before the clock edge, and with that history the boundary lay at 300 to 303 ps. Recovery and removal now start from the operating point with the clear asserted and D high. In the CI run above the ff_n40 removal table moved by +18 to +38 ps (328 ps at the failing point) and recovery by at most 13 ps, and signoff passed every constraint item.

### The ff_n40 setup and hold tables

`ketline constraint-sweep` (its defaults, 2026-12-20) searched setup_rising and hold_rising rise_constraint of dfrtp_4 with D at 10 ps, at seven clock slews, on a 0.24 ps step, giving two boundaries: where Q first ends at its new level, and where it also meets the 10 % delay criterion. The plot is `build/report/constraint_sweep.png`, and the rows are kept in `tests/cases/constraints/sweep.json`.

| clock slew (ns) | 0.01 | 0.1 | 0.25 | 0.5 | 0.75 | 1.0 | 1.5 |
|---|---|---|---|---|---|---|---|
| ff_n40 setup, Q takes the level (ps) | 26.7 | 10.5 | 3.4 | 5.5 | 14.0 | 26.7 | 56.8 |
| ff_n40 setup, delay criterion met (ps) | 45.0 | 23.2 | 14.5 | 16.1 | 24.6 | 37.3 | 68.3 |
| ff_n40 hold, delay criterion met (ps) | -22.0 | -6.0 | 0.6 | -1.8 | -11.6 | -24.3 | -56.1 |
| tt_027 setup, Q takes the level (ps) | 45.0 | 21.5 | 1.3 | -15.2 | -22.0 | -25.5 | -22.0 |
| tt_027 setup, delay criterion met (ps) | 69.0 | 39.6 | 16.3 | -0.4 | -8.3 | -10.9 | -7.2 |

Q itself, with no delay criterion, takes its new level latest at the slowest clock at ff_n40, so the bend is the cell's and not the search's. Both corners show a minimum, at 0.25 to 0.5 ns at ff_n40 and near 1 ns at tt_027, so only ff_n40's three-point index (0.01, 0.5, 1.5 ns) shows it. Moving the clock edge 10 ns later moved none of the ff_n40 boundaries at 0.01, 0.5 and 1.5 ns. `tests/test_constraint_tables.py` holds the written tables to the sweep within one search step below and two above, and holds the bend.

### Where a constraint transient's time goes

Each of the 18 setup, hold, recovery, removal and pulse-width tables of dfrtp_4 at tt_027 and ff_n40 was searched again in a process of its own, two at a time, with one setting changed, and compared with the tables of the CI run (TMAX 20 ps, `reltol=1e-3`, eight offsets and a reference a transient):

| change | transient time of the 18 tables | transients | tables that moved | largest move |
|---|---|---|---|---|
| none (run again) | 727 s | 294 | 0 | 0 |
| TMAX 50 ps | 524 s | 292 | 12 | 6.3 ps |
| `reltol=2e-3` | 656 s | 294 | 9 | 6.3 ps |
| `reltol=5e-4` | 886 s | 294 | 7 | 6.3 ps |
| three offsets and a reference, five rounds | 472 s | 546 | 18 | 5.7 ps |

Every cheaper setting moved some tables by one search step, and so did the tighter tolerance, so the answer is settled only to one step of 6.3 ps. That exceeds a tenth of the check's margin for the small values (a hold of -19 ps has 6 ps between the constraint and 30 % short of it), so no setting was changed. Splitting the constraints into one task a table lets them spread over the workers instead.

### Circuits in one libngspice

Loading arc benches of inv_1 and buf_8 in turn into one libngspice took 5, 16, 31, 56 and 92 s, and loading the same inv_1 bench again after each removal 7, 24, 50 and 83 s; the peak memory grew only from 123 to 293 MB. A worker therefore keeps its circuit while its tasks use it and is replaced by a fresh process when it changes circuit. In the CI run above, 45 of 104 tasks started a new worker, the circuits took 3.2 of the 68.9 task-minutes to load, and the workers' peak memory was 255 to 350 MB.

## Device fit

`ketline fit` (all ten corners, 6 workers, 2026-12-20, 19 s): the nth-power law fitted to one unit of each side of the pad's strong output stage (g5v0d10v5, W = 5 um, L = 0.6 um, m = 2), with the worst error on the offset grid.

| corner | temp (C) | unit | B | n | K | m | lam | V_T (V) | I_on (mA) | worst above V_T + 0.5 V (%) | worst below (% of I_on) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_n40 | -40 | n | 7.025e-05 | 1.133 | 0.802 | 0.479 | 0.0479 | 1.033 | 3.355 | 12.9 | 1.81 |
| tt_n40 | -40 | p | 2.37e-05 | 1.325 | 0.961 | 0.623 | 0.1102 | 1.086 | 1.513 | 11.1 | 1.19 |
| tt_027 | 27 | n | 5.51e-05 | 1.190 | 0.869 | 0.495 | 0.0586 | 0.957 | 2.951 | 11.8 | 1.75 |
| tt_027 | 27 | p | 1.831e-05 | 1.367 | 0.980 | 0.660 | 0.1171 | 0.952 | 1.337 | 9.7 | 0.94 |
| tt_125 | 125 | n | 3.917e-05 | 1.244 | 0.920 | 0.526 | 0.0716 | 0.844 | 2.414 | 14.1 | 1.36 |
| tt_125 | 125 | p | 1.366e-05 | 1.401 | 0.995 | 0.687 | 0.1239 | 0.760 | 1.170 | 8.5 | 0.65 |
| ss_n40 | -40 | n | 6.581e-05 | 1.173 | 0.786 | 0.471 | 0.0580 | 1.059 | 2.741 | 9.9 | 1.88 |
| ss_n40 | -40 | p | 2.181e-05 | 1.367 | 0.931 | 0.632 | 0.1236 | 1.121 | 1.157 | 10.1 | 1.07 |
| ss_027 | 27 | n | 5.101e-05 | 1.235 | 0.846 | 0.498 | 0.0702 | 0.981 | 2.393 | 11.0 | 1.70 |
| ss_027 | 27 | p | 1.676e-05 | 1.409 | 0.947 | 0.673 | 0.1302 | 0.984 | 1.026 | 8.7 | 0.89 |
| ss_125 | 125 | n | 3.576e-05 | 1.291 | 0.889 | 0.537 | 0.0846 | 0.866 | 1.944 | 10.7 | 1.45 |
| ss_125 | 125 | p | 1.274e-05 | 1.421 | 0.970 | 0.692 | 0.1365 | 0.804 | 0.905 | 8.3 | 0.62 |
| ff_n40 | -40 | n | 7.277e-05 | 1.119 | 0.802 | 0.500 | 0.0403 | 0.985 | 3.986 | 14.3 | 1.92 |
| ff_n40 | -40 | p | 2.589e-05 | 1.280 | 0.993 | 0.612 | 0.0994 | 1.055 | 1.899 | 12.5 | 1.21 |
| ff_027 | 27 | n | 5.923e-05 | 1.152 | 0.886 | 0.496 | 0.0497 | 0.932 | 3.529 | 15.3 | 1.59 |
| ff_027 | 27 | p | 2.004e-05 | 1.327 | 1.015 | 0.647 | 0.1062 | 0.921 | 1.679 | 11.8 | 0.86 |
| ff_125 | 125 | n | 4.267e-05 | 1.204 | 0.947 | 0.518 | 0.0614 | 0.822 | 2.908 | 14.4 | 1.46 |
| ff_125 | 125 | p | 1.48e-05 | 1.373 | 1.026 | 0.676 | 0.1132 | 0.723 | 1.463 | 9.6 | 0.63 |
| ss_150, extrapolated beyond the models | 150 | n | 3.299e-05 | 1.296 | 0.897 | 0.542 | 0.0875 | 0.840 | 1.844 | 12.3 | 1.28 |
| ss_150, extrapolated beyond the models | 150 | p | 1.194e-05 | 1.427 | 0.972 | 0.697 | 0.1377 | 0.755 | 0.883 | 8.3 | 0.62 |

B is in A/V^n per square, K in V^(1-m) and lam in 1/V. The largest relative errors lie just above V_T + 0.5 V at a V_DS of 0.5 V or less, where the current is small. At full gate drive the law is within 3 % of ngspice above a V_DS of 0.4 V (tt_027, offset grid). Weighting each fit point by its own current instead of by I_on left 7 to 10 % at full gate drive and V_DS = VDDIO at tt_027, which is where a line driver's plateaus are set.

### Playback

`signoff run signoff/driver.toml` (2026-12-20): the worst plateau error of the fitted law against the transistor inverter, V1 to V4 over three lines, three widths and both edges, against the `[[spec]]` limit of 5 %:

| corner | worst plateau error | where |
|---|---|---|
| tt_027 | 1.32 % | falling, 30 Ohm and 0.5 ns, 28 units, plateau 1 |
| ss_125 | 1.41 % | falling, 30 Ohm and 0.5 ns, 4 units, plateau 1 |

The `[[fault]]` that sweeps the devices at 27 C on the 125 C corners raised the ss_125 error to 24.8 %, and signoff counted it caught. The fit and playback at one corner take 36 s (two circuit loads, four sweeps and one transient of 36 inverters).

## Line driver

`signoff run signoff/driver.toml` (2026-12-22, SIGNOFF OPEN, the crossing row unmet and pending): the staircase of eqs. (6) to (9) and the lumped crossing against ngspice over the 472 gated cases of each corner (the grid of 324 and the two bands of 148, both edges), with 2832 plateaus, 1164 step times and 1048 crossings compared at each.

| corner | worst plateau error | where | worst step time, error / limit | where | worst predicted crossing, error / limit | where |
|---|---|---|---|---|---|---|
| tt_027 | 1.37 % | falling, W/W_M 1.2, 75 Ohm, 2 ns, tau 0.5 T_D | 0.791 | falling, W/W_M 1, 75 Ohm, 0.5 ns, tau 0.1 T_D | 0.640 | falling, W/W_M 0.2, 30 Ohm, 0.5 ns, tau 0.1 T_D |
| ss_125 | 1.56 % | falling, W/W_M 1.2, 50 Ohm, 0.5 ns, tau 0.25 T_D | 0.905 | falling, W/W_M 1, 75 Ohm, 0.5 ns, tau 0.1 T_D | 0.727 | falling, W/W_M 0.2, 30 Ohm, 0.5 ns, tau 0.1 T_D |

The limits are 5 % of the ngspice swing for a plateau and 5 % or 2 ps for a time, which is 1 in the error / limit columns. Over the bands alone the worst plateau error is 0.83 % at tt_027 and 0.95 % at ss_125. The `[[fault]]` that computes Z0 as sqrt(C_t/L_t) fails the staircase row at both corners, and signoff counted it caught. The plots and the full report of each corner are in `build/report/line/`.

The paper's crossing is not met. The lumped copy reaches the line's plateau k at (2k - 1) T_D after the line's wavefront within 2.41 times the limit at tt_027 and 2.35 at ss_125, and 171 and 164 of the 1048 crossings lie past it. The worst case is the first plateau of a falling edge with a ramp of half T_D (W/W_M 0.5, 75 Ohm, T_D 0.5 ns), where the wavefront lies early in the ramp and the charge that the ramp loses is still to come. The widest inverters cross their first plateau early, because the lumped node passes through a higher V_DS than the line's plateau holds and draws more current through lambda, and later plateaus that start near the edge of saturation cross late. Three other origins taken from the line's own first step and the start of the input ramp each gave a larger worst figure (`doc/attempts/`), so the row stands in `signoff/pending` as unmet. The crossing predicted from the fitted law meets its limit at every corner.

The worst step time is the second step of a fast ramp (tau = 50 ps) on a short line. The transistor inverter's first wavefront is held back by its Miller dip, which the paper's V0(t) of eq. (5) leaves out, so the returning step leaves its plateau 38 to 43 ps sooner after t0 than 2 T_D. The same dip makes the first wave's time from its wavefront to half its swing disagree with eq. (5) by 9.8 (tt_027) and 12.2 (ss_125) times the 5 % or 2 ps limit. That figure is reported and not gated: a step's time is when it leaves its plateau, and the first step leaves at t0 by definition.

The same runs give these figures, which are reported only:

| figure | tt_027 | ss_125 |
|---|---|---|
| eq. (10), lambda = 0, on saturated steps, worst plateau error | 25.1 % | 26.6 % |
| crossing at (2k-1) T_D plus the ramp's lost charge over I_ps1, from the start of the ramp, error / limit | 2.15 | 2.40 |
| crossing from the fitted law into C_t and the far end, without the driver's capacitance, error / limit | 1.54 | 1.95 |
| tau / T_D = 1.2, 1.5, 1.8 at T_D = 1 ns, worst plateau error | 5.10, 4.53, 3.97 % | 6.39, 5.55, 4.65 % |
| the same, crossing at (2k-1) T_D after the wavefront, error / limit | 5.04, 5.85, 6.75 | 4.74, 5.63, 6.58 |
| steps by eq. (6), (7), (8) solved, (9) | 418, 108, 753, 1553 | 375, 108, 785, 1564 |

Four choices in the model were made after looking at its errors on gated cases, so those cases are unseen by the device fit but not by the choices. The limits were not changed. The first three were made on the grid (a probe of 2026-12-20 over its 324 cases a corner), and these worst values are from that probe:

| variant set aside | tt_027 | ss_125 |
|---|---|---|
| eq. (9) wherever the device is linear, including P_(k-1) > 1 | 9.72 % | 5.24 % |
| the first step always by eq. (6), without the region condition | 3.94 % | 5.24 % |
| the printed denominator of eq. (9), 4 Z0 I_ps1 (1 - P) / V_dsp1, with the rest as used | 6.55 % | 6.14 % |
| crossings past their limit with the paper's prediction, the law alone, and the law with the driver's capacitance | 42, 47 and 0 of 756 | 69, 96 and 0 of 756 |

The fourth, the 1 % bound on the term that eq. (9) drops, was made on the grid and the first band. The second band was first run after it was set. On the runs above:

| variant | all gated cases, tt_027 | ss_125 | second band, tt_027 | ss_125 |
|---|---|---|---|---|
| eq. (9) wherever P_(k-1) <= 1 | 7.53 % | 4.09 % | 6.19 % | 4.52 % |
| eq. (9) where the dropped term is at most 1 % of V_k, as used | 1.37 % | 1.56 % | 0.65 % | 0.66 % |
| the same with a bound of 2, 5 or 10 % | 1.37 % | 1.56 % | | |
| eq. (8) solved at every linear step | 1.28 % | 1.56 % | | |

The driver's capacitance per unit, from the corner's ac run, is 3.0 to 4.3 fF at the drain and 2.1 to 7.4 fF from gate to drain. The off n unit's drain value agrees with a ramped-drain transient to four digits (`tests/test_line_bench.py`). A corner's line comparison (22 transients of 10 to 36 inverter pairs on its workers, one ac run, the fit before it) took 35 s at tt_027 on 8 cores and 102 s (tt_027) and 96 s (ss_125) under `taskset -c 0,1`, run apart with `ketline driver --part line` on 2026-12-22. The whole `signoff run signoff/driver.toml`, all four benches at both corners and both faults, took 74 s on 8 cores.

## Matched width, sizing rule and short-circuit energy

`signoff run signoff/driver.toml` (2026-12-20, SIGNOFF PASS). The matched widths of eq. (15) and of the linear-region rule, in units of the fitted device (W = 5 um, L = 0.6 um, m = 2, so one unit is 10 um of width):

| corner | Z0 (Ohm) | W_PM | W_NM | p, linear rule | n, linear rule |
|---|---|---|---|---|---|
| tt_027 | 30, 50, 75 | 47.00, 28.20, 18.80 | 19.83, 11.90, 7.93 | 47.08, 28.25, 18.83 | 19.83, 11.90, 7.93 |
| ss_125 | 30, 50, 75 | 63.92, 38.35, 25.57 | 27.98, 16.79, 11.19 | 64.60, 38.76, 25.84 | 27.98, 16.79, 11.19 |

On a 1 ns line with a 0.25 ns ramp, the matched width keeps the near end within 3.27 % (tt_027, falling, 30 Ohm) and 2.07 % (ss_125) of VDDIO from 2 T_D + tau + 3 Z0 C_far after its wavefront to the end of the run, against 5 %. Half the width misses by 29 to 31 % and 1.2 times it stays within 4.7 %. The NMOS's V_Dsat at full drive (1.32 V at tt_027) lies below VDD/2, so the linear-region rule gives exactly W_NM; the PMOS's (1.72 V) lies just above it, so the rule is 0.2 % (tt_027) to 1.1 % (ss_125) wider. Both rules reach VDDIO within one round trip at every Z0, edge and CI corner, and the linear rule's rising near end settles 0.05 to 0.3 points closer. These 5 V devices at 3.3 V leave the second reference's point, that a matched driver works mainly in its linear region, with little to act on here.

The same check on the staircase runs (W/W_M = 1 at every gated line and ramp, reported only) misses at fast ramps on short lines: 9.3 % (tt_027) and 13.7 % (ss_125) at 75 Ohm, T_D = 0.5 ns and tau = 0.05 ns, falling, where the reflected Miller dip of the input edge is still ringing at the check instant (probe on the prototype runs of 2026-12-20).

Short-circuit energy on 50 Ohm, T_D = 1 ns, tau = 0.25 ns, with the bound of 59 fJ at tt_027:

| W/W_M | tt_027 reference (fJ) | tt_027 eq. (21) x K_a (fJ) | error (fJ) | ss_125 reference (fJ) | ss_125 eq. (21) x K_a (fJ) | error (fJ) | Table 1 of the paper, SPICE (fJ) |
|---|---|---|---|---|---|---|---|
| 0.2 | 74.8 | 61.0 | 13.8 | 72.3 | 59.2 | 13.1 | 0 |
| 0.3 | 149.4 | 130.7 | 18.7 | 145.4 | 127.0 | 18.4 | 7 |
| 0.5 | 339.0 | 326.2 | fitted | 333.6 | 318.9 | fitted | 53 |
| 0.75 | 619.9 | 629.6 | 9.7 | 616.2 | 621.6 | 5.4 | 187.5 |
| 1.0 | 928.7 | 933.1 | fitted | 929.8 | 934.8 | fitted | 332.7 |
| 1.2 | 1187.6 | 1140.0 | 47.6 | 1194.1 | 1152.5 | 41.6 | 481.35 |

K_a is 1.573 at tt_027 and 1.947 at ss_125; the ss_125 figures are reported only. The bound was set from the first run of the energy bench, before any K_a was fitted: 5 % of 1187.6 fJ is 59.38 fJ, rounded down to 59 fJ. The paper's Table 1 is for a 0.25 um process and is quoted only for scale.

The paper's own quantity, the positive area of the PMOS source-terminal current, is 0.0 fJ at every width and both corners. While the input rises, the gate charge that returns through the source terminal outweighs the channel current: at W/W_M = 1 (tt_027) the source terminal's net charge over the ramp is -832 fC against +281 fC through the channel, with 1562 fC into the PMOS gate. I_GS1 and I_GS2 from the measured C_GS (9.0 and 6.8 fF a unit at tt_027) are 1.7 and 1.3 mA at W/W_M = 0.5 against I_p,max = 1.2 mA, so eq. (21) with them gives 0.0 to 19.9 fJ. Fitted with its own K_a (66.4 at tt_027) it misses the channel reference by up to 338 fJ at the gated widths, and at ss_125 it gives no energy at the fit widths at all. The gated comparison therefore uses eq. (21) without I_GS, the same quantity as the reference.

## Pad against the kit

`ketline pad --tau` of 2d55ed9 at tt_027 (6 cores, 2026-12-21) and, for DM = 3'b110 at ss_125, the `make full` of cd0fe9c (section "Make full"): OUT to PAD in DM = 3'b110 and DM = 3'b010, SLOW = 0, on the extracted pad with its parallel fingers merged and reduced at the corner over both modes, 3 slews by 7 total loads from PAD's capacitance plus 0.01 pF to 120 pF (DM = 3'b110) or 60 pF (DM = 3'b010). At tt_027 each mode's tables are compared with the kit's tables of the same arc and `when` (`sky130_fd_io__top_gpiov2_tt_tt_025C_1v80_3v30`), each error divided by the kit's value:

| mode | quantity | median error | bound | smallest | largest |
|---|---|---|---|---|---|
| DM = 3'b110 | cell_rise | 2.09 % | | -6.2 % | 5.9 % |
| DM = 3'b110 | cell_fall | 6.60 % | | 2.1 % | 12.6 % |
| DM = 3'b110 | rise_transition | 5.22 % | | -9.2 % | 6.6 % |
| DM = 3'b110 | fall_transition | 5.55 % | | -3.2 % | 22.5 % |
| DM = 3'b010 | cell_rise | 15.60 % | 20 % | -28.3 % | -11.7 % |
| DM = 3'b010 | cell_fall | 6.14 % | 20 % | 1.7 % | 14.1 % |
| DM = 3'b010 | rise_transition | 16.73 % | 20 % | -36.8 % | -11.8 % |
| DM = 3'b010 | fall_transition | 8.58 % | 20 % | -3.8 % | 23.1 % |
| all 168 entries | | 6.71 % | 10 % | -36.8 % | 23.1 % |

The largest errors of DM = 3'b110 lie at 30.5 and 60.5 pF, between the kit's own load points of 15.6 and 90.3 pF, where the kit's table is interpolated linearly, so part of them is the interpolation's. The earlier 4 by 8 grid of the unmerged netlist gave 5.78 % over 128 entries.

### The weak mode against the kit

The weak mode's rise is 12 to 28 % faster than the kit's and its slew 12 to 37 % shorter, the gap growing towards the smallest load; its fall, through the same strong pull-down as DM = 3'b110, lies within the pad's bound. `ketline weak-gap` of 2d55ed9 at tt_027 measured the pull-up three ways:

| measure | resistance |
|---|---|
| V / I at half swing, DC run of `ketline pad` on the merged netlist | 4,801 Ohm |
| slope of our rise_transition over ln 4, 33.9 to 60 pF | 4,802 Ohm |
| sum of the parts below, combined models | 4,801 Ohm |
| sum of the parts below, the kit's older ngspice models | 4,779 Ohm |
| slope of the kit's rise_transition over ln 4, 3.5 to 15.6, 15.6 to 90.3 and 90.3 to 551 pF | 5,381, 5,379 and 5,375 Ohm |
| slope of the kit's cell_rise over ln 2, the same intervals | 5,422, 5,389 and 5,377 Ohm |

| part (`decks/weak_pullup.sp`) | combined | older ngspice |
|---|---|---|
| res_generic_po w = 0.8 um, l = 50 um | 3,239.2 Ohm | 3,230.6 Ohm |
| res_generic_po w = 0.8 um, l = 12 um | 777.4 Ohm | 775.3 Ohm |
| res_generic_po w = 0.8 um, l = 6 um | 388.7 Ohm | 387.7 Ohm |
| res_generic_po w = 2 um, l = 10.07 um | 249.7 Ohm | 249.0 Ohm |
| PMOS pair (w = 7 and 5 um, l = 0.5 um, m = 4 each) at 50 mV | 145.7 Ohm | 136.3 Ohm |

These four segments are the ones that carry the pull-up's current in the extracted layout: a DC operating point of the weak mode with PAD held at half swing put 1.113, 0.267, 0.134 and 0.086 V across them and 0.050 V across the PMOS pair, while the chain's other five segments carried none. The kit's tables rise by 5.38 kOhm times the load, the same within 0.1 % over three load intervals, so the kit's weak rise is a resistance 12.0 % above the 4.80 kOhm that both ngspice model sets give. The resistor chain is 97 % of that resistance and the PMOS 3 %, so the PMOS would have to be five times its value to close the gap; the resistor as the kit's own run modelled it is the cause, as the older models are for the hd cells at the cold corners (section "Kit gap at one point"). The weak mode's tables are therefore held to the kit's at 20 % each, twice the pad's bound. At large loads the rise's error approaches the resistance's -10.8 % (-11.7 % at 60 pF); at the smallest loads the kit's slew extrapolates to 5.1 ns at zero load and ours to -0.8 ns, about 0.7 pF more at the kit's 5.38 kOhm, which the resistance does not explain and which was not measured further.

A swapped rise and fall lands 85 to 3,700 % off the kit's tables (unit test on the kit's own tables at 3.5 and 15.6 pF), far beyond the 20 %. The `[[fault]]` of `signoff/pad.toml` that swaps them where the library writer and the kit check read a mode's tables failed `ketline pad-kit` in signoff's copy, and signoff counted it caught.

| corner | mode | PAD capacitance, rise and fall | drive at half swing, up and down | worst between grid points |
|---|---|---|---|---|
| tt_027 | DM = 3'b110 | 1.964 and 1.944 pF | 60.2 and 23.0 Ohm | rise_transition +3.33 % at 0.275 ns, 11.54 pF (0.67 of the bound) |
| tt_027 | DM = 3'b010 | | 4,801 and 23.0 Ohm | fall_transition -1.51 % at 1.0 ns, 46.97 pF (0.30 of the bound) |
| ss_125 | DM = 3'b110 | 2.003 and 1.995 pF | 81.4 and 32.5 Ohm | rise_transition +2.95 % at 0.275 ns, 11.69 pF (0.59 of the bound) |

The kit's Liberty declares 1.117 pF for PAD; the load index and the deck's capacitor follow the measured value. At the second off-grid point of each corner (1.0 ns, about 90 pF) every table lies within 1.4 % of ngspice. The drive resistances size the windows only; with 6 R C of the pull-down alone, the fall at 60.7 pF and ss_125 was still 0.18 V above ground at the next edge, which is why both edges get the weaker side's R.

The input pin capacitances (mean of rise and fall, fF) read higher than the kit's on 18 of 19 pins, by a median factor of 1.26; part of it is the wiring that the extraction puts on each pin's own net (6.5 fF of DM[0]'s 10.9 fF):

| pin | tt_027 | ss_125 | kit (tt) |
|---|---|---|---|
| OUT | 45.5 | 45.1 | 36.8 |
| OE_N | 27.8 | 27.6 | 24.9 |
| SLOW | 18.4 | 18.3 | 14.1 |
| DM[2], DM[1], DM[0] | 8.1, 7.2, 10.9 | 8.1, 7.1, 10.8 | 6.4, 4.7, 6.3 |
| ENABLE_H, HLD_H_N, INP_DIS | 22.4, 7.6, 8.1 | 22.2, 7.5, 8.1 | 18.2, 5.4, 6.6 |
| ENABLE_VDDIO, ENABLE_VDDA_H, ENABLE_VSWITCH_H, ENABLE_INP_H | 63.0, 42.6, 34.4, 11.9 | 63.0, 42.3, 34.2, 11.8 | 52.0, 33.0, 28.2, 12.3 |
| HLD_OVR, VTRIP_SEL, IB_MODE_SEL | 8.7, 8.5, 5.8 | 8.6, 8.4, 5.7 | 6.9, 6.7, 5.3 |
| ANALOG_EN, ANALOG_POL, ANALOG_SEL | 39.0, 23.0, 25.8 | 38.9, 23.0, 25.7 | 32.8, 17.7, 16.8 |

tau into Z0 (`build/tau/CORNER.json`, OUT at a 0.1 ns slew), with the share of the DC step that PAD has made 10 ns after OUT. The tt_027 rows come from `ketline pad --tau` of ab05d99 (8 cores, 2026-12-22), the ss_125 rows from the run of the same commit for `make full` (section "Make full"):

| corner | mode | edge | 30 Ohm | 50 Ohm | 75 Ohm |
|---|---|---|---|---|---|
| tt_027 | DM = 3'b110 | rise | 3.89 ns (83 %) | 3.80 ns (84 %) | 3.39 ns (86 %) |
| tt_027 | DM = 3'b110 | fall | 16.61 ns (53 %) | 13.61 ns (62 %) | 11.17 ns (74 %) |
| tt_027 | DM = 3'b010 | rise | 0.28 ns (100 %) | 0.33 ns (100 %) | 0.42 ns (100 %) |
| tt_027 | DM = 3'b010 | fall | 16.61 ns (53 %) | 13.62 ns (62 %) | 11.16 ns (74 %) |
| ss_125 | DM = 3'b110 | rise | 6.59 ns (81 %) | 6.51 ns (81 %) | 6.06 ns (82 %) |
| ss_125 | DM = 3'b110 | fall | 25.39 ns (29 %) | 23.49 ns (32 %) | 19.82 ns (38 %) |
| ss_125 | DM = 3'b010 | rise | 0.41 ns (100 %) | 0.45 ns (100 %) | 0.53 ns (100 %) |
| ss_125 | DM = 3'b010 | fall | 25.39 ns (29 %) | 23.50 ns (32 %) | 19.82 ns (38 %) |

The weak rise makes a step of only 20, 34 and 51 mV into 30, 50 and 75 Ohm, reached within half a ns, and runs over a 12 ns window at a 20 ps TMAX. At the other edges' 0.1 ns it got four points on its edge and read 0.31, 0.36 and 0.44 ns (2d55ed9). Its tau is short and the net writer will write such an edge as a pi (architecture, "Board nets"); the weak fall is the strong pull-down's and equals DM = 3'b110's within 0.01 %.

Into a resistor to the other rail, PAD makes most of a rising step within a few ns and then creeps towards its DC level (0.77 V 10 ns after OUT and 0.91 V after 100 ns against a DC level of 0.92 V, rising into 30 Ohm at tt_027), and the pull-down takes tens of ns to reach its DC strength, so the falling tau is three to four times the rising one. The DC level of the operating point and the transient's level after 100 ns agree within 0.01 V, which is the second simulation for the step's end. Its cost is in the next section.

The netlist (`ketline pad` of c80f741, 2026-12-21) holds 1,799 MOS devices, the schematic's count for each of the eight models. Magic's 18,522 capacitors (7.768 pF) become 10,909 after the clean-up: 7,437 zero-valued ones are dropped, and the 211 metal islands (0.32 fF in all) are removed, 145 by the star-mesh transform and 66 with their zero-valued capacitors; none had to be tied to VSSD. Magic takes 22 to 24 s on one core.

## Pad transient settings

`ketline pad-settings` ran every pad bench at tt_027 and ss_125 under the reference setting (KLU, `reltol=1e-4` and each bench's own TMAX) and under a cheaper candidate, and compared every value: the OUT to PAD delays and transitions of both edges at the slews 0.05, 0.5 and 1.5 ns and the loads 3.90, 15.35 and 60.46 pF (tt_027) or 3.92, 15.53 and 60.70 pF (ss_125), tau into 30, 50 and 75 Ohm on both edges, PAD's capacitance, the 19 input pins' capacitances and the drive. It ran twice on 2026-12-21, on 6 and then 7 workers: first against `reltol=1e-3` with twice the TMAX, then against `reltol=1e-3` alone, with the reference points taken from the first run's cache. The CPU share is the candidate's task seconds over the reference's of the first run.

| bench | values a corner | `reltol=1e-3`, twice the TMAX: worst move, tt_027 / ss_125 | CPU share | `reltol=1e-3`: worst move, tt_027 / ss_125 | CPU share | taken |
|---|---|---|---|---|---|---|
| OUT to PAD | 36 | -1.275 % / +1.046 % (slew 1.5 ns, 60 pF) | 0.46 / 0.49 | +0.661 % / +0.515 % (slew 1.5 ns, 60 pF, cell_fall) | 0.78 / 0.87 | `reltol=1e-3` |
| tau | 6 | +1.538 % / +1.259 % (rise into 75 Ohm) | 0.52 / 0.48 | +0.729 % / -0.084 % (rise into 30 Ohm) | 0.78 / 0.92 | `reltol=1e-3` |
| input pins | 38 | +0.397 % / -0.361 % | 0.57 / 0.61 | +0.390 % / -0.371 % | 0.72 / 0.98 | twice the TMAX |
| PAD capacitance | 2 | -0.077 % / -0.068 % | 0.47 / 0.68 | -0.012 % / +0.003 % | 0.51 / 0.83 | twice the TMAX |
| drive (operating point) | 2 | 0.000 % / 0.000 % | 0.94 / 0.98 | the same deck | | `reltol=1e-3` |

Each bench takes the cheapest candidate whose every value moved by at most 1 %, a fifth of the arcs bound, at both corners. Twice the TMAX missed that on the OUT to PAD table at the slowest input slew and 60 pF (cell_rise 8.414 ns moved by -1.275 % at tt_027) and on the rising tau into 75 Ohm (3.371 ns moved by +1.538 %), so those benches keep their TMAX and take the tolerance alone. Over the benches of one corner the chosen settings take 0.73 (tt_027) and 0.84 (ss_125) of the reference's task seconds in these runs, 45 % of it in the OUT to PAD table; the cost of a point is otherwise unchanged, so the netlist itself, reduced and with its fingers merged (section "Pad netlist: merged fingers and reduction"), is the larger lever. signoff's decks add their own options after `[spice] options` (its arcs deck: `method=gear reltol=1e-3 trtol=0.15`), so its runs do not change.

A further lever was measured and not taken: one OUT cycle started from the state that the first cycle leaves. The operating point puts the pad's level shifters in the other state from the one that the first OUT edges leave them in (133 of the 428 inner nets of the reduced tt_027 netlist of 8f5d7f6 move by more than 1 mV over the first cycle, some from 0 to 3.30 V and others from 3.30 to 0.40 V), which is why the benches measure the second cycle. With those 133 nets set by `.ic` from a two-cycle run at 0.5 ns and 15.35 pF, one cycle took 0.47 to 0.75 of the two cycles' CPU at each DM = 3'b110 point (one core at nice 19 beside a CI run, 2026-12-22), but it moved the rise at the smallest load by +0.39 % (cell_rise, 0.05 ns and 1.96 pF) and its slew by -0.30 %, against at most 0.16 % at 60.5 and 120 pF and 0.02 % at the reference point itself. The state at the second cycle depends on the window before it, since some nets still drift (by up to 56 mV between the ends of the two cycles) and the window grows with the load, so one state cannot stand for every point.

## hd transient setting

The hd arc decks run at `reltol=1e-4`, and the constraint decks already at `reltol=1e-3`. To see whether the arcs could take the pad's cheaper tolerance, the CI sample at tt_027 was characterised three times side by side on 2026-12-21 (`ketline characterise --jobs 2 --no-cache` of e3b3c35, each on two workers): with the decks as they are, with `reltol=1e-3` in the arc deck, and with `reltol=1e-3` and twice the arc bench's TMAX. `ketline char-moves` compared each candidate's values with the reference's at the index points that both runs hold, against a fifth of the arcs bound (1 % or 0.4 ps, whichever is larger).

| cell | values compared | `reltol=1e-3`: worst move | task seconds | `reltol=1e-3`, twice the TMAX: worst move | task seconds | reference task seconds |
|---|---|---|---|---|---|---|
| a2bb2o_1 | 976 and 400 | +8.41 % (+3.33 ps), B2 to X rise_transition at 0.651 ns, 0.5 fF | 406 | +9.25 % (+3.15 ps), A2_N to X rise_transition at 1.5 ns, 0.5 fF | 386 | 281 |
| buf_8 | 354 | +6.38 % (+2.51 ps), rise_transition at 0.988 ns, 0.5 fF | 299 | the same | 235 | 168 |
| dfrtp_4 | 473 | +3.04 % (+1.23 ps), CLK to Q rise_transition at 0.0231 ns, 0.5 fF | 1473 | +2.82 % (+1.15 ps), CLK to Q rise_transition at 0.282 ns, 0.5 fF | 1581 | 1952 |
| ebufn_2 | 778 | +9.32 % (+12.07 ps), TE_B to Z disable rise_transition at 0.988 ns | 441 | +9.58 % (+9.57 ps), the same arc at 0.651 ns | 364 | 229 |
| inv_1 | 722 | +7.99 % (+3.87 ps), rise_transition at 0.186 ns, 0.5 fF | 209 | -15.43 % (-3.46 ps), cell_fall at 1.5 ns, 0.5 fF | 172 | 47 |

Neither candidate is taken. Every cell moved by several times the limit at the smallest load, and the noisier tables sent the check between grid points into more rounds (inv_1 ran four rounds and 355 transients instead of three rounds and 69), so the whole characterisation took 2,818 and 2,729 CPU seconds against the reference's 2,693. Only the flip-flop became cheaper, by a quarter, and it too moved by about 3 %. The hd cells keep `reltol=1e-4`, and the line driver's deck keeps it as well: the line comparison at tt_027 took 352 CPU seconds at `reltol=1e-3` against 364 s, since its cost lies in the T elements' breakpoints.

## Splitting one axis of a table

A midpoint that lies off the grid in both axes now splits only the axis along which a straight line through its measured neighbours misses too (user guide, "Tables"). Before, every failing midpoint split both of its intervals. dfrtp_4's clear arc missed at tt_027 only at the load midpoint 0.1821 pF, in fall_transition and by the same share at every slew (ratios 1.32 to 1.89 of 60 % of the bound), so its seven slews became thirteen for a miss that lay along the loads.

`ketline characterise` at tt_027 without a cache, 2026-12-21: the reference is d776d01 on eight workers (560 s, 34.9 task-minutes), the candidate 8177852 on four workers on four otherwise idle cores (439 s, 26.1 task-minutes). Task times on eight busy cores run about a quarter longer than on four, so the transient counts compare the two.

| arc | reference: slews x loads | transients | candidate: slews x loads | transients |
|---|---|---|---|---|
| dfrtp_4 RESET_B to Q, clear | 13 x 8 | 50 | 7 x 8 | 26 |
| a2bb2o_1 B1 to X and B2 to X | 8 x 9 | 30 each | 8 x 8 | 30 each |
| buf_8 A to X | 8 x 11 | 30 | 8 x 9 | 30 |
| every other arc | the same | the same | the same | the same |

`ketline char-moves` found every value that both runs hold unchanged but for inv_1, whose worst move is +0.97 % (+0.31 ps, rise_transition at 0.0231 ns and 1.589 fF), within a fifth of the arcs bound, from transients that grouped other loads. signoff's reference median at tt_027 moved from 8.10 % to 8.47 %, since the tables hold fewer of dfrtp_4's and buf_8's entries (294 and 288 against 378 and 352), whose errors lie below the median (dfrtp_4 3.0 %, buf_8 6.1 % before and 6.9 % after). `signoff run signoff/cells.toml` on the candidate's library passed, arcs 102 of 102.

## Pad netlist: merged fingers and reduction

The tables, tau and signoff's pad deck simulate the extraction with its parallel fingers merged and then reduced at the corner to the nets that move in either drive mode (user guide, "Pad"). In `ketline pad` of 8f5d7f6 at tt_027, 1,799 MOS devices become 961 in 375 groups, and the reduction over both modes ties 267 of 734 nets and keeps 816 of 1,209 devices and 3,394 of 10,909 capacitors; the strongest mode alone (c80f741) tied 313 nets and kept 709 devices and 2,837 capacitors. Each netlist against the unmerged extraction at the check points, slew 0.5 ns, with the bound of 0.5 %:

| corner | mode | check loads | merged netlist | reduced merged netlist | tau on the reduced merged netlist |
|---|---|---|---|---|---|
| tt_027, ab05d99 | DM = 3'b110 | 15.35 pF | +0.001 % (rise_transition) | -0.137 % (cell_fall) | -0.035 % (rise into 50 Ohm) |
| tt_027, ab05d99 | DM = 3'b010 | 10.86 pF | +0.001 % (cell_rise) | +0.136 % (cell_rise) | +0.032 % (rise into 50 Ohm) |
| ss_125, ab05d99 | both | three loads of each mode | -0.062 % (DM = 3'b110 cell_rise, 60.69 pF) | -0.188 % (DM = 3'b010 cell_rise, 3.54 pF) | -0.137 % (DM = 3'b110 rise into 75 Ohm, all nine points) |

Up to 2d55ed9 the weak-mode fall was first run in a window of 6 R C of its DC resistance, which the pull-down's creeping gate did not always settle in, and the mid loads ran a second time with both windows and TMAX doubled. From 8f5d7f6 each fall settles over twice its window at the undoubled window's TMAX. The watched runs of the weak mode then left 11 more inner nets within 1 % of their rail, and the reduction of 8f5d7f6 keeps 816 devices where that of bfbbd48 kept 846. Both pass the check above. At a point that no check runs, slew 1.5 ns and 120 pF in DM = 3'b110, one run of each netlist on one core (2026-12-22) gave:

| netlist | cell_rise | cell_fall | rise_transition | fall_transition |
|---|---|---|---|---|
| unmerged full extraction | 12.4717 ns | 12.0029 ns | 12.1128 ns | 6.4080 ns |
| reduction of 8f5d7f6, 816 devices | -0.01 % | +0.43 % | +0.16 % | +0.02 % |
| reduction of bfbbd48, 846 devices | -0.30 % | +0.29 % | -0.47 % | -0.01 % |

A net whose span lies near the 1 % bound can fall on either side of it with the run's time steps, so the reduction is held by its check and not by the count of nets it keeps.

The CI run of 8f5d7f6 (clean clone, 8 cores, 2026-12-22) showed what a miss of the tau check costs. With the 816 devices, tau of the DM = 3'b010 rise into 50 Ohm lay -3.381 % from the full extraction, so all twelve tau runs took the unmerged extraction, whose three DM = 3'b010 falls crawl (the row of `signoff/pending`). Tau took 89.4 CPU-minutes against 12.5 in the 8-core run of 2872769, and the whole run 2,792 s against 1,538 s. That edge makes a step of 34 mV, 20 to 80 % of it in about 0.3 ns, and TMAX was 0.1 ns. One run of each netlist on one core at finer TMAX gave:

| TMAX | reduced netlist, 816 devices | unmerged full extraction | move |
|---|---|---|---|
| 0.1 ns, the CI run | | | -3.381 % |
| 50 ps | 0.3387 ns | 0.3390 ns | -0.09 % |
| 30 ps | 0.3318 ns | 0.3316 ns | +0.06 % |
| 20 ps | 0.3305 ns | 0.3304 ns | +0.03 % |
| 10 ps | 0.3295 ns | 0.3294 ns | +0.03 % |

So the two netlists agree, and the miss was the time steps' placement on an edge of four points. From ab05d99 the weak rise into Z0 runs at 20 ps over a 12 ns window, which gave the same 0.3305 ns as the 60 ns window, and its check holds at +0.032 %. A shorter first cycle does not serve: PAD starts the measured rise 0.8 mV (8 ns) or 2.5 mV (5 ns) above ground instead of 0.2 mV, and the tau moves by -1 and -4 %. Each such tau run costs about 60 CPU s on the reduced netlist and 130 s on the extraction, against 16 to 40 s and 80 s at 0.1 ns (`ketline pad --tau` of ab05d99, 8 cores).

The DM = 3'b010 fall into Z0 is not held to the unmerged extraction: that run crawls from about 6 ns after OUT rises, with PAD held at VDDIO through Z0, and took 1,070 s against 72 s for the rise (tt_027, 50 Ohm, under trap and gear alike, in an ngspice batch run of the bench's deck as well). The merged netlist runs it in 65 s and gives 13.609 ns against the reduced netlist's 13.615 ns. It stands in `signoff/pending`.

Against the tt_027 tables of db88426 on the unmerged netlist, every entry moved by at most -0.48 % (cell_rise at 0.5 ns and 120 pF), part of it the load index's own move with PAD's capacitance, which rose by 0.15 % (1.9610 to 1.9639 pF rising); no input pin moved by more than 0.006 % and the drive by nothing at four digits. The kit median stayed at 5.44 %.

The pad's steps, run side by side on 2026-12-21 with nothing cached on an otherwise idle machine: db88426 with the pool's CPU print of d4153a9 added under `taskset -c 0,1`, and c80f741 under `taskset -c 2,3`. The parts of `ketline pad` and `ketline pad --tau` are the pool's CPU for each task, which includes loading its circuit; signoff's checks are its own times.

| step | db88426 | c80f741 | share |
|---|---|---|---|
| PAD capacitance | 49 CPU s | 29 CPU s | 0.59 |
| drive | 30 CPU s | 19 CPU s | 0.64 |
| input pins | 168 CPU s | 109 CPU s | 0.65 |
| runs at the check load | 77 CPU s, the extraction watched | 51 CPU s, the merged netlist watched, and 73 CPU s, the extraction | 1.61 |
| OUT to PAD table, 21 grid and 2 off-grid points | 701 CPU s | 380 CPU s | 0.54 |
| `ketline pad` | 546 s, 1,054 CPU s | 364 s, 688 CPU s | 0.65 |
| tau on the reduced netlist, six runs | 194 CPU s | 133 CPU s | 0.68 |
| tau on the extraction, the two checks | 132 CPU s | 160 CPU s | 1.21 |
| `ketline pad --tau`, the table cached | 180 s, 337 CPU s | 168 s, 308 CPU s | 0.91 |
| signoff's logic check | 74 s | 41 s | 0.55 |
| signoff's arcs deck | 738 s | 366 s | 0.50 |
| `signoff run signoff/pad.toml` | 739 s, 740 CPU s | 368 s, 369 CPU s | 0.50 |

The table with its checks, tau and signoff's deck took 1,844 CPU seconds before the merge and 1,165 after it, 0.63. Signoff's deck takes half, and the table's points 0.54. The checks hold the simulated netlists to the unmerged extraction, so they cost what the extraction costs: the table's now runs the extraction beside the watched merged netlist, and tau's two are half of its CPU. The two tau checks are the same work in both trees and took 132 and 160 CPU s here, and 215 and 176 CPU s in an earlier pair of runs with other jobs on the machine, which is the scatter of a step on this machine. A circuit load costs 11 s of one core for the kit's model library alone (an ngspice batch run of the library and one device), and which worker loads which circuit decides where it falls.

One table point on one core (slew 0.5 ns, 15.35 pF, the bench's deck in an ngspice batch run with `rusage all`): the transient took 16.6 s on the merged netlist against 29.6 s, device evaluation 12.1 s against 22.4 s, over 852 and 855 accepted points, and the circuit loaded in 10.5 s against 11.8 s. Evaluating the 513 MOS devices instead of 1,081 is the saving; the capacitors and the model library cost the same.

The reduction itself was first measured on one point, slew 0.05 ns and 3.90 pF, of the unmerged netlist with tighter stillness bounds (a probe on one core, 2026-12-21, not kept in the repository):

| netlist | nets tied | transient | circuit load | cell_fall | largest move of the other three |
|---|---|---|---|---|---|
| full extraction | 0 | 74.9 s | 21.5 s | 4.0396 ns | |
| still within 1 mV | 154 | 57.5 s | 21.0 s | +0.215 % | 0.03 % |
| still within 5 mV | 249 | 47.6 s | 15.6 s | +0.237 % | 0.03 % |
| still within 1 % of VCCD (18 mV), as built | 308 | 36.3 s | 17.5 s | +0.280 % | 0.04 % |

Tying even the nets that moved by less than 1 mV moves cell_fall by +0.2 %, so most of the move is the transient's tolerance at `reltol=1e-3` on a different matrix, of the size that `ketline pad-settings` measured between two tolerances, and not the ties.

## Second simulations and hand calculations

`pytest -s` of the named tests, at tt_027:

| figure | project's value | second value | test |
|---|---|---|---|
| pin capacitance of a made-up 2 fF input, rise and fall | within 0.5 % of 2 fF | 2 fF, the made-up value | `tests/test_pincap.py` |
| ebufn_2 disable, 0 to Z and 1 to Z, slew 0.1 ns | 76.31 / 29.28 ps | 76.32 / 29.18 ps in a plain deck | `tests/test_three_state.py` |
| dfrtp_4 setup, D rising, 10 ps slews | 74.1 ps | 12 ps above it, CLK to Q 411.1 ps against 390.3 ps with D settled, within 10 %; 12 ps below, 447.7 ps, disturbed | `tests/test_constraint_simulation.py` |
| RC delay and 20 to 80 % slew | within 1 % of 0.69 RC and 1.39 RC | closed form | `tests/test_spice_measure.py` |
| first plateau of the fitted law on a 50 Ohm, 1 ns line, 4 units, rising and falling | 0.2569 V and 2.7381 V | eq. (6) in closed form, the same to four digits | `tests/test_playback.py` |
| the fit on currents made by the law itself | every parameter within 0.1 % | the law's own | `tests/test_fit.py` |
| V1, V2 and a linear-region V_k of eqs. (6), (7) and (9), 10 units on 50 Ohm | 0.72179, 0.63222 and 0.32159 V | closed form, the same to five digits | `tests/test_line_staircase.py` |
| matched width of eq. (15), 50 Ohm | 24.985 units | closed form | `tests/test_line_staircase.py` |
| lumped crossing of a constant-current driver | within 0.2 % of (2k-1) T_D plus the ramp's lost charge | closed form | `tests/test_line_staircase.py` |
| eq. (9)'s linearisation error, 10 units on 50 Ohm after 1.2 V of waves | 0.043936 | closed form, the same to four digits; without lambda, eq. (9) over eq. (8) solved lies within 10 % of it | `tests/test_line_staircase.py` |
| crossing at (2k-1) T_D from the line's wavefront, a made-up staircase and lumped ramp, rising and falling | 0.6279 of its limit at plateau 3 | 0.1522 ns early against 5 % of 4.8478 ns, by hand | `tests/test_line_compare.py` |
| drain capacitance of an off n unit at VDDIO/2 | 3.071 fF from the ac run | 3.071 fF from a ramped drain | `tests/test_line_bench.py` |
| eq. (21) at 28 p and 12 n units, 50 Ohm, tau 0.25 ns, without and with 100 and 80 fF of C_GS | 610.2 and 258.9 fJ | closed form | `tests/test_line_energy.py` |
| channel energy at W/W_M = 1 (24.99 p, 12.99 n units of the test's laws) | 850.8 fJ | 789.2 fJ from the fitted law's current over the ramp with eq. (5)'s output, summed at 11 points in the test | `tests/test_line_energy.py` |
| pad pin capacitance arithmetic, 20 and 50 fF behind 2 kOhm | 20.0000 and 50.0000 fF | the capacitors' values | `tests/test_pad_pincap.py` |
| pad tau of a step through 50 Ohm into 20 pF | within 0.2 % of R C ln 4 / 0.6 = 2.310 ns | closed form | `tests/test_pad_bench.py` |
| pad tau's end level, rising into 30 Ohm at tt_027 | 0.923 V from the operating point | 0.914 V after 100 ns of transient, still creeping up | a one-off 100 ns run of the tau deck (2026-12-20), not kept in the repository |
| pad tables between grid points | within 1.4 % at about 90 pF, 3.3 % at about 11.6 pF | ngspice at the same off-grid point | `ketline pad` |
| OUT to PAD on the merged netlist reduced over both modes | within 0.132 % of the unmerged extraction (tt_027, 0.5 ns, 15.35 pF in DM = 3'b110 and 10.86 pF in DM = 3'b010), the merged netlist alone within 0.001 % | the unmerged extraction at the same points | `ketline pad` |
| two unequal `nfet_g5v0d10v5` fingers, one listed drain for source, as one merged device | 2.867279 mA at V_DS 1.65 V, fall delay 75.5885 ps into 100 fF | 2.867279 mA and 75.5879 ps for the two fingers; with m doubled 46.59 ps, halved 136.28 ps | `tests/test_pad_fingers.py` |
| the merged device's junctions, those two fingers | ad 2.3875, pd 6.775, as 1.0125, ps 7.905 | each net's sum of the fingers' areas and perimeters over 2, by hand | `tests/test_pad_fingers.py` |
| PAD's capacitance of a stand-in pad with 2 pF on PAD | 2.0020 pF rising, 1.9980 pF falling | 2 pF | `tests/test_pad_bench.py` |
| capacitance that the reduction grounds, made-up cell | 3 fF on the moving net (2 fF to a tied net and 1 fF to VDDIO) | the sum by hand | `tests/test_pad_reduce.py` |
| a pad value's move between settings | +1.25 % for 4.0 to 4.05 ns | by hand | `tests/test_pad_settings.py` |
| weak-mode bench on a stand-in pad, 4.8 kOhm up and 23 Ohm down into 60 pF | rise 199.654 ns, slew 399.221 ns; fall 0.9574 ns, slew 1.9214 ns | R C ln 2 and R C ln 4: 199.63 and 399.27 ns; 0.9566 and 1.9132 ns | `tests/test_pad_bench.py` |
| DM = 3'b010 point on the reduced tt_027 netlist, 0.5 ns and 10.86 pF, its unmeasured rises precharged | rise 38.9119 ns, slew 71.6120 ns; fall 5.1668 ns, slew 1.8915 ns | 38.9082 and 71.6101 ns; 5.1702 and 1.8949 ns with no precharge and each unmeasured rise given its full weak window (+0.010, +0.003, -0.066 and -0.180 %) | a probe of the bench with the precharge set to 1 TOhm (2026-12-22), not kept in the repository |
| resistance from a table's slope, made-up R C tables of 5,380 Ohm | 5,380 Ohm from every slope of delay and slew | the made-up value | `tests/test_pad_weakgap.py` |
| the weak pull-up at tt_027 | 4,801 Ohm, V / I of the pad's DC run at half swing | 4,801 Ohm, the sum of its four resistor segments and its PMOS pair simulated alone | `ketline weak-gap` |
| the weak mode's tables with rise and fall swapped, against the kit's own | 85 to 3,736 % off (medians of each table) | 0 % for the same tables unswapped | `tests/test_pad_kitcheck.py` |

## Make full

The hd cells of every corner ran again on 2026-12-22 with the enable arc from a held output (section "Libraries"), and the line driver's signoff ran again (its row below). `taskset -c 0-3,6,7 make full` of cd0fe9c (2026-12-21, six cores of the AMD machine, beside a 2-core CI run of the same commit on the other two for its first 20 minutes) built and signed off the corners that CI leaves out, with the pad at ss_125 on its merged and reduced netlist. Nothing was cached.

| step | wall | CPU | outcome |
|---|---|---|---|
| `ketline pad --corners ss_125 --reduction-loads 3` | 298 s | 23.1 min | the merged netlist within -0.062 % and the reduced one within +0.198 % of the unmerged extraction at three loads; 305 of 734 nets tied; between grid points rise_transition +2.95 % at 0.275 ns and 11.69 pF (0.59 of the bound); PAD 2.003 and 1.995 pF, drive 81.4 and 32.5 Ohm |
| `ketline characterise` at ss_n40, ff_n40 and ss_125 | 1663 s | 154.9 min | ss_n40 passes with every cell at 9.91 % (buf_8 furthest at 21.7 %); ff_n40 17.80 %, 12.28 % without a2bb2o_1 (25.2 %), 9.66 % without inv_1 as well (24.7 %); ebufn_2 left out at ff_n40 between grid points (-9.8 %) |
| `ketline fit`, every corner | 43 s | 3.1 min | |
| `ketline pad --tau --corners ss_125 --reduction-loads 3` | 141 s | 12.1 min | tau on the reduced merged netlist within +0.152 % of the unmerged extraction at all six points; rise 6.60, 6.52 and 6.06 ns and fall 25.39, 23.49 and 19.82 ns into 30, 50 and 75 Ohm |
| tests of what was written | 80 s | | 14 passed; the ff_n40 mapping miss stands as listed |
| `signoff run signoff/full/cells.toml` | 19 s | 1.2 min | SIGNOFF OPEN: liberty 57 of 60 (the three listed cells of ff_n40), reference 2 of 2, logic 18 of 18, arcs 231 of 231 |
| `signoff run signoff/full/driver.toml`, run again alone on 8 cores on 2026-12-22 with the line bench's bands and eq. (9)'s bound | 301 s | 37.7 min | SIGNOFF OPEN: spec 6 of 7 (playback 1.60 % at ss_027, staircase 1.56 %, step time 0.905 and predicted crossing 0.727 of their limits at ss_125, matched width 4.09 % at ff_n40, energy 47.6 fJ at tt_027), the crossing at (2k-1) T_D unmet at 2.33 (ss_027) to 2.54 (ff_n40) of its limit and pending, faults 2 of 2; the energy row that is only reported is 70.8 fJ at ff_125 |
| `signoff run signoff/full/pad.toml`, in the background | 1054 s | 14.8 min | SIGNOFF OPEN: liberty 7 of 7, logic 1 of 1 (75 s), arcs 17 of 21 (1053 s) with the four misses under the pad's `tool:` row, against 1759 s for the arcs deck of the unmerged reduced netlist in the `make full` of 8177852 |

The pad's part of `make full` ran again at ss_125 for both drive modes, on 2d55ed9 (2026-12-21, `ketline pad --tau --corners ss_125 --reduction-loads 3` on four cores and then `signoff run signoff/full/pad.toml` on two, beside a 2-core CI run; the runs of DM = 3'b110 that the run of cd0fe9c had cached were taken from the cache):

| step | wall | CPU | outcome |
|---|---|---|---|
| `ketline pad --tau --corners ss_125 --reduction-loads 3` | 944 s | 54.3 min | the merged netlist within +0.072 % (DM = 3'b010 cell_rise at 3.54 pF) and the reduced one within +0.185 % (DM = 3'b110 cell_fall at 15.53 pF) of the unmerged extraction at three loads of each mode; 231 of 734 nets tied, 890 of 1,209 devices and 4,245 of 10,909 capacitors kept; DM = 3'b010 drive 5,460 and 32.5 Ohm; between grid points DM = 3'b110 rise_transition +2.95 % (0.59 of the bound) and DM = 3'b010 fall_transition -1.69 % at 1.0 ns, 47.03 pF (0.34); tau of the reduced netlist 2.15 % from the extraction in the DM = 3'b010 rise into 50 Ohm (0.480 against 0.470 ns, a 27 mV step), so tau ran on the unmerged extraction, as it must: DM = 3'b010 rise 0.44, 0.47 and 0.55 ns and fall 25.39, 23.50 and 19.82 ns into 30, 50 and 75 Ohm |
| `signoff run signoff/full/pad.toml` | 1406 s | 23.4 min | SIGNOFF OPEN: liberty 7 of 7, logic 1 of 1 (117 s), arcs 20 of 30 (1406 s), the ten misses OUT to PAD items of both modes under the pad's `tool:` row, every one on the slow side |

The pad's part ran a third time at ss_125 on ab05d99 (2026-12-22, `ketline pad --tau --corners ss_125 --reduction-loads 3` on cores 2 to 7 and then `signoff run signoff/full/pad.toml` on cores 6 and 7, beside a 2-core CI run on cores 0 and 1; the DM = 3'b110 points of the earlier runs came from the cache), with the weak mode's doubled fall window and the weak rise's finer tau:

| step | wall | CPU | outcome |
|---|---|---|---|
| `ketline pad --tau --corners ss_125 --reduction-loads 3` | 477 s | 38.7 min | the same reduction as 2d55ed9 (231 nets tied, 890 devices and 4,245 capacitors kept); the merged netlist within -0.062 % and the reduced one within -0.188 % (DM = 3'b010 cell_rise at 3.54 pF) of the unmerged extraction at three loads of each mode; between grid points DM = 3'b110 rise_transition +2.95 % (0.59 of the bound) and DM = 3'b010 fall_transition -1.66 % at 1.0 ns, 47.03 pF (0.33); tau of the reduced netlist within -0.137 % of the extraction at all nine points (DM = 3'b110 rise into 75 Ohm), so tau ran on the reduced netlist (the 2.15 % of 2d55ed9 in the DM = 3'b010 rise was the coarse TMAX's, section "Pad netlist: merged fingers and reduction"): DM = 3'b010 rise 0.41, 0.45 and 0.53 ns into 30, 50 and 75 Ohm |
| `signoff run signoff/full/pad.toml` | 1554 s | 25.9 min | SIGNOFF OPEN: liberty 7 of 7, logic 1 of 1 (130 s), arcs 20 of 30 (1552 s), the ten misses OUT to PAD items under the pad's `tool:` row |

ss_n40 passes with buf_8 because the corner's median is taken over every entry of every cell: dfrtp_4's clear arc holds fewer slews since 8177852, and the cell's median fell from 13.7 % to 12.1 % over 294 entries, while buf_8 lies as far from the kit as before. The rows of `signoff/pending` for the cells left out at ff_n40 name this run.

## CI time and budget

CI holds the whole chain at tt_027 and the device fit with the line driver at tt_027 and ss_125 (architecture, "Sign-off and CI"). `.ci/run` characterises the pad's table on every core and starts `signoff run signoff/pad.toml` as soon as its library is written, pinned to a core of its own (two on a machine of four or more). `make check` and the other configurations run on every core at nice 10, so they take the pad's core only while its signoff leaves it idle, and no core idles once that signoff has ended. On four cores or more `signoff run signoff/driver.toml`, which reads nothing that `make check` writes, starts beside `make check` at nice 10 and fills the cores that the serial unit tests leave idle. Each step prints its wall time and the CPU of the processes it waited for, and `make check` prints both for each of its commands. The unit and built tests fork their simulations from a server that the step does not wait for, so their CPU is undercounted; as serial steps they take about a core-minute a minute. A step's CPU also counts a background job that ended within it, so the table takes the commands of `make check` from their own lines and the background signoff runs from their own.

Clean clones with an empty HOME, each alone on the machine, 2026-12-22: 073eae9 on 8 cores and then under `taskset -c 0,1`. The machine is an AMD EPYC of family 25, model 1, at 2.45 GHz with one 32 MB L3 and 23 GB (`lscpu` names no model number), faster than the one of the earlier runs below, which had an 8 MB L3 at 2.0 GHz. The CPU columns are CPU-minutes; the budget is the architecture's for 2 cores, in core-minutes.

| step | budget | `taskset -c 0,1`: wall | CPU | 8 cores: wall | CPU |
|---|---|---|---|---|---|
| set-up | 2 | 30 s | 0.5 | 28 s | 0.5 |
| `ketline pad`: netlist, merge, PAD, drives, pins, reduction and both modes' tables at tt_027 | 20 with tau and the three-state arcs | 446 s | 14.1 | 157 s | 14.2 |
| unit tests (872) | 3 | 248 s | 3.6 | 135 s | 1.4 |
| hd characterisation at tt_027 | 17 | 473 s | 11.7 | 129 s | 11.5 |
| device fit at tt_027 and ss_125 | 8 with the driver's signoff | 8 s | 0.2 | 8 s | 0.3 |
| `ketline pad` again, every point cached | | 7 s | 0.2 | 5 s | 0.3 |
| pad tau at tt_027, both modes, with the pad cached once more | in the pad's 20 | 365 s, beside the next row | 6.4 | 112 s, beside the next row | 7.5 |
| tests of what was written | | 374 s, beside tau | not separated from tau's | 93 s, beside tau | 0.7 |
| `signoff run signoff/cells.toml` | 2 | 9 s | 0.3 | 5 s | 0.3 |
| `signoff run signoff/driver.toml` | in the fit's 8 | 212 s | 6.8 | 73 s (186 to 259 s), beside `make check` | 7.1 |
| `signoff run signoff/pad.toml`, in the background | 30 | 467 s (476 to 943 s) | 7.7 | 451 s (186 to 637 s) | 7.5 |
| nets, OpenSTA and the paths (not built yet) | 10 | | | | |
| whole run | 52 minutes on 2 cores | 1809 s (30.2 minutes) | 56.7 | 638 s (10.6 minutes) | 51.2 |

On 2 cores the run ends 21.8 minutes inside the architecture's 52 and 29.8 inside CI's 60; on 8 cores the pad's signoff deck, which starts once the library exists, is still the critical path. Against the budget the pad's table, cached run and tau take 20.7 of the 20 CPU-minutes that the architecture gives both modes and the three-state arcs, the unit tests 3.6 of 3, the hd characterisation 11.7 of 17, the fit with the driver's signoff 7.0 of 8, and the pad's signoff deck 7.7 of its 30 minutes. The bands of the line bench cost 37 s of wall and 68 CPU seconds a corner on 2 cores (`ketline driver --part line` at tt_027 under `taskset -c 0,1`: 60 s at fe8717d, 97 s at 073eae9, on this machine), and the driver's signoff runs the line bench four times (two corners and the Z0 fault's two). The held-output test of ebufn_2 runs six plain decks at tt_027 among the tests of what was written, and the enable arc's two short transients took 25.9 CPU seconds at tt_027 against 38.4 for its three-phase one.

The runs below were made on the earlier machine (8 MB L3, 2.0 GHz), whose times are two to three times these.

Clean clones with an empty HOME on that machine, each alone on it, 2026-12-22: 61c90c4 on 8 cores and then under `taskset -c 0,1`.

| step | budget | `taskset -c 0,1`: wall | CPU | 8 cores: wall | CPU |
|---|---|---|---|---|---|
| set-up | 2 | 57 s | 0.9 | 51 s | 0.8 |
| `ketline pad`: netlist, merge, PAD, drives, pins, reduction and both modes' tables at tt_027 | 20 with tau and the three-state arcs | 809 s | 25.7 | 367 s | 37.6 |
| unit tests (858) | 3 | 343 s | 4.6 | 308 s | 3.0 |
| hd characterisation at tt_027 | 17 | 1087 s | 24.1 | 415 s | 39.1 |
| device fit at tt_027 and ss_125 | 8 with the driver's signoff | 15 s | 0.4 | 15 s | 0.5 |
| `ketline pad` again, every point cached | | 10 s | 0.3 | 10 s | 0.6 |
| pad tau at tt_027, both modes, with the pad cached once more | in the pad's 20 | 335 s, beside the next row | 9.2 | 217 s, beside the next row | 16.5 |
| tests of what was written | | 139 s, beside tau | 0.4 | 155 s, beside tau | 0.4 |
| `signoff run signoff/cells.toml` | 2 | 20 s | 0.6 | 10 s | 0.5 |
| `signoff run signoff/driver.toml` | in the fit's 8 | 318 s | 10.2 | 148 s (418 to 566 s), beside `make check` | 14.4 |
| `signoff run signoff/pad.toml`, in the background | 30 | 1064 s (866 to 1930 s) | 17.4 | 1144 s (418 to 1562 s) | 19.1 |
| nets, OpenSTA and the paths (not built yet) | 10 | | | | |
| whole run | 52 minutes on 2 cores | 2994 s (49.9 minutes) | 93.8 | 1563 s (26.0 minutes) | 132.7 |

On 2 cores the pad's signoff holds one core from 866 to 1930 s while the unit tests and the hd characterisation take the other, and the run ends 2.1 minutes inside the architecture's 52 and 10.1 inside CI's 60. On 8 cores the pad's signoff is the run's critical path: `make check` ends at 1384 s, and the deck, one serial ngspice run from the moment the library exists, ends at 1562 s. Alone on an idle core the same deck (`signoff run signoff/pad.toml --only arcs` on the library of d301b02) took 1,024 s over its 13 transients, each 41 to 124 s. An 8-core run therefore cannot end before about 60 s of set-up, 350 s of `ketline pad` and that deck.

Against the 2-core run of bfbbd48 (3090 s, 97.0 CPU-minutes, the same machine alone), the doubled weak-mode fall window of 8f5d7f6 took the cached `ketline pad` from 75 s to 10 s, and the weak rise's finer tau of ab05d99 (about 60 CPU s a run on the reduced netlist instead of 16 to 40) did not show against the run-to-run scatter; the pad's table, tau and cached runs took 35.2 CPU-minutes against 37.9. On this machine the CPU of one step varies by up to a factor of two between runs (the hd characterisation took 27.5 CPU-minutes on 8 cores in the run of 2872769 and 39.1 in this one), so a difference of a few per cent between two runs is not a measurement.

Two runs beside other work show the same steps under load: 7dee54a under `taskset -c 0,1` beside `make full`'s pad at ss_125 on the other six cores for its first 42 minutes passed in 3201 s, its `ketline pad` 13 % slower than alone; and 8f5d7f6 on 8 cores passed in 2792 s, the extra 20 minutes being its tau's fall-back to the unmerged extraction (section "Pad netlist: merged fingers and reduction").

On that machine, against the architecture's budget, the pad with tau took 35.2 of the 20 CPU-minutes that it gives both modes and the three-state arcs, its signoff deck 17.4 of its 30 minutes, and the hd characterisation 24.1 of its 17. The three-state enable tables would cost about as much as four OUT to PAD tables (a probe of one point, `signoff/pending`), which the 10 minutes left inside CI's 60 on 2 cores would not hold without savings elsewhere; the nets, OpenSTA and the paths have their 10 CPU-minutes unspent.

The merge's share of the whole run was measured by two more 2-core CI runs side by side on the same machine (2026-12-21, clean clones, empty HOME): db88426, the last commit before the merge, under `taskset -c 0,1`, and 25d18c1 under `taskset -c 2,3`. Each slows the other somewhat, so both take longer than a run alone.

| step | db88426: wall | CPU | 25d18c1: wall | CPU |
|---|---|---|---|---|
| set-up | 49 s | 0.8 | 49 s | 0.8 |
| `ketline pad` | 562 s | 18.3 | 379 s | 12.1 |
| unit tests | 340 s (789 passed) | 4.8 | 373 s (820 passed) | 5.0 |
| hd characterisation | 1113 s | 27.0 | 975 s | 30.6 |
| tau beside the tests of what was written | 228 s and 207 s | 5.1 and 1.0 | 161 s and 159 s | 3.7 and 0.4 |
| `signoff run signoff/driver.toml` | 211 s | 6.8 | 264 s | 8.5 |
| `signoff run signoff/pad.toml`, in the background | 925 s (612 to 1537 s) | 15.3 | 456 s (429 to 885 s) | 7.6 |
| whole run | 2537 s (42.3 minutes) | 79.8 | 2235 s (37.3 minutes) | 69.5 |

The pad's three steps took 38.7 CPU-minutes before the merge and 23.4 after it in these runs, 0.60, and the whole run 5.0 minutes less. The driver's signoff of db88426 ran after the other run had ended and so had both of its cores to itself, which is why it took less.

What left CI runs in `make full`: the hd cells at ss_n40, ff_n40 and ss_125, the pad with its tau and signoff at ss_125, and the device fit at the eight corners besides tt_027 and ss_125 (section "Make full").
