Design review findings
======================

This table follows each finding of the plan's design review to the part of vestat that answers it. A finding whose part is not built yet names its row in ``signoff/pending``, where the rule it sets is written down.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 1
     - ``write_path_spice`` ties ICGx2's ENA and SE low, so GCLK never rises on a path deck.
     - high
     - The path deck editor ties every clock gate's enable and test inputs to their passing values.
     - Not built yet, ``plan:paths``.
   * - 2
     - Threshold parameters on the ``.subckt`` line make ``write_path_spice`` stop with error 1606.
     - high
     - ``vestat/netlist.py`` writes the ``dvt<k>=0`` parameters on a ``+`` line after the ports.
     - ``tests/test_netlist.py::test_write_path_spice_takes_prepared_cells`` runs ``write_path_spice`` in ``sta`` on the prepared INVx1 with the merged library.
   * - 3
     - A CLK-to-Q pushout criterion gives DHLx1 a 218 ps setup, ICGx2's disabling edges have no pulse to push out, and a probe that does not capture stopped the cell.
     - high
     - A criterion for each class, and a non-capturing probe is a fail outcome.
     - Not built yet, ``plan:cell:DHLx1_ASAP7_75t_R`` and ``plan:cell:ICGx2_ASAP7_75t_R``.
   * - 4
     - The ``.tran`` that ``write_path_spice`` writes forces a 0.1 ps maximum step, and every register on GCLK is a full side load.
     - high
     - The path deck editor writes the configured ``.tran`` and replaces side loads by their pin capacitance.
     - Not built yet, ``plan:paths``.
   * - 5
     - Without ``set_propagated_clock`` OpenSTA's arrival misses the clock gate by 28%.
     - medium
     - ``gated_shift.sdc`` propagates the clock and ``vestat paths`` fails on an ideal clock network.
     - Not built yet, ``plan:paths``.
   * - 6
     - A bracket from the neighbouring point cannot hold the setup at the last related-slew point, and the bracket edge is written.
     - high
     - Both ends are simulated first and must disagree, and the bracket doubles up to six times.
     - Not built yet, ``plan:constraints:DFFHQNx1_ASAP7_75t_R``.
   * - 7
     - The failing side of a bisection counted as a run error, and an aborted run could move the bracket.
     - high
     - Pass, fail and error outcomes, with hold judged by the stored value and the excursion.
     - The delay decks treat an aborted run, a run stopped at its count and a missing end marker as errors (``tests/test_ngspice.py``). The constraint outcomes are not built yet, ``plan:constraints:DFFHQNx1_ASAP7_75t_R``.
   * - 8
     - OpenSTA looks delays up at the mean slew, so transition sigma never reaches the next stage and the plain RSS reads 22% low on four INVx1 stages.
     - high
     - A plain and a slew-aware RSS, both reported.
     - Not built yet, ``plan:paths``. The second review's case 1 moves the path gate to OpenSTA's own sigma.
   * - 9
     - A library without ICGx2 links with warning 198 and the path gate passes on no paths.
     - medium
     - ``vestat paths`` fails on a link warning and on fewer paths than asked for.
     - Not built yet, ``plan:paths``.
   * - 10
     - The CI budget undercounted and came to 70 to 95 minutes on 2 cores.
     - high
     - CI runs the cell Monte Carlo at the middle point only and prints the time of each step.
     - ``.ci/run`` prints each step's time, and ``doc/method.rst`` holds the measured run times that replaced the plan's estimates.
   * - 11
     - The release needs about 48 CPU-hours, more than one session holds.
     - high
     - A target a cell and a cache that resumes an interrupted run.
     - ``make cell CELL=...`` and the cache in ``build/cache/``, whose key covers the deck text and every file it loads (``tests/test_ngspice.py``). ``make release`` is not built yet, ``plan:release``.
   * - 12
     - With 200 samples a sigma has a standard error of 5.0%, so a 10% bound fails correct paths.
     - high
     - The control-variate reference with the 2N+1 runs of the point, and a path bound of 20% or 0.6 ps.
     - ``vestat mc`` and ``tests/test_stats.py`` (a hand calculation of the control-variate sigma). The path half-width is not built yet, ``plan:paths``.
   * - 13
     - CI rewrote only the combinational cells, so a change to a sequential writer left committed cells stale.
     - medium
     - A one-point sample view of each sequential cell, rebuilt in CI and compared by ``[[rebuilt]]``.
     - The combinational cells are rebuilt whole in CI and compared by ``[[rebuilt]]``. The sequential sample views are not built yet, ``plan:sample_view:DFFHQNx1_ASAP7_75t_R``.
   * - 14
     - The 0.5 ps constraint bound had no measured reason and ``df/dt`` from runs 1 ps apart is noise-bound.
     - medium
     - A 0.3 ps constraint bound and a ``df/dt`` span set from the measured run-to-run noise.
     - Not built yet, ``plan:constraints:DFFHQNx1_ASAP7_75t_R``.
