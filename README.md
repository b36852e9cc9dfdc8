# segmented-driver-surrogate

`sds` characterises the output drivers of sky130_fd_sc_hdll cells and their sky130_fd_sc_hd twins as
current-source models. A model gives the output current over input and output voltage, plus the
capacitance matrix of the output and input nodes, from a few ngspice runs. A Gaussian-process surrogate
chooses the operating points, fills a 41 by 41 voltage grid and reports its own confidence. The model is
played back by the tool's own evaluator into lumped loads, and NLDM Liberty is derived from it for
OpenSTA and Yosys. Long routes are RC ladders partitioned by the two-section model of the resistor
paper, with route R and C from the kit's technology LEF, written as ngspice subcircuits and SPEF.

This release characterises inv_2, buf_8 and clkbuf_4 of both libraries at tt_025C_1v80, the two
buffers as chains of two stages with the inner net as a state, and builds the route ladders with their
AC test. Everything else that the request names stands in `signoff/pending`, a row each, with
its reason.

## 1 Commands

The two commands below do all set-up on a fresh Debian machine of this project (packages from Debian,
then a CMake build into `build/cmake`).

| Purpose | Command |
|---|---|
| Main job: characterise, write the Liberty and model files and the route loads | `bash scripts/characterise.sh` |
| Unit tests (ctest) | `bash scripts/test.sh` |

The main job writes these files.

| File | Contents |
|---|---|
| `build/lib/LIB/CORNER/sds_LIB__CORNER.lib` | Liberty of every cell whose arcs pass |
| `build/lib/LIB/CORNER/misses.txt` | cells left out, with the measured reason |
| `build/models/LIB/CORNER/CELL.json` | grids, calibrated deviations, points used, ngspice runs, checks |
| `build/routes/LIB/CORNER/NAME.sp`, `NAME.spef` | check loads (0.5, 1 and 2 mm of met1 and met3, N of 1, 2 and 4) as subcircuits and SPEF, each read by OpenSTA |
| `build/cache/` | reduced ngspice results, keyed by the SHA-256 of the normalised deck, each entry with the SHA-256 of its values and tables |
| `build/runs/run-XXXXXX/failed-N-LABEL/` | deck, log and tables of a failed ngspice run, kept for inspection (a run folder without failures is removed) |

`sds characterise --lib hdll --corner tt_025C_1v80 --cell inv_2 -j 2` narrows the run, whose default
cells are inv_2, buf_8 and clkbuf_4. `-j` sets the
number of ngspice runs at once over all libraries and corners of the run (two by default, one thread
each), and `-p` the number of libraries and corners characterised at once (two by default). An ngspice
run killed by a signal or ending without its end marker is started again, up to three attempts in all.
A cell or arc that cannot be characterised is left out of the Liberty and listed in `misses.txt` with
its reason, the other cells are still written, and the run exits with status 3. The build folder must
be writable and its path may hold only letters, digits and `/ . _ - + , = @ % ~`.

Once its library, corner and cell names are accepted, a run first removes the Liberty and `misses.txt`
of every library and corner it names. A run that stops before it writes them therefore leaves none
behind for a later `signoff run` to judge. On SIGINT or SIGTERM the run kills the process groups of
its ngspice, signoff, Yosys and OpenSTA runs and removes its run folder before it exits. The exit
status of `sds characterise` is given below.

| Status | Ending |
|---|---|
| 0 | every cell written, and the design mapped onto every Liberty |
| 2 | a name or the build folder refused, or an error (a missing tool or kit file, for example) stopped a library and corner, which then has no Liberty and no `misses.txt` |
| 3 | a cell or arc left out and listed, or a mapping failed |
| 130 | stopped by SIGINT |
| 143 | stopped by SIGTERM |

`sds routes` writes the route loads of the libraries and corners already characterised. `sds ladders`
runs the AC test of the ladders against a line of 1000 sections and prints its figures. `signoff run`
calls it as the bench `ladder`, and `sds ladders --report doc/ladders.rst` writes the short report.

A line for each cell gives its ngspice decks, the operating points fitted over all its stages and its
wall time.

The Gaussian-process fits of a stage run on threads of their own besides the ngspice runs, one per fit
and at most seven for each library and corner. The last lines of a run give, for each library and
corner, the wall time of its phases (fits, grids, tables, checks, confidence, mapping and the wait on
ngspice or its cache).

## 2 Sign-off

The project needs the machine's `signoff` command, with ngspice 45, OpenSTA (`sta`), Yosys and Magic
as installed on it. `signoff/sds-hdll.toml` and `signoff/sds-hd.toml` configure it, and each includes
its locked limits file. `.ci/run` builds, runs the main job and the tests, runs `signoff run` on both
configurations and prints `signoff/pending`. Only the last line `SIGNOFF PASS` of `signoff run` is
signed off. While `signoff/pending` holds rows, the verdict is at best `SIGNOFF OPEN`.

## 3 Dependencies

Eigen, toml++, nlohmann-json, CLI11, OpenSSL (SHA-256) and GoogleTest come from Debian packages, which
`scripts/setup.sh` installs. The build is for x86-64-v3 (AVX2 and FMA) where the build host runs it,
else for the baseline x86-64 (CMake option `SDS_ISA`). Device models are those of sky130A libs.tech/combined, and the netlists
are the kit layouts extracted with capacitance by `signoff extract`.

The method, its measured figures and its limits are given in `doc/datasheet.rst`, and the design
review in `doc/design_review.rst`.
