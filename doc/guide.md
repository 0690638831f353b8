# ketline user guide

ketline writes Liberty for the sky130 hd cells of an output path from its own ngspice runs, on the very netlists that signoff simulates, and checks every written table against fresh simulations and against the kit's own tables. It also fits the nth-power law to the driver devices of the pad, plays the law back on a line and compares the reference paper's line-driver model (staircase, lumped crossing, matched width and short-circuit energy) with ngspice. The cells are those of the design under test and of the mapping test: `sky130_fd_sc_hd__buf_8`, `inv_1`, `dfrtp_4`, `a2bb2o_1`, `ebufn_2` and `conb_1`. It characterises the `sky130_fd_io__top_gpiov2` pad in its strongest and its weaker drive mode on a netlist extracted from the kit's layout and writes its Liberty. The flow goes on to the pad's three-state arcs, the board nets and the path comparison; what is not built yet stands in `signoff/pending`.

## Flow

A characterisation run takes each cell at each corner through these steps:

1. `signoff extract` writes the cell's netlist with its extracted capacitances (`parasitics = "c"`) to `build/extracted/`.
2. The kit's hd Liberty of the nearest corner gives the cell's pins, functions, supply pins and area, and the library header. No number of its tables is used.
3. A copy of the cell whose output is held at half supply gives the drive resistance of each side once the output has settled, and the weaker side sets the load index and every run's length.
4. Where an arc passes at several side states, each is run at one point and the slowest is kept.
5. The arc bench runs one transient for each input slew, with one copy of the cell for each load, and measures every edge of every copy.
6. The grid is refined until the table holds between its points (see below).
7. The pin capacitance bench measures the charge that each input draws over a full swing.
8. For a flip-flop, the constraint bench searches each setup, hold, recovery, removal and pulse width.
9. `build/liberty/ketline_hd__{corner}.lib` is written with every cell whose tables hold between grid points.
10. Where the kit ships the corner, `signoff run signoff/cells.toml --only reference` judges the libraries against the kit's tables (see below), and the cell that it names furthest from the kit is left out of a failing corner until the corner passes.
11. `build/report/characterise.md` summarises the run.

Each arc, each cell's capacitances and each constraint table is a task of its own. One worker process a core serves the tasks, and each worker keeps its libngspice and the last circuit it loaded, so the next task on the same bench (another arc of the same output, another constraint table of the same flip-flop) runs without parsing the models again. An idle worker takes a task of its own circuit first, then one whose circuit no other worker holds. A worker ends with the command that started it, so a run that is stopped or killed leaves no worker running, and a worker that dies mid-task fails that task by name and is replaced. The run prints each worker's peak memory at the end.

## Running

| command | what it does |
|---|---|
| `make run` | sets up `.venv`, characterises the hd cells and the pad at tt_027, fits the driver devices and runs signoff on every configuration of `signoff/` |
| `make check` | sets up, runs the tests, characterises the hd cells and the pad at tt_027, fits at tt_027 and ss_125, measures tau beside the tests of what was written, maps the counter of `tests/cases/mapping/` onto every written library with Yosys, and checks `signoff/pending` |
| `make full` | characterises the hd cells at ss_n40, ff_n40 and ss_125 and the pad at ss_125, runs the tests of what they wrote and signs them off with the configurations of `signoff/full/`, the device fit and line driver at every corner among them |
| `ketline characterise --corners C1,C2 --cells CELL1,CELL2` | a chosen subset; `--jobs N` sets the workers (by default one for each core that the command may use, so `taskset` counts), `--no-cache` runs every point again |
| `ketline corners` | prints the corner table |
| `ketline pending` | prints `signoff/pending` and fails on a row that may not stand there |
| `ketline kit-gap` | delays at one point for each netlist and model variant, beside the kit's |
| `ketline fit` | sweeps the pad's driver units and fits the nth-power law at tt_027 and ss_125, where `signoff/driver.toml` runs (`--corners` for others; `make full` fits every corner) |
| `ketline driver --corner C` | the fit, its playback on a line and the line-driver comparison at one corner, printing the figures that signoff judges (`--part playback`, `line`, `matched` or `energy` for one of them) |
| `ketline pad` | extracts the pad netlist when it is missing and writes it again with its parallel fingers merged, measures the pad's drive, pin capacitances and OUT to PAD table of DM = 3'b110 at tt_027 (`--corners` for others), writes its Liberty, checks the tables between grid points and tt_027 against the kit's table; `--tau` adds tau into 30, 50 and 75 Ohm |
| `ketline pad-settings` | runs every pad bench at tt_027 and ss_125, three loads and three slews, under the reference transient setting and a cheaper one, and writes each value's move to `build/report/pad/settings.md` |
| `ketline char-moves REFERENCE CANDIDATE` | compares two characterisations (their `build/char/CORNER` folders) at the index points both ran and writes each cell's worst move to `build/report/char-moves.md` |
| `ketline constraint-sweep` | a flip-flop's setup and hold against the clock slew on a 0.24 ps step, with a plot in `build/report/` |

Every step prints a progress line with the cell, the corner and the time taken. The corners are:

| corner | process | VCCD (V) | VDDIO (V) | temperature (C) |
|---|---|---|---|---|
| tt_n40, tt_027, tt_125 | tt | 1.80 | 3.30 | -40, 27, 125 |
| ss_n40, ss_027, ss_125 | ss | 1.60 | 3.00 | -40, 27, 125 |
| ff_n40, ff_027, ff_125 | ff | 1.95 | 3.60 | -40, 27, 125 |
| ss_150 | ss | 1.60 | 3.00 | 150, beyond the models' range |

The device models are the section of `libs.tech/combined/sky130.lib.spice` named by the process, which is what signoff simulates.

CI builds one corner of the whole chain, tt_027, where the kit ships tables for both the hd cells and the pad, so both comparisons with the kit run in CI. The device fit, its playback and the line driver run at tt_027 and ss_125 in CI (`signoff/driver.toml`). The hd cells at ss_n40, ff_n40 and ss_125 and the pad at ss_125 run in `make full`, and each is signed off there by its configuration in `signoff/full/`. The tests of what was written (`pytest -m built`) read the corners that the run built: tt_027 by default, and `--built-corners` names others, as `make full` does.

## Decks and sessions

The benches are plain ngspice decks in `decks/`, filled with Python's `string.Template`. A missing placeholder value is an error, never an empty string.

A session loads one bench circuit into one libngspice and runs its points one after another, each point being a list of `alter` commands, an analysis and a set of measurements. A process holds exactly one libngspice, so each worker is a process of its own, with its own run folder under `build/run/` and a `.spiceinit` there that keeps ngspice from reading your own. ngspice runs on one thread (`set num_threads=1`).

Every transient carries TMAX, and every run is bounded by a count of accepted time points, checked while it runs. A run that passes its count is stopped and fails. The bound is four times the run length over TMAX plus 5,000 points, and `build/report/characterise.md` gives the largest share of it that a run used. A run that ngspice aborts, a measurement that finds no crossing in its own window, and an output that has not reached its final rail (within 1 % of the supply) at the end of its window each raise an error that names the deck, its cell, arc and corner, and the point. Nothing is written for such a point, and the run fails.

## Cache

Measured values are cached under `build/cache/`. The key is the SHA-256 of the rendered deck, the point's ordered commands and measurements, the code of the measurements, its bound, the content of every file the deck reaches through `.include` and `.lib` (following only the named section of a library), the `.spiceinit` text and the ngspice version. A changed point, measurement, model file, option or simulator therefore runs again. The circuit of a session is only parsed when a point misses, so a run that hits throughout takes seconds. Delete `build/cache/` or pass `--no-cache` to start afresh.

## Bindings

The binding to `libngspice.so` is InSpice 1.5. InSpice 1.6 cannot be imported on Python 3.11, because its sources use f-string syntax that 3.11 rejects. A ctypes binding with the same interface is the fallback: set `KETLINE_BINDING=ctypes`. Set `NGSPICE_LIBRARY_PATH` if the loader cannot find the library. Both give the same delay on the test bench (`tests/test_spice_session.py`).

## Tables

The input slew index runs from 0.01 to 1.5 ns and the load index from 0.5 fF to the load at which the output slew reaches the library's 1.5 ns limit, computed from the drive resistance, each with 7 points in equal ratios. The input is a straight ramp whose 20 to 80 % time is the index slew, which is the kit's `normalized_driver_waveform`. Delays run from 50 % to 50 %, and slews are 20 to 80 %, as the kit's thresholds say.

Each transient places a rising and then a falling ramp on the related pin. Each edge's window is the ramp plus 1.5 ns plus six times the drive resistance times the largest load, and TMAX is a tenth of the ramp or a hundredth of the window, whichever is larger; ngspice's own step control resolves the edges inside that bound. A phase that measures nothing, such as the clock's falling edge of `rising_edge`, lasts only the ramp plus 1.5 ns.

Between grid points OpenSTA interpolates linearly in both axes, and signoff checks one such point against ngspice to 5 % or 2 ps. The characteriser therefore simulates every midpoint of the grid (geometric means in both axes) and compares it with the table. Where a midpoint misses 60 % of that bound, its interval is split, and the new midpoints are simulated, for up to four rounds. A midpoint that lies off the grid in both axes splits each axis along which a straight line between the measured points beside it, at the midpoint's own slew or load, misses too. Where neither line misses, the error lies across both axes, and both are split. A table bent along its loads alone therefore gains loads and keeps its slews. A cell whose table still misses the full bound at a midpoint is left out of the library, and the miss is reported with its measured values.

Input pins get `rise_capacitance` and `fall_capacitance` from the charge they draw over each full swing, divided by the supply, and `capacitance` is their mean. The bench runs at a 0.1 ns slew with 5 fF on the output and the side inputs at the arc's side state, so the output switches. An input with no combinational arc of its own (the flip-flop's pins) is measured with the other inputs low and the clear released. The output of `ebufn_2` is measured the same way with its driver off (TE_B high, A low).

## Arc kinds

| arc | stimulus | tables |
|---|---|---|
| combinational | the related pin rises, then falls, at the index slew | cell_rise, cell_fall and both transitions |
| `rising_edge` (CLK to Q) | the clear is released, then two rising clock edges load a 1 and a 0 | all four |
| `clear` (RESET_B to Q) | a clock pulse loads a 1 while Q is also pulled to the supply through 100 Ohm, the pull lets go 50 ps before RESET_B falls | cell_fall, fall_transition |
| `three_state_enable` (TE_B to Z) | each edge in a transient of its own, with Z held at the other rail through 100 Ohm from the operating point until 50 ps before TE_B falls, so that the cell's inner nodes start settled | all four |
| `three_state_disable` (TE_B to Z) | Z is held at half supply by an ideal source, and the delay runs from TE_B's 50 % point to the driver's current falling to 10 % of its on value; the transition is the 90 to 10 % fall of that current | all four, the same for every load |

The disable arc, like the kit's, does not depend on the load, because the output does not move when its driver lets go. cell_rise is the output leaving 0 and cell_fall the output leaving 1, as Liberty names them. signoff does not simulate disable arcs; `tests/test_three_state.py` checks them against a plain ngspice deck with the same definition. signoff's arcs check starts the enable runs from a Z that floats at the operating point, which leaves the node between the enable and data PMOS of `ebufn_2` unsettled. Where that moves an enable entry past the bound, the item stands under a `tool:` row of the pending list, and `tests/test_three_state.py` holds both enable tables, delay and transition, to a plain deck with Z held from the operating point at six points of tt_027, ss_n40 and ss_125, within 5 % or 2 ps.

`sky130_fd_sc_hd__a2bb2o_1` gets one arc for each input without `when`, at the side state whose slower edge is slowest. The spread between side states at one point of the grid is in `build/report/characterise.md`. For A1_N and A2_N it reaches 24 % in cell_fall at a slew of 0.122 ns and the middle load, and more at the smallest slews, which asks for arcs with `when`; until they are written, the single slowest arc is pessimistic for max and optimistic for min delay, and the pending list says so. `sky130_fd_sc_hd__conb_1` has its pins and functions and no timing.

## Constraints

Every constraint is measured from the 50 % point of one pin to the 50 % point of the other, with 5 fF on Q, over the slews 0.01, 0.5 and 1.5 ns of both pins. A point works when Q reaches its new level with a CLK to Q (or RESET_B to Q) delay at most 10 % above that of a reference copy whose constrained edge lies 2.5 ns away (a pulse 3.5 ns wide), and ends within 10 % of the supply of that level.

| table | what is searched |
|---|---|
| setup (rise and fall) | the least time by which D leads the rising clock edge and is still loaded |
| hold (rise and fall) | the least time by which D trails the clock edge and the old level is still loaded |
| recovery | the least time by which RESET_B's release leads the clock edge and D is still loaded |
| removal | the least time by which RESET_B's release trails the clock edge and Q stays clear |
| min_pulse_width, CLK high and low | the narrowest clock pulse after which D is loaded |
| min_pulse_width, RESET_B low | the narrowest low pulse that clears Q and leaves it clear |

A pulse narrower than its ramp is a triangle that still crosses 50 % at both ends, so its width is kept at every slew. The search runs nine copies in one transient: eight offsets and the reference, whose constrained edge lies 2.5 ns away (a pulse 3.5 ns wide). The first round spreads the eight offsets over -1.5 to 2 ns (0.01 to 3 ns for pulse widths), and the table fails if the span holds no working offset or no failing one. Each later round spreads them strictly inside the interval where the copies changed from failing to working, since a point right on the boundary can change its verdict between transients whose other copies set other time steps. Three rounds give a step of 6.2 ps, and the table takes the working end. A grid point after the first searches 0.2 ns either side of a guess from the points already found (the step along a row, or the row above moved by the step between rows) in two rounds, and falls back to the full search when the answer lies outside. The constraint deck runs at `reltol=1e-3`, since the answer is a step of several ps; `tests/test_constraint_simulation.py` checks one setup time in a plain deck at `reltol=1e-4`. Recovery and removal start from the operating point with the clear asserted and D high, so the latches are settled when the clear is released; every other search first releases the clear and, where it starts from a 1, loads it with one clock pulse.

`ketline constraint-sweep` runs the same search on one point at a time over a narrower span and one more round, for a step of 0.24 ps, at several clock slews. It gives two boundaries: where Q first ends at its new level, and where it also meets the 10 % delay criterion. Where the two bend together, the shape of a table comes from the cell and not from the criterion.

## Comparison with the kit

Where the kit ships a corner within 2 C and 5 mV (tt_027 in CI, ss_n40 and ff_n40 in `make full`), signoff's reference check takes the median error of every delay and slew entry of the corner's library against the kit's tables, each divided by the kit's value, and names the cell furthest from the kit. The project does not compute that median itself. After writing the libraries, `ketline characterise` runs the check alone (about 15 s) with the configuration that names the corner, `signoff/cells.toml` for tt_027 or `signoff/full/cells.toml` for the corners of `make full`, and where a corner fails it leaves out the cell that signoff names, writes the library again and runs the check once more, until every corner passes or has no cell left. Each cell left out this way stands in `signoff/pending` under that configuration's name, as `cells:liberty:CELL/CORNER/present` or `cells-full:liberty:CELL/CORNER/present`, with signoff's figures: the corner's median with the cell and without it, and the cell's own median over its rows of signoff's `build/signoff/NAME/models/reference.CORNER.csv`. The per-cell medians of `build/report/characterise.md` come from the same table. A corner with no cell left gets no library, and its `lib` must then be dropped from its configuration. A corner that no configuration names, or that two name, is refused before anything runs, since its library would be judged never or twice.

The gap is not in the characterisation: where signoff simulates the written tables again, they agree with its ngspice runs. It lies between ngspice on the kit's models and the kit's tables, and it differs by device and corner. `ketline kit-gap` shows at one point how the gap of buf_8 and inv_1 moves with RC extraction, with the `libs.tech/ngspice` models and with the schematic netlist. The figures are in `doc/results.md`.

## Device fit

The pad's strong output stage is a row of unit transistors, and the closed-form line-driver model of "Some Aspects on Modeling and Characterization of Deep Submicrometer CMOS Gates Driving Lossless Transmission Lines" (section on the nth power law MOSFET model) describes each with the law of Sakurai and Newton:

| region | current |
|---|---|
| saturation, V_DS >= V_Dsat | I_D = (W/L) B (V_GS - V_T)^n (1 + lam V_DS) |
| linear, V_DS < V_Dsat | I_D = I_Dsat (2 - V_DS/V_Dsat) V_DS/V_Dsat |
| | V_Dsat = K (V_GS - V_T)^m |

`ketline fit` finds the units in the kit's netlist of `sky130_fd_io__top_gpiov2` by walking its hierarchy to the strong pull-down and pull-up stages (`sky130_fd_io__com_pddrvr_unit_2_5` and `sky130_fd_io__gpio_pudrvr_unit_2_5`, each a g5v0d10v5 device of W = 5 um, L = 0.6 um, m = 2), and fails by name if either is missing. `decks/device_sweep.sp` holds one unit of each kind with its source and bulk grounded, and `.dc` sweeps |V_GS| and |V_DS| from 0 to VDDIO in 0.1 V steps, once on that grid and once on a grid offset by 0.05 V in both. A sweep with a missing point, a value that is not a number or a current that flows the wrong way fails with the unit and the corner named.

lmfit fits B, n, K, m, lam and V_T to the first grid alone. Each point's error counts as a share of I_on (the current at V_GS = V_DS = VDDIO), so the fit is closest at full gate drive, where a line driver's plateaus are set. The offset grid never enters the fit and gives the reported error in two forms: relative to ngspice where V_GS is at least 0.5 V above the fitted V_T, and in per cent of I_on below that. The devices are swept at the corner's temperature from the corner table, which is written into each parameter set. The 150 C option is fitted and marked as extrapolated beyond the models in its file, its plots and the table.

| output | contents |
|---|---|
| `build/fit/CORNER.json` | the units, the law of each, I_on, the check errors, the temperature |
| `build/report/fit/CORNER_nfet.png`, `CORNER_pfet.png` | I_D against V_DS at five gate voltages, ngspice points and fitted lines, and the offset grid's errors beneath |
| `build/report/fit.md` | the parameters of every corner |

Below V_DS = 0 the law carries on in its linear form with the channel-length term held at 1. Taken as written, 1 + lam V_DS changes sign at -1/lam, which gave ngspice a second operating point with the output near 11 V.

## Playback on a line

`ketline driver` plays the fitted law back in ngspice. `decks/inverter_line.sp` places, for each case, an inverter of the kit's transistors (m = twice the number of units) and an inverter whose pull-up and pull-down are the fitted law as B sources, each driving its own lossless line (a T element whose Z0 and T_D come from the deck's own `.param` expressions of L_t and C_t) with 0.1 pF at the far end. The input ramps in a quarter of T_D. The cases are three lines (30 Ohm and 0.5 ns, 50 Ohm and 1 ns, 75 Ohm and 2 ns), three stage widths (4, 12 and 28 units) and both output edges, all in one transient. The near end is sampled three quarters into each round trip, at t0 + (2k - 0.5) T_D for k = 1 to 4, where t0 is the instant it leaves its initial level by 2 % of VDDIO. The figure is the worst difference between the two inverters' plateaus, in per cent of the transistor inverter's swing at that plateau.

`signoff/driver.toml` runs `ketline driver` at tt_027 and ss_125 as four `[[bench]]` commands, `--part playback`, `line`, `matched` and `energy`, each of which fits the devices afresh under the corner's header. A part that cannot run then leaves the other's figures standing. signoff's header sets the models, the temperature and `vddio`, and the command refuses a corner whose process, temperature or VDDIO differ from the corner table. Its `[[spec]]` row holds the playback error to 5 %. The `[[fault]]` `tests/faults/fit_temperature.patch` sweeps the devices at 27 C on the 125 C corners, while the playback's transistors stay at the corner's temperature, and must fail that row. `signoff/full/driver.toml` holds every corner but the 150 C option and is run by `make full`. Each `[[spec]]` row is an accuracy gate: `ketline pending` fails on a row of the pending list that names one. The one exception is a row whose `out_of_reach` names at least three records of attempts, signoff's form for a figure measured and unmet. Its pending row must begin with 'unmet:' and give the figure, and the line driver's `crossing` row is the only such row.

## Line-driver model

`src/ketline/line/` holds the closed-form near end of an inverter of the fitted pad devices driving a lossless line whose far end holds 0.1 pF, from the reference paper's sections on the CMOS inverter driving a lossless transmission line, on the capacitive approximation and on the matching condition. A line is given as (L_t, C_t), and `line_parameters` is the only function in the model that turns it into Z0 and T_D. The decks compute their own from the same `.param` values.

| quantity | model |
|---|---|
| first wave V1 | eq. (6) |
| later waves V_k, device saturated | eq. (7), with V1 replaced by the sum of the earlier waves |
| later waves V_k, device linear, P_(k-1) <= 1, the term eq. (9) drops at most 1 % of V_k | eq. (9) |
| later waves V_k, device linear, otherwise | eq. (8) solved with the whole fitted law |
| plateau after step k | twice the earlier waves plus V_k |
| plateaus with lambda = 0 | (2k - 1) I_ps1 Z0, eq. (10), reported only |
| rising edge of each step | V0(t) of eq. (5) |
| matched width | eq. (15), in units of the fitted device |

The region of each step is decided by the condition before eq. (8), applied to the first step as well with an empty sum. Eq. (9) linearises the linear-region current about V_k = 0, which only lies in the linear region when P_(k-1) <= 1. Where P_(k-1) > 1 the device is still saturated at V_k = 0 and enters the linear region on the way to V_k, so eq. (8) is solved directly instead. Eq. (9) drops the term Z0 I_ps1 (V_k / V_dsp1)^2 of eq. (8), which to first order makes V_k high by Z0 I_ps1 V_k / (V_dsp1^2 (1 + 2 Z0 I_ps1 (1 - P) / V_dsp1)) of itself. Eq. (9) is used only where that share is at most 1 %, a fifth of the plateau limit, and eq. (8) is solved elsewhere. The share is large just below P = 1, where the current's slope at V_k = 0 is near zero, so the linearisation holds the current near I_ps1 through a step that takes V_DS well into the linear region. The printed eq. (9) has 4 I_ps1 (1 - P) / V_dsp1 in its denominator and leaves out Z0. Linearising eq. (8) gives Z0 I_ps1 (2 - P) P / (1 + 2 Z0 I_ps1 (1 - P) / V_dsp1), which is what the model uses. The rising edge uses the PMOS law and the falling edge the NMOS law, both as swings from the start level.

### Comparison with ngspice

`ketline driver` runs the comparison after the playback. Each case is an inverter whose p and n widths are the same share W/W_M of their matched widths from eq. (15), driving a T element (`rel=10 abs=10`, `.option method=gear`) with 0.1 pF at the far end. A second copy of the same inverter drives a capacitor of C_t plus 0.1 pF. One transient holds every width, Z0 and edge of one T_D and ramp on the grid, and every width and Z0 of one T_D, ramp and edge in the bands, so a corner runs 22 transients on its workers. The bands have a transient for each edge because all 32 cases of one band transient stalled the time step at ss_125.

| points | W/W_M | Z0 (Ohm) | T_D (ns) | tau / T_D |
|---|---|---|---|---|
| grid, gated | 0.2, 0.3, 0.5, 0.75, 1.0, 1.2 | 30, 50, 75 | 0.5, 1, 2 | 0.1, 0.25, 0.5 |
| first band, gated | 0.4, 0.58, 0.65, 0.9 | 35, 40, 45, 60 | 0.75, 1.5 | 0.1, 0.2 |
| second band, gated | 0.45, 0.55, 0.62, 0.7, 0.8 | 38, 55 | 1.2 | 0.15 |
| drift, reported only | as the grid | as the grid | 1 | 1.2, 1.5, 1.8 |

The bands lie between the grid's widths, where the later steps start near the edge of saturation. None of these points is used by the fit. Plateau k is sampled at t0 + (2k - 0.5) T_D for k = 1 to 6, where t0 is the instant the near end leaves its initial level by 2 % of VDDIO.

| figure | how it is measured | limit |
|---|---|---|
| plateau error | model plateau against ngspice, in per cent of the ngspice swing | 5 % |
| step time | when the near end leaves plateau k - 1 for step k by 2 % of VDDIO, from t0; the model's step leaves 2 (k - 1) T_D after its own wavefront, delayed by V0(t)'s time to reach that share of the step | 5 % of the ngspice time or 2 ps |
| crossing | when the lumped copy reaches the line's plateau k, from t0, against (2k - 1) T_D, where the plateau is at most 0.9 VDDIO | 5 % or 2 ps, unmet |
| predicted crossing | the same crossing from the start of the input ramp, against the fitted law's charge into the lumped node | 5 % or 2 ps |

Steps under 5 % of VDDIO are not timed. The step-time and crossing figures are printed as the error divided by its limit, so 1 is the limit.

The crossing row is the paper's capacitive approximation: a gate that drives C_eq = C_t meets its line's staircase at (2k - 1) T_D. It holds for a driver of constant current, and it does not hold within its limit for these devices (`doc/results.md`, "Line driver"). The lumped node's current follows the node's own V_DS through lambda and the linear region, while the line holds the driver at each plateau's V_DS for a whole round trip. No origin taken from the line brings it within its limit. The row therefore stands in `signoff/pending` as unmet, with its attempts recorded in `doc/attempts/` and named by the row's `out_of_reach`.

The predicted crossing integrates the fitted law's current into the lumped node, with the input ramping and the device's V_DS taken from the node's own voltage, until it holds the plateau's level. The node holds C_t, the far-end 0.1 pF and the drain capacitance of both devices. While the input moves, the gate-to-drain capacitance of both devices takes its charge out of the node. Both capacitances come from an ac run of one unit of each device at the corner (`decks/driver_capacitance.sp`, drain at VDDIO/2, gate at either input level). With lambda = 0, no device capacitance and a device that saturates at once, the prediction is the paper's (2k - 1) T_D plus the charge lost while the input ramps divided by I_ps1, which a test checks. The report also gives the crossing predicted without the device capacitances.

### Outputs

| output | contents |
|---|---|
| `build/driver/CORNER/line.json` (or `$SIGNOFF_DIR/line.json`) | every case: widths, t0, ngspice and model plateaus, the equation of each step, step times, crossings |
| `build/report/line/CORNER.md` | the worst of each figure with its case, the equations used and the sweep against tau / T_D |
| `build/report/line/CORNER_staircases.png` | ngspice and model near ends at the worst case, a typical one and one that uses the linear region |
| `build/report/line/CORNER_crossing.png` | a line and its lumped copy, with the lumped crossings, (2k - 1) T_D after t0 and the predicted crossings |
| `build/report/line/CORNER_drift.png` | the worst plateau error and both crossing errors against tau / T_D, gated and reported |

The inverter's widths belong to the point: they are the share W/W_M of the matched widths at the Z0 that names the point, so the decks take nothing from the model's own Z0. `signoff/driver.toml` holds the four figures to their limits as `[[spec]]` rows `staircase`, `step_time`, `crossing` and `crossing_predicted` of the `line` bench. Its `[[fault]]` `tests/faults/z0_swapped.patch` computes Z0 as sqrt(C_t/L_t) in `line_parameters` and must fail the staircase row, since the decks keep their own Z0. A figure that no gated case holds is not printed, so signoff fails its row for want of a value.

## Matched width and short-circuit energy

`ketline driver --part matched` sizes each inverter from eq. (15) with the fitted laws, W_PM for the PMOS and W_NM for the NMOS, at Z0 of 30, 50 and 75 Ohm (Z0 from `line_parameters`). It also sizes it by the linear-region rule of "CMOS Sizing Rule for High Performance Long Interconnects" (section I): the width whose device, fully on with VDD/2 across it, passes VDD/(2 Z0) by the fitted law in whichever region the law puts it. Where V_Dsat at full gate drive lies below VDD/2, that width equals eq. (15). One transient holds, for each Z0 and edge, the inverter at half, once and 1.2 times the matched width and at the linear rule's width, each on a 1 ns line with a 0.25 ns ramp and 0.1 pF at the far end. The matched width passes when the near end is within 5 % of VDDIO of its final level from 2 T_D + tau + 3 Z0 C_far after its first wavefront to the end of the run, 13 T_D later.

`ketline driver --part energy` measures the short-circuit energy on the stated point: tt_027, 50 Ohm, T_D = 1 ns, tau = 0.25 ns, W/W_M of 0.2, 0.3, 0.5, 0.75, 1.0 and 1.2. The input rises and the output falls from a line that the operating point charged to VDDIO. A zero-volt source on each PMOS's source reads that terminal, and a second on its gate reads the gate charge.

| quantity | how it is found |
|---|---|
| reference energy | VDDIO times the integral over the input ramp of the PMOS's own `id` (`@m.xNAME.msky130_fd_pr__pfet_g5v0d10v5[id]`), which holds no capacitive term |
| the paper's own quantity | VDDIO times the positive area of the PMOS source-terminal current over the ramp, for comparison with the paper's Table 1 |
| t_n, t_s, t_p | the input at V_Tn, t_n + 0.65 (t_p - t_n) (eq. (20)), the input at VDD - abs(V_Tp) |
| I_p,max | the fitted PMOS law at t_s, with V_SD the output's fall so far from eq. (5) with the NMOS driving |
| I_GS1, I_GS2 | C_GS times VDD / tau (eq. (19)), C_GS of one PMOS unit from an ac run at the middle of the linear phase (t_n to t_s) and of the saturated phase (t_s to t_p), times the units |
| model energy | eq. (21): VDD / 2 (t_x (I_p,max - I_GS1) + t_y (I_p,max - I_GS2)) K_a, with t_x = (I_p,max - I_GS1) theta (t_p - t_n) / I_p,max and t_y = (I_p,max - I_GS2) (1 - theta) (t_p - t_n) / I_p,max |

The printed t_x and t_y read (I_p,max - I_GS) / (theta (t_p - t_n)), which is not a time. They are the bases of the triangle's parts above I_GS, so the slope I_p,max / (theta (t_p - t_n)) is restored. A side whose I_GS exceeds I_p,max adds nothing.

The reference holds no capacitive term, so the gated model is eq. (21) without I_GS as well. At the stated point I_GS1 and I_GS2 are about as large as I_p,max (`doc/results.md` gives the run), so eq. (21) with them predicts the paper's own quantity, the positive area of the source current, and not the channel's. That form is reported beside it, with its own K_a.

K_a is fitted by least squares on W/W_M = 0.5 and 1.0 only, and the error of K_a times eq. (21) against the reference is held at 0.2, 0.3, 0.75 and 1.2 to the bound of the README, 59 fJ, at tt_027. The other corners print the same figure with their own K_a, as a stretch row of `signoff/driver.toml` that gates nothing.

| output | contents |
|---|---|
| `build/report/line/CORNER_matched.md`, `CORNER_matched.png` | the widths of both rules, the settling of each run and the near-end waveforms |
| `build/report/line/CORNER_energy.md`, `CORNER_energy.png` | K_a, each width's reference, model, error, the paper's quantity, eq. (21) with I_GS and the paper's Table 1 |

`--fit build/fit/CORNER.json` takes the laws from a fit that `ketline fit` wrote instead of fitting afresh, for a quick look; a missing or garbled file fails with its path named. signoff always fits afresh under its own header.

## Pad

The pad is simulated on a netlist extracted from the kit's own layout of `sky130_fd_io__top_gpiov2`, because the kit's schematic lacks the layout's wiring and is 32 to 40 % faster than the kit's Liberty. `ketline pad` builds it when `build/netlists/sky130_fd_io__top_gpiov2.spice` is missing (`python -m ketline.pad.netlist` builds it alone):

| step | what is done |
|---|---|
| extraction | Magic with the kit's `sky130A.magicrc` loads the cell from the kit's `mag` folder, flattens it and extracts capacitance with coupling kept and no resistance (`decks/magic_extract.tcl`); its files go to `build/netlists/magic/` |
| ports | the flat netlist is wrapped as `sky130_fd_io__top_gpiov2` in the port order of the kit's schematic subcircuit |
| islands | metal islands that touch no device or port are removed by the star-mesh transform of their capacitors, which is exact for a capacitor network; parallel capacitors are merged and zero-valued ones dropped |
| ESD nfets | the two `sky130_fd_pr__esd_nfet_g5v0d10v5` of the input path (W = 5.57 um) are mapped to a copy of the kit's device whose bin starts at 1 um instead of 17.495 um, written at build time |
| fingers | `ketline pad` writes a second netlist, `build/netlists/merged/sky130_fd_io__top_gpiov2.spice`, in which MOS fingers of one model, W, L and other parameters, gate, bulk and pair of diffusion nets are one device with `m` and `mult` set to their count (1,799 MOS devices become 961); each net keeps the fingers' total junction area and perimeter |

A missing or unreadable `.mag` file fails with its path named, and a test holds the MOS count per model of both netlists to the schematic's, counting each device `m` times. The merge refuses a device that already carries `m` or `mult` and a parameter without a value, naming the device. With capacitance only, fingers in parallel sit between the same nodes, so the merge is exact for fingers of equal junction areas and exact to first order for unequal ones, whose junctions sit behind their own series resistances; a test holds two unequal fingers and their merged device to the same current and delay within 1e-4. `mult` equal to `m` keeps a merged device's mismatch spread that of its fingers in a mismatch run. Every pad deck carries `.option klu rshunt=1e12`, because the default solver spends most of each Newton iteration on factorising this netlist and KLU finds no operating point without the shunts. The OUT to PAD table, tau and the drive run at `reltol=1e-3` with each bench's own TMAX, and PAD's capacitance and the input pins at twice their TMAX as well: for each bench, the cheapest setting that `ketline pad-settings` found to move no value by more than 1 % from `reltol=1e-4` at tt_027 and ss_125 (`doc/results.md`).

The pad is characterised in two drive modes, both with SLOW = 0 and OE_N low: DM = 3'b110 (strong pull-up and pull-down) and DM = 3'b010 (a weak pull-up of about 4.8 kOhm at tt_027 and the strong pull-down). The OUT to PAD tables and signoff's pad deck simulate the merged netlist reduced at each corner to the nets that move in either mode. `ketline pad` first runs the merged netlist at the check points of each mode (slew 0.5 ns at the middle load of the mode's index, or at the second, middle and second last loads with `--reduction-loads 3`, as `make full` gives), watching every net, and beside it the unmerged full extraction at the same points. A net that stays within 1 % of VCCD of ground, VCCD or VDDIO through the watched runs of both modes is still and is tied to VSSD, VCCD or VDDIO, which the benches and signoff's bias hold at those levels; a device whose terminals are all still or held by the bench is removed, a capacitor from a moving net to a still one is moved to VSSD, and one between still nets is dropped. A still net between the rails, held by leakage, is kept. A net that is still in each mode but at another level in the other, such as a decoded DM line, moves between the runs and is kept. The reduced netlist is written to `build/netlists/CORNER/sky130_fd_io__top_gpiov2.spice`, which `signoff/parts/pad.toml` names, and the tables' values at the check points of both modes must lie within 0.5 % of the unmerged full extraction's. Where one does not, both tables run again on the unmerged full extraction, which is then written to the same file, and the command says so. PAD's capacitance (OE_N high) and the input pins (every control swung) put the pad in other states than the tables', so those runs and the drives take the merged netlist whole. The merged netlist's own values at the check points must lie within the same 0.5 % of the unmerged full extraction's; where they do not, every run of the corner, the watched runs included, takes the unmerged full extraction instead, so no run is left on a netlist that nothing held to the extraction. tau runs in both modes on the netlist that the tables ran on. Where that is the reduced one, both edges of DM = 3'b110 and the rise of DM = 3'b010 into 50 Ohm (into every Z0 with `--reduction-loads 3`) are also run on the unmerged full extraction, and each tau must lie within the same 0.5 %; the DM = 3'b010 fall is left out, because that run crawls on the unmerged extraction at tt_027, and `signoff/pending` says so; where one does not, tau runs again on the full extraction and the command says so. `build/tau/CORNER.json` names the netlist and holds the check. Both records give the CPU seconds of each part of the run.

`decks/pad_arc.sp` holds one pad with its supplies (VDDIO, VDDIO_Q, VDDA and VSWITCH at VDDIO; VCCD and VCCHIB at VCCD) and its controls held for the mode with SLOW = 0, OE_N low, the input path off (INP_DIS high, ENABLE_INP_H low) and the analog mux off. Each point drives OUT through two full cycles at the index slew and measures the second, since nodes held only by leakage start wherever the operating point puts them. Each edge is given 6 ns, the input ramp and 6 R C to settle, where C is the total load and R the larger of the pull-up's and pull-down's V/I with PAD held at half of VDDIO in an operating point of the corner. The driver's gate reaches its DC level slowly, so a point whose PAD does not come within 2 % of its rail before the next edge, or does not cross its thresholds in its window, is run again with both windows doubled, three runs at most; the last failure names the deck, the point and every window tried.

In DM = 3'b010 each edge is a transient of its own, since the weak rise needs 6 R C of a 4.8 kOhm pull-up (about 1.7 us at 60 pF) and the fall a few ns. A rise point toggles OUT up, down and up and measures the last rise; a fall point toggles it up, down, up and down and measures the last fall. Each edge's window is 6 ns, the input ramp and 6 R C with R its own side's V/I at half swing. The pull-down's gate creeps, so a fall can need more than that to settle within 2 % (9.31 ns after OUT at tt_027, 19.2 pF and a 0.05 ns slew, against a window of 8.73 ns), and every fall is given twice its window. The TMAX of a point is its measured edge's window / 200 with no ceiling, from the undoubled window for a fall, and OUT's waveform carries a corner with no step 6 ns after the measured edge's ramp, so that the step can grow on the slow tail. The rises that are not measured are helped by a 10 Ohm precharge from VDDIO (a behavioural source that is off, with no current and no conductance, outside its PWL control), which is released 6 ns before OUT falls: without it a measured fall would follow a weak rise stepped at the fall's TMAX, thousands of points at the top load. A weak-mode point is bounded at four accepted points for each TMAX of its stop time plus 20,000. A point that does not settle within 2 % before and after its measured edge is run again with its windows doubled, as above.

| quantity | bench |
|---|---|
| drive | in each mode, OUT high and then low, PAD held at VDDIO / 2 by a source, two operating points; V / I of each side sizes the windows |
| PAD capacitance | OE_N high, PAD swung over VDDIO by an ideal source in 1 ns, the charge it draws divided by VDDIO, each edge |
| input pin capacitance | every control pin and OUT swung in turn in one transient (0.5 ns ramps) from its level in the mode to its other rail and back, with every other pin held; the charge through its source over the swing, divided by the swing, each edge. A pin whose current has not settled by the end of its window fails with its name |
| OUT to PAD | cell_rise and cell_fall from OUT's 50 % (of VCCD) to PAD's 50 % (of VDDIO), rise and fall transitions 20 to 80 % of VDDIO |
| between grid points | two off-grid points a corner, the middle of the first slew interval at the middle load interval and the middle of both last intervals; each table's bilinear value there against ngspice, at most 5 % or 2 ps |
| tau (`--tau`) | in each mode, PAD into a resistor Z0 of 30, 50 and 75 Ohm to VSSIO (rising) or VDDIO (falling), 20 to 80 % of the step from its level at the edge to its DC level from an operating point, divided by 0.6, with OUT at a 0.1 ns slew after one short OUT cycle; the edge runs over 60 ns at a 0.1 ns TMAX, or, for the weak rise, whose step of a few tens of mV takes about 0.3 ns, over 12 ns at 20 ps, and an edge that does not pass 80 % in its window fails |

The tau step ends at the operating point because PAD makes most of its step within a few ns and then creeps towards its DC level for tens of ns (the share reached 10 ns after OUT is written beside each tau), so no window length would give a settled level.

The load index is the total load on PAD, as OpenSTA counts it (`report_net` adds PAD's declared capacitance to the net), and runs in seven equal ratios from the measured PAD capacitance plus 0.01 pF to 120 pF in DM = 3'b110 and to 60 pF in DM = 3'b010, so that no weak-mode run, the project's or signoff's, spans more than about 2 us and the nets of a pad in that mode stay within its index; the deck's capacitor is the index less the PAD capacitance, and a total below it fails. The slews are 0.05, 0.5 and 1.5 ns. `ketline pad` runs tt_027 by default and writes `build/pad/CORNER.json`, the library `build/liberty/ketline_io__CORNER.lib`, and with `--tau` also `build/tau/CORNER.json`. A table that misses between grid points fails the command.

The library takes its header (units, thresholds and the voltage_map of all eleven rails) from the kit's pad Liberty of the corner's process and supplies at the nearest temperature (`tt_tt_025C_1v80_3v30` for tt_027, `ss_ss_100C_1v60_3v00` for ss_125), and a test compares it field by field. It holds every pin of the kit's cell, the DM bus included, the measured input pin capacitances, PAD's capacitance with the driver off and one OUT to PAD arc for each mode, with `when` "!OE_N & DM[2] & DM[1] & !DM[0] & !SLOW" and "!OE_N & !DM[2] & DM[1] & !DM[0] & !SLOW", each on its own load index. OpenSTA merges the slews of both arcs on PAD. With the written library and `set_case_analysis` on DM = 3'b110, OE_N and SLOW, OpenSTA reports PAD's DM = 3'b110 transition from the weak mode's table, which fails against ngspice, while the delay to PAD is not affected.

At tt_027 `ketline pad` also compares each mode's OUT to PAD tables with the kit's tables of the same arc and `when` (`sky130_fd_io__top_gpiov2_tt_tt_025C_1v80_3v30.lib`), interpolating the kit's table bilinearly at each of the 168 entries, and divides each error by the kit's value. The median magnitude of all entries must be at most 10 %. Each table of DM = 3'b010 must also lie within 20 % of the kit's table of the same edge (median magnitude), a class bound of twice the pad's with a measured reason: the weak pull-up is a chain of `res_generic_po` that both of the kit's ngspice model sets put about 12 % below the resistance that the kit's own tables imply (`ketline weak-gap`, `doc/results.md`). A swapped rise and fall lands 75 % or more off the kit's. The command fails on any miss; `make check` runs it, so CI holds these gates. `ketline pad-kit` runs the same check again on `build/pad/tt_027.json` alone. The report is `build/report/pad/kit_tt_027.md` with a plot for each mode.

`ketline weak-gap` measures the weak pull-up three ways at tt_027: V / I at half swing from the DC run that `ketline pad` wrote, the slope of the kit's weak rise against the load (its 20 to 80 % slew over ln 4 and its delay over ln 2, from 3.5 to 551 pF), and each `res_generic_po` segment that carries the pull-up's current and its PMOS pair in `decks/weak_pullup.sp` under the combined and the older ngspice model sets. It writes `build/report/pad/weak_gap_tt_027.md`.

## Sign-off and the pending list

`signoff run signoff/cells.toml` judges the libraries: OpenSTA and Yosys read them, the cells do what their functions say, every table agrees with fresh ngspice runs on and between grid points, and the median against the kit's tables is within 10 %. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

`signoff run signoff/pad.toml` judges the pad's library at tt_027 on the netlist that its table was run on (`build/netlists/tt_027/`, reduced where the reduction held) with the same KLU options, and `signoff/full/pad.toml` at ss_125; both take the library's cell, netlist, bias and vectors from `signoff/parts/pad.toml`. signoff's own decks add their options after these (`method=gear reltol=1e-3 trtol=0.15` in its arcs deck), so the pad's cheaper transient setting changes only the project's runs. The supplies, the controls that both modes hold, the analog and ESD ports, the input path's outputs and the tie outputs are `bias`, `legal` holds DM[1], DM[0] and SLOW to the characterised modes and leaves DM[2] free, and the logic check runs a short `vectors` sequence that toggles OUT in DM = 3'b110 and then in DM = 3'b010, 100 ns a step, since the weak pull-up takes PAD's own capacitance to 90 % of VDDIO about 25 ns after OUT. The configuration lists the fault of the weak mode (its rise and fall swapped where the library writer and the kit check read a mode's tables, `tests/faults/pad_weak_swap.patch`) as a `[[fault]]` whose command is `ketline pad-kit`, since signoff's OUT to PAD items stand under the `tool:` row below. Its arcs check loads PAD with the whole index on top of the pad's own capacitance, about 2 pF more than OpenSTA's total for the same entry, so its OUT to PAD items stand in `signoff/pending` as a `tool:` row, and the between-grid check of `ketline pad` stands in for them. Its arcs deck is one serial ngspice run (18 minutes for both modes on the merged and reduced netlist at tt_027, beside other runs on the machine), so CI starts it in the background as soon as `ketline pad` has written the library, pinned to a core of its own (two where the machine has four or more), while `make check` and the other configurations run on every core at nice 10 and so take the pad's cores only while its signoff leaves them idle. On four cores or more, `signoff/driver.toml` runs beside `make check` as well, since the unit tests run in one process and leave the other cores idle.

`signoff/pending` holds a row for every cell, corner, part and fault that is not built or not met, each with its reason. A left-out cell stands as `NAME:liberty:CELL/CORNER/present`, a left-out corner as `NAME:liberty:CORNER/present`, where NAME is the configuration that judges the corner (`cells` or `cells-full`). `ketline pending` fails when a row names an accuracy gate (arcs, reference, a kit median or a gate of a later part), since a missed gate fails CI instead, unless its reason begins with `tool:`, which marks an item that signoff itself cannot judge and that an own check stands in for. It also fails when a cell that the run left out has no row, and when a library was written that no configuration of its family names (`signoff/cells.toml` and `signoff/full/cells.toml`, or `signoff/pad.toml` and `signoff/full/pad.toml`).

## Errors

| message | meaning |
|---|---|
| `deck comb_arc (...), point slew ... : ... passed its bound of N accepted time points` | the run took more steps than its bound; look for a stalled or oscillating circuit |
| `... never crosses 50% (rise) in its window` | the output did not switch in the edge's window; the cell's side state or the window is wrong |
| `... never reaches its final level` | the window was too short for the load, so the table would be measured on an unsettled edge |
| `... (loading the circuit): ngspice failed` | the deck does not parse; the message quotes ngspice |
| `the netlist ports ... differ from the kit's pins` | the extracted netlist and the kit's Liberty disagree on the cell's pins |
| `signoff is not on PATH` | the netlists cannot be extracted, so nothing is characterised |
