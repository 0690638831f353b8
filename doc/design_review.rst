Design review
=============

The plan was read by three reviewers, each hunting one kind of failure (ordinary operation, limits and mode changes, budgets), and later by a second review that simulated nothing. This table records each finding, what was changed, and the test or run that now covers it. A finding whose part is not built yet points at its row in ``signoff/pending``, where the rule it sets is written down.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 26 36

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1 The lumped test decided its own answer
     - tau taken as the pad slew at C_t + C_rx grows with the line, so every net looked lumped and a 50 Ohm, 3 ns net was gated with a -19 to -29 % error.
     - high
     - tau is the pad's slew into a resistor Z0, for each corner, mode and edge; each edge is classified on its own, and the net set holds a low-Z0 net with T_D < tau < 2·T_D.
     - tau of DM = 3'b110 is built: ``ketline pad --tau`` measures each edge into 30, 50 and 75 Ohm at tt_027 and ss_125, from the edge to the DC level of an operating point, and writes ``build/tau/CORNER.json``; ``tests/test_pad_bench.py`` holds the measurement to the closed form of a step through a known resistance (``doc/results.md``). Not built yet: the weak mode's tau (``ketline:pad:weak_mode``), ``ketline:part4:nets``, ``ketline:part4:net_writer`` and the fault ``ketline:faults:lumped_test``.
   * - R2 The weaker pad mode was sized wrong
     - The 5.4 kOhm pull-up needs about 2.7 us at 100 pF, so a 100 ns window never settles, and a long window with a 1 ns step stalled ngspice.
     - high
     - Each run's length follows its load from a DC drive resistance, TMAX is always set, and every run is bounded by a count of accepted time points, so a stall fails with its deck and point named.
     - Built for the hd benches: the DC drive run and the run length in ``ketline.characterise.arcs``, and the count bound in ``ketline.spice.binding``, tested in ``tests/test_spice_session.py`` (a run one point past its bound fails, one at its bound passes). The weak mode itself is not built yet: ``ketline:pad:weak_mode``.
   * - R3 The CI budget did not close
     - Nine corners of 7x7 tables, constraint searches, two pad corners and signoff's pad runs added up to 71 to 129 minutes on 8 cores.
     - high
     - One transient carries a cell copy for each load, the CI sample is fixed, a worker holds one circuit at a time, and the CI time is measured on 2 and 8 cores.
     - Built for the hd cells: ``ArcBench`` runs one transient a slew with 13 copies, ``ConstraintBench`` tries eight offsets and a reference in one transient over a fixed three rounds, each constraint table is a task of its own, a2bb2o_1 has no ``when``, each worker process holds one libngspice and one circuit and serves the tasks of that circuit in turn (``tests/test_pool.py``), and ``.ci/run`` prints the time of each step. The pad's share is built: its points are tasks of the same pool, and its signoff run, about half an hour of two cores, starts in the background before ``make check``. The CI times are in ``doc/results.md``.
   * - R4 Part 3 sampled where the waveform had not settled
     - With tau up to 2·T_D the first plateau was read while the input was still moving, and a few pF at the far end shifted each step by 200 to 500 ps.
     - high
     - A far-end load of at most 0.5 pF, plateaus read three quarters into their window from the observed wavefront, and Z0 and T_D taken from the deck's own parameters in ngspice.
     - The staircase is built: 0.1 pF at the far end, plateaus read at t0 + (2k - 0.5)·T_D from the observed wavefront (``tests/test_line_compare.py`` holds the sampler to a staircase with a Miller dip before each step), T elements whose Z0 and T_D come from the deck's ``.param`` values, the ``staircase`` row of ``signoff/driver.toml``, and the fault ``tests/faults/z0_swapped.patch``, caught at 99.98 % (``doc/results.md``). Eq. (9) stands only where the term it drops moves V_k by at most 1 %, and gated bands between the grid's widths hold the staircase within 1.56 %. The matched width is built too: the ``matched_width`` row holds the near end within 5 % of VDDIO from 2·T_D + tau + 3·Z0·C_far after the wavefront, the instant the report states.
   * - R5 The short-circuit energy measured the wrong thing
     - On the rising output the supply integral holds the line's charge, 12 to 28 times the short-circuit part, and one fJ bound had no fixed scale.
     - medium-high
     - The input rises into a line charged to VDDIO, and the bound is fixed once at one stated corner, line and ramp.
     - Built: the input rises into a line charged to VDDIO, and the bound, 59 fJ, was set once at tt_027, 50 Ohm, T_D = 1 ns, tau = 0.25 ns from the first reference run and is the ``energy`` row of ``signoff/driver.toml``; the other corners are a stretch row (see case 3 below).
   * - R6 The pad load index fell below the pin's own capacitance
     - An index starting at 1 pF gives -0.12 to -0.16 pF of external load, which ngspice runs without a word.
     - medium
     - The index starts at the measured PAD capacitance plus 0.01 pF and ends at 120 pF; a negative external load fails the run.
     - Built: ``ketline.pad.run.load_index`` starts at the measured PAD capacitance plus 0.01 pF and refuses a PAD capacitance that leaves no index, and the pad bench refuses a total load below the pin's capacitance before any run (``tests/test_pad_bench.py``, 1.049 pF refused and 1.051 pF run against 1.05 pF).
   * - R7 The cache key missed the point and the simulator
     - Points applied with ``alter`` share one deck, and deep includes, the init text and the simulator version were outside the key.
     - medium
     - The key is the SHA-256 of the rendered deck, the ordered commands and measurements of the point, every file reached through includes, the init text and the ngspice version.
     - ``tests/test_spice_cache.py``: a changed point, a model file two includes deep, the init text and the ngspice version each miss.
   * - R8 The pad kit-median gate had no margin and no denominator
     - One point showed the kit's pad table 30 % slower than ngspice, so the median sat on the 25 % bound and the error's denominator was open.
     - medium
     - Errors are divided by the kit's value, and the first pad work is one table against the kit.
     - Built for the hd cells: ``ketline.kitref.error_percent`` divides by the kit's value, tested in ``tests/test_kitref.py``. The pad is built: its tt_027 OUT to PAD table against the kit's, each error divided by the kit's value, with a median of at most 10 % in ``make check`` (``doc/results.md``).
   * - R9 For pi nets, STA and SPICE measured different nodes
     - OpenSTA's arrival at the port includes the pi's Elmore delay while ngspice was read at the PAD pin.
     - medium
     - Two delays, each at its own node, with every table naming its node.
     - Not built yet: ``ketline:part5:paths``.

Second review
-------------

The second review read the plan and simulated nothing. Every case lies in a part that is not built yet, so no simulation of this project could show it. Case 1 was settled by the simulations that the plan now records (the pad's layout extracted with its coupling, against the kit's pad tables), and its rule, like each other case's, is written into the part's pending row.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Rule
     - Where it stands
   * - 1 Widening the pad's kit bound
     - The plan's own pad points miss the kit by a 30 % median on the schematic netlist, and a class bound of up to 50 % would ship a pad about 1.3 ns early at 3.46 pF, while signoff and the path comparer, simulating the same unwired netlist, agree with the table.
     - high
     - The pad is characterised, simulated on paths and signed off on a netlist extracted from the kit's own layout with its coupling kept, which brought the median delay error to 5 % at tt; its kit median is held to the extracted bound of 10 %, and no bound is widened.
     - Built: the pad netlist is extracted from the kit's layout with its coupling kept (``src/ketline/pad/netlist.py``, its MOS counts per model held to the schematic's by ``tests/test_pad_netlist.py``), ``ketline pad`` holds the median of the tt_027 OUT to PAD table against the kit's at 10 % in ``make check`` (5.49 % over 84 entries, ``doc/results.md``), and ``signoff/pad.toml`` simulates the same netlist. Its arcs check loads PAD 2 pF heavier than OpenSTA's total for the same entry, so its OUT to PAD items stand as a ``tool:`` row, for which the between-grid check of ``ketline pad`` stands in.
   * - 2 No hot pad corner is signed off
     - CI builds the pad and paths at tt_027 only, so a session that left ss_125 at 27 C would shift table and path together and pass.
     - high
     - The pad at ss_125 in CI as well, the line-driver benches run inside signoff with its corner header, and ``make full`` running signoff and every gate at all corners before a release.
     - The fit's part is built: ``signoff/driver.toml`` runs the fit and its playback at tt_027 and ss_125 under signoff's header, and its ``[[fault]]`` that sweeps the devices at 27 C on the 125 C corners raises the ss_125 playback error from 1.4 % to 24.8 % and is caught (``doc/results.md``). The pad's part is built: ``ketline pad`` characterises ss_125 in CI beside tt_027, writes its library and holds it between grid points, and ``signoff/pad.toml`` judges both corners. Not built yet: the paths (``ketline:part5:paths``) and ``ketline:release:make_full``.
   * - 3 The energy reference holds returned gate charge
     - At 50 Ohm the matched PMOS has about 0.35 pF of gate, which returns about 0.5 pC to VDDIO against 0.2 to 0.4 pC of short-circuit charge.
     - medium-high
     - Integrate the PMOS channel conduction current without its capacitive terms, times VDDIO, and derive the bound, the K_a fit and the hand check from it.
     - Built: the reference is VDDIO times the integral of the PMOS's own ``id``. ``tests/test_line_energy.py`` reads it beside the source terminal and the gate at W/W_M = 1: the source terminal's net charge over the ramp is negative while the channel's is positive, and they differ by most of the gate charge; a hand calculation checks the channel energy within a third. Because the reference holds no capacitive term, the gated eq. (21) leaves out I_GS too, and the printed form with the measured I_GS1 and I_GS2 is reported beside the paper's own quantity, which is 0 fJ at every width here (``doc/results.md``).
   * - 4 A lumped edge escapes the 10 % gate
     - A net with a lumped fall and an unlumped rise is written as a pi and flagged as not gated, so a 20 % fall error passes.
     - medium
     - Write the class and the gated flag for each edge, and gate every edge with tau > 2·T_D whichever load was written.
     - Not built yet: ``ketline:part4:net_writer``
   * - 5 The lumped crossing cannot meet its bound
     - Charge lost while the input ramps puts the crossing near 1.17·T_D against a 1.05·T_D limit, and an accuracy gate may not stand on the pending list.
     - medium
     - Predict the crossing as (2k-1)·T_D plus the delay from the charge lost in the ramp, from the fitted law, and keep 5 % or 2 ps.
     - Built: the ``crossing`` row holds the lumped crossing to (2k-1)·T_D from the line's wavefront. It misses at 2.41 (tt_027) and 2.35 (ss_125) times the limit and stands unmet in ``signoff/pending``; ``crossing_predicted`` gates the fitted law's prediction.
