# ketline

ketline checks static timing against SPICE for output paths that leave a sky130 die through `sky130_fd_io__top_gpiov2` pads onto board traces. It characterises the standard cells it uses with its own ngspice runs on the netlists that signoff extracts, writes Liberty that OpenSTA and Yosys read, and, where the kit ships the corner, leaves out the cell that signoff's reference check names furthest from the kit's tables until the corner passes. It fits the nth-power law to the pad's driver devices at each corner, plays the fitted law back on a lossless line against the transistors, and compares the reference paper's line-driver model with ngspice: the near-end staircase, the lumped-capacitance crossing, the matched width and the short-circuit energy. It extracts the pad's netlist from the kit's layout, merges its parallel fingers, reduces it at each corner to the nets that move in either characterised drive mode (both held to the unmerged extraction within 0.5 %), characterises the strongest mode (DM = 3'b110) and the weaker one (DM = 3'b010, with its 4.8 kOhm pull-up), writes the pad's Liberty, holds the tt_027 tables to the kit's within a 10 % median and each weak-mode table within 20 %, and measures the pad's tau into a line's impedance in both modes. The pad's three-state arcs and the path comparison are planned in the same flow; `signoff/pending` lists what is not built yet.

## Set-up and use

On a new machine, from a clone of the repository:

```
make run      # set up, characterise the embedded sample (tt_027), fit the driver devices, characterise the pad and run signoff
make check    # set up, run the tests, characterise, fit and check the pad afresh, test what was written and check signoff/pending
```

Both commands create `.venv` with the pinned packages of `pyproject.toml` and `constraints.txt` on the first call. The embedded sample, which CI also runs, is the whole chain at tt_027, where the kit ships tables for both the hd cells and the pad: the hd cells of the design and of the mapping test (`sky130_fd_sc_hd__buf_8`, `inv_1`, `dfrtp_4`, `a2bb2o_1`, `ebufn_2` and `conb_1`) and the pad. The device fit runs at tt_027 and ss_125, where its signoff with the line driver runs too. `make full` characterises the hd cells at ss_n40, ff_n40 and ss_125 and the pad at ss_125 and signs them off with the configurations of `signoff/full/`, with the fit and line driver at every corner; `ketline characterise --corners ss_125 --cells sky130_fd_sc_hd__inv_1` runs a chosen subset. Results are cached under `build/cache/`, so a second run only simulates points whose deck, models, options or simulator changed.

The libraries are written to `build/liberty/ketline_hd__{corner}.lib` and a summary with its plot to `build/report/characterise.md`; the fits to `build/fit/{corner}.json`, with their residual plots in `build/report/fit/` and a table in `build/report/fit.md`. The pad's library is written to `build/liberty/ketline_io__{corner}.lib`, its measurements to `build/pad/{corner}.json`, its tau into 30, 50 and 75 Ohm to `build/tau/{corner}.json`, its netlists to `build/netlists/` (the full extraction, the same with its parallel fingers merged in `build/netlists/merged/`, and the reduced one of each corner in `build/netlists/CORNER/`) and the comparison with the kit's tables to `build/report/pad/`. `make check` also maps a small counter of `tests/cases/mapping/` onto every written library with Yosys's `dfflibmap` and `abc`.

## Tools

| tool | use |
|---|---|
| Python 3.11 | the package; numpy, scipy, lmfit, pandas, matplotlib, pytest |
| ngspice 45 with `libngspice.so` | every simulation |
| InSpice 1.5 | the binding to `libngspice.so` |
| OpenSTA (`sta`), Yosys | reading the written Liberty |
| `signoff` | netlist extraction and the project's sign-off |
| Magic 8.3 | the pad's netlist, extracted from the kit's layout |
| `$PDK_ROOT/sky130A` | device models, cell netlists and the kit's Liberty |

InSpice 1.6 cannot be imported on Python 3.11 (its sources use f-string syntax that 3.11 rejects), so 1.5 is pinned. A ctypes binding to `libngspice.so` with the same interface is the fallback: set `KETLINE_BINDING=ctypes` to use it, and `NGSPICE_LIBRARY_PATH` to name the library if it is not on the loader's path.

## Sign-off

`signoff run signoff/cells.toml` judges the hd libraries against fresh ngspice runs and against the kit's tables, `signoff run signoff/pad.toml` judges the pad's library on the same extracted netlist, and `signoff run signoff/driver.toml` runs the device fit, its playback and the line-driver comparison at tt_027 and ss_125 under signoff's own corner header and holds their errors to their limits. The line-driver plots and reports are written to `build/report/line/`. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending` with its reason; CI accepts it, but no release is cut while that list holds a row. CI (`.ci/run`) characterises the pad's table at tt_027 and, once its library is written, starts its signoff run in the background, pinned to a core of its own; on every core at nice 10, so that it takes the pad's core only while that run leaves it idle, it runs `make check`, then `signoff run` on every other configuration, waits for the pad's, and prints the pending list with the time and CPU of each step. On four cores or more the driver's signoff, which reads nothing that `make check` writes, starts beside `make check` instead and fills the cores that the serial unit tests leave idle. `make full` signs off its corners with the configurations of `signoff/full/`.

The short-circuit energy of the line driver is held to one absolute bound, 59 fJ, at tt_027 on a 50 Ohm line with T_D = 1 ns and a 0.25 ns input ramp. It was set once, before K_a was fitted, as 5 % of the ngspice energy at W/W_M = 1.2 on that point (1187.6 fJ, VDDIO times the PMOS channel charge over the ramp, first run of the energy bench on 2026-12-20), rounded down to two significant figures, and it is not changed afterwards.

The user guide is `doc/guide.md`.
