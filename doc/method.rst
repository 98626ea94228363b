Characterisation method
=======================

vestat runs the kit's own transistor netlists in ngspice and writes what it measures into Liberty. Every table of a written cell comes from runs of one deck kind at the table's points. A delay or transition table gets its mean from the nominal run at each point and its sigma from a central difference of the threshold voltage of each transistor. A Monte Carlo run at points between the grid points then checks the sigma.

Netlist preparation
-------------------

``vestat/netlist.py`` reads the kit's ``asap7sc7p5t_28_R.sp`` and writes one flat subcircuit a cell into ``build/netlist/``. It joins continuation lines, drops every ``$`` annotation and every ``W=`` parameter, renames each transistor ``M<k>`` to ``NM<k>`` so that ngspice hands it to the OSDI model, and inlines the ``PM_`` parasitic subcircuits with their internal nodes and elements renamed apart. The flat cell keeps the kit's transistors, resistors and capacitors with their values, which ``tests/test_netlist.py`` proves for every cell of the plan by counting and summing them against the kit's text.

Each transistor gets a DC source in series with its gate. The gate of ``NM<k>`` moves to node ``<gate>_vt<k>``, and ``VT<k> <gate>_vt<k> <gate> dc={dvt<k>*pol}`` joins the two, with ``pol`` of -1 for an n-type and +1 for a p-type device. A positive ``dvt<k>`` therefore slows that device by a threshold shift of that size. The ``dvt<k>=0`` parameters stand on a ``+`` line after the ports, because OpenSTA's ``write_path_spice`` reads every word of the ``.subckt`` line as a port.

Threshold sigma
---------------

The kit ships no mismatch statistics, so ``config/local.toml`` states one assumption. A one-fin device has a threshold sigma of 25 mV, and a device of ``nfin`` fins has 25 mV divided by the square root of ``nfin``, following Pelgrom's area law. The figure equals a Pelgrom coefficient of 0.94 mV um over the gate area of one fin in the kit's model card, whose fin height of 32 nm, fin thickness of 6.5 nm and drawn length of 20 nm give an effective width of 70.5 nm. The coefficient itself is the project's assumption and is not taken from a document. The same figures drive the sensitivity fit and the Monte Carlo, so the comparison between them tests the method and not the assumption.

Decks
-----

Deck templates are plain ngspice decks in ``decks/`` with ``{name}`` fields that ``vestat/decks.py`` fills. Filling fails on a field without a value and on a value without a field.

.. list-table::
   :header-rows: 1

   * - Template
     - Runs
     - Measures
   * - ``edge.sp``
     - one related-pin edge up and one down at a table point, into the table's load
     - ``cell_rise``, ``cell_fall``, ``rise_transition``, ``fall_transition``, the output level before each edge, the supply charge and the end current of each edge window, and the input charge of each edge
   * - ``leakage.sp``
     - one input state, and for a flip-flop one stored value, from its operating point through a 1 ns transient
     - the output level at the end and the mean supply current over the last 200 ps

Every deck sets ``.temp 25`` from the kit header's nominal temperature. An edge deck powers up from all nodes at zero with ``uic`` while the supply ramps to 0.7 V in 10 ps, and its stimulus starts only after the outputs have settled. The operating point of DFFHQNx1 with a load on QN did not converge in ngspice (gmin and source stepping both failed), while the same flip-flop without the load converged, so no deck relies on it.

A flip-flop deck writes a known value with a clocked write before the first measured edge, captures a 1 on the first measured clock edge and a 0 on the second, and changes D only while CLK is low and at least 150 ps before the next rising edge. The output level just before each measured edge is a measure, and a level on the wrong side of 10% or 90% of the supply is an error.

A leakage deck starts from the operating point. A flip-flop's stored value comes from ``.ic`` on the four storage nodes that its cell list line names, which for DFFHQNx1 are the master nodes ``N_M6_d`` and ``N_M3_d`` and the slave nodes ``N_M7_d`` and ``N_M10_d``. ngspice holds them during the operating point and releases them for the transient. A transient from power-up is no substitute, since a stack node charged only by leakage takes microseconds to settle. In NAND2xp5 with A low and B high the mean supply current between 400 ps and 600 ps after power-up gave 3,854 pW, against 32.8 pW over the last 2 us of 20 us.

Runs
----

``vestat/ngspice.py`` runs each deck in its own worker folder under ``build/runs/``, with a ``.spiceinit`` that loads ``bsimcmg.osdi`` and sets ``num_threads=1``. There are as many workers as ``nproc`` reports unless ``--workers`` gives fewer. The transient step and its maximum are 1 ps, the integration method is ``gear``, and every deck selects ngspice's KLU solver. With the default SPARSE solver and the threshold sources in series with the gates, the runs chattered at sub-picosecond steps in quiet stretches. One Monte Carlo sample of BUFx2 at the middle point took 37 s under ``gear`` against 0.09 s with KLU, another at the last point stalled under ``trap`` until its stop count against 0.24 s with KLU, and the operating point of BUFx2 with A low failed on its first iteration. The delays of these samples agree within 0.01 ps between the solvers where both finish.

A run is bounded by ``stop after 200000`` time points, because ngspice has no total iteration limit. Each control block ends by printing the last time point and quitting. A run is an error, which names the deck and stops the cell, in each of these cases.

- ngspice exits with a non-zero status.
- The output holds ngspice's ``condition met: stop`` line (the run reached its time-point count).
- The end marker is missing or the last time point is short of the ``.tran`` stop time (ngspice aborted).
- An expected measure is missing, printed twice or not a finite number.
- A level check finds the output on the wrong side of its limit.

The failed deck and its output are kept in ``build/failed/``. No value is filled in for a failed run.

Results are cached in ``build/cache/`` under a key that covers the deck text with every included file replaced by the digest of its content, the ``.spiceinit`` with the OSDI binary's digest, and the ngspice version. A changed netlist, model file or simulator therefore runs again, and a copy of the project elsewhere finds the same keys.

Mean and sigma tables
---------------------

Each arc is characterised on the kit's 7 by 7 delay grid, read from the shipped Liberty header. At each point the nominal run gives the four mean tables. For each device ``k`` with sigma ``s_k``, a run with ``dvt<k> = -s_k`` and one with ``dvt<k> = +s_k`` give the sensitivity ``(v_plus - v_minus) / (2 s_k)`` of each measured value, and the table sigma is the root-sum-square of ``(v_plus - v_minus) / 2`` over all devices. A point costs 2N+1 runs for N devices. Both one-sided differences are kept in ``build/char/CELL.csv``.

Capacitance, leakage and internal power
---------------------------------------

Input capacitance is the charge that the input source delivers over an edge window divided by the supply, measured with ``edge.sp`` at a 20 ps slew into 2.88 fF. ``rise_capacitance`` comes from the rising edge, ``fall_capacitance`` from the falling one, and ``capacitance`` is the larger. Leakage is measured in every input state of a combinational cell and in every state of CLK, D and QN of a flip-flop, and ``cell_leakage_power`` is their mean. Internal energy of an output edge is the supply charge over its window times the supply, less the window's leakage and, for a rising output, less the load's C V squared.

Monte Carlo at unseen points
----------------------------

``vestat mc`` checks the sigma tables at two points of each table that the fit never saw, both fixed in ``config/local.toml``.

.. list-table::
   :header-rows: 1

   * - Point
     - Input slew (ps)
     - Load (fF)
     - Where
   * - middle
     - 56.5685
     - 8.14587
     - geometric midpoint of the grid cell between 40 and 80 ps and 5.76 and 11.52 fF
   * - last
     - 226.274
     - 32.5835
     - geometric midpoint of the last interval on both axes

Each sample draws every device's shift from a normal distribution with numpy's PCG64 generator, seeded from the configured seed and the point's name, and one ``edge.sp`` run a sample gives all four quantities. A sample whose run fails is an error and is never dropped. At each point the 2N+1 sensitivity runs of that point give a linear model, evaluated on the same draws. The reference is the control-variate estimate ``sqrt(s_mc^2 - s_lin^2 + sigma_lin^2)``, where ``s_mc`` and ``s_lin`` are the sample standard deviations of the simulated and the linear values and ``sigma_lin`` is the root-sum-square at the point. A bootstrap of 2,000 resamples with a fixed seed gives the 95% interval of the plain and of the control-variate sigma.

``vestat check sigma`` interpolates the library's sigma table bilinearly at the point, as OpenSTA does, and requires it within 10% of the reference or 0.3 ps, whichever is larger. A cell whose table misses stays out of the written library. The committed results in ``reports/mc_unseen.csv`` carry a digest of each cell's sigma tables, and the check fails when a table changed after its Monte Carlo ran.

Run times
---------

The table gives the CPU time of one nominal run of each deck kind, the least of three runs of the ngspice process, measured on 2026-12-19 at commit 733619c while other runs shared the machine.

.. list-table::
   :header-rows: 1

   * - Cell
     - ``edge.sp`` at middle (s)
     - ``edge.sp`` at last (s)
     - ``leakage.sp`` (s)
   * - INVx1_ASAP7_75t_R
     - 0.03
     - 0.10
     - 0.03
   * - NAND2xp5_ASAP7_75t_R
     - 0.05
     - 0.18
     - 0.06
   * - BUFx2_ASAP7_75t_R
     - 0.07
     - 0.21
     - 0.08
   * - DFFHQNx1_ASAP7_75t_R
     - 0.53
     - 1.19
     - 0.63

The characterisation run at commit 733619c that wrote the committed libraries took 2,196 s of ngspice CPU for DFFHQNx1, whose CLK to QN tables need 2,401 runs, and 12 s, 74 s and 75 s for INVx1, NAND2xp5 and BUFx2. ``make mc-report`` at commit ed17e45 ran the Monte Carlo at both points of every table, 5,170 runs.

CI
--

``.ci/run`` installs the Python environment, checks that ngspice, ``sta``, ``yosys`` and ``signoff`` run, calls ``make test`` and prints ``signoff/pending`` and the time of each step. ``make test`` runs these steps in order.

.. list-table::
   :header-rows: 1

   * - Step
     - Runs
     - ngspice CPU (s)
     - Wall on 8 cores (s)
     - Wall on 2 cores (s)
   * - unit tests
     - small decks
     - not measured
     - 4
     - 5
   * - combinational sample, whole, into ``build/sample/``
     - 1,776
     - 172
     - 25
     - 99
   * - Monte Carlo at the middle point of the sample cells and DFFHQNx1 CLK to QN
     - 2,585
     - 504
     - 66
     - 311
   * - sigma check of the fresh and the committed Monte Carlo results
     - 0
     - 0
     - 2
     - 2
   * - ``signoff run signoff/vestat.toml`` with its two faults
     - sign-off's own
     - not measured
     - 18
     - 19

These figures come from two runs of ``.ci/run`` on fresh clones at commit 137c1af on 2026-12-19, one on 8 cores and one held to 2 cores with ``taskset``. They took 142 s and 470 s in all with the installation. The ngspice CPU column is from the 8-core run, and the 2-core run spent 590 s of ngspice CPU in the Monte Carlo step.
