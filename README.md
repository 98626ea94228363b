# vestat

vestat characterises ASAP7 standard cells for statistical timing. It runs the kit's own transistor netlists in ngspice 45 with the kit's BSIM-CMG models, fits a mean table and a sensitivity sigma table for every delay and transition arc, solves setup, hold and pulse width by a search on the offset with a sigma from re-solving the strong devices, and writes Liberty files whose timing groups carry the Liberty Variation Format tables `ocv_sigma_cell_rise`, `ocv_sigma_cell_fall`, `ocv_sigma_rise_transition`, `ocv_sigma_fall_transition`, `ocv_sigma_rise_constraint` and `ocv_sigma_fall_constraint`. Yosys reads them for mapping. The sigma tables are then checked against a Monte Carlo run at table points that the fit never saw. `vestat paths` then times a design with the library in OpenSTA, simulates its worst paths in ngspice with a Monte Carlo of every device, and compares OpenSTA's path mean and sigma with the transistor-level figures.

OpenSTA 3.1.0 in its `normal` statistical mode reads the four delay and transition sigma tables and moves arrivals and slews by them. It applies neither constraint sigma table, because it looks them up under the misspelled names `ocv_sigma_rise_constraiint` and `ocv_sigma_fall_constraiint`, so its setup and hold times are the mean tables in both modes. vestat therefore adds the constraint sigma to the slack sigma itself, in the path comparison of `vestat paths`. `tests/test_sta.py` runs `sta` on a small netlist of the project's own in both modes and fails when either part of this statement stops holding. The figures it measured are in `doc/method.rst`.

The written libraries are in `lib/`, one file a cell, and `lib/merged/vestat_asap7_RVT_TT.lib` holds all of them under one header. The method, its run times and the runs that made them are in `doc/method.rst`. `reports/mc_unseen.md`, written by `make mc-report`, compares every delay and transition sigma table with the Monte Carlo at its two unseen points and one setup and one hold sigma table of each sequential cell at the middle point, and names the run that made it. `reports/screening.md`, written by `make screening-report`, compares the screened constraint sigma with a re-solve of every device at three check points. `reports/leakage.md`, written by `vestat leakage`, gives the leakage of every state of every listed cell at its DC operating point with the route that reached it and the balance of the two supplies. `reports/power.md`, written by `make power-report`, compares every `internal_power` table with direct runs of the energy bench. `reports/history.md`, written by `make history-report`, compares the clock gate's constraints after one and after two clock cycles before the tested edge. `reports/sigma_errors.md` and `reports/kit.md`, written by `make reports`, give the error of the sigma tables against the Monte Carlo by arc class and of every table against the kit's own. `reports/paths.md` and `reports/depth.md`, written by `vestat report` from the 200-sample path run of `tests/cases/depth_chains.v` at commit ffcc8be, give each timed path's mean and sigma against ngspice and the depth at which three sigma falls under a flat 10% margin.

## Use

On a fresh machine with the tools below, from the project's root:

| Command | Job |
|---|---|
| `make lib` | installs the Python environment in `.venv` and merges the committed cell libraries into `lib/merged/vestat_asap7_RVT_TT.lib` |
| `make test` | the unit tests, the mapping check, a fresh characterisation of the CI sample cells and of the sequential sample views, the delay and constraint Monte Carlo at the CI points, the sigma, constraint and sample checks, one timed path of `tests/cases/four_stages.v` with its Monte Carlo, one path each of `tests/cases/loaded_port.v`, `tests/cases/driving_cell.v` and `tests/cases/latch_borrow.v`, and sign-off |
| `make power` | rewrites the `internal_power` tables of every cell in `lib/` and of every sample view from its energy runs, keeping their other groups, or of `CELL=` alone |
| `make power-report` | runs the energy bench at eight points of every `internal_power` table and at its own points, into `reports/power.md` |
| `make check-mapping` | maps `tests/cases/counter_shift.v` with the merged library in Yosys, proves the netlist equal to the design and reads it in `sta` with no warning |
| `make paths-ci` | times `tests/cases/four_stages.v` in `sta`, simulates its worst path with 100 Monte Carlo samples and judges its mean and sigma |
| `make check-paths` | judges the path results of `make paths-ci` again from `build/paths/ci/results.json` alone |
| `make paths-ci-loaded-port`, `make paths-ci-driving-cell` | simulate with 100 samples the path of `tests/cases/loaded_port.v` to its loaded output port and the path of `tests/cases/driving_cell.v` from its driven input port, and judge them |
| `make check-paths-loaded-port`, `make check-paths-driving-cell` | judge those two paths again from their `results.json` alone |
| `make paths-ci-latch-borrow` | times `tests/cases/latch_borrow.v` in `sta` and simulates its worst path, which continues through a borrowing DHLx1, as one chain from its lending path's launch with 100 Monte Carlo samples |
| `make check-paths-latch-borrow` | judges that path again from `build/paths/latch_borrow/results.json` alone |

`make test` is the command that `.ci/run` calls. Characterising a cell again is an explicit step, `make cell CELL=DFFHQNx1_ASAP7_75t_R`, which writes `lib/DFFHQNx1_ASAP7_75t_R.lib` and resumes from the run cache in `build/cache/`. Each finished constraint table is kept in `lib/groups/` as soon as it is done, committed with the libraries, so that a cell too large for one run is finished by later runs, even on another machine. Two vestat processes never share a `--build` folder, and the second stops with an error.

The cell lists name each cell's class. `cells/comb_r.txt` holds the combinational cells with their functions, and `cells/seq_r.txt` the sequential cells with the storage nodes that the leakage runs hold.

| Class | Cells | Liberty |
|---|---|---|
| `combinational` | INVx1, NAND2xp5, BUFx2 | `function`, `combinational` arcs |
| `flip_flop_rising` | DFFHQNx1 | `ff` clocked on `CLK`, CLK to QN `rising_edge`, D `setup_rising` and `hold_rising` |
| `flip_flop_falling` | DFFLQNx2 | `ff` clocked on `!CLK`, CLK to QN `falling_edge`, D `setup_falling` and `hold_falling` |
| `latch_high` | DHLx1 | `latch` enabled by `CLK`, CLK to Q `rising_edge`, D to Q `combinational`, D `setup_falling` and `hold_falling` |
| `latch_low` | DLLx1 | `latch` enabled by `!CLK`, CLK to Q `falling_edge`, D to Q `combinational`, D `setup_rising` and `hold_rising` |
| `scan_flip_flop_rising` | SDFHx1 | `ff` with `next_state : "(D & !SE) \| (SI & SE)"`, a `test_cell` whose SE, SI and QN carry their `signal_type`, CLK to QN `rising_edge`, D, SE and SI `setup_rising` and `hold_rising` |
| `clock_gate` | ICGx2 | `clock_gating_integrated_cell : latch_posedge_precontrol`, `statetable ("CLK ENA SE", "IQ")`, GCLK `state_function : "CLK & IQ"` and the clock-gate pin attributes, CLK to GCLK `combinational` with ENA high, ENA and SE `setup_rising` and `hold_rising` |

| Command | Job |
|---|---|
| `vestat char --cells cells/seq_r.txt --vth-sigma config/local.toml --out lib/` | characterise the listed cells with the threshold sigma of `config/local.toml` and write one Liberty file a cell |
| `vestat char --cells cells/seq_r.txt --grid sample --out build/sample_views` | the one-point sample view of each sequential cell, on the grid point of `[sample]` in `config/local.toml` |
| `vestat mc --cells cells/ci_sample.txt --points middle last --out build/mc/points.csv` | Monte Carlo at the unseen points of `config/local.toml` |
| `vestat mc --kind constraint --cells cells/seq_r.txt --points middle --tables setup:rise_constraint --lib lib --out build/mc/setup.csv` | constraint Monte Carlo, one search a sample, of the table named by its timing type or by its check |
| `vestat mc --kind value --cells cells/seq_r.txt --points middle last --lib lib --out build/mc/values.csv` | a fresh search of every constraint table at the unseen points |
| `vestat check constraints --results build/mc/values.csv --lib lib` | library constraint values against the fresh search |
| `vestat leakage --cells cells/comb_r.txt cells/seq_r.txt --rewrite lib --out reports/leakage.csv --report reports/leakage.md` | leakage of every state at its DC operating point, written into each listed cell's library in `lib/` with its other groups as they were |
| `vestat power --cells cells/comb_r.txt cells/seq_r.txt --rewrite lib tests/cases/sample` | internal power of every arc from one nominal energy run a table point, written into each library that holds the cell with its other groups as they were |
| `vestat bench --bench benches/power.toml --lib lib/merged/vestat_asap7_RVT_TT.lib --cell INVx1_ASAP7_75t_R` | the bench's points of the cell, each a direct run against the library's `internal_power` table, printed as the error in percent and the two energies in fJ; `--sweep --report FILE` adds eight points a table and writes a Markdown table |
| `vestat mc --kind history --cells cells/seq_r.txt --only ICGx2_ASAP7_75t_R --points sample --tables setup_rising:rise_constraint --out reports/history.csv` | a clock-gate table point solved after one and after two prior clock cycles |
| `vestat check sample --views build/sample_views/*.lib --lib lib` | sample views against the committed full tables at the same point |
| `vestat check sigma --results build/mc/points.csv --lib lib` | library sigma against the Monte Carlo reference, with the bound of `config/local.toml` |
| `vestat paths --design tests/cases/depth_chains.v --sdc tests/cases/depth_chains.sdc --top 7 --samples 200 --out build/paths/depth` | time the design in `sta`, simulate its seven worst paths in ngspice with their Monte Carlo and stage sensitivity runs, and compare path mean and sigma |
| `vestat report paths --results build/paths/depth/results.json --out reports/paths.md` | the per-path table of a path run, and `vestat report depth` the margins by path depth |
| `vestat rss --means 0.1,0.1,0.1,0.1 --sigmas 0.01,0.01,0.01,0.01 --nsigma 3 --flat 1.10` | path mean, path sigma, statistical late and flat late of a list of stages |
| `vestat merge lib/*.lib --out lib/merged/vestat_asap7_RVT_TT.lib` | merge per-cell files under one header |
| `vestat map --rtl tests/cases/counter_shift.v --top counter_shift --sdc tests/cases/counter_shift.sdc --out build/mapping` | map a design with `dfflibmap` and `abc` on the merged library, prove the netlist equal to the design by temporal induction, and read it in `sta` under the SDC |

The file named by `--vth-sigma` states the threshold sigma assumption together with the kit paths, the grids and the Monte Carlo settings, and `vestat char` and `vestat mc` read `config/local.toml` when the option is not given. `--config` is the older name of the same option. A command that gives both with different files stops with an error before it reads either. `vestat char --dry-run` reads the configuration, the cell lists, the kit header and the kit netlist, prints the cells, arcs, grid and threshold sigma that the run would use, and runs no ngspice and writes no file.

`vestat rss` takes its lists with commas or with spaces, so `vestat rss --means 0.1 0.1 0.1 0.1 --sigmas 0.01 0.01 0.01 0.01 --nsigma 3 --flat 1.10` gives the same figures.

## Run label

Every library and report that vestat writes names the commit of the project's checkout that wrote it. The label marks the commit as having uncommitted changes only when an input of the run differs from it. The inputs are the package in `vestat/`, the deck templates in `decks/`, the energy bench in `benches/`, the configuration in `config/`, the cell lists in `cells/`, the `Makefile` and `pyproject.toml`, and a new file in those folders that git does not ignore counts as well. The label names up to three changed inputs and then gives the count of the others. The outputs under `lib/` and `reports/` are tracked but never make the label dirty, so a run at a clean commit that rewrites `lib/` and then merges labels the merged library with that commit alone. Outside a git checkout the label reads `unknown (not a git checkout)`.

## Tools

| Tool | Use |
|---|---|
| ngspice 45 with OSDI | every simulation |
| the ASAP7 kit in `$PDK_ROOT/asap7` | netlists, `7nm_TT.pm` and `bsimcmg.osdi` |
| OpenROAD flow scripts in `$FLOW_HOME` | the shipped Liberty header (units, thresholds, templates) and the LEF cell areas |
| `sta` (OpenSTA 3.1.0) and `yosys` | reading the written library |
| `signoff` | the project's sign-off, run by `make test` as `signoff run signoff/vestat.toml` |
| Python 3.11 | the package and its tests (numpy, scipy, pandas, matplotlib, liberty-parser, pytest) |

`signoff` is a tool that the project needs and does not contain. Only a run whose last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, which lists every figure not yet met and every part of the plan not yet built.
