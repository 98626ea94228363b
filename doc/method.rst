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
     - ``cell_rise``, ``cell_fall``, ``rise_transition``, ``fall_transition``, the output level before each edge and the input charge of each edge, or in the energy form the supply charge, the end current and the output's end level of each window
   * - ``leakage.sp``
     - one input state and stored value, held and released to its DC operating point, with VSS or VDD as ground
     - every storage node's level, the output's level and every source's current at the released point
   * - ``constraint.sp``
     - a flip-flop's clocked write and one tested capture, a latch that closes on the old value once and then on the tested edge, or opens for the tested pulse, or one rising CLK edge of the clock gate, with the constrained pin's edge or the clock pulse at the tested offset
     - ``delay`` from the tested edge to the output, the output level before the edge and at the end, and ``transition`` (reference runs) or ``excursion`` (hold runs); the clock gate's runs measure GCLK's ``peak``, ``fall_delay`` and ``dip`` as its criteria need

Every deck sets ``.temp 25`` from the kit header's nominal temperature. An edge deck powers up from all nodes at zero with ``uic`` while the supply ramps to 0.7 V in 10 ps, and its stimulus starts only after the outputs have settled. The operating point of DFFHQNx1 with a load on QN did not converge in ngspice (gmin and source stepping both failed), while the same flip-flop without the load converged, so no deck relies on it.

A flip-flop deck writes a known value with a clocked write before the first measured edge, captures a 1 on the first measured clock edge and a 0 on the second, and changes D only while CLK is low and at least 150 ps before the next rising edge. The output level just before each measured edge is a measure, and a level on the wrong side of 10% or 90% of the supply is an error.

The decks of every clocked cell are written for an effective clock that captures, or opens a latch, on its rise. A cell clocked on the falling edge (DFFLQNx2, and DLLx1, which is open while CLK is low) gets the same waveform inverted on CLK, and its clock measures trigger on CLK's fall. A latch's CLK to Q deck is the flip-flop's waveform, in which each measured edge opens the latch on a D that changed while it was closed. Its D to Q deck holds CLK at the open level and toggles D as the combinational deck does.

Leakage is the supply current at each state's DC operating point, found by ``decks/leakage.sp`` and ``vestat/char.py``. The deck drives the inputs at the state's levels and holds the state's storage nodes with conductances of 1 S to targets that follow the supply, so that ngspice's source stepping ramps them together. A DC sweep then releases the conductances to zero in four steps, each starting from the last one's solution, and the last step is the free operating point. ngspice's own transient fallback of the operating point is bounded to 1 ns. The deck prints every storage node's level, the output's level and every source's current at the released point. Each storage node and the output must lie within 10% of the supply from the level that the state names, and a state that settles into the other value, a sweep that stops short of zero and a missing line are errors that name the cell and the state.

The storage nodes are those of the cell list line. A flip-flop's master nodes hold D while the master is open and the stored value otherwise, and its slave nodes hold the stored value. DFFHQNx1 and DFFLQNx2 name ``N_M6_d`` and ``N_M3_d`` for the master and ``N_M7_d`` and ``N_M10_d`` for the slave, and SDFHx1 names ``N_M9_d``, ``N_M6_d``, ``N_M10_d`` and ``N_M13_d``, with its master holding the selected input while it is open. A latch's ``N_M6_d`` and ``N_M3_d`` hold Q and its inverse, and ICGx2's ``N_M3_d`` and ``N_M6_d`` hold ENA | SE while CLK is low and the stored enable while it is high. Each was found from a transient that wrote both values in both clock phases, as the node whose level followed the stored value.

A route is the set of nodes held before the release. The first route holds every storage node and the second holds only the latch that holds the state, or nothing where no latch is closed. A state that fails on the first route is tried on the second, and the report names the route that each state took.

Each state runs twice, once with VSS as the circuit's ground and once with VDD as ground and every source moved down by the supply. ngspice reads the current of a rail that sits at 0.7 V poorly. In DFFLQNx2's state ``!CLK & !D & QN`` the VDD current read 453.9 pA with VSS as ground and 256.7 pA with VDD as ground. The figure is therefore the current that VDD and the high inputs deliver, read in the run grounded at VDD, and the current that VSS and the low inputs return, read in the run grounded at VSS, must agree with it within 1%.

Two settings make that balance hold. The first is the resistor floor of every deck, described under Runs, since the kit's 10 micro-ohm resistors left rounding residuals of picoamperes in the solved currents and moved a stack node of DHLx1 by 8 mV between the two grounds. After source stepping, ngspice also leaves its gmin between every node and ground, which fed 96 pA into DLLx1's supply balance with CLK low and D high, so the deck sets gmin to 1e-15 S. With both, all 80 states of the nine cells reached their levels on the first route and balanced within 0.35% (``reports/leakage.md``, written by ``vestat leakage``). ``tests/test_leakage.py`` reaches DFFLQNx2's state ``!CLK & !D & QN`` and DHLx1's state ``!CLK & D & !Q`` a second way, with only one node of the holding latch held, and requires the same current within 1%.

Earlier forms of the deck are not used. A 1 ns transient after ``.ic`` on the storage nodes gave DFFLQNx2 293.5 pW in ``!CLK & !D & QN``, where sign-off's own run gave 181.9 pW, because a stack node charged only by leakage takes microseconds to settle. Operating points with ``.nodeset`` met a singular matrix at internal device nodes and settled into the other value once gmin stepping dropped the nodesets, and ``.ic`` forcing failed under KLU in 17 of SDFHx1's 32 states.

Runs
----

Every deck reads a copy of the flat cell, ``build/netlist/CELL_floored.sp``, in which each resistor under 1 milliohm is raised to 1 milliohm. The kit's netlists hold three or four 10 micro-ohm resistors in each sequential cell and two in BUFx2, and their 1e5 S costs Newton iterations and leaves rounding residuals in the solved currents. With the floor, one SDFHx1 setup run at 40 ps on D and CLK took 2,314 iterations and 0.88 s of CPU against 11,697 and 3.57 s, two ICGx2 constraint runs with two prior cycles took 0.92 s and 1.44 s against 5.59 s and 4.66 s, and the measured delays of all three agreed to a part in a million. The flat cell itself keeps the kit's values, which ``tests/test_netlist.py`` proves.

``vestat/ngspice.py`` runs each deck in its own worker folder under ``build/runs/``, with a ``.spiceinit`` that loads ``bsimcmg.osdi`` and sets ``num_threads=1``. There are as many workers as ``nproc`` reports unless ``--workers`` gives fewer. The transient step and its maximum are 1 ps, the integration method is ``gear``, and every deck selects ngspice's KLU solver. With the default SPARSE solver and the threshold sources in series with the gates, the runs chattered at sub-picosecond steps in quiet stretches. One Monte Carlo sample of BUFx2 at the middle point took 37 s under ``gear`` against 0.09 s with KLU, another at the last point stalled under ``trap`` until its stop count against 0.24 s with KLU, and the operating point of BUFx2 with A low failed on its first iteration. The delays of these samples agree within 0.01 ps between the solvers where both finish.

A run is bounded by ``stop after 200000`` time points, because ngspice has no total iteration limit. Each control block ends by printing the last time point and quitting. A run is an error, which names the deck and stops the cell, in each of these cases.

- ngspice exits with a non-zero status.
- The output holds ngspice's ``condition met: stop`` line (the run reached its time-point count).
- The end marker is missing or the last time point is short of the ``.tran`` stop time (ngspice aborted).
- The output holds ngspice's ``simulation(s) aborted`` line. An abort on the last time point leaves the end marker at the stop time, so the error quotes ngspice's own message and the time reached.
- An expected measure is missing, printed twice or not a finite number.
- A level check finds the output on the wrong side of its limit.

The failed deck and its output are kept in ``build/failed/``. No value is filled in for a failed run.

Results are cached in ``build/cache/`` under a key that covers the deck text with every included file replaced by the digest of its content, the ``.spiceinit`` with the OSDI binary's digest, and the ngspice version. A changed netlist, model file or simulator therefore runs again, and a copy of the project elsewhere finds the same keys.

A deck that one search asks for while another search is running it waits for that run and is not simulated again. The points of a row and the rows of a table ask for the same reference runs at once, and before this rule the first minutes of an ICGx2 run at commit 11dfa6d on six workers held one reference deck in up to three workers at a time.

A full run writes each finished constraint table to ``lib/groups/CELL/PIN.TIMING_TYPE.TABLE.json``, the pulse widths under the clock's name and ``min_pulse_width``, with its values, sigmas, runs, ngspice CPU and commit, as soon as the table's rows are done. A later full run takes it back instead of solving it again, so a cell too large for one run is finished over several. A run solves its missing tables in one pool of rows, as many rows at once as it has workers, taken in table order, so that the first tables finish while later ones start and a run that stops keeps every table it finished. Waiting runs get a worker folder by the place of their table and row, least first, so that the last rows of a table are not held up behind the batches of later tables. The runner reads each ngspice run's own CPU from the child's resource usage, keeps it in the run's cache entry, and charges it to the table whose row asked for the run, also when the run comes from the cache. A table's file holds that CPU and the count of its runs taken from cache entries written before the CPU was kept. The file stores the runner key of the table's first reference deck, and a table made from other decks, netlist or models, or on another grid, is refused with an error that names the file. The library's comment names every table taken from another commit. Removing a cell's folder characterises all its tables afresh. Sample views keep no groups.

Mean and sigma tables
---------------------

Each arc is characterised on the kit's 7 by 7 delay grid, read from the shipped Liberty header. At each point the nominal run gives the four mean tables. For each device ``k`` with sigma ``s_k``, a run with ``dvt<k> = -s_k`` and one with ``dvt<k> = +s_k`` give the sensitivity ``(v_plus - v_minus) / (2 s_k)`` of each measured value, and the table sigma is the root-sum-square of ``(v_plus - v_minus) / 2`` over all devices. A point costs 2N+1 runs for N devices. Both one-sided differences are kept in ``build/char/CELL.csv``.

Constraints
-----------

Setup, hold and pulse width come from ``decks/constraint.sp``, one capture a run. The deck powers up as the edge deck does, writes the inverse of the tested value with a clocked write at the stimulus slew, and then applies the tested clock edge with the table's clock slew. The constrained D edge carries the table's data slew. Offsets run between 50% points, positive where D leads the clock for setup and where D follows it for hold. The output level just before the tested edge is a level check, so a failed write is an error. A constraint run loads the output with ``constraint_load_ff`` of ``config/local.toml``, 2.88 fF.

A flip-flop's table point starts with a reference run, a capture with the D edge 150 ps plus both ramps ahead of the clock and no later D edge, which gives the reference clock-to-output delay and output transition. The D edge of the reference run has the stimulus slew, so one reference run a shift vector serves every data slew of a clock slew and both setup and hold of the same captured value.

A latch's setup and hold deck opens and closes the latch once while D holds the old value, opens it again and closes it on the tested edge, the falling CLK edge of DHLx1 and the rising edge of DLLx1, so its setup and hold tables are ``setup_falling`` and ``hold_falling`` or ``setup_rising`` and ``hold_rising``. The D edge that carries the new value arrives while the latch is open, and the delay that the criteria judge runs from that D edge to Q. The reference run is the setup run with the D edge 150 ps plus both ramps ahead of the closing edge, at the table's own data slew, since the data-to-output delay depends on it. The pulse-width deck closes the latch on the old value, changes D while it is closed, and opens it for the tested width. Its reference run opens the latch and leaves it open, and the delay runs from the opening clock edge to Q.

A run has one of three outcomes. It passes when the output ends within 10% of the rail of the captured value and meets the criterion below. It fails when the output ends elsewhere, when the output never crosses 50% after the clock edge, or when it misses the criterion. It is an error when ngspice aborts it, when it lacks its end marker or any other measure, or when the level before the edge is wrong, and an error stops the cell. Each criterion is a margin normalised to its limit, zero at the limit and positive when met.

.. list-table::
   :header-rows: 1

   * - Check
     - Liberty table
     - Criterion
   * - setup
     - ``setup_rising``, ``rise_constraint`` captures a 1 and ``fall_constraint`` a 0
     - clock-to-output delay no more than 10% over the reference
   * - hold
     - ``hold_rising``, ``rise_constraint`` has D rising after the clock and keeps a 0, ``fall_constraint`` keeps a 1
     - clock-to-output delay within 10% of the reference, and QN no further than 10% of the supply from its rail from 1.1 reference delays plus two reference transitions after the clock edge to the end of the run
   * - high pulse
     - ``min_pulse_width`` ``rise_constraint`` on CLK
     - the capture through a clock pulse of the tested width meets the setup criterion, for a captured 1 and a 0, and the table takes the wider pulse
   * - low pulse
     - ``min_pulse_width`` ``fall_constraint`` on CLK
     - as for the high pulse, with D changed while the clock is high and the low pulse before the capturing edge
   * - latch setup
     - ``setup_falling`` (DHLx1) or ``setup_rising`` (DLLx1), ``rise_constraint`` captures a 1 and ``fall_constraint`` a 0
     - data-to-output delay through the open latch no more than 10% over the reference, with the D edge the offset ahead of the closing edge
   * - latch hold
     - ``hold_falling`` or ``hold_rising``, ``rise_constraint`` keeps a 0 and ``fall_constraint`` a 1
     - data-to-output delay of the arriving D edge within 10% of the reference, and Q no further than 10% of the supply from its rail from 1.1 reference delays plus two reference transitions after that D edge to the end of the run, with D back at the old value the offset after the closing edge
   * - latch enabling pulse
     - ``min_pulse_width`` ``rise_constraint`` (DHLx1) or ``fall_constraint`` (DLLx1) on CLK
     - clock-to-output delay through an enabling pulse of the tested width no more than 10% over that of a latch left open, for a captured 1 and a 0, and the table takes the wider pulse

The clock gate's rows follow, with ENA or SE as the constrained pin and the other held low. Its latch is open while CLK is low, so the tables are ``setup_rising`` and ``hold_rising``, and a pin level of 1 on the clock edge enables GCLK.

.. list-table::
   :header-rows: 1

   * - Check
     - Liberty table
     - Criterion
   * - enabling setup
     - ``setup_rising`` ``rise_constraint``
     - GCLK's rise delay from CLK no more than 10% over the reference, and GCLK high at the end with CLK held high
   * - disabling setup
     - ``setup_rising`` ``fall_constraint``
     - GCLK's peak from just before the clock edge to the end of the run under 10% of the supply, and GCLK low at the end
   * - enabling hold
     - ``hold_rising`` ``rise_constraint``, the pin rises after the clock edge
     - as the disabling setup
   * - disabling hold
     - ``hold_rising`` ``fall_constraint``, the pin falls after the clock edge
     - CLK pulses in the same run, GCLK's rise delay and fall delay each within 10% of the reference's, and GCLK no lower than 90% of the supply from 1.1 reference delays plus two reference transitions after the rising clock edge to just before the falling one

The clock gate's reference run raises the pin with ample setup and pulses CLK, and gives the rise delay, the fall delay and the rise transition. It has the stimulus slew on the pin, so it serves every data slew. The gate has no pulse-width table.

A clock-gate deck's clock source has one more breakpoint 0.5 ps, half the maximum step, before the stop time, so that ngspice cuts its last step onto the stop time. Without it, ICGx2's full run at commit 8e6d779 stopped in ENA's enabling hold at 160 ps on ENA and 5 ps on CLK. The nominal search's last bracket there ran from -54.4141 ps (failing) to -54.375 ps (passing), and the 15 device sides that failed at both ends stepped up to -54.325 ps, where all 15 runs aborted with ngspice's ``Timestep too small`` at the stop time, 2050.55 ps, 14 on the latch node ``n_m6_d`` and one on device 24's threshold source. The point rebuilt at commit 87b5968 gave the same 15 aborts, and the nominal run and four other devices at -54.325 ps, run from the same deck, aborted too, so the shift was not the cause. After the enable's last edge at 1678.05 ps the run stepped at its 1 ps maximum, and its last accepted point came to 2050.54999999986819 ps, 1.3e-22 s short of the stop. ngspice then tried the remainder as a step of its own, rejected it and cut it to 1.25e-24 s, below its least step. Nothing was moving. Over the last 100 ps GCLK stayed at 0.7 V in the 8 runs that enabled it and under 0.4 uV in the others, the latch nodes ``n_m6_d`` and ``n_m3_d`` stayed within 0.5 mV of their rails, and CLK and ENA were flat, their last edges 415 ps and 372.5 ps before the stop. Removing the sources' own points at the stop time left all 15 aborts, and the breakpoint cleared all 15. Of those 15 runs, 8 ended with GCLK high, 2 failed on GCLK's bump (85.2 and 86.0 mV against 70 mV) and 5 passed (23.1 to 69.2 mV). With the breakpoint, at commit 69f7e65, the point came to -54.375 ps with a sigma of 4.782 ps from 320 runs. In the 249 runs of the point simulated with and without the breakpoint, every delay, transition, peak and level before the edge is identical, and the level at the end differs by at most 4e-12 V. ``tests/cases/decks/icgx2_enabling_hold_dvt11.sp`` holds the deck of device 11 at plus one sigma, the first to abort in the rebuilt point, and ``tests/test_clock_gate.py`` runs it to a verdict and, without the breakpoint, to the abort. The other classes' decks are unchanged.

The same remainder can be left before any corner of a source. ICGx2's run at commit b89b0ea stopped in SE's disabling setup at 10 ps on SE and 5 ps on CLK, where device 2 at minus one sigma, one step of its side's search at 33.775 ps, aborted at 1229.85 ps, the end of SE's 12.5 ps fall. After the breakpoint at the start of that fall the run took steps of 0.1, 0.2, 0.4 and 0.8 ps and then whole 1 ps steps, and its last accepted point came to 1229.84999999916408 ps, 8.4e-22 s short of the corner. The nominal run and device 2 at plus one sigma, from the same deck at that offset, aborted at the same point. ngspice tried the 8.4e-22 s remainder as a step of its own and cut it below its least step, as at the stop time. The runner therefore treats an abort with ``Timestep too small`` within 1e-18 s of a corner of a ``pwl`` source as stuck on that corner. It runs the deck once more with one more point on the segment into the corner, 0.5 ps before it or at the segment's middle if the segment is shorter, so the waveform is unchanged and ngspice cuts its step onto the corner. The measures of that second run are the deck's, the cache entry names the corner, and the CPU of both runs is charged. A second run that fails too is an error that gives both messages, and any other abort is an error as before. The three runs at 33.775 ps then completed, the nominal run and device 2 at plus one sigma with GCLK high and device 2 at minus one sigma passing with a bump of 4.16 mV. Eight runs of the same point at 33.7 to 33.85 ps that complete without the extra point gave the same verdicts with it, GCLK's peak within 0.3 uV, its level before the edge within 0.5 uV and its level at the end within 2 uV. ``tests/cases/decks/icgx2_disabling_setup_dvt2.sp`` holds the deck of device 2 at minus one sigma, and ``tests/test_clock_gate.py`` runs it alone to the abort and through the runner to its verdict, and runs three of those neighbours both ways. ``tests/test_ngspice.py`` covers the rule with a stub of ngspice.

SDFHx1 is judged as the rising flip-flop, with a side state on the data inputs that are not constrained. D is judged with SE low and SI at D's old value, and SI with SE high and D at SI's old value, so that a leak through the unselected input opposes the capture. SE is judged under both states in which D and SI differ, and each table point takes the greater constraint of the two with that state's sigma. The tables of every pin give its level on the clock edge, so a ``rise_constraint`` of SE is judged with SE rising to select SI. The write before the tested edge stores the inverse of the captured value, which the pin's old level selects.

The flip-flop rows name the rising flip-flop's tables. DFFLQNx2 writes the same checks as ``setup_falling`` and ``hold_falling``. Its clock is inverted, so the pulse that starts with the capturing edge is a low pulse of CLK, written as the ``fall_constraint`` of ``min_pulse_width``, and the pulse before that edge is a high pulse of CLK, the ``rise_constraint``.

A pulse narrower than its own ramp turns back before the rail at the same slope, so its 50% width is still the tested width.

A constraint deck gives the cell a full clock cycle that stores the inverse of the tested value before the tested edge, because the charge that an earlier phase leaves on stack and transmission-gate nodes moves a result near the boundary. The table shows how each class meets this rule.

.. list-table::
   :header-rows: 1

   * - Class
     - Cycle before the tested edge
   * - flip-flop and scan flip-flop
     - The clocked write at the stimulus slew stores the inverse of the captured value, and its clock returns to the idle level before the tested edge.
   * - latch
     - For setup and hold, an opening and a closing CLK edge at the stimulus slew store the old value, and a third edge opens the latch again before the D edge and the tested closing edge. For the pulse width, the write's enabling pulse opens the latch on the old value and closes it before the tested pulse.
   * - clock gate
     - Two cycles of a rising and a falling CLK edge at the stimulus slew, with the pin at its old level, each close the latch on the inverse of the tested level and reopen it. Each phase lasts the settling time of a stimulus edge into the constraint load.

A clock-gate or latch deck without a prior cycle is refused when it is assembled. ``vestat mc --kind history`` solves a clock-gate or latch point and its screened sigma once with the deck's prior cycles and once with one more, and ``vestat check history`` requires the constraints within the search's 0.05 ps and the sigmas within 3% of the sigma with one more cycle.

The table gives each of ICGx2's tables at 40 ps on the pin and CLK after one, two and three prior cycles. The first column comes from a run of ``vestat mc --kind history`` with the one-cycle decks of commit 38de1d3, before the resistor floor of every deck, and the others from ``reports/history.csv``, written by the run of ``make history-report`` with the code of commit 4cf41a0, whose clock-gate decks end on the stop breakpoint, on 2 workers (4,268 runs simulated, 7,193 s of ngspice CPU and 3,713 s wall on a host shared with a characterisation run). It gave every value of the run at commit 6cacf1e, before the breakpoint. With one cycle every setup came out 0.078 ps under its value after two, and a run before the floor gave the same two-cycle constraints, so the decks carry two. Two and three cycles agree within 0.039 ps on every table and within 0.5% on every sigma. The disabling setups and the enabling holds (``setup_rising`` ``fall_constraint`` and ``hold_rising`` ``rise_constraint``) are judged by GCLK's glitch and take their sigma from verdicts alone, as described under Constraint sigma. The first column's sigmas of those four tables, and the sigmas of the runs before commit 6cacf1e, kept margin estimates, and under them the disabling setups had moved by 6.7% (ENA) and 42% (SE) between two and three cycles.

.. list-table::
   :header-rows: 1

   * - Pin and table
     - One cycle (ps)
     - Two cycles (ps)
     - Three cycles (ps)
   * - ENA ``setup_rising`` ``rise_constraint``
     - 53.516, sigma 1.929
     - 53.594, sigma 1.931
     - 53.633, sigma 1.932
   * - SE ``setup_rising`` ``rise_constraint``
     - 54.453, sigma 1.935
     - 54.531, sigma 1.938
     - 54.570, sigma 1.939
   * - ENA ``setup_rising`` ``fall_constraint``
     - 38.438, sigma 1.908
     - 38.516, sigma 1.901
     - 38.516, sigma 1.909
   * - SE ``setup_rising`` ``fall_constraint``
     - 37.344, sigma 1.988
     - 37.422, sigma 1.989
     - 37.461, sigma 1.994
   * - ENA ``hold_rising`` ``rise_constraint``
     - -46.875, sigma 1.937
     - -46.875, sigma 1.933
     - -46.875, sigma 1.933
   * - SE ``hold_rising`` ``rise_constraint``
     - -47.812, sigma 2.019
     - -47.812, sigma 1.942
     - -47.812, sigma 1.942
   * - ENA ``hold_rising`` ``fall_constraint``
     - -29.609, sigma 1.749
     - -29.609, sigma 1.749
     - -29.609, sigma 1.749
   * - SE ``hold_rising`` ``fall_constraint``
     - -28.398, sigma 1.834
     - -28.398, sigma 1.833
     - -28.398, sigma 1.833

The two prior cycles lengthen each ICGx2 constraint run, and the resistor floor of every deck shortens it. Four runs at 40 ps on ENA and CLK (setup and hold, enabling and disabling) took 0.44 to 2.01 s of ngspice CPU with the decks of commit 57330f4, which had neither, 1.47 to 4.62 s with the two cycles alone, and 0.72 to 1.24 s with both, the least of three runs each on one core of this host while other runs shared it.

The latches' setup and hold decks carry one prior cycle. ``reports/history.md`` holds one and two cycles at 40 ps on D and CLK for the eight tables of DHLx1 and DLLx1, from the same run as ICGx2's rows. Seven tables gave the same constraint and one moved by 0.039 ps, and every sigma agreed within 0.7%. Against the tables of commit fd67138, whose decks opened the latch once and closed it only at the tested edge, the prior cycle moved the setup tables by up to 0.508 ps (DHLx1's ``rise_constraint``) and 0.234 ps (DLLx1's ``fall_constraint``) and their sigma by up to 0.142 ps, and left the hold tables within 0.031 ps and the pulse-width tables unchanged.

The search simulates both ends of its bracket and needs the low end to fail and the high end to pass. When both agree the bracket moves towards the root and doubles, up to six times, and then the cell stops with an error. Bisection then narrows the bracket to 0.05 ps, and the table takes its passing end. A search stops with an error after 40 runs. The first point of a row starts from -10 to 30 ps (4 to 60 ps for a pulse), and each further point from the previous point's value plus and minus a tenth of the clock slew step, at least 2 ps.

Constraint sigma
----------------

The sigma of a constraint is the root-sum-square over devices of the move of the solved offset when that device's threshold shifts by one sigma. At the solved offset ``t0``, two nominal runs at ``t0`` plus and minus 1 ps give the margin's slope. A run at ``t0`` with each device at minus and at plus its sigma, each with its own reference run, gives each device's margin pair, and ``-(m_plus - m_minus) / (2 slope)`` estimates its move. A device is re-solved when its pair lacks a margin or ends in the wrong state, or when its estimate squared exceeds 2% of the sum of the squares. A re-solve runs a secant from the screening run and ``t0`` plus the signed estimate, and stops when the offset moves by less than 0.05 ps or the margin is within the slope times 0.05 ps. A secant that meets a run without a margin, a flat margin or six runs without converging falls back to the search in a bracket of ``t0`` plus and minus the larger of 4 ps and three estimates. Half the difference of the two re-solved offsets is the device's contribution, and the other devices keep their estimates.

The clock gate's disabling setup and enabling hold are judged by GCLK's glitch, and a passing run there has no margin that tracks the boundary. Its margin is GCLK's bump of a few millivolts, which moves with the latch's leak and not with the latch's metastable point. These tables therefore take each device from verdicts alone. The nominal search keeps both ends of its last bracket, the failing end ``f`` and the passing end ``p`` 0.05 ps or less above it. Each device at minus and at plus its sigma runs its reference and one run at each end. A side that fails at ``f`` and passes at ``p`` has its boundary inside the bracket and takes ``p``. A side that passes at ``f`` is searched downward from ``f`` and one that fails at ``p`` upward from ``p``, by a step of 0.05 ps that doubles up to nine times (51.15 ps) until the verdict changes, and bisection narrows the last step to 0.05 ps. A side that passes at ``f`` and fails at ``p`` is an error. Six doublings (6.35 ps) stopped ICGx2's first full run at commit 7ac6e4a, where device 14 at minus one sigma still passed 6.35 ps under ``f`` for ENA's disabling setup at 320 ps on ENA and 5 ps on CLK, since a slow ramp's threshold crossing moves with the device. Half the difference of the two sides is the device's contribution, so no device keeps an estimate, and a point costs three runs a side and the searches. The devices whose sides left the bracket are the strong devices of ``build/char/CELL.constraints.csv``.

The 1 ps slope span follows from the run-to-run noise of the margin. Forty-one nominal runs of DFFHQNx1 at 40 ps on D and CLK, from ``t0`` less 1 ps to ``t0`` plus 1 ps in steps of 0.05 ps, scattered about a quadratic fit by 0.039 of the normalised margin for setup (0.057 ps of offset) and 0.0024 for hold (0.007 ps). The two slope runs differ by 35 times the setup scatter.

Constraint Monte Carlo and unseen constraint values
---------------------------------------------------

``vestat mc --kind constraint`` checks a constraint sigma table at the middle point of ``config/local.toml``, 56.5685 ps on D and on CLK. It solves the point afresh with its screened sigma, which gives the offset ``t0``, the margin's slope and each device's move per volt. Each sample draws every device's shift as the delay Monte Carlo does, runs its own reference, a run at ``t0``, and a re-solve from there with the linear model's move as the estimate, the same secant with the same fallback as a strong device's re-solve. A sample of a table judged by verdicts alone runs at both ends of the nominal bracket and is searched from them as a device's side is, with up to eleven doublings (204.75 ps), since a sample moves by several of the table's sigmas. A sample that errs stops the run. The linear model on the same draws gives the control-variate reference, and ``vestat check sigma`` requires the library's sigma table, interpolated bilinearly, within 0.3 ps of it.

``vestat mc --kind value`` searches every constraint table afresh at the middle point and at the last-interval point, 226.274 ps on D and CLK, from a bracket of the library's interpolated value plus and minus 4 ps, which the search widens where the value lies outside. ``vestat check constraints`` requires the library value within 5% of the fresh value or 2 ps, whichever is larger.

``vestat mc --kind screening`` solves a point twice, once with the screened rule and once re-solving every device, at three check points away from the middle point, (160, 320), (320, 80) and (10, 160) ps on D and CLK. ``vestat check screening`` requires the screened sigma within 2% or 0.03 ps of the full re-solve, a tenth of the constraint sigma bound.

Sample views
------------

``vestat char --grid sample`` writes a Liberty cell on the one-point grid of ``[sample]`` in ``config/local.toml``, 40 ps input slew into 5.76 fF for the delay arcs and 40 ps on D and CLK for the constraints and pulse widths, with the same code as the full grid. A view carries every delay arc, the pulse widths, leakage, capacitance and internal power, and of the constraints one setup table (``rise_constraint``) and one hold table (``fall_constraint``). Both capture a 1, so they share their reference runs. The constraint tables are those of the first constrained pin, D or, for ICGx2, ENA. CI writes the view of every sequential cell afresh into ``build/sample_views/``, six in all. ``[[rebuilt]]`` compares it with ``tests/cases/sample/``, and ``make check-sample`` compares every entry of a cell that has a full library with the committed full table at the same grid point, means within 1% or 0.1 ps and sigmas within 3% or 0.05 ps. The view's search starts from the first bracket of a row where the full table starts from its neighbour, so the two solutions may differ by the 0.05 ps resolution of the search.

Long-channel fault
------------------

``tests/faults/long_channel.patch`` doubles the channel length of NM11, the n-type device of DFFHQNx1's output stage, in the prepared netlist. Its build, ``make means CELL=DFFHQNx1_ASAP7_75t_R lib``, reruns the nominal edge decks of the kit grid and rewrites only the delay and transition means of ``lib/DFFHQNx1_ASAP7_75t_R.lib``, leaving its other tables as they were, and merges the library. Sign-off's ``arcs`` check, which simulates the kit's own netlist, must then fail.

Capacitance, leakage and internal power
---------------------------------------

Input capacitance is the charge that the input source delivers over an edge window divided by the supply, measured with ``edge.sp`` at a 20 ps slew into 2.88 fF. ``rise_capacitance`` comes from the rising edge, ``fall_capacitance`` from the falling one, and ``capacitance`` is the larger. Leakage is measured in every input state of a combinational cell, in every state of CLK, D and QN of a flip-flop, and in the six states of CLK, D and Q of a latch that can hold (Q equals D while the latch is open), and ``cell_leakage_power`` is their mean. A latch's capacitance runs hold CLK at the closed level while D toggles. SDFHx1's SI is measured with SE high, where its transmission path adds to the gate charge, and its other inputs with SE low. ICGx2's CLK is measured with ENA high, so that GCLK follows it, and ENA and SE with CLK low. The clock gate's leakage states are those of CLK, ENA, SE and GCLK in which GCLK can stand, 12 in all, and the scan flip-flop's are the 32 states of CLK, D, SE, SI and QN. 
Internal energy comes from one nominal run a table point, the arc's edge deck in its energy form. The sigma runs carry no energy measure. In the energy form every window lasts three times as long past its ramp as the delay deck's, 300 ps plus 60 ps/fF, and so do the power-up before the first edge and a flip-flop's clocked write. A flip-flop's or latch's data edge gets the stimulus ramp plus 300 ps before the next clock edge. The internal energy of an output edge is the supply charge over its window times the supply, less the window's leakage and, for a rising output, less the load's C V squared. The leakage is the mean supply current over the window's last 20 ps. A window is settled when the output ends it within 1% of the supply from its rail and its leakage is at most 2% of the edge's energy or, where the load's C V squared is larger, of that. An unsettled window is an error that names the run. ``vestat power`` rewrites the ``internal_power`` tables of every library that holds a listed cell, at each table's own grid, and leaves its other groups as they were.

The delay window of 100 ps plus 20 ps/fF past the ramp is too short for energy. A weak output into a large load outlasts it, and so do a flip-flop's inner nodes at small loads. At the end of such a window VDD still delivered microamperes, and that current, taken for leakage over the whole window, made NAND2xp5's ``rise_power`` at 20 ps into 46.08 fF -2.351 fJ where a direct run gives 0.284 fJ.

The energy bench checks the written tables against direct runs. ``vestat bench`` reads ``benches/power.toml``, which gives for each ``internal_power`` table a sequence of input levels that ends on the table's output edge. Its deck, ``benches/energy.sp``, powers the cell up at the first step's levels and takes one step a window, the history at a 20 ps slew and the last step at the point's slew. Each window lasts its ramp plus 600 ps and 120 ps/fF, twice the characteriser's energy window, so the bench also tests that window. The energy follows the definition above. The output must end within 1% of the supply from its rail, and the current at the window's end must carry at most 1% of the edge's energy or of the load's C V squared. The library's figure is its table at the point, interpolated between grid points. The error is the distance between the two over the measured energy.

Sign-off's ``spec`` check runs the bench once a cell on sign-off's own netlist and holds each of the file's points to 5%. ``make power-report`` runs every table at its four corners, its middle and three points off the grid in both axes, and the file's points, into ``reports/power.md``. The fall energies of INVx1 and NAND2xp5 cross zero at the 320 ps slew, and near their least magnitudes, of 0.006 to 0.03 fJ, those tables miss 5%. There a direct run's energy still moves with the window by some 5% a doubling, since a supply current of a fraction of a nanoampere lasts for nanoseconds. The misses stand in ``signoff/pending``.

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

``vestat check sigma`` interpolates the library's sigma table bilinearly at the point, as OpenSTA does, and requires it within 10% of the reference or 0.3 ps, whichever is larger. A cell whose table misses stays out of the written library. The committed results in ``reports/mc_unseen.csv`` carry a digest of each cell's sigma tables, and the check fails when a table changed after its Monte Carlo ran. ``make mc-report`` runs one target a cell, ``build/mc/points/CELL.csv`` and, for a sequential cell, ``build/mc/constraints/CELL.csv`` with one setup and one hold table, each in a build folder of its own. The latches' rows come from those two targets, run again after the latches' tables were written with the prior-cycle decks (delay runs of 2,132 for each latch, 2,332 s and 2,276 s of ngspice CPU; constraint runs of 2,176 and 2,314, 1,315 s and 1,450 s). ``vestat check sigma`` wrote the committed report from them and from the other cells' rows, which it read from the earlier ``reports/mc_unseen.csv`` and judged again against ``lib/``. DFFLQNx2's rows come from the same two targets, run at commit 57330f4 with its library of commit fd67138 in ``lib/`` (1,106 delay runs in 2,225 s and 3,723 constraint runs in 2,959 s of ngspice CPU), and were added at commit 6a7b17d. BUFx2's rows were run again with ``make build/mc/points/BUFx2_ASAP7_75t_R.csv`` at commit 83cf434, since the resistor floor moved its sigma tables in the sixth digit and the check refuses results recorded against other tables (1,026 runs, 304 s of ngspice CPU), and gave the same figures to three decimals. All 88 figures lie within their bounds.

Statistical timing in OpenSTA
-----------------------------

OpenSTA 3.1.0 in its ``normal`` statistical mode reads the delay and transition sigma tables and moves each arrival and slew by ``sta::pocv_quantile``, 3.0, times the sigma. It applies neither ``ocv_sigma_rise_constraint`` nor ``ocv_sigma_fall_constraint``, so a setup or hold time is its mean table in both modes. The ``sta`` binary holds the name ``ocv_sigma_{}_constraiint`` among its strings, and a library whose two constraint sigma tables carry that misspelled name does move its checks. vestat therefore adds the constraint sigma to the slack sigma itself, in the path comparison of ``vestat paths`` (Paths, below). Nor does it pass a stage's transition sigma on to the next stage's delay. It looks each delay up at the mean slew, and on every path of ``reports/paths.md`` its path sigma equals the root-sum-square of the arcs' ``Delay sigma(late)`` within 0.02%, with no slew term.

``tests/test_sta.py`` holds this statement. It runs ``tcl/sigma_modes.tcl`` in ``sta`` on ``tests/cases/two_flops.v``, two DFFHQNx1 with an INVx1 between, under ``tests/cases/two_flops.sdc``, which sets 40 ps on the ports and propagates the clock. Each mode runs in a process of its own, because sta 3.1.0 crashes when the mode changes after a timing update. ``vestat/sta.py`` reads the reports. A missing ``sta``, a crash, a non-zero exit, a time-out, a warning or error from ``sta``, and an absent or garbled report line are each an error. The test fails when the arrival or slew at r1/QN is equal in both modes or when the setup or hold time at r2 differs between them, and its message then says that this statement must change.

The table gives the figures of the command that the test runs in each mode, here from the project's root with the merged library of commit edac11f.

.. code-block:: sh

   VESTAT_LIBERTY=lib/merged/vestat_asap7_RVT_TT.lib VESTAT_NETLIST=tests/cases/two_flops.v \
   VESTAT_SDC=tests/cases/two_flops.sdc VESTAT_POCV_MODE=normal sta -no_init -no_splash -exit tcl/sigma_modes.tcl

.. list-table::
   :header-rows: 1

   * - Figure
     - ``scalar`` (ps)
     - ``normal`` (ps)
   * - r1 CLK to QN falling, arrival on the setup path
     - 57.631
     - 66.106
   * - r1/QN falling slew
     - 18.839
     - 21.989
   * - r1 CLK to QN rising, arrival on the hold path
     - 58.317
     - 51.894
   * - r1/QN rising slew
     - 17.488
     - 15.531
   * - ``library setup time`` at r2, D rising
     - -3.953
     - -3.953
   * - ``library hold time`` at r2, D falling
     - 20.275
     - 20.275
   * - setup slack
     - 428.260
     - 419.659
   * - hold slack
     - 46.898
     - 40.329

The normal arrivals are the mean moved by three times the ``Delay sigma(late)`` of 2.825 ps and the ``Delay sigma(early)`` of 2.141 ps that ``report_dcalc`` prints on the two CLK to QN arcs. On the setup and hold arcs it prints the table value and ``Check =`` with no sigma line. The library's constraint sigma at these two checks, interpolated at the slews of the report, is 1.535 ps for the setup and 1.546 ps for the hold time. With the misspelled table names the same normal run prints -8.558 ps on the setup line and 24.913 ps on the hold line, three sigma past the mean, while ``report_dcalc`` still prints no sigma on those arcs. ``test_misspelled_tables_move_setup_and_hold`` keeps that run.

Paths
-----

``vestat paths`` checks the library where a user meets it, on timed paths. It times a design in ``sta`` with the merged library, writes each of the worst paths as an ngspice deck with ``write_path_spice``, edits the deck, and simulates the path at its nominal point and with a Monte Carlo of every device of every instance on it. The path's mean and sigma from ngspice are then compared with OpenSTA's.

.. code-block:: sh

   vestat paths --design tests/cases/four_stages.v --sdc tests/cases/four_stages.sdc --top 1 --samples 100 \
       --out build/paths/ci

.. list-table::
   :header-rows: 1

   * - Step
     - Module
     - Result
   * - scalar timing, the worst paths, ``report_dcalc`` of every arc, ``write_path_spice``
     - ``tcl/paths.tcl``, ``vestat/sta.py``
     - ``paths.json``, ``path_N.sp``, ``path_N.subckt``
   * - ``normal`` timing of each path's exact pins
     - ``tcl/paths.tcl``, ``vestat/sta.py``
     - OpenSTA's late arrival and each arc's ``Delay sigma(late)``
   * - deck edits
     - ``vestat/pathdeck.py``, ``decks/path.sp``
     - one deck a sample
   * - stage sensitivity runs, linear model, Monte Carlo reduction, gates
     - ``vestat/pathstats.py``
     - ``results.json`` and the path table

The two modes run in separate ``sta`` processes, because sta 3.1.0 crashes when ``sta::set_pocv_mode normal`` follows a timing update, with a segmentation fault or, on some runs, with glibc's abort on a corrupted heap. The scalar process picks the paths with ``report_checks -group_path_count N``. The normal process times each of them with ``-from``, ``-rise_through`` or ``-fall_through`` and ``-to`` on its own pins, since the worst normal arrival at an endpoint can belong to another path, and the run fails when the path it gets back has other pins. Clock-tree pins cannot be named with ``-through`` in sta 3.1.0, so both processes read them from the full report. The run also fails on any ``sta`` warning (a cell the library lacks is named before the constraints are read), on an ideal clock network and on fewer paths than asked for. Every figure of the record comes from the text report at three decimals and is checked against the JSON report, which ignores ``-digits`` and prints four significant digits.

The path mean is OpenSTA's data arrival less the arrival of the path's first pin, the clock port or the input port, which is the launch edge time, the source latency, any input delay and any drive delay. The ngspice delay runs from the 50% crossing of the clock source's launching edge, or of the input port's edge, to the endpoint's 50% crossing. The path's depth is the number of cell arcs in the record, counted from the clock source, so it holds the clock buffers and the launch register.

Deck edits
~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Edit
     - Reason
   * - ``.tran`` with the configured step and maximum step of 1 ps, ``uic``, stopping a quarter of the path mean and 20 ps after the expected endpoint crossing
     - ``write_path_spice`` writes ``.tran 1e-13`` over three clock periods, a 0.1 ps maximum step
   * - clock gates' ENA high and SE low
     - ``write_path_spice`` ties side inputs low, so GCLK never toggles
   * - side-load registers and gates replaced by capacitors of their Liberty rise or fall capacitance for the net's edge, with every load pin of a path net that ``sta`` lists and ``write_path_spice`` left out added on the driver's node
     - every register on a clock net would otherwise be simulated in full, and ``write_path_spice`` writes an instance that loads two path nets only in the first of their stages
   * - a port's own load on the port's node and the net's wire capacitance on the driver's node
     - ``write_path_spice`` writes neither, and both are in sta's Cap
   * - the capture cell on the endpoint, with its clock held before the capture edge
     - ``write_path_spice`` leaves the endpoint unloaded
   * - the ``dvt<k>`` of every instance on its instance line, and a ``.meas`` of every pin's 50% crossing after the launch edge
     - the Monte Carlo and the per-stage delays
   * - a power-up, a clock edge that writes the launch register's old value, and the launch edge once the path has settled, with the launch register's output level checked before it
     - ngspice 45 ignores ``.ic`` under ``uic``, and an operating point that keeps ``.ic`` needed source stepping once the capture cell loaded the endpoint

Every deck reads the floored flat cells, as the cell decks do, and the editor checks that the subcircuits that ``write_path_spice`` copied are the project's own. A clock gate on the path gets a measure that fails the run unless its GCLK toggles. ``tests/test_pathdeck.py`` covers each edit on a written deck, rejects a ``.tran`` line other than the configured one, and runs a register path, a falling-edge launch and a path through ICGx2's sample view in ngspice.

Sigma of a path
~~~~~~~~~~~~~~~

The Monte Carlo draws every device of every stage instance and of the capture cell from a normal distribution with numpy's PCG64 and the seed of ``[paths]`` in ``config/local.toml``. The linear model comes from the cells' own decks. For each stage, the 2N+1 sensitivity runs of its cell at the stage's input slew and load from ``report_dcalc`` give each device's delay and transition sensitivity on the stage's output edge. A device's path sensitivity is its delay sensitivity plus the next stage's slope against input slew, from that stage's delay table, times its transition sensitivity. The slew-aware sigma ``sigma_lin`` is the root-sum-square of path sensitivity times device sigma. The linear values on the Monte Carlo draws give ``s_lin``, and the reference is ``sqrt(s_mc^2 - s_lin^2 + sigma_lin^2)`` with the bootstrap interval of 2,000 resamples, as at the cell points.

OpenSTA looks a table up outside its index range by carrying the end interval on, and a path's loads are often under the first load index of 0.72 fF. The slope and the endpoint's setup sigma therefore use the same rule. On four_stages, r1's CLK to QN fall delay at 8.982 ps and 0.615 fF is 48.5356 ps by that rule, 49.342 ps with the load held at the table's edge, and 48.535 ps in OpenSTA's report.

.. list-table::
   :header-rows: 1

   * - Figure
     - Compared with
     - Bound
   * - path mean, OpenSTA
     - ngspice nominal delay
     - ``mean_pct`` of the ngspice figure
   * - slew-aware sigma ``sigma_lin``
     - Monte Carlo reference
     - ``bound_pct`` of the reference or ``bound_ps``, whichever is larger
   * - plain RSS of the arcs' ``Delay sigma(late)``
     - OpenSTA's sigma, its late arrival less its scalar arrival over the quantile, less in quadrature the same figure at the path's first pin
     - ``reading_pct``, which checks the reading of both
   * - ``s_lin``
     - ``sigma_lin``
     - a chi-square band with a tail of 1e-6 at each end, which checks the draws and the arithmetic of the linear model
   * - OpenSTA's sigma
     - Monte Carlo reference
     - the path sigma bound, a 'tool:' verdict when only this figure misses

A miss of the path mean, of ``sigma_lin``, of the reading check or of the draws check fails ``vestat paths`` and ``make check-paths``. A path where OpenSTA's own sigma misses while ``sigma_lin`` meets the bound is a limit of the timer, since no table can carry a receiver's slope, and it stands in ``signoff/pending`` with a reason that starts with 'tool:'. The slack sigma is the root-sum-square of the path sigma and the endpoint's setup sigma, which vestat reads from the library because sta 3.1.0 does not. ``tests/test_pathstats.py`` works a two-stage case by hand for the slew term and holds each gate just inside and just past its limit.

A path that ends at an output port has no capture cell. Its deck loads the port with the port's own load, as sta does, and its Monte Carlo draws the devices of its stage instances alone. Its setup sigma is zero, so its slack sigma is the path sigma, and ``results.json`` and the path report name its check as an output delay.

Users' designs
~~~~~~~~~~~~~~

A user's design carries loads, driven ports and paths that the project's own cases avoid, and ``vestat paths`` times
each of them.

.. list-table::
   :header-rows: 1

   * - Shape
     - Handling
   * - an output port with ``set_load``
     - a capacitor of the port's own load on the port's node
   * - a net with ``set_load``, a port with ``set_load -wire_load``, a wire-load model
     - a capacitor of the net's wire capacitance on the driver's node
   * - a load pin of a path net
     - the next pin's cell simulated in full, every other load a capacitor of its Liberty rise or fall capacitance
       for the net's edge
   * - an input port with ``set_driving_cell``
     - the path runs from the port pin's own arrival, and the drive delay is reported beside it
   * - a path that crosses no cell
     - not counted in ``--top N``, listed as not simulated with its reason
   * - a port that ``sta`` gives a slew of 0 ps
     - the run stops before any deck, naming the port and ``set_input_transition``
   * - a path whose deck, runs or figures fail
     - named with its reason in ``results.json``, the other paths judged, and the run exits non-zero

``tcl/paths.tcl`` prints, for each path net, the net's wire capacitance from ``wire_capacitance`` and the own load of
each port on it from ``sta::port_ext_pin_cap``. The pin capacitance of ``report_net`` is no use here, since it holds a
port's load together with the pins'. For each path net the deck's capacitors and the next pin's Liberty capacitance
must add up to sta's Cap at the driver within half a unit of its third decimal, or the run fails naming the net. Under
a wire-load model ``write_path_spice`` reduces each net to a pi model whose first capacitor holds sta's whole Cap, with
each load behind a unity voltage source. vestat writes such a net as an ideal net with the same capacitors as any
other, and refuses one whose model has resistance or a capacitor past the driver, since its nets are ideal.

A port's line in the path report holds the delay of its driving cell, and the JSON report gives the port the arrival
before it. The deck's source ramps at the port's slew, which is the driving cell's output slew, so the path from the
port's own arrival is what the deck simulates. In ``normal`` mode OpenSTA adds the drive cell's variance at the port,
and OpenSTA's sigma of the path is the root of the endpoint's variance less the port's. On ``driving_cell`` the port
arrives 0.699 ps sigma late, and the path's own sigma of 0.353 ps meets the plain RSS of its arcs within 0.03%.

The scalar process asks ``sta`` for more paths until N of them cross a cell, since ``write_path_spice`` crashes on one
that crosses none. Each path is simulated on its own, so a path that fails leaves the others' results in
``results.json``. ``vestat check paths`` and the path report list the paths not simulated and the failed paths with
their reasons, and fail on a failed path.

The shape of the design that showed these cases is ``tests/cases/port_to_register.v``, run with the package of commit
c34cad8 as below on a shared host. It listed din to r0/D as not simulated and judged the next four paths, which met
every gate. OpenSTA's means lay +2.5%, +2.7%, +2.5% and -0.1% from ngspice's, the path from r0 through one INVx1 to
port q0 with its 3 fF at 74.334 ps against 72.499 ps, and ``sigma_lin`` -4.5% to +7.8% from the reference at 20
samples. The run took 263 runs, 218 s of ngspice CPU and 123 s of wall time.

.. code-block:: sh

   vestat paths --design tests/cases/port_to_register.v --sdc tests/cases/port_to_register.sdc --top 4 --samples 20 \
       --out build/paths/port_to_register --build build/paths_runs_ptr --workers 2

.. list-table::
   :header-rows: 1

   * - Design in ``tests/cases/``
     - Case
   * - ``loaded_port``
     - port Q with ``set_load 2.0`` on the net that BUFx2 u2 drives, shared with two INVx1 inputs
   * - ``loaded_net``
     - ``set_load 1.5`` on the net between two INVx1
   * - ``driving_cell``
     - ``set_driving_cell -lib_cell BUFx2_ASAP7_75t_R`` on port D before two INVx1
   * - ``port_to_register``
     - a path from port din straight into r0/D as the worst path, and port q0 with ``set_load 3.0`` on a path net
   * - ``port_to_register_clock_transition.sdc``
     - a propagated clock with ``set_clock_transition`` and no ``set_input_transition`` on its port

Latches that borrow
~~~~~~~~~~~~~~~~~~~

A latch whose data arrives while it is open borrows the time from its opening edge, and OpenSTA starts the path after
it at the latch's data pin with that time given to the startpoint. The path into the latch lends the time and the path
after it continues it. ``vestat paths`` times both, and ``tests/cases/latch_borrow.v`` holds one of each, a DHLx1 that
opens on the edge that launches its data and borrows 87.232 ps.

The lending path ends at the latch's D like any other path to a latch, and it is compared on its arrival there, mean
and sigma. Its endpoint is judged on its margin to the closing edge, the max time borrow less the actual borrow of the
scalar report. The margin's sigma is the root-sum-square of the Monte Carlo reference of the arrival and the setup
sigma, and the margin less the quantile times that sigma is the statistical margin. The endpoint's slack is zero while
the statistical margin is positive and equals it otherwise. OpenSTA's ``normal`` mode prints a negative slack at a
latch that borrows in both modes (-12.234 ps against a scalar borrow of 87.232 ps with zero slack on
``latch_borrow``), and the results write that slack down as a 'tool:' finding with its error against vestat's slack. A
borrow that is positive in one mode and zero in the other is written down as a mode disagreement. A latch endpoint
that borrows in neither mode keeps the slack of its report. On
``tests/cases/latch_opening.v`` the data reaches lh 0.02 ps before it opens in scalar mode and borrows 3.958 ps in
normal mode. Normal mode's borrow there jumps from zero to 3.658 ps between input delays of 15.40 and 15.45 ps, about
0.35 ps before scalar mode starts to borrow, so on this design only normal mode borrows in the band between. These
figures come from ``report_checks -to lh/D`` in each mode at commit 7771e4a, with the input delay of
``latch_opening.sdc`` changed.

The scalar ``sta`` process knows a continuation by the pin before its first data pin, a pin of the latch that is not a
clock pin. It reads the data pin's edge from ``report_dcalc`` of the latch's data-to-output arcs, since a
``-through`` on the data pin also finds the path of the other edge. It then reports the worst path into the data pin
on that edge, and the record joins that lending path's pins to the continuation's pins from the latch's output on. The
record runs from the lending path's launch, and its mean is the continuation's arrival less the lending path's launch
edge, source latency and input delay. The ``normal`` process times the continuation through the data pin and the
lending path on its own pins. Where ``normal`` mode finds no path through the data pin, the run stops with a mode
disagreement, since OpenSTA's figure for the chain is missing.

``write_path_spice`` crashes ``sta`` on a continuation, so vestat writes its deck in ``write_path_spice``'s form from
the record's pins and load pins and the project's flat cells, with every side input tied low. The deck editor then
makes the same edits and checks as on every other deck. The latch is held open, as the library measured its data to
output arc, so its clock pin is a load of the clock net. A latch whose data arrives within the lending path's spread of
its opening edge, OpenSTA's late arrival at the data pin less its scalar arrival, is refused, since a sample whose data
came first would leave the latch on its clock. A register path written this way gives the crossings of
``write_path_spice``'s deck within 0.01 ps (``tests/test_pathdeck.py``).

.. list-table::
   :header-rows: 1

   * - Figure of a continuation
     - Compared with
     - Bound
   * - OpenSTA's mean of the chain, its arrival less the lending path's launch
     - ngspice delay from the lending path's launching clock edge to the endpoint
     - ``mean_pct``
   * - ``sigma_lin`` of the chain, and OpenSTA's (late less scalar)/3 as a 'tool:' verdict
     - Monte Carlo reference of the chain
     - ``bound_pct`` or ``bound_ps``
   * - plain RSS of the chain's arcs
     - OpenSTA's (late less scalar)/3
     - ``reading_pct``
   * - OpenSTA's mean of the segment, the arrival less the data pin's arrival
     - ngspice delay from the data pin's crossing to the endpoint's in the same run
     - ``mean_pct``
   * - ``sigma_lin`` of the segment's arcs, and their plain RSS as a 'tool:' verdict
     - Monte Carlo reference of the crossing differences
     - ``bound_pct`` or ``bound_ps``

The segment's ``sigma_lin`` takes the stage before the latch through its transition on the latch's slope, and the
lending path's takes the arcs up to the data pin, so the two add up to the chain's sensitivities. OpenSTA's (late less
scalar)/3 of a continuation carries the lending path's spread from the latch's data pin, so it is not compared with the
segment's own arcs, and the results say so. On ``latch_borrow`` it is 3.158 ps, where the segment's arcs give 1.288 ps
and the RSS of all nine arcs of the chain 3.159 ps. A miss of the segment's mean or ``sigma_lin`` fails ``vestat
paths`` as the chain's gates do. ``tests/test_pathdeck.py`` simulates the segment a second time as the latch alone,
driven at its data pin with the lending path's slew and opened the borrowed 87.232 ps earlier on the opening slew, after
a first opening that stores the old value. The latch alone gave 57.946 ps against 58.357 ps in the chain (0.7%), and
OpenSTA 60.655 ps.

The time borrowing information takes several forms, and each is read. OpenSTA leaves out the clock latency
difference and the CRPR difference when they are zero, so a DLLx1 clocked from the clock port (``latch_low.v``) has
neither. Under ``set_clock_uncertainty`` the report adds the open edge's uncertainty and CRPR and the time given to
the startpoint, and under ``set_max_time_borrow`` it holds only the user's limit and the actual borrow, and the latch's
setup time then comes from ``report_dcalc`` of its setup arc. In scalar mode the lines of the limit must add up to the
max time borrow within 0.004 ps, and the actual borrow with the open edge's uncertainty and CRPR must give the time
given within 0.002 ps. ``normal`` mode prints each figure at its mean plus three sigma, so its lines do not add up and
are read alone. A line of another name, a number that is not one, a line out of order and a missing line fail.

Release design
~~~~~~~~~~~~~~

``make release-paths`` times ``tests/cases/gated_shift.v`` and simulates its worst 20 paths, one an endpoint. A port clock drives ICGx2, whose gated clock reaches a shift register of three DFFHQNx1 cells with chains of 1, 2 and 4 combinational stages after them, the SDFHx1 scan stage, an 8-stage chain to the DFFLQNx2 falling-edge stage, a 12-stage chain to DHLx1, and DLLx1 after it. A BUFx2 on the port clock drives the ungated branch, which holds one register of each kind in a row, the last a DLLx1 that drives output port Q. From its DFFHQNx1, chains of 2, 4, 8, 2, 2 and 2 stages run through a second ungated register of each kind and end at a third DFFHQNx1. ENA and D reach the clock gate and the first register through a BUFx2 each, because ``write_path_spice`` crashes on a path that crosses no cell.

The design has 20 constrained endpoints, so its worst 20 paths are all of them, in whatever order the libraries' slacks put them. ``tests/test_paths_sta.py`` pins the list with each path's stages and launch, and requires each register kind to launch on both clocks and to capture.

``tests/cases/gated_shift.sdc`` sets a propagated clock on CLK, the slew of every input, an input delay of zero on every data port and an output delay of zero on Q. Port P holds the side inputs of the NAND2 stages at their passing level and is a false path. Timed, it would reach DHLx1 through the end of the 12-stage chain while the latch is open, the latch would borrow, and the path after it would be timed as a chain from P (Latches that borrow). SE and TE are held at 0 by case analysis, which is the functional mode, and SI is a false path, since it then passes nowhere.

Path results
~~~~~~~~~~~~

CI runs ``make paths-ci``, the register path r1 to r2 of ``tests/cases/four_stages.v`` (a BUFx2 clock buffer, DFFHQNx1 CLK to QN, INVx1, NAND2xp5, BUFx2 and INVx1, six stages) with 100 samples, and ``make check-paths`` judges its results again from the file. The run of the tree committed as 386e416 took 195 runs, 101 path runs and 94 stage sensitivity runs. OpenSTA's mean was 114.062 ps against 109.844 ps in ngspice (+3.8%), ``sigma_lin`` 3.137 ps against a reference of 3.042 ps (+3.1%), and OpenSTA's sigma 2.875 ps (-5.5%). The plain Monte Carlo sigma was 3.019 ps with a 95% interval of 2.636 to 3.384 ps, a half-width of 12.4% at 100 samples.

CI also simulates one path of each of two users' shapes with 100 samples, ``make paths-ci-loaded-port`` and ``make
paths-ci-driving-cell``, and judges each again from its results with ``make check-paths-loaded-port`` and ``make
check-paths-driving-cell``. Both ran with the package, decks and configuration of commit 3df410a, with ``--workers 2``
in a fresh build folder, on a host whose 8 cores a characterisation run shared, with a load average of about 12.

.. list-table::
   :header-rows: 1

   * - Figure
     - ``loaded_port``, r1/CLK to Q
     - ``driving_cell``, D to r1/D
   * - stages
     - 4
     - 2
   * - runs, ngspice CPU, wall of ``vestat paths``
     - 181, 169 s, 99 s
     - 111, 35 s, 29 s
   * - OpenSTA mean against ngspice
     - 100.862 ps against 98.665 ps, +2.2%
     - 12.850 ps against 11.832 ps, +8.6%, after a drive delay of 1.726 ps
   * - ``sigma_lin`` against the reference
     - 2.304 ps against 2.322 ps, -0.8%
     - 0.376 ps against 0.361 ps, +4.1%
   * - OpenSTA's sigma against the reference
     - 2.196 ps, -5.4%
     - 0.353 ps, -2.1%
   * - reading check
     - +0.01%
     - +0.03%
   * - plain Monte Carlo sigma (95%)
     - 2.035 ps (1.755 to 2.291 ps)
     - 0.366 ps (0.314 to 0.411 ps)

Both paths met every gate, and each ``vestat check paths`` took 4 to 6 s. The register path of ``four_stages``, run
right after them on the same host and commit, gave the figures above again and took 264 s of ngspice CPU and 151 s of
wall time, against 163 s and 91 s in the CI run at commit 46d1734, so the shared host's load inflated these times about
1.6 times.

CI also runs ``make paths-ci-latch-borrow``, the path of ``tests/cases/latch_borrow.v`` that continues through the
borrowing DHLx1, its worst path, with 100 samples, and ``make check-paths-latch-borrow`` judges it again. The chain runs from
r2's launch through the clock buffer, DFFHQNx1, INVx1, NAND2xp5, BUFx2, DHLx1 from D to Q, INVx1, NAND2xp5 and BUFx2
into the falling-edge DFFLQNx2 r3, nine stages. The run with the code of commit 420f2dc, ``--workers 2`` and a fresh
build folder simulated 250 runs, 101 chain runs and 149 stage sensitivity runs, in 416 s of ngspice CPU and 218 s of
wall time, on the same shared host as the two paths above, whose load inflated their times about 1.6 times. The table
gives its figures, and the path met every gate.

.. list-table::
   :header-rows: 1

   * - Figure
     - OpenSTA or vestat
     - ngspice
     - Error
   * - chain mean
     - 171.164 ps
     - 165.693 ps
     - +3.3%
   * - chain ``sigma_lin``
     - 3.429 ps
     - 3.409 ps reference (3.346 to 3.476 ps)
     - +0.6%
   * - chain, OpenSTA's sigma
     - 3.158 ps
     - 3.409 ps reference
     - -7.3%
   * - plain RSS of the chain's arcs against OpenSTA's sigma
     - 3.158 ps
     -
     - -0.01%
   * - segment mean
     - 60.655 ps
     - 58.357 ps
     - +3.9%
   * - segment ``sigma_lin``
     - 1.368 ps
     - 1.401 ps reference (1.367 to 1.440 ps)
     - -2.4%
   * - segment, plain RSS of its arcs
     - 1.288 ps
     - 1.401 ps reference
     - -8.1%
   * - lending path's arrival at lh/D
     - 110.509 ps
     - 107.336 ps
     - +3.0%

lh borrows 87.232 ps of its 126.020 ps limit, so its margin to the closing edge is 38.788 ps with a sigma of 3.246 ps,
29.049 ps at three sigma, and OpenSTA's ``normal`` slack of -12.234 ps is written down as a tool finding.

.. code-block:: sh

   vestat paths --design tests/cases/latch_borrow.v --sdc tests/cases/latch_borrow.sdc --top 1 --samples 100 \
       --out build/paths/latch_borrow --build build/paths_runs --workers 2

``reports/paths.md`` and ``reports/depth.md`` were written by ``vestat report`` from the run below at commit ffcc8be, the seven worst paths of ``tests/cases/depth_chains.v``. That design holds chains of 1, 2, 4, 8 and 12 combinational stages between DFFHQNx1 registers and a falling-edge DFFLQNx2 launch into a four-stage chain, all on one buffered clock of 400 ps. The run simulated 1,260 runs in 1,704 s of ngspice CPU and took 844 runs from the cache of a 20-sample run of the same paths, about 290 s of ngspice CPU a path of 200 samples. All seven paths met every gate. OpenSTA's mean lay 0.8% to 3.0% over ngspice's, ``sigma_lin`` -4.5% to +1.4% from the reference, and OpenSTA's own sigma -3.6% to -12.3% under it, growing with depth because OpenSTA does not pass a stage's slew sigma to the next stage. The half-width of the plain Monte Carlo sigma's 95% interval was 9.0% to 12.1% of it at 200 samples, median 9.8%, which is the measured reason for the path bound of 20% or 0.6 ps.

.. code-block:: sh

   vestat paths --design tests/cases/depth_chains.v --sdc tests/cases/depth_chains.sdc --top 7 --samples 200 \
       --out build/paths/depth --build build/paths_runs --workers 2

The mean plus three slew-aware sigma falls under the mean times 1.10 from a depth of four stages, counted with the clock buffer and the launch register, where it is 110.095 ps against 113.026 ps. The Monte Carlo 99.87% quantile crosses at the same depth.

``gated_shift`` has not been run with full libraries, because ICGx2 and SDFHx1 are not in the merged library yet, and ``time_paths`` on the merged library alone stops naming them. A nominal dry run at commit 0aaa8d4 read the merged library with the one-point sample views of the two cells and timed the 20 paths. All 20 decks were built and simulated, and every stage crossing was measured. OpenSTA's mean lay -0.3% to +3.4% from ngspice's on the 11 paths that have neither cell as a stage, and 8.6% to 38.8% over it on the nine that have one, because a table of one point gives a constant delay. SDFHx1's CLK to QN fall read 87.731 ps at every slew and load against 52.6 to 55.1 ps in ngspice, and ICGx2's CLK to GCLK rise 33.393 ps against 23.21 ps. For the same reason the slope of an SDFHx1 launch stage and the setup sigma at ICGx2's ENA and SDFHx1's D fail with 'a table of one point', as they will until the full libraries of both cells exist. The draws of the path from u5 to Q held the devices of its clock buffer and latch alone, and its setup sigma was zero.

Mapping with Yosys
------------------

``make check-mapping`` maps a small design of the project's own with the merged library and checks the result in three ways. ``tests/cases/counter_shift.v`` holds a 4-bit counter with an enable and a 4-bit shift register whose input is ``serial_in`` exclusive-or the counter's top bit, on one clock and with no reset. Every register drives an output port.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Use
   * - ``clock``
     - input
     - 1
     - rising edge of all registers
   * - ``enable``
     - input
     - 1
     - the counter counts when high and holds when low
   * - ``serial_in``
     - input
     - 1
     - shifted into ``shifted[0]`` after an exclusive-or with ``count[3]``
   * - ``count``
     - output
     - 4
     - the counter register
   * - ``shifted``
     - output
     - 4
     - the shift register

``vestat map`` runs ``tcl/yosys_map.tcl`` in ``yosys -c``, which reads the design, runs ``synth -flatten``, maps the registers with ``dfflibmap`` and the logic with ``abc``, both on the merged library, and writes the netlist and its cell counts into ``build/mapping/``. It sets ``TMPDIR`` to ``/tmp`` for Yosys, since its ``abc`` hangs under a long ``TMPDIR``. A cell in the netlist that the library does not hold is an error. ``dfflibmap`` maps each register to DFFHQNx1, whose only output is QN, and puts an inverter after QN, so the flop stores the register's own value.

``tcl/yosys_prove.tcl`` then proves the netlist equal to the design. It reads the library without ``-lib``, so that each cell becomes a model of its ``function``, ``ff`` or ``latch`` group, flattens the netlist onto these models and requires that no cell of the library is left as a blackbox. A cell with an output that has no ``function`` is left out with ``-ignore_miss_func``, since Yosys cannot model it. That is ICGx2, whose GCLK has a ``state_function``, and a netlist that uses it fails the hierarchy check. ``miter -equiv`` compares the two at every output on every cycle, and ``sat -verify -tempinduct -set-init-zero -maxsteps 8`` proves the miter's assertion by temporal induction with every register of both sides at zero in the base case. The induction step starts from any state in which the outputs agree, and the outputs are the registers, so the proof holds from every common start and not only from zero. A failed base case, a step still failing at the eighth length and a Yosys run past 120 s are each an error.

``tcl/mapped_sta.tcl`` reads the merged library and the netlist in ``sta``, links it, reads ``tests/cases/counter_shift.sdc`` (a 500 ps clock, 40 ps on the inputs, zero input and output delays and a propagated clock), runs ``check_setup -verbose`` and ``report_checks -path_delay min_max``. ``vestat/sta.py`` fails the run on any line that begins with ``Warning`` or ``Error``, ``check_setup`` must print nothing, and the report must hold one min and one max path with their slacks.

The command below, run from the project's root at commit 5aa1d9c with the merged library of commit 404d49a, printed the figures of the table. ``make check-mapping`` ran it in 3.6 s of wall time on one core.

.. code-block:: sh

   vestat map --rtl tests/cases/counter_shift.v --top counter_shift --sdc tests/cases/counter_shift.sdc \
       --lib lib/merged/vestat_asap7_RVT_TT.lib --out build/mapping

.. list-table::
   :header-rows: 1

   * - Result
     - Value
   * - DFFHQNx1_ASAP7_75t_R
     - 8
   * - INVx1_ASAP7_75t_R
     - 16
   * - NAND2xp5_ASAP7_75t_R
     - 15
   * - cells in all
     - 39
   * - induction length of the proof
     - 1
   * - ``sta`` warnings and errors
     - 0
   * - setup slack (ps)
     - 319.847
   * - hold slack (ps)
     - 10.249

``tests/test_mapping.py`` runs the same steps and adds the cases that must fail. Swapping the D nets of two flops or replacing an inverter by BUFx2 in the netlist fails the proof. Two rings of ten registers that agree from zero but need more than eight induction steps fail as undecided. A proof script that reads the library with ``-lib`` stops at the blackbox check, and a netlist with ICGx2 in an inverter's place stops at the hierarchy check. A missing ``yosys``, a missing library, a library without DFFHQNx1, a netlist with a cell that the library lacks and an SDC that names an absent port are each an error.

Run times
---------

The table gives the CPU time of one nominal run of each deck kind, the least of three runs of the ngspice process, measured on 2026-12-19 at commit 733619c while other runs shared the machine. Its ``leakage.sp`` column is the transient deck of that commit. The DC deck's CPU for all the states of each cell is in ``reports/leakage.md``.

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

One nominal ``constraint.sp`` run of DFFHQNx1, a setup capture of a 1, took 0.45 s at the middle point (56.6 ps on D and CLK) and 0.89 s at the last-interval point (226 ps), measured the same way on 2026-12-20 at commit 8b9dcb0.

The characterisation run at commit 733619c that wrote the committed combinational libraries took 12 s, 74 s and 75 s of ngspice CPU for INVx1, NAND2xp5 and BUFx2. The run of ``make cell CELL=DFFHQNx1_ASAP7_75t_R`` at commit 8b9dcb0 that wrote the committed DFFHQNx1 took 22,071 s of ngspice CPU and 2,790 s of wall time on 8 cores, with 28,447 runs simulated and 7,327 taken from its own cache (reference runs shared between points). Its CLK to QN tables are the same 2,401 runs that took 2,196 s at commit 733619c, so the constraint and pulse-width tables took about 19,900 s. Their search, screening and re-solves came to 33,363 runs counted point by point, a reference run counted at each point that used it.

.. list-table::
   :header-rows: 1

   * - Table
     - Points
     - Runs
     - Most devices re-solved at a point
   * - ``setup_rising`` ``rise_constraint``
     - 49
     - 8,056
     - 14
   * - ``setup_rising`` ``fall_constraint``
     - 49
     - 6,936
     - 8
   * - ``hold_rising`` ``rise_constraint``
     - 49
     - 11,373
     - 14
   * - ``hold_rising`` ``fall_constraint``
     - 49
     - 6,642
     - 11
   * - ``min_pulse_width`` ``rise_constraint``
     - 7
     - 176
     - no sigma
   * - ``min_pulse_width`` ``fall_constraint``
     - 7
     - 180
     - no sigma

The constraint tables miss their budget of 4 CPU-hours on the slower host. At 1.67 s against 0.53 s for the nominal edge deck, about 19,900 s here is about 17 CPU-hours there, and the row ``plan:constraints:cost_budget`` in ``signoff/pending`` holds it. ``make mc-report`` at commit ed17e45 ran the delay Monte Carlo at both points of every table, 5,170 runs.

DFFLQNx2 and the latches were characterised at commit fd67138 on another host, where the nominal DFFHQNx1 edge deck at the middle point took 2.0 s to 2.3 s with every core busy, against 0.53 s on the host of the figures above. Each ran as ``make cell`` with 4 to 8 workers on 8 cores that other runs shared, so their wall times are long.

.. list-table::
   :header-rows: 1

   * - Cell
     - ngspice CPU (s)
     - Constraint and pulse tables (s)
     - Runs simulated
     - Runs from the cache
     - Constraint runs counted point by point
   * - DFFLQNx2_ASAP7_75t_R
     - 45,935
     - 41,804
     - 14,593 in the last run
     - 29,097
     - 41,083
   * - DHLx1_ASAP7_75t_R
     - 21,102
     - 17,458
     - 22,241
     - 2,542
     - 21,541
   * - DLLx1_ASAP7_75t_R
     - 17,632
     - 14,141
     - 13,728 in the second run
     - 10,543
     - 21,029

DFFLQNx2's run was stopped twice to change its worker count, after 13,512 s and 12,785 s of ngspice CPU, and its last run took 19,638 s with the earlier runs' results in the cache. An earlier start in another build folder, stopped after about 2,500 s, is not counted, since no later run used its results. DFFLQNx2's library was left out of ``lib/`` while its leakage came from the ``.ic`` transient deck, since sign-off found one state 1.61 times its own figure. It is back in ``lib/`` with its tables from that run and its leakage from the DC deck, rewritten by ``vestat leakage --rewrite``. DLLx1's run was stopped once, after 4,382 s of ngspice CPU, and started again with more workers. The second run took 13,250 s and found the first run's results in the cache. The table adds the CPU of each cell's runs, and the counts of the earlier runs' simulations were not recorded. A latch's reference runs depend on the data slew, so fewer of them come from the cache than a flip-flop's. Each latch's CLK to Q and D to Q tables are 1,617 runs each.

The latches were characterised again after their setup and hold decks gained a prior cycle, DHLx1 at commit f9c5612 and DLLx1 at commit e2678cf, each as ``make cell`` with 8 workers on a host where the nominal DFFHQNx1 edge deck took 0.967 s. DHLx1 took 18,447 s of ngspice CPU, its constraint and pulse tables 21,546 runs counted point by point in 15,829 s, with 21,993 runs simulated and 2,801 from its own cache. DLLx1 took 17,645 s, its constraint and pulse tables 21,032 runs in 15,092 s, with 21,334 runs simulated and 2,946 from the cache. Both ran beside other characterisations on the same 8 cores, so their wall times of 6,133 s and 5,879 s are long.

ICGx2 was characterised table by table in three runs of ``make cell``, each table written to ``lib/groups/`` when its rows were done. Each ran with 4 to 8 workers on 8 cores. The run of the two ENA setups ran at commits 4cf41a0 to 1e84d81 and was restarted from its cache twice. The next run, at commit b89b0ea, ran where the nominal DFFHQNx1 edge deck took 0.88 s, the least of three while other runs shared the host. That run wrote the ENA holds and three of SE's tables, and it stopped in SE's disabling setup on the run that stood on a source's corner. The run at commit fbb1db6 took the seven tables back, finished that table with the second-run rule, and wrote the delay, transition, power, capacitance and leakage groups. Its last run took 3,641 s of ngspice CPU and 710 s wall, with 4,543 runs simulated and 15,157 from its cache.

.. list-table::
   :header-rows: 1

   * - ICGx2 table
     - Written at commit
     - Runs counted point by point
     - ngspice CPU (s)
   * - ENA ``setup_rising`` ``rise_constraint``, enabling setup
     - 1e84d81
     - 6,904
     - not recorded, its runs predate per-run CPU
   * - ENA ``setup_rising`` ``fall_constraint``, disabling setup
     - 1e84d81
     - 16,923
     - 11,009 for 4,002 runs, 12,921 from the cache without CPU
   * - ENA ``hold_rising`` ``rise_constraint``, enabling hold
     - b89b0ea
     - 16,263
     - 14,747
   * - ENA ``hold_rising`` ``fall_constraint``, disabling hold
     - b89b0ea
     - 6,983
     - 7,363
   * - SE ``setup_rising`` ``rise_constraint``, enabling setup
     - b89b0ea
     - 6,934
     - 6,684
   * - SE ``setup_rising`` ``fall_constraint``, disabling setup
     - fbb1db6
     - 16,880
     - 16,564
   * - SE ``hold_rising`` ``rise_constraint``, enabling hold
     - b89b0ea
     - 16,414
     - 16,917
   * - SE ``hold_rising`` ``fall_constraint``, disabling hold
     - b89b0ea
     - 7,034
     - 8,612

The eight tables took 94,335 runs. The 74,510 runs with a recorded CPU took 81,896 s, 1.10 s a run. The glitch-judged tables, the disabling setups and enabling holds, take 2.3 to 2.5 times the runs of the delay-judged ones.

CI
--

``.ci/run`` installs the Python environment, checks that ngspice, ``sta``, ``yosys`` and ``signoff`` run, calls ``make test`` and prints ``signoff/pending`` and the time of each step. ``make test`` runs these steps in order. The delay Monte Carlo of CI draws 200 samples a point, where the committed report draws 500.

.. list-table::
   :header-rows: 1

   * - Step
     - Runs
     - ngspice CPU (s)
     - Wall on 2 cores (s)
   * - unit tests
     - small decks and short ``sta`` runs
     - not measured
     - 79
   * - mapping check of ``counter_shift``
     - 0
     - 0
     - 2
   * - combinational sample, whole, into ``build/sample/``
     - 1,784
     - 202
     - 108
   * - sample views of DFFHQNx1, DFFLQNx2, DHLx1, DLLx1, SDFHx1 and ICGx2 into ``build/sample_views/``
     - 2,088
     - 1,074
     - 567
   * - sample views against the committed full tables
     - 0
     - 0
     - 2
   * - delay Monte Carlo at the middle point of the sample cells and DFFHQNx1 CLK to QN with 200 samples, constraint Monte Carlo of DFFHQNx1 setup of a 1 at the middle point with 100 samples, and fresh constraint values of DFFHQNx1 at the middle and last points
     - 1,961
     - 795
     - 416
   * - sigma, constraint value, screening and prior-cycle checks
     - 0
     - 0
     - 13
   * - the register path of ``four_stages`` with 100 samples, and ``make check-paths``
     - 195
     - 128
     - 72
   * - the paths of ``loaded_port`` and ``driving_cell`` with 100 samples each, and their checks
     - 292
     - 89
     - 57
   * - the path of ``latch_borrow`` through its borrowing DHLx1 with 100 samples, and its check
     - 250
     - 222
     - 120
   * - ``signoff run signoff/vestat.toml`` with its four faults
     - sign-off's own and the long-channel build
     - not measured
     - 193

These figures come from one run of ``.ci/run`` on a fresh clone at commit 31c1aeb on 2026-12-22, held to 2 cores with ``taskset`` and an empty HOME while a characterisation run used the host's other six cores. It took 1,664 s in all with the installation, and the ngspice CPU of its steps came to 2,509 s. On this host a nominal DFFHQNx1 edge run at the middle point took 0.88 s, the least of three with the host shared in the same way, against the 1.67 s of the slower host named in the plan. Scaled to that host, the ngspice CPU gives about 40 minutes on 2 cores, under the 50 minutes that CI allows itself, and the whole run about 53 minutes. The run at commit 42f51fd, on a host where the edge run took 1.46 s, took 3,160 s with 4,976 s of ngspice CPU, which scales to about 59 minutes, before ICGx2 stood in the merged library and in sign-off's cells.

The energy runs of the sample cells and views, the energy bench's 19 ``spec`` rows and a fifth fault came in at commits 44f74fd and 91efd6d. Runs of ``.ci/run`` under the same conditions took 1,402 s at commit 91efd6d and 1,678 s at commit 312b8a7, and their sign-off steps 191 s and 202 s, of which the bench took 49 s and 60 s and the five faults 133 s and 136 s. Their ngspice CPU was not summed.
