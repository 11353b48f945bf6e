# udwaveline

udwaveline is a Python kit that models long, coupled top-metal routes driven by sky130_fd_sc_hd cells. The driver half re-extracts kit cells from layout with Magic, characterises the extracted netlists in ngspice, and writes Liberty with NLDM delay and slew tables and ECSM voltage waveforms. The wire half evaluates the travelling-wave waveform approximation for one line and for two coupled lines, driven by a source fitted to those ECSM waveforms. The design is described in udwaveline architecture, and the order in which it is built in its section 11.

The driver half is built: all eight cells at the four corners, the three-state arcs and the off-state capacitance of ebufn_2, Yosys mapping and the holding-resistance table. `make library` builds it and runs its sign-off, and CI runs the sign-off of a sample of six cells at tt_027C_1v80 and tt_150C_1v80. At tt_027C_1v80, the one corner with a kit table, six cells are left out because their median against the kit's tables misses the 10% bar, so that corner's Liberty holds buf_8 and clkbuf_4 and cannot be mapped. Both sign-offs therefore end SIGNOFF OPEN, not PASS: every other check of the sign-off passes, and the left-out cells stand on the pending list. ebufn_2's A to Z and TE_B to Z tables are indexed by the load outside the cell, and OpenSTA adds Z's own capacitance to the net that ebufn_2 drives, so the written Liberty already misses the specification's 10% bound over whole timed paths in OpenSTA on a path that ends in a lightly loaded ebufn_2 net (+37.8% rising at 3.25 fF at tt_150C_1v80; udwaveline driver characterisation, section 5). The timed paths are not built yet, and their row on the pending list names this miss. The wire half holds the single-line travelling-wave model against ngspice's LTRA element, with paper_single, the single-line study set, the N-step study and the held-out single lines, and the coupled lines by their even and odd modes against two modal LTRA runs with ngspice's CPL element beside them, with paper_coupled, the coupled study set, its N-step study, the held-out pairs and the planted odd-mode fault (doc/twa.rst). The default form of the model is the all-pass edge on the ramped plateau (doc/twa.rst, section 1). With it the held-out single lines all lie within the bound, and 34 of the 36 held-out pairs lie within it, a share of 0.944 against the 0.9 of their sign-off row (0.75 with the earlier form). Each share is that of its named set, and every missing pair of the sets that CI and the sign-off run (paper_coupled, the held-out pairs, the study set's CI sample and the review's pairs) stands on the pending list. Pairs outside these sets can miss the bound too, the longer lossy pairs most often (udwaveline travelling-wave line model, section 15.6). The sky130 met4 and met5 lines are built: their table from the kit's own files, with the loop through the kit's power grid (doc/twa.rst, section 16), a Magic check of its capacitance, the sky130 study set at the four corners and the inductance rule of thumb against LTRA (doc/inductance.rst). The sky130 single lines are held by a share row at each corner. The sky130 pairs miss their gate of 0.9 at three of the four corners (0.825 to 0.925 of each corner's CI sample within the bound, every miss on a far-end victim peak), so their rows are not added and each missing pair of those samples stands on the pending list; the whole files, which `make lines` runs, miss on further pairs that are not listed (udwaveline travelling-wave line model, section 16.4). The ECSM-driven source is not built yet. Every part that is not built, left out or unmet stands on the pending list (section 4) with its reason or its measured error.

## 1. Set-up

Two commands are used on a fresh machine, from the repository root. Both build the Python environment first.

| Command | Purpose |
|---|---|
| `make library` | Main job. Extracts all eight cells, characterises them at the four corners with the whole grid refinement, and writes each arc's final grid to lib/grids/. Measures each cell's median against the kit's tables at tt_027C_1v80 with signoff's reference check on a Liberty of every cell (signoff/kit_median.toml) and writes lib/kit_median.csv. Then writes each corner's Liberty without the cells whose median misses, writes the holding-resistance table lib/holding_resistance.csv, maps a small design onto every corner's Liberty with Yosys, runs `signoff run signoff/library.toml`, and checks the pending list. |
| `make check` | Test command, called by `.ci/run`. Runs the unit tests, builds the CI sample afresh on the committed grids of lib/grids/ and the committed medians of lib/kit_median.csv, maps a small design onto the sample's Liberty files, compares the sky130 line table's capacitance with a Magic extraction (`udwaveline line-cap`), runs every sixth case of the single-line study set, the probe cases of tests/cases/lines_probe_single.toml and the review's cases of tests/cases/lines_review_draw.toml against LTRA, every sixth pair of the coupled study set and of the sky130 study set at each sample corner against the modal LTRA runs, prints the speed of both models against LTRA with `udwaveline line-speed`, runs `signoff run signoff/sample.toml` whole, and checks the pending list with `udwaveline pending`. |

The targets below are used on their own while working.

| Target | Purpose |
|---|---|
| `make venv` | Creates build/venv with `python3 -m venv` and installs the package with `pip install -e .[test]`. |
| `make sample` | Extracts, characterises and writes Liberty for the sample cells at the sample corners, on the committed final grids without the probe rounds, leaving out the cells that lib/kit_median.csv leaves out at a corner. buf_8's A to X arc is refined whole at tt_027C_1v80, so the refinement itself stays in CI. |
| `make study` | Characterises the study cells from a C-only extraction and runs `signoff run signoff/study_c.toml`, whose kit median is compared with the RC one. Its verdict is printed and gates nothing. `make library` calls it after the sign-off. |
| `make plain` | Characterises all eight cells at tt_027C_1v80 on the kit's own SPICE netlist (no parasitics), on the committed grids, writes their Liberty to build/lib_none/, runs `signoff run signoff/kit_median_plain.toml --only reference` on it and reads each cell's median and its signed median per table kind into build/kit_median_plain.csv and build/kit_median_plain_kinds.csv. It measures the model's share of the gap to the kit's tables, writes no signed-off Liberty and gates nothing. CI does not run it. |
| `make lines` | Runs every case of the single-line and coupled study sets against LTRA or the modal LTRA runs with the N-step study and the anchor variants, writing build/lines/study_single.csv and build/lines/study_coupled.csv for doc/twa.rst. It prints the misses and gates nothing. `make library` calls it last. |

The `udwaveline` command has the subcommands below, which the targets call.

| Subcommand | Purpose |
|---|---|
| `extract` | Magic extraction (`--parasitics rc` or `c`) and netgen match of kit cells; `--parasitics none` stages the kit's own SPICE netlist of each cell in build/extract_none/ |
| `characterize` | ngspice characterisation of one corner into build/char/, with grid refinement, or on committed grids with `--grids`; `--write-grids` writes the final grids |
| `liberty` | Liberty of one corner from build/char/ without the cells that lib/kit_median.csv leaves out there, and at each sample corner the sample Liberty of the committed cells (buf_8 and ebufn_2, where kept) that lib/sample/ holds; `--whole` writes every cell to build/lib_whole/ |
| `kit-median` | Per-cell median against the kit's tables, read from signoff's reference table of one corner, into lib/kit_median.csv; `--kinds` also writes the signed median of each table kind |
| `playback` | ECSM playback against the extracted cell, printing `name = number` figures |
| `pending` | Prints signoff/pending and applies the rules of section 4 |
| `timing` | Model load and the cost of one grid point at the grid's fastest and slowest corners, or with `--arc` the cost of one arc unit over the kit grid |
| `list` | Prints a named list of cells or corners (`all`, `library`, `sample`, `study`, and for corners `reference`); with `--corner`, only the cells that the corner keeps |
| `hold` | Held-low and held-high output resistance of each cell and corner, as a chord over 100 mV of a DC sweep, into a CSV table |
| `offcap` | ebufn_2's output capacitance with the driver off, by charge over the swing and by AC averaged over a DC sweep |
| `disable` | One three_state_disable entry of a written Liberty against a second simulation |
| `mapping` | Yosys and ABC mapping of a small design onto written Liberty files, with only library cells allowed in the result; with `--pending`, a Liberty that lacks cells left out at its corner is a listed miss where a `udwaveline:mapping:LIBRARY` row names it |
| `line-bench` | TWA delay at the chosen N against LTRA for each case of a single-line case file (`--every K` takes every K-th case), or for a coupled case file the aggressor delay and both far-end victim peaks against the modal LTRA runs with CPL beside them, printing `name = number` figures; `--misses` writes the cases run and the ones that miss, on delay, victim peak, N = 5 or the reference N |
| `line-study` | Every case of a single-line or coupled case file against its reference with the N-step study and the anchor variants, into a CSV table; `--dense` checks every bracketed 50% crossing against a dense grid |
| `line-speed` | Wall time of one LTRA run (both modal runs for a pair) against one TWA default call and one N = 5 evaluation, over every K-th case of a case file, from one process pinned to one core, printing the median and worst ratios as `name = number` figures |
| `line-table` | Reads the kit's metal resistor models, the Magic tech file and the OpenLane power-grid set-up and writes the sky130 met4 and met5 line table lib/sky130_lines.csv (per corner, the single line's loop R and L and a pair's R11, R12, L11 and L12 at 7 GHz through the power grid's straps and, on met5, the met1 rails, and C11 and C12 per um) |
| `line-cap` | Draws single 100 um lines and pairs of each metal and width in Magic, extracts them and compares their capacitance per um with the line table, printing `name = number` figures; `--misses` writes each difference above 10% |
| `inductance-rule` | Lower and upper length bounds of the inductance rule of thumb and its verdict for each case of single-line case files, as `NAME.lower_mm`, `NAME.upper_mm`, `NAME.length_mm` and `NAME.verdict` lines |
| `inductance-study` | The rule against RLC and RC LTRA runs of every case of single-line case files, into a CSV table, printing the agreement table by corner and metal and every disagreement, undecided case and failed run by name |

The make variables below can be set on the command line (for example `make check JOBS=2`).

| Variable | Default | Meaning |
|---|---|---|
| `JOBS` | `nproc` | Parallel jobs passed to extraction and characterisation as `--jobs` |
| `PYTHON` | `python3` | Interpreter that creates build/venv (3.11 or later) |
| `GRIDS` | `lib/grids` | Folder of the committed final grids |
| `MEDIANS` | `lib/kit_median.csv` | Committed per-cell medians against the kit's tables |

The cell and corner lists are kept in one place, udwaveline/characterize/cells.py and udwaveline/kit/corners.py, and the Makefile reads them by name through `udwaveline list`.

CI runs `bash .ci/run`. It installs the Debian packages that it uses (make and ca-certificates), fails with the tool's name when any tool of section 2 is missing from PATH, and then calls `make venv` and `make check`. It runs with a new empty HOME and with TMPDIR set to /tmp, because Yosys's abc hangs when TMPDIR is long. `make check` is stopped, and CI fails, when the whole run would pass 60 minutes.

## 2. Tools

The tools below must be on PATH, and the sky130A PDK must be installed under `$PDK_ROOT`.

| Tool | Use |
|---|---|
| Python 3.11 or later, with venv and pip | The package itself, with numpy and pytest from PyPI |
| GNU Make | Build targets |
| ngspice | Characterisation, ECSM playback and line references |
| Magic | Extraction of the cells from the kit's GDS |
| Netgen | Matching each extraction against the kit's netlist |
| Yosys | Mapping a small design onto each written Liberty |
| OpenSTA (`sta`) | Reading each written Liberty, SPEF and SDF file |
| signoff | Sign-off of the written models (section 3) |

signoff is installed on the machine and is not part of the project. The project configures it and writes none of the checks that it makes.

## 3. Sign-off

Two signoff configurations are kept in signoff/, both of kind models for the sky130hd kit.

| Configuration | Cells | Corners | Run by |
|---|---|---|---|
| signoff/sample.toml | buf_8, nor3_1, mux2i_1, ebufn_2, inv_1, nand2_1 | tt_027C_1v80, tt_150C_1v80 | `make check` |
| signoff/library.toml | all eight | tt_n40C_1v80, tt_027C_1v80, tt_125C_1v80, tt_150C_1v80 | `make library` |

Three more configurations are run only by `make library` and `make plain`. signoff/kit_median.toml holds every cell at tt_027C_1v80 in build/lib_whole/ and is run with `--only reference` to measure the per-cell medians. signoff/kit_median_plain.toml holds the same cells characterised on the kit's own netlist in build/lib_none/ and is run the same way by `make plain`. signoff/study_c.toml holds the C-only study of buf_8 and nor3_1 and is run by `make study`. None of their verdicts is a sign-off.

Both sign-off configurations also run paper_single and the held-out single lines through `udwaveline line-bench`, holding paper_single's delay to 5% or 2 ps of LTRA and the share of held-out cases within that bound to at least 0.9, with the worst held-out case printed as a stretch row. They also run paper_coupled, holding its aggressor delay to 5% or 2 ps and each far-end victim peak, positive and negative, to 5% of the reference peak or 5 mV, against two LTRA lines, one per mode, combined directly. Two [[fault]] entries plant tests/faults/odd_mode_sign.patch, which flips the odd mode's sign in the victim, and each must fail one of the two victim-peak rows. These rows use `no_corners`, because the lines take the paper's measured values and an ideal source. Both configurations also run every sixth single line of the sky130 study set at each of their corners, whose R follows the corner's temperature, and hold the share within 5% or 2 ps of LTRA to at least 0.9, with the worst line printed as a stretch row.

Both sign-off configurations simulate the project's own extraction in build/extract/, hold the ECSM playback of each cell's combinational and enable arcs, ebufn_2's off-state capacitance agreement and its disable-arc entry against a second simulation to [[spec]] rows, and compare the committed Liberty samples in lib/sample/ with the ones just built. A row whose bench reads the Liberty holds at every corner where its cell is written, and names the corner where it is left out in its reason. The committed samples are written by `make library` with the whole refinement, so in CI the [[rebuilt]] entries also hold the cells rebuilt on the committed grids to them.

Only a last line of `SIGNOFF PASS` means signed off. `make check` and `make library` fail when signoff exits non-zero, and when its last line is anything but `SIGNOFF PASS` or `SIGNOFF OPEN`. An OPEN verdict, in which every failure stands on the pending list, is accepted and printed plainly with the note that it is not signed off. It is accepted because rows for parts not built yet, and for cells left out with their measured error, are expected on the list until they are built or pass. Accuracy figures can never be hidden this way, because `udwaveline pending` fails when an accuracy check stands on the list.

## 4. Pending list

signoff/pending holds one row per unmet figure or part not built yet, as a key and a reason separated by spaces. Lines that start with `#` are comments. The key is `NAME:CHECK` or `NAME:CHECK:ITEM`, with `*` allowed in NAME and ITEM. Every reason has one of the three forms below.

| Reason | Meaning |
|---|---|
| starts with `miss:` and gives the measured error in % or ps (or mV for a victim peak) | A cell, arc, corner or study case that was built and misses its bound |
| says `not built` | A part that a later step builds, named with that step |
| starts with `tool:` | A fault in signoff itself, with what was seen |

`udwaveline pending` prints the list and fails on any of the following:
- a row that names an accuracy check, which is a signoff `arcs`, `reference` or `spec` item, or any [[spec]] row of signoff/*.toml by name;
- a row whose key or reason does not have the form above;
- a missing or unreadable build/left_out.json;
- an item of build/left_out.json that no `miss:` row covers;
- a `miss:` row that covers an item but does not state its measured error, to the digits that the row writes;
- a `miss:` row for a left-out key that covers no item of build/left_out.json;
- with `--line-misses FILES`, a line case that a bench ran and that misses (`udwaveline:line:CASE` on delay, `udwaveline:peak:CASE` on a far-end victim peak, `udwaveline:n_step:CASE` where N = 5 is not converged, `udwaveline:n_reference:CASE` where the reference N is still unsettled at 2560, `udwaveline:cap:CASE` where a Magic capacitance differs from the line table by more than 10%) with no `miss:` row stating its error, and such a row for a case that no given bench ran or that no longer misses.
- Line rows of cases that only the library's benches run (the sky130 lines at tt_n40C_1v80 and tt_125C_1v80) are named `library:CHECK:CASE`. They are held to the rules above only with `--scope library`, which `make library` passes, and in the default scope a library row naming a case that a given bench ran is a fault.

`not built` rows stand outside these rules. Other `miss:` rows stand outside the left-out rules.

## 5. Left-out items

The characterisation leaves out of the written Liberty every cell, arc or corner whose model misses its bound, and writes each of them to build/left_out.json (with `udwaveline.pending.write_left_out`). Every build lists there the cells that lib/kit_median.csv leaves out at the corners it writes and the arcs that the committed grids of lib/grids/ record as left out, built or not, so that a build of a few cells lists the same items as `make library`. The file is a JSON list of objects with the fields below. A build that leaves nothing out writes an empty list.

| Field | Type | Meaning |
|---|---|---|
| `kind` | `"cell"`, `"arc"` or `"corner"` | What was left out |
| `cell` | string or null | Full cell name (`sky130_fd_sc_hd__nor3_1`), null for a corner |
| `corner` | string | Corner name (`tt_027C_1v80`) |
| `arc` | string or null | Arc key without spaces (`A->X`), null unless kind is arc |
| `error_pct` | number | Worst measured error in percent |
| `error_ps` | number | Worst measured error in ps |
| `reason` | string | What missed, in words |

Each kind is matched with the pending key below.

| Kind | Pending key |
|---|---|
| cell | `*:liberty:CELL/CORNER/present` |
| corner | `*:liberty:CORNER/present` |
| arc | `udwaveline:arc:CELL/CORNER/ARC` |

A row with any configuration name in place of the first `*` matches the cell and corner keys, and a `*` in the row's ITEM matches any text.

## 6. Repository layout

The repository is laid out as below.

| Path | Contents |
|---|---|
| udwaveline/kit/ | PDK paths, shipped-header reader, grids, corners |
| udwaveline/extract/ | Magic and Netgen scripts and their driver |
| udwaveline/spice/ | ngspice runner, run folders, measurement parsing |
| udwaveline/characterize/ | Arcs, stimuli, NLDM, ECSM, capacitance, refinement |
| udwaveline/checks/ | The project's own checks: ECSM playback, off capacitance, disable arc and mapping, and later the wire benches |
| udwaveline/liberty/ | Liberty writer and reader of its own files |
| udwaveline/library.py | A corner's library from characterised cells: leave-outs by kit median, the Liberty and committed sample, the left-out list |
| udwaveline/wire/ | Line parameters and case files, dominant poles, travelling-wave model and N-step input, the coupled model by modes, LTRA, modal LTRA and CPL references, line benches, study and speed bench |
| udwaveline/sta/ | SPEF and SDF writers, OpenSTA and Yosys scripts |
| udwaveline/report/ | Histograms, plots, datasheet |
| udwaveline/pending.py | Pending-list rules and the left-out file format |
| udwaveline/cli.py | The `udwaveline` command |
| templates/ | SPICE deck templates and Tcl |
| signoff/ | sample.toml, library.toml, kit_median.toml, study_c.toml and pending |
| lib/sample/ | Committed Liberty samples, one for each sample corner, held to the fresh build by signoff |
| lib/grids/ | Committed final grids of every cell and corner |
| lib/kit_median.csv | Committed per-cell medians against the kit's tables |
| lib/holding_resistance.csv | Committed held-low and held-high output resistances |
| tests/ | Unit tests, with cases/ (inputs written here), fixtures/ (files taken from elsewhere) and faults/ (patches) |
| doc/ | Datasheet-style documents |
| .ci/run | CI entry point |
| Makefile | Set-up, build and check targets |

The characterisation in udwaveline/characterize/ imports neither the Liberty writer, nor checks/, nor pending.py. library.py and the command line stand above all three, so the data flows one way from extraction to the written library. A unit test reads the imports of every module in characterize/ and fails on any import of those three, of library.py or of the command line.

## 7. Built files

Every built file goes to build/, which is not committed.

| Path | Contents |
|---|---|
| build/venv/ | Python environment |
| build/extract/ | Extracted cell netlists, named by full cell name (sky130_fd_sc_hd__buf_8.spice) |
| build/extract_c/ | C-only extractions for the study |
| build/char/rc/CORNER/ | Characterised cells as JSON, with a summary and the step-control check of each |
| build/cache/ | Results of single grid points, named by a hash of everything that decides them |
| build/lib/CORNER/ | Written Liberty of each corner (udwaveline_CORNER.lib) |
| build/lib_whole/CORNER/ | Liberty of every cell at a corner with a kit table, for measuring the medians |
| build/lib_c/CORNER/ | Liberty from the C-only study |
| build/lib/sample/ | Liberty sample that lib/sample/ is compared with |
| build/left_out.json | Cells, arcs and corners left out, with their errors, gathered from build/left_out/CORNER/ |
| build/runs/ | ngspice run folders |
| build/signoff/NAME/ | signoff's report.json and logs, emptied by each run |
| build/signoff-NAME.log | Full output of the last `signoff run` from make |
| build/line_misses/ | Line cases run by each bench and the ones that missed, for `udwaveline pending --line-misses` |
| build/lines/ | Tables of the single-line and coupled study sets |
