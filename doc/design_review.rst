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
     - ``vestat/pathdeck.py``. ``tests/test_pathdeck.py::test_clock_gate_passes_the_clock`` checks the tie on a deck written through ICGx2's sample view, ``test_nominal_gated_path_toggles_gclk`` runs it in ngspice, and ``test_gclk_that_never_rises_fails`` shows that a GCLK held low fails the run.
   * - 2
     - Threshold parameters on the ``.subckt`` line make ``write_path_spice`` stop with error 1606.
     - high
     - ``vestat/netlist.py`` writes the ``dvt<k>=0`` parameters on a ``+`` line after the ports.
     - ``tests/test_netlist.py::test_write_path_spice_takes_prepared_cells`` runs ``write_path_spice`` in ``sta`` on the prepared INVx1 with the merged library.
   * - 3
     - A CLK-to-Q pushout criterion gives DHLx1 a 218 ps setup, ICGx2's disabling edges have no pulse to push out, and a probe that does not capture stopped the cell.
     - high
     - A criterion for each class, and a non-capturing probe is a fail outcome.
     - Fixed. DHLx1 and DLLx1 judge the data-to-output delay against the closing edge, ICGx2 judges GCLK's peak on its disabling edges, and a run that does not capture is a fail outcome. ``tests/test_latch.py`` compares the waveform of one DHLx1 ``setup_falling`` point (40 ps on D and CLK, 10 ps offset) with edge times worked out in the test from the supply, the slews and the offset, and compares the ngspice delay with the 50% crossings of the same run's waveform. ``tests/test_clock_gate.py::test_disabling_setup_peak_matches_its_waveform`` does the same for one ICGx2 ENA disabling setup point (40 ps on ENA and CLK, 35 ps offset), and compares the ngspice peak and end level of GCLK with the same run's waveform within 1 mV.
   * - 4
     - The ``.tran`` that ``write_path_spice`` writes forces a 0.1 ps maximum step, and every register on GCLK is a full side load.
     - high
     - The path deck editor writes the configured ``.tran`` and replaces side loads by their pin capacitance.
     - ``vestat/pathdeck.py``. ``tests/test_pathdeck.py::test_transient_check_rejects_another_line`` rejects any other ``.tran`` line and ``test_side_loads_are_capacitors`` checks the capacitors against the library. CI runs one six-stage path with 100 samples, 195 runs in all, and prints the step's time.
   * - 5
     - Without ``set_propagated_clock`` OpenSTA's arrival misses the clock gate by 28%.
     - medium
     - ``gated_shift.sdc`` propagates the clock and ``vestat paths`` fails on an ideal clock network.
     - ``tests/test_paths_sta.py::test_ideal_clock`` times ``four_stages`` under an SDC without ``set_propagated_clock`` and must fail.
   * - 6
     - A bracket from the neighbouring point cannot hold the setup at the last related-slew point, and the bracket edge is written.
     - high
     - Both ends are simulated first and must disagree, and the bracket doubles up to six times.
     - ``vestat/constraint.py``, with stubs whose root lies outside the first bracket above and below, and one beyond six doublings (``tests/test_constraint.py``).
   * - 7
     - The failing side of a bisection counted as a run error, and an aborted run could move the bracket.
     - high
     - Pass, fail and error outcomes, with hold judged by the stored value and the excursion.
     - The delay decks treat an aborted run, a run stopped at its count and a missing end marker as errors (``tests/test_ngspice.py``). A constraint run is a pass, a fail (wrong final level, no output crossing, missed criterion) or an error (``tests/test_probes.py``, ``tests/test_ngspice.py``), and a stub whose every probe is an error stops the search (``tests/test_constraint.py``).
   * - 8
     - OpenSTA looks delays up at the mean slew, so transition sigma never reaches the next stage and the plain RSS reads 22% low on four INVx1 stages.
     - high
     - A plain and a slew-aware RSS, both reported.
     - ``vestat/pathstats.py``. ``tests/test_pathstats.py::test_two_stages_by_hand`` works the slew term by hand, and the same case without it or with a swapped edge gives another figure. ``reports/paths.md`` gives both for seven paths, where OpenSTA's sigma lay 3.6% to 12.3% under the Monte Carlo reference and the slew-aware figure within 4.5%.
   * - 9
     - A library without ICGx2 links with warning 198 and the path gate passes on no paths.
     - medium
     - ``vestat paths`` fails on a link warning and on fewer paths than asked for.
     - ``tests/test_paths_sta.py::test_library_lacking_cells`` times ``gated_shift`` on the merged library, which lacks ICGx2 and SDFHx1, and must fail naming both. ``test_more_paths_than_exist`` asks for more paths than the design has.
   * - 10
     - The CI budget undercounted and came to 70 to 95 minutes on 2 cores.
     - high
     - CI runs the cell Monte Carlo at the middle point only and prints the time of each step.
     - ``.ci/run`` prints each step's time, and ``doc/method.rst`` holds the measured run times that replaced the plan's estimates.
   * - 11
     - The release needs about 48 CPU-hours, more than one session holds.
     - high
     - A target a cell and a cache that resumes an interrupted run.
     - ``make cell CELL=...`` and the cache in ``build/cache/``, whose key covers the deck text and every file it loads (``tests/test_ngspice.py``). ``make release`` runs one resumable target a cell, the Monte Carlo, the paths and the reports, and refuses to start while ``signoff/pending`` holds a row (``tests/test_report.py``). No release has been cut, ``plan:release``.
   * - 12
     - With 200 samples a sigma has a standard error of 5.0%, so a 10% bound fails correct paths.
     - high
     - The control-variate reference with the 2N+1 runs of the point, and a path bound of 20% or 0.6 ps.
     - ``vestat mc`` and ``tests/test_stats.py`` (a hand calculation of the control-variate sigma). The path Monte Carlo uses the same reference, and the plain sigma's bootstrap half-width at 200 samples, 9.0% to 12.1% over seven paths, is in ``reports/paths.md`` and ``doc/method.rst``.
   * - 13
     - CI rewrote only the combinational cells, so a change to a sequential writer left committed cells stale.
     - medium
     - A one-point sample view of each sequential cell, rebuilt in CI and compared by ``[[rebuilt]]``.
     - The combinational cells are rebuilt whole in CI and compared by ``[[rebuilt]]``. DFFHQNx1's sample view in ``tests/cases/sample/`` is rebuilt in CI, compared by ``[[rebuilt]]`` and by ``make check-sample`` with the committed full tables. The other sequential cells are not built yet.
   * - 14
     - The 0.5 ps constraint bound had no measured reason and ``df/dt`` from runs 1 ps apart is noise-bound.
     - medium
     - A 0.3 ps constraint bound and a ``df/dt`` span set from the measured run-to-run noise.
     - The slope span of 1 ps gives two runs 35 times the measured scatter of the setup margin (``doc/method.rst``, Constraint sigma). The constraint Monte Carlo applies the 0.3 ps bound in CI.

Cases of the second review
--------------------------

Each case that held for the plan is entered here with the run or reasoning that showed it. The probes of cases 2 and 5 ran DFFHQNx1 in ngspice with 20 ps clock and data slews and a 2.88 fF load on QN, on the project's flat netlist and deck form (305 runs).

.. list-table::
   :header-rows: 1
   :widths: 4 34 32 30

   * - #
     - Case
     - What showed it
     - Resolution
   * - 1
     - The path gate tests vestat's slew-aware RSS and only reports OpenSTA's own statistical sigma, so OpenSTA can be 24% low on a four-stage path while CI stays green.
     - Worked from the plan's arithmetic. Four stages of 2 ps delay sigma, 4 ps transition sigma and a 0.2 ps/ps slope give 4.0 ps in OpenSTA against 5.25 ps slew-aware. The first review's probe of four INVx1 stages gave 2.24 ps against a Monte Carlo 2.88 ps.
     - Built. OpenSTA's own sigma is judged against the Monte Carlo reference with the path bound, and a path where only that figure misses is a 'tool:' verdict with both errors, printed by ``vestat paths`` and entered in ``signoff/pending`` (``tests/test_pathstats.py::test_opensta_miss_alone_is_a_tool_verdict``). No path of the runs so far has one.
   * - 2
     - Constraint sigma from ``df/dv`` over ``df/dt`` fails where the criterion jumps between pass and fail.
     - At the hold solved by bisection the criterion is a step. Each of the three devices that move the hold most flips the outcome at plus or minus one sigma, so the predicted shift equals the offset step of the ``df/dt`` pair (1.000 ps) whatever the device does. Re-bisecting each device's shifted hold gave 0.669 to 0.762 ps, so the prediction was 31% to 50% high, and for a device that never flips it had the wrong sign.
     - Fixed. Each device whose screening pair flips the stored value or whose estimate is strong is re-solved at plus and minus one sigma, by a secant from the screening run with a search as fallback, and half the difference of the two offsets is its contribution (``vestat/constraint.py``, ``tests/test_constraint.py``). The screened sigma is compared with a re-solve of every device at three check points in ``reports/screening.md``.
   * - 3
     - CI does not test the committed sigma tables of the sequential cells, and a miss at an unseen point in the release run fails nothing in CI.
     - Read from the plan. Sign-off does not judge sigma, and the sample views are compared only with committed sample views.
     - Fixed for the cells built so far: the committed Monte Carlo results in ``reports/mc_unseen.csv`` carry a digest of each cell's sigma tables, and ``make check-sigma`` applies the bound to them against ``lib/`` in CI and fails when a table changed after its Monte Carlo. The sample views of DFFHQNx1, DFFLQNx2, DHLx1, DLLx1 and ICGx2 lie on the release grid, and ``make check-sample`` compares them with the committed full tables in CI. SDFHx1 has no written library yet.
   * - 4
     - The run cache ignored the netlist, models and simulator, so a corrected netlist returned the old tables.
     - Read from the plan, whose key was the deck text alone.
     - Fixed. The key covers the deck text with each included file replaced by the digest of its content, the ``.spiceinit`` with the OSDI binary's digest, and the ngspice version (``tests/test_ngspice.py``).
   * - 5
     - The flip-flop hold criterion puts no limit on clock-to-output delay, so bisection places the hold next to metastability.
     - With D falling at an offset h after the capturing clock edge, QN either never crosses 50% or falls and stays low with an excursion of 1.5 mV, far under the 70 mV limit. Between h = 9.1045 ps and about 11.8 ps the value survives while the delay is more than 10% over its 66.94 ps reference, up to 199 ps. A bisection to 0.05 ps solved h = 9.14 ps, where the delay is 120.6 ps, 1.80 times the reference.
     - Fixed. Hold also requires the clock-to-output delay within 10% of its reference with ample hold (``vestat/probes.py``, ``tests/test_probes.py``). DFFHQNx1's hold with D falling at 20 ps on D and CLK solved to 11.84 ps, where the delay limit binds. The latches have the data-to-output equivalent, the delay of the arriving D edge within 10% of its reference and Q within 10% of the supply from its rail after it.

Findings of the reviews of the changed plan
-------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 15
     - Re-solving every device costs about 6N+12 runs a constraint point, which brings CI to 67 to 82 minutes on 2 cores.
     - high
     - A central pair a device at the solved offset and the margin's slope give each device's estimate, and only devices whose pair flips the stored value or whose estimate is strong are re-solved. The sample view carries one setup and one hold group on a point of the release grid, checked against the committed full table.
     - ``tests/test_constraint.py`` drives the screening with a stub of known margins, one device just past the cut on each side and one whose pair ends in the wrong state. ``make check-sample`` compares the sample view with ``lib/``.
   * - 16
     - OpenSTA's path sigma is low by a one-sided bias, so a correct library fails top-20 paths on a bound sized for sampling noise.
     - high
     - A control variate for the path Monte Carlo from each stage's cell sensitivity runs, with the slew term, and a timer-only miss listed as a 'tool:' row with both figures.
     - ``vestat/pathstats.py``, with the stage sensitivity runs at each stage's slew and load. ``test_inverter_stage_sigma_matches_its_library_table`` compares one stage's runs with the library's sigma table off the grid. A 'tool:' verdict has not occurred yet.
   * - 17
     - The worst endpoint arrival in ``normal`` mode can belong to another path than the scalar worst, giving a derived sigma 78% high.
     - medium
     - The ``normal`` process times each scalar path's exact pins, and the run fails when the two processes disagree.
     - ``tcl/paths.tcl`` and ``vestat/sta.py``. ``tests/test_paths_sta.py::test_port_and_register_paths_keep_own_sigma`` times a port path and a register path into one NAND2xp5, where the endpoint's worst normal arrival belongs to the register path, and each path keeps its own sigma.
   * - 18
     - The clock gate's disabling-edge hold allowed GCLK's rise to move by 10% of the pulse, and its dip criterion is flat where the secant starts.
     - medium
     - GCLK's edges each within 10% of their delay with ample hold, in the same run, and its dip under 10% of the supply, with bisection where the margin is flat.
     - ``ClockGate`` in ``vestat/cells.py`` applies these criteria. ``tests/test_clock_gate.py::test_disabling_hold_delays_and_dip_match_the_waveform`` checks the waveform of one ICGx2 ENA disabling hold point (40 ps slews, 10 ps offset) against edge times worked out in the test from the slews and the offset, and compares the ngspice rise delay, fall delay and dip with the 50% crossings and the minimum of the same run's waveform. A secant whose margin does not change, or whose step leaves the fallback bracket, falls back to bisection (``tests/test_constraint.py``). ICGx2's full tables are in ``lib/ICGx2_ASAP7_75t_R.lib``.
   * - 19
     - The path mean had two definitions, and a falling-edge launch or an input delay puts the ideal edge time into OpenSTA's arrival.
     - medium
     - One definition, from the clock source's launching 50% crossing, within 10% of the ngspice figure.
     - ``vestat/sta.py`` forms the mean, and ``tests/test_paths_sta.py::test_four_stages_mean_is_arrival_less_launch`` and ``tests/test_pathdeck.py::test_falling_launch`` check a rising and a falling-edge launch. The falling-edge path of ``depth_chains`` met the 10% gate at +2.3% (``reports/paths.md``).
   * - 20
     - Setting the state by ``.ic`` still needs a restoring write, and the kit netlist names no storage nets.
     - high
     - The reference delay is measured once a shift vector and reused.
     - The constraint deck sets its state by a clocked write and checks the output level before the tested edge. One reference run a shift vector serves every data slew and both setup and hold of one captured value. The one-capture run after ``.ic`` was not built, because the clocked write already makes a run one write and one capture. The budget of 4 CPU-hours on the slower host is missed by about four times and stands in ``plan:constraints:cost_budget``.
   * - 21
     - A re-solve secant from the estimate needs four runs, and its first point repeats the screening run.
     - high
     - The screening run is the secant's first point, nominal plus estimate the second, and the stop is a margin within the slope times 0.05 ps.
     - ``vestat/constraint.py``, ``tests/test_constraint.py::test_resolve_linear_margin_by_secant``, which converges in two runs on a linear margin.
   * - 22
     - A secant from the neighbouring point's solution converges only within 1 to 2 ps, and setup moves 13 ps between the last two slews.
     - medium
     - A bracket from the neighbouring point sized to the slew step.
     - Each point after the first of a row starts from the previous value plus and minus a tenth of the slew step, at least 2 ps. The extrapolated prediction and false position were not built, because the doubling bracket already holds a root that lies outside.
   * - 23
     - The only probe point was a screening point, so a check there compares the rule with itself, and the cuts were set at 40 ps.
     - medium
     - Check points at (160, 320), (320, 80) and (10, 160) ps, a relative cut of 2% of the sum of squares, and a fallback bracket scaled with the estimate.
     - The run of ``make screening-report`` whose results stand in ``reports/screening.csv`` solved setup of a 1 and hold of a 1 at the three check points with the screened rule and with every device re-solved. The screened sigma came within 0.020 ps of the full re-solve at all six, with 4 to 11 devices re-solved of 24 (``reports/screening.md``, checked again in CI).

   * - 24
     - A 5% match against a 20 us hold after a clocked write fails a correct operating point, and transient windows are unfit for the check, since VDD's current rose from 156 pW to 302 pW within 2 ns while the nodes stood still.
     - high
     - Leakage is the current of the state's DC operating point, VDD's current must equal what VSS and the inputs return within 1%, and a second route to the same state gives the same current within 1%.
     - Built in ``decks/leakage.sp`` and ``vestat/char.py`` (``doc/method.rst``, Decks). Each state runs once with each rail as ground and each current is read on its own ground. The kit's 10 micro-ohm resistors are raised to 1 milliohm and gmin is set to 1e-15 S in the leakage deck, because the first left picoampere residuals in the solved currents and the second fed 96 pA into one balance. All 80 states of the nine cells balanced within 0.35% (``reports/leakage.md``). ``tests/test_leakage.py`` holds the level and balance limits, in both orders, and the second route for DFFLQNx2's ``!CLK & !D & QN`` and DHLx1's ``!CLK & D & !Q``.
   * - 25
     - A nodeset is released before the final solve, so SDFHx1's singular states still fail, and ``rshunt`` adds current.
     - high
     - The route to the stored value's basin is measured on every state and named, and the level check turns a wrong basin into an error.
     - Built. Conductances that follow the supply hold the storage nodes and a DC sweep releases them to zero, and every storage node and the output must lie within 10% of the supply from the state's level. All 32 of SDFHx1's states and every state of the other cells reached their levels on the first route, which holds every storage node (``reports/leakage.md`` names the route of each state). No ``rshunt`` is used.
   * - 26
     - A tested run that starts from the DC operating point leaves a flip-flop's slave or a closed latch's value undefined, and the 3.5x saving was measured on ICGx2 alone.
     - high
     - The start lever reaches the stored value by the leakage route, with its level check, and is adopted class by class with its saving measured.
     - Not built. Every tested run still starts from power-up with a clocked history, ``plan:constraints:dc_start``.
   * - 27
     - A start without clocked history moved one device's delay difference from 0.626 to 0.785 ps, and the constraint Monte Carlo shares the deck, so it cannot catch this.
     - high
     - Every constraint deck, the clock gate's included, has a full clock cycle that captures the opposite value before the tested edge, judged against two prior cycles.
     - Built for every class. ICGx2's decks have two prior cycles, since one left every setup 0.078 ps under two, and the latches' setup and hold decks one, which closes the latch on the old value and reopens it before the tested edge. A clock-gate or latch deck without a prior cycle is refused (``tests/test_clock_gate.py``, ``tests/test_latch.py``). ``reports/history.md`` compares the deck's cycles with one more at one point of each of ICGx2's eight tables and of the latches' eight, and ``make check-sigma`` checks it again in CI. All sixteen agree within 0.05 ps and 3% in the runs with the code of commit 6cacf1e, the glitch-judged tables after finding 29's repair, and of commit 4cf41a0, with the clock-gate decks of finding 35, which gave the same values.
   * - 28
     - A continuous margin for a glitch-judged table crosses zero where the latch node crosses its level, not where the 10% GCLK criterion changes.
     - medium
     - The continuous quantity only seeds the search, and every solve ends in a 0.05 ps bracket whose ends the glitch criterion judges.
     - Not built. The glitch-judged tables keep the search on the glitch criterion itself, ``plan:constraints:glitch_seed``. Since finding 29's repair every device's sides also end in such a bracket, but no continuous quantity seeds any search.

Findings of the project's runs
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 29
     - The screened sigma of a glitch-judged clock-gate table kept margin estimates of 0.5 to 8.8 ps for devices whose move, re-solved at commit ed09f5a, was about 0.016 ps, since a passing run's margin there is GCLK's bump of a few millivolts and does not track the latch's metastable point. ENA's disabling setup at 40 ps came to 2.041 ps with two prior cycles and 1.912 ps with three, and SE's to 1.969 ps and 2.789 ps.
     - high
     - The disabling setups and enabling holds take every device's sides from verdicts at both ends of the nominal search's last bracket, and search a side only where it leaves that bracket, so no estimate is kept. Their Monte Carlo samples are searched from the same bracket.
     - Built in ``vestat/constraint.py`` and ``vestat/probes.py`` (``doc/method.rst``, Constraint sigma), with ``tests/test_constraint.py``, ``tests/test_probes.py`` and ``tests/test_mc_constraints.py``. In ``reports/history.md`` the two disabling setups now give 1.901 and 1.909 ps (ENA) and 1.989 and 1.994 ps (SE) with two and three cycles, at 328 to 336 runs a point against 524 to 620 before.
   * - 35
     - ICGx2's full run at commit 8e6d779 stopped in ENA's enabling hold at 160 ps on ENA and 5 ps on CLK, where 15 runs at -54.325 ps aborted with ngspice's ``Timestep too small`` at the stop time. The circuit had settled, and the run's 1 ps steps had come to 1.3e-22 s short of the stop, leaving a remainder too small to step.
     - high
     - A clock-gate deck's clock has a breakpoint 0.5 ps before the stop, so that ngspice cuts its last step onto the stop. An abort names ngspice's message and the time reached, even at the stop time.
     - ``tests/cases/decks/icgx2_enabling_hold_dvt11.sp`` runs to a verdict and, without the breakpoint, to the abort (``tests/test_clock_gate.py``). ``tests/test_ngspice.py`` gives a stub of ngspice that aborts on the last time point. The point rebuilt at commit 69f7e65 came to -54.375 ps with a sigma of 4.782 ps (``doc/method.rst``, Constraints).
   * - 40
     - ICGx2's run at commit b89b0ea stopped in SE's disabling setup at 10 ps on SE and 5 ps on CLK, where three runs at 33.775 ps aborted with ``Timestep too small`` 8.4e-22 s short of the corner at the end of SE's fall, 1229.85 ps. The breakpoint of finding 35 covers the stop time alone.
     - high
     - A transient that aborts with ``Timestep too small`` within 1e-18 s of a corner of a ``pwl`` source runs once more with one more point 0.5 ps before that corner on the same segment. A second failure is an error with both messages.
     - ``tests/cases/decks/icgx2_disabling_setup_dvt2.sp`` aborts alone and passes through the runner, and three neighbours that complete give the same verdicts both ways (``tests/test_clock_gate.py``). ``tests/test_ngspice.py`` holds the limit of 1e-18 s on both sides, a second abort, and aborts away from a corner or of another kind (``doc/method.rst``, Constraints).
   * - 41
     - Energy windows ended before the supply settled, so weak cells' ``rise_power`` fell negative.
     - high
     - Nominal energy runs with three-times windows, checked settled.
     - The energy bench's ``spec`` rows, 5% against direct runs.

Cases of the review of the path check on users' designs
-------------------------------------------------------

A design written outside the project, three DFFHQNx1 stages with INVx1, NAND2xp5 and BUFx2 between them, ``set_load
3.0`` on both output ports and a propagated clock, gave wrong answers and stopped ``vestat paths``. Each case below has
a design of the project's own in ``tests/cases/``, timed in ``sta`` in both modes by ``tests/test_paths_sta.py``. The
CI figures come from the two ``vestat paths`` runs of ``doc/method.rst`` (Paths, Path results) with the code of commit
3df410a. Findings 32 to 34 and case 39, the same design with DLLx1 in DHLx1's place, are on latches that borrow.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 30
     - A register path through one INVx1 to an output port with ``set_load 3.0`` read 75.253 ps in OpenSTA and
       59.304 ps in ngspice (+26.9%), since the deck put no capacitor on a port. A BUFx2 driving port Q (``set_load
       2.0``) and two INVx1 inputs has a Cap of 3.230 fF in sta, where "the net's load at the port" and the pin
       capacitors make 4.46 fF, because the net's pin capacitance in ``report_net`` already holds the port's load.
       A ``set_load 1.5`` on an inner net moved a two-inverter path from 14.6 to 22.9 ps, and ``write_path_spice``
       writes that net with no capacitance.
     - high
     - ``tcl/paths.tcl`` prints each path net's wire capacitance (``wire_capacitance`` of the net, which holds a
       ``set_load`` on the net, a port's ``-wire_load`` and a wire-load model's estimate) and each port's own load
       (``sta::port_ext_pin_cap``). The deck puts a port's load at the port, the wire capacitance at the driver and
       every other load at its Liberty rise or fall capacitance for the net's edge, and the run fails naming the net
       when the total with the next pin's Liberty capacitance is not sta's Cap at the driver within 0.5 of its last
       printed digit. A net that ``write_path_spice`` reduces to a pi model under a wire-load model is written as an
       ideal net, and one whose model has resistance is refused.
     - ``tests/test_paths_sta.py::test_loaded_port_on_a_shared_net`` (Cap 3.230 fF, the port's 2.0 fF and two
       inverter inputs) and ``test_loaded_inner_net``. ``tests/test_pathdeck.py::test_port_load_adds_up_to_sta_cap``
       and ``test_port_load_moves_the_last_stage_as_the_library_says``, where the port's 2 fF moves u2 by 4.481 ps
       in ngspice and 4.452 ps in the library's table, interpolated in the test.
       ``test_net_total_just_inside_and_past_sta_cap``, ``test_wire_load_at_the_driver`` (25.339 ps in OpenSTA,
       23.666 ps in ngspice), ``test_wire_load_model_reaches_each_driver`` and
       ``test_register_through_one_inverter_to_a_loaded_port`` (74.334 ps against 72.499 ps). In CI the path of
       ``loaded_port`` met every gate, its mean +2.2%.
   * - 31
     - ``set_driving_cell BUFx2`` on a data port puts a drive delay of 1.726 ps, 11.8% of a two-inverter path, into
       OpenSTA's arrival at the port, which the deck, starting at the port's own crossing, does not simulate. The code
       refused the port.
     - high
     - A path's mean runs from its first pin's own arrival, and the drive delay, the delay on the port's own line of
       the report, is kept in the record and printed beside the path. The normal mode adds the drive cell's variance
       at the port (0.699 ps), so OpenSTA's sigma of the path leaves it in quadrature.
     - ``tests/test_paths_sta.py::test_driving_cell_port`` and
       ``tests/test_pathdeck.py::test_driving_cell_path_starts_at_the_port``. In CI the path of ``driving_cell`` met
       every gate, its mean 12.850 ps against 11.832 ps in ngspice (+8.6%) and its reading check +0.03%.
   * - 32
     - With ``set_clock_uncertainty 5`` a borrowing latch's time borrowing information adds ``open edge uncertainty``
       and the time given to the startpoint, and with ``set_max_time_borrow`` it holds only ``user max time borrow`` and
       ``actual time borrow``, so the reader refused every borrowing latch under ordinary SDC.
     - high
     - ``vestat/sta.py`` reads each form that OpenSTA's ``ReportPath`` prints and checks the arithmetic of the scalar
       report. The setup time that a user limit hides comes from ``report_dcalc`` of the latch's setup arc, and any
       other line, order or missing line fails.
     - ``tests/test_paths_sta.py`` reads the block of each form from ``sta`` in its mode, moves each sum just past its
       limit, puts a line of another name and a number that is not one before the first and after the last figure, swaps
       the first two and the last two lines, and drops each line in turn. Under ``tests/cases/latch_borrow_limit.sdc``
       the setup of 15.33 ps comes from ``report_dcalc``, as printed without the limit.
   * - 33
     - The continuation path's OpenSTA sigma, (late less scalar)/3, is 2.267 ps where the segment's own arcs give 0.818
       ps, because the lending path's spread enters at the latch. The 1% reading check would miss by 177% on every such
       path.
     - high
     - The continuation is simulated as one chain from the lending path's launch, in a deck that vestat writes, and
       OpenSTA's late arrival is compared with the Monte Carlo of the whole chain. The segment from the latch's data pin
       is judged with vestat's slew-aware RSS of its own arcs against the crossing differences of the same runs. The
       reading check takes the arcs of the whole chain, and the results say why the segment's arcs are not compared with
       OpenSTA's figure.
     - ``make paths-ci-latch-borrow`` (Characterisation method, Latches that borrow). On ``tests/cases/latch_borrow.v``
       OpenSTA's (late less scalar)/3 is 3.158 ps where the segment's arcs give 1.288 ps, and the RSS of the chain's
       nine arcs is within 0.01% of it. ``tests/test_pathdeck.py`` compares the segment with a second simulation of the
       latch alone.
   * - 34
     - A borrowing endpoint's slack is zero in scalar mode but -11.827 ps VIOLATED in ``normal`` mode, and near the
       opening edge one mode borrows 0.25 ps while the other borrows nothing and finds no path from the latch's D.
     - high
     - A borrowing endpoint is judged on its margin to the closing edge, with the Monte Carlo of its arrival and the
       setup sigma. OpenSTA's normal-mode slack is written down as a tool finding with its error, a borrow that is
       positive in one mode only as a mode disagreement, and a normal run that finds no path from the latch's D stops
       with a mode disagreement.
     - ``tests/test_paths_sta.py`` times ``latch_borrow``, where lh borrows 87.232 ps with zero slack in scalar mode and
       95.514 ps with -12.234 ps in normal mode, and ``latch_opening``, where lh borrows nothing in scalar mode and
       3.958 ps in normal mode. A normal report without the continuation fails. ``tests/test_pathstats.py`` works the
       margin by hand and names the disagreement in both orders.
   * - 36
     - With ``--top 6`` the sixth path ran from an input port straight to a register's D, and the run stopped with
       "din to r0/D crosses no cell arc", so the five good paths were not judged.
     - high
     - ``--top N`` counts paths that cross a cell, and ``tcl/paths.tcl`` asks ``sta`` for more paths until N of
       them do. A path that crosses none before the Nth is listed in ``paths.json``, ``results.json``, the printed
       table and the path report as not simulated, with its reason, and is not counted as checked.
     - ``tests/test_paths_sta.py::test_path_without_a_cell_is_listed_and_not_counted`` and
       ``test_paths_after_the_count_are_not_listed`` on ``tests/cases/port_to_register.v``.
   * - 37
     - A clock port with ``set_clock_transition`` and a propagated clock but no ``set_input_transition`` has a slew
       of 0 ps in ``sta``, and the run stopped with "the input ramp of 6.2 ps does not give the slew of 0 ps at
       clk", which does not say what to change.
     - medium
     - ``tcl/paths.tcl`` checks the first pin of every path that crosses a cell before ``write_path_spice`` writes
       any deck, and the run stops naming the port and ``set_input_transition``.
     - ``tests/test_paths_sta.py::test_clock_port_without_input_transition`` on
       ``tests/cases/port_to_register_clock_transition.sdc``, which also requires that no deck was written.
   * - 38
     - One path that failed in its deck stopped the run, and the results of the other paths were lost.
     - high
     - Each path is simulated on its own. A path that fails is written to ``results.json`` with its reason beside the
       judged paths, and ``vestat paths`` and ``vestat check paths`` name it and exit non-zero.
     - ``tests/test_paths_run.py``, which fails the deck of one of two paths and checks the results file, the
       message and ``vestat check paths``.
   * - 39
     - A DLLx1 clocked straight from the clock port has no clock latency difference, and OpenSTA leaves that line and
       the ``CRPR difference`` out at zero, so the run stopped with "the time borrowing information has no clock latency
       difference".
     - high
     - The reader of finding 32, which takes both lines as optional.
     - ``tests/test_paths_sta.py`` times ``tests/cases/latch_low.v`` in both modes. ll borrows 28.787 ps in scalar mode
       and 37.403 ps in normal mode, and the path through it is timed as a chain.
