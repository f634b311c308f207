# jaggedpin

Characterises the standard cells of the open sky130 kit (sky130_fd_sc_hd first) from their own
layouts with ngspice, writes Liberty that OpenSTA and Yosys read, and measures how far it is
from the kit's shipped tables and from direct transistor-level runs. It also fits logical-effort
parameters (tau, p, g) and checks them on a sized path, with SDF and SPEF. The method, the textbook's
g and p and the path are as Lecture 10: Performance Optimization for Complex CMOS Gates gives them
(sections "Technique #5 : Logical Effort", "Logical effort term, g", "Intrinsic delay term, p", "Path
delay of logic gate network (cont.)"; its source, the textbook "Logical Effort" by Sutherland, Sproull
and Harris, is named in the Switch Delay Model, section "Method of Logical Effort"); the Elmore study's
sum is that lecture's, sections "Chain network Elmore delay" and "Uses for the Elmore Delay Model".

## Two commands

```sh
make          # the main job: creates .venv if missing, characterises the default sample at hd tt, merges,
              # compares, checks, fits logical effort, times the path, runs the Elmore study
make test     # the tests (CI: .ci/run runs `make`, then this); reuses what `make` built; ends with the
              # summary table and the unmet list (GAPS.md)
```

`make` runs a job per core (`make -jN` chooses; one ngspice run per job). It characterises
twenty hd cells at tt_025C_1v80 (the Makefile's CELLS: the ten of the specification, buf_1,
dfxtp_1, nand2_1, and clkinvlp_4, buf_2, and2_1 and dfxtp_2: an inverter, a buffer, a two-input
gate and a flop that met every accuracy gate, which Yosys's abc and the counter need once inv_1,
buf_1 and dfxtp_1 are left out, below; since setup and hold, dfxtp_2 is left out too; and clkinv_4,
buf_6 and and2_2, their stand-ins at the corners) from two netlists each: `rc` (Magic-extracted R and
C, the default) and `plain` (the kit's netlist, no parasitics), plays each cell's Liberty back against
ngspice at off-grid points (`make offgrid`, `jaggedpin verify`), and judges every model's accuracy
gates (`jaggedpin compare`). It writes

- `build/netlists/sky130_fd_sc_hd/<cell>.{plain,c,rc}.spice`
- `build/lib/sky130_fd_sc_hd__tt_025C_1v80/<cell>.lib` (rc) and `...tt_025C_1v80.plain/<cell>.lib`,
  each with `<cell>.offgrid.csv` (its off-grid playback)
- `build/jaggedpin_sky130_fd_sc_hd__tt_025C_1v80.lib` and `....plain.lib`: the written libraries, which
  hold only the models that meet every accuracy gate (12 of 20 rc, 14 of 20 plain in `make` of
  2026-12-18, each table's index refined, a2111oi_0 rc left out for a committed chain (issue 54); 10 and 7 before, 2026-12-17); the others are left out, named
  in each file's header and listed in GAPS.md. A copy of the rc one is committed under `samples/` for
  ten of the cells asked for, `make sample`
- `reports/accuracy.csv`, `reports/release1.md`, `reports/findings.md`, `reports/errors_*.png`,
  `reports/netlists.md` (`jaggedpin compare`, `jaggedpin netlists`)
- `reports/effort.*` (`make effort`), `reports/path.md` (`make path`), `reports/elmore.md` (`make elmore`);
  each study leaves a stamp in `build/done/` and runs again when its sources change.

It checks both libraries with OpenSTA and Yosys (`jaggedpin check`: each holds exactly the cells asked
for that GAPS.md does not leave out, no Warning/Error line, a path through every cell, abc maps an
adder and a comparator onto our cells only, the counter is mapped onto a flop and timed, or it cannot
run because the library has no flop, which GAPS.md must list). A rerun does only
what is missing or stale (a cell's results depend on the characterisation sources only).
Variables: `CELLS`, `LIB`, `CORNER`, `KINDS`, `BUILD`, `JOBS`, `EFFORT_JOBS`. Times: "Run times" below.

### The long target: `make everything`

The main job, then (`make corners`) the hdll twins and the ss/ff corners: hd at ss_n40C_1v44 and
ff_100C_1v95, hdll (inv_1, inv_4, nand2_8, nand4_1, nor3_2, a21oi_1, o21ai_2, mux2i_1, xnor2_1,
buf_1 and a211oi_1, the stand-in for a2111oi, which hdll lacks; and clkinv_1, clkinv_2, clkinv_4,
buf_2, buf_8, and2_1, so that each written hdll library has an inverter, a buffer and a two-input gate
that meet every gate) at all three, each played back off the grid, merged, compared
and checked as above, then `jaggedpin effort` per (library, corner), `jaggedpin twins`
(reports/twins.md), `jaggedpin path-corners` (reports/path_corners.md) and `jaggedpin corners`
(reports/corners.md). Reports of a library or corner other than hd tt go to
`reports/<lib>__<corner>/`; `reports/accuracy.csv` holds every (library, corner). Each library's
netlists are extracted once before any of its corners runs. The other studies are commands of
their own, outside `make everything`: `jaggedpin pincap`, `causes`, `drive`, `bench`, and `make -k library` (the
whole library, hours).

A command run before its inputs exist says which file is missing and the make command that makes
it, in one line (exit 2): `jaggedpin compare inv_1` in an empty build folder prints
`jaggedpin: error: missing build/lib/sky130_fd_sc_hd__tt_025C_1v80/sky130_fd_sc_hd__inv_1.json: run
\`make libs CELLS=inv_1 KINDS=rc\` first`. The effort, path and Elmore studies make their own
inputs from the kit (netlists, fits, the path's cells outside the sample).

`make test` runs every test module; `tests/test_release.py` is the CI gate: it takes make's cells
(rc and plain) through the Makefile's own `libs` and `offgrid` targets (tests/conftest.make_libs:
what `make` built and is not stale is reused; in CI's clean clone `make` has just written them
afresh), writes them into libraries without the models GAPS.md leaves out, reads every file in
OpenSTA, maps with Yosys, compares with the shipped tables, judges the off-grid playback, times the
committed chains (tests/cases/chains_*.json: three lists of the written rc library, each drawn once
and never again, the seed in its file: 4 chains with seed 7, 24 with seed 54, 16 with seed 55;
`jaggedpin chains --seed N` draws others, a score and never a gate) in OpenSTA against whole-path
ngspice (check/chains.py: the specification's gate, worst |error| at most 10% over every chain that
runs and both edges; the median, mean and signs printed as scores; a chain past 10% is a figure of its
worst stage's driver model, left out of the written library or FAIL), and plants eight faults in copies of
the written files (each also planted as a no-op, which must fail). It prints a summary table (check,
figure, bound, result: pass, left out (a model GAPS.md lists), not run (a check GAPS.md lists), gap
with its ceiling, or FAIL) and then GAPS.md before pytest's closing line.

**Planted faults live in the tests**, never in the product (tests/test_layering.py fails when src/
names a fault or reads an environment variable other than JAGGEDPIN_BUILD and PDK_ROOT). Data faults
are made by test code on copies (tests/plant.py): a table x2, cell_rise and cell_fall swapped, a
timing_sense flipped, a timing_type, a unit off by 1000 and a pin capacitance x2 in copies of our
Liberty (tests/test_release.py), a flop's edge flipped (tests/test_flops.py), one PMOS's length
doubled in a copy of nand4_1's netlist (test_release.py), and nand4_1's bottom NMOS at twice its
length, swept and fitted as the effort study does (tests/test_effort.py). Code faults are the
patches of tests/faults/, each opening with the words "A deliberate test bug": tests/test_patches.py
applies each to a copy of src/, which characterises mux2i_1 (rc) afresh and plays it back as make's
per-cell targets do; each must fail the off-grid gates of the arcs and tables it names by a figure
past the bound, with both runs exiting 0, while a copy with no patch passes every gate (cell_rise
and cell_fall swapped on one arc; time values written 1000x their header's unit; one arc's
timing_sense inverted; the default group holding the fastest side state). A fault the checks do not
catch FAILs unless GAPS.md lists it under `fault/...` with its measured move.

## Figures not yet met, the models left out, and the gates

GAPS.md is the one list of what jaggedpin does not yet meet, in two tables. **Figures not yet met**:
each with its bound, measured value, measured reason and owner, and what open issues ask for that is
not built yet (cells, timing types, groups, corners, planted faults: derived from the kit's files and
our code by report/unbuilt.py, checked by tests/test_unbuilt.py), cells a run cannot characterise
yet, and checks that cannot run on a written library (`notrun/`: the plain counter, whose written
library has no flop). **Left out of the written
libraries**: one row per model (library, corner, netlist kind, cell) that misses an accuracy gate,
with each gate it misses, the bound, the measured figure, the run and the measured cause. `make gaps`
prints both, CI prints them after every run, and `make release` fails while either holds a row.
Nothing else is skipped, xfailed or loosened.

**Accuracy gates fail.** An accuracy figure (the median error per cell and output edge against the
kit's tables, each rc input pin's capacitance, the worst error of each arc and table at off-grid
points against direct ngspice, a timed design's clock-to-Q against the shipped library, the chains
and the path against whole-path ngspice) is never a gap: report.bounds.judge_model gives a model's
gate pass, FAIL or `left out`. A figure over its bound FAILs CI unless its model is listed with that
miss; a listed miss found met again, or not judged by the run, FAILs until its row changes; a listed
figure worse than the run's by more than the margin FAILs. liberty.merge leaves every listed model
out of every written library whole (make's, `make sample`, the corners, `make library`, the path's),
naming it in the file's header; `jaggedpin check --cells` and the tests fail a written library that
holds a listed model or lacks an unlisted one. Figures of a whole written library (the pin
capacitance median over its pins, the chains) have no row at all: a miss FAILs.

**The ceiling rule, for every other figure** (a tool's problems). report.bounds.judge: a figure within
its bound passes, and fails if it still has a row (the row must go). A figure over its bound fails
unless it has a row, and with a row its measured value is a ceiling: a figure worse than it by more
than the margin stated in GAPS.md's preamble fails, printing both numbers; one better by more than
the margin passes as a gap and says the row can be tightened. A row whose measured value cannot be
read is an error. A planted fault counts only where its expectation names the arc and table, by a
change the good library does not show; each fault test also plants a no-op through the same code and
requires it to fail.

**The off-grid points** are fixed by a rule (check.playback.check_library): on each axis of each
table's own index (characterize.refine: each output edge's tables carry their own) the geometric
midpoints of consecutive index values, five spread evenly with the first and last interval among them,
every slew with every load, each input edge and sensitising side state: every point off both grids
and off every refinement probe (those sit at thirds), one in the last interval of each axis. Before
the index was refined per table, most misses (`make` and `make everything`, 2026-12-17) were such a
point in the last slew interval (1217 ps, between 988 and 1500 ps) at a small load, where the delay
passes through zero along the slew axis (the output crosses its threshold before the slow input
crosses its own): 0.2-2.3 ps of bilinear interpolation error was then 5-2100% of a delay of a few ps.
The refinement brings most of them within the bound; those left miss by 0.04-0.14 ps at delays under
2 ps, each at the cap (GAPS.md). A model with such a point stays out of the written libraries until it
passes.

**The grid's own points** (issue 55): the off-grid gate sees a value written at a grid point only
through its bilinear weight at the nearest off-grid point (about 0.2 in the last interval), and the
comparison with the kit is a median, so one value x1.2 at a table's corner passed every gate. `make
offgrid` therefore also runs, afresh in ngspice, each table's four corners and middle point on its
own index (check.playback.grid_points; rows `where` = ongrid in `<cell>.offgrid.csv`), judged like the
off-grid points: worst |error| per arc and table at most 5% (gate `ongrid/...`); an arc played back
off the grid without its on-grid rows is an error. Measured on the main job's 20 cells, rc and plain,
on the make-everything build's Liberty (2026-12-18): worst 0.22% (dfxtp_2 plain rise_transition), all
others within 0.13%. tests/test_release.py plants x1.2, x1.051 (just past) and x1.049 (just inside)
at each corner of inv_4's cell_rise and fall_transition in copies: the first two fail, the third
passes. Since issue 22 both point sets run through the verification stage below; the setup and hold
tables are played back off the grid only.

## The verification stage (issue 22)

`make offgrid` (`jaggedpin verify`) runs each characterised cell's Liberty through check/verify/, the
gate for "our Liberty agrees with direct transistor-level runs". It shares with the characterisation
only the ngspice runner (sim.runner: launch, error lines, plot markers), the raw reader and the kit's
model section cut to the netlist's transistors: its own deck template (check/verify/verify.sp), the
**unreduced** extracted netlist (the characterisation shorts resistors below 1 ohm), the stimulus from
the Liberty file under test (thresholds, slew_derate_from_library, voltage_map through each pg_pin's
voltage_name, nom_temperature, all read from that file's own header, not from the kit's), and its own
crossing and slew code (check/verify/wave.py, tested on analytic waveforms in tests/test_verify.py).
Each transient's window and step come from the file's own claim at the point (stop past the output's far
slew level, the step at most 1/100 of the claimed 0-100% edge); a point with no crossing runs again 4x
longer, one with fewer than 8 steps across its edge again finer. What it checks, per cell:

- cell_rise, cell_fall, rise_transition, fall_transition of every combinational group, off the grid
  (25 midpoints per table) and on it (corners and middle), each `when` group under its own side state
  and each default group against every state that sensitises it: ngspice's value is the largest of
  them, so a default group holding the fastest state fails (the error is then the state spread);
- three_state_enable and three_state_disable (einvp_1 in the tests): the enable edge from an output
  held at the rail it leaves through 10 Mohm, the disable delay to the output current's fall to 10% with
  the output held 10% inside its driven rail through 1 ohm (the convention of arcs/three_state.py,
  measured the stage's own way; its transitions must be 0);
- `<cell>.entries.csv`: function and three_state against a DC operating point of every input state
  (a tri-state output held at mid-supply through 1 Mohm: Z is a node within 5% of mid-supply);
  timing_sense from the output edges the transients showed; timing_type from the DC table (the related
  pin's edge takes the output between 0 and 1, out of Z, or into it); max_capacitance and max_transition
  inside the range of the tables they are read from; each output's max_transition against ngspice's
  worst transition at its max_capacitance and the last slew (within 5%). Gates `entries/<entry>/<pin>`:
  none may disagree;
- `<cell>.pincap.csv` (rc): each input pin's capacitance by delay equivalence. The driver is the
  library's inv_1 (the kit's own netlist) from an ideal 10 ps ramp; twins of it on the same source drive
  capacitors of the file's value, of the kit's shipped value and of half the file's (which gives `c_eq`,
  the capacitance whose delay equals the pin's); the pin at its worst side state, the output at its
  middle load; delays from the source's threshold to the pin's. Reported in reports/verify.md, **not a
  gate**: on make's 18 combinational rc cells (`make`, 2026-12-19) 25 of the 76 pin edges lie within 5%
  (rise 21 of 38, median +4.7%; fall 4 of 38, median +8.4%), 72 of 76 positive, worst buf_1 A rise
  +19.0% and clkinvlp_4 A fall +18.3%; the file's value is 0.96-1.35x the capacitance of equal delay
  (median 1.13x). The kit's shipped capacitances under the same check: 36 of 76 within 5% (medians
  +3.4% rise, +6.3% fall; worst clkinvlp_4 A fall +13.1%, buf_1 A rise +11.0%), and of the 18 cells
  only inv_1 has every edge within 5%, ours and the kit's alike. The file's value is the charge between
  the slew thresholds (arcs/capacitance.py, chosen by reports/pincap.md against OpenSTA on chains); a
  gate's charge is no constant capacitance, and the delay to the input threshold of a fast driver sees
  less of it (the Miller charge of the cell's own output comes after). With 10 kohm from the same ramp
  as the driver (the stage's first form, 2026-12-18) buf_1 A rise was +30.5%. Which driver and bound
  the gate holds is left to the issue; its planted fault (pin_capacitance_x2, which moves a pin's
  figure by about +60 points: tests/test_verify.py) stays a notbuilt row of GAPS.md.

- a flip-flop's groups (check/verify/sequential.py, its module docstring restates the writer's
  conventions): the rising_edge tables by a clock train of its own per point (the data levels from the
  file's ff group; an output that moves on the clock's other edge is an error on that group), the
  setup_rising and hold_rising tables at 3 x 3 midpoints each by the file's value +-5 ps and a search
  to a 1 ps bracket (a secant on log push-out, each round one ngspice session), against the 5 ps gate.
  On dfxtp_1 and dfxtp_2 (rc, plain; 2026-12-18) its ngspice values lie within 0.41% (edges) and 1.57 ps
  (boundaries) of the former playback's, which ran the characterisation's own kinds.

Cost: the stage's timing rows of a2111oi_0 rc (both point sets) in 0.76 of the former playback's wall
time (median of 3 runs each, run in turn on two cores, 2026-12-18): it sets each window from the file's
own claim instead of probing.

Planted faults (tests/test_verify.py, each a data fault made by test code on a copy of a built
Liberty, run through the stage on the grid's own points): one table x2 (a21oi_1 A1->Y cell_rise),
cell_rise and cell_fall swapped (A2->Y), timing_sense flipped (A1->Y: infinite error on the group and its
timing_sense entry), the default group given its fastest state's tables (B1->Y), and einvp_1's
three_state_enable and _disable swapped: each fails on its group, every other group passes within 0.2
points of the unchanged file's figure.

**What it found.** Its first run on make's cells (2026-12-18) put nand2_8 rc's B->Y cell_fall at
1500 ps, 0.50 fF (on the grid) at 2.39 ps against the table's 2.20 ps (7.9%), and nor3_2 rc's C->Y
cell_fall at 1140 ps, 0.56 fF at -1.26 ps against -1.40 ps (10.9%). The characterisation's own deck for
the nand2_8 point, run again with only its maximum step changed: 2.204 ps at its step rule's 32.6 ps
(tstop/100; 16 steps across the 238 ps output edge, so its edge check passed), 2.343 at 4 ps, 2.323 at
2 ps, 2.320 at 1 ps, 2.319 at 0.6 ps; the stage on the reduced netlist 2.33 ps, on the unreduced one
2.39 (the reduction's 0.07 ps). A delay near zero at a slow input has an absolute error, so the
characterisation now runs such a point again at a step of its output edge / 60 (arcs/combinational.py,
NEAR_ZERO: |delay| under a quarter of the edge, about 8% of make's combinational points): nand2_8 rc then
passes on the grid at 2.61% and nor3_2 rc off it at 3.90% (`jaggedpin characterize` and `verify` of the
two cells, 2026-12-18), and einvp_1 rc's TE->Z enable cell_fall (29.1% before, 0.34 ps at 1481 ps)
at 3.37%. The stage's own step: inv_4 rc against the same stage at a third of the step and
reltol 1e-6, delays within 0.14%, transitions within 0.03%.

## The CLI (thin; `make` calls it)

```sh
.venv/bin/jaggedpin extract nand4_1                 # plain, C-only and R+C netlists
.venv/bin/jaggedpin characterize nand4_1 --netlist rc plain
.venv/bin/jaggedpin merge inv_1 nand4_1 --netlist rc
.venv/bin/jaggedpin verify inv_1 nand4_1 --netlist rc plain   # the verification stage: <cell>.offgrid.csv, .entries.csv, .pincap.csv
.venv/bin/jaggedpin compare inv_1 nand4_1           # every model's gates; reports/accuracy.csv, release1.md, findings.md
                                                    # (--left-out-rows RUN: GAPS.md rows for the models that miss)
.venv/bin/jaggedpin check build/jaggedpin_sky130_fd_sc_hd__tt_025C_1v80.lib
.venv/bin/jaggedpin readback build/jaggedpin_sky130_fd_sc_hd__tt_025C_1v80.lib   # header, cells, pins against the shipped
.venv/bin/jaggedpin netlists inv_1 nand4_1          # reports/netlists.md
.venv/bin/jaggedpin effort                          # Release 2: reports/effort.*
.venv/bin/jaggedpin path; .venv/bin/jaggedpin elmore   # Release 3: reports/path.md, elmore.md
.venv/bin/jaggedpin bench inv_1 nand4_1             # reports/bench.md (make bench: the default cells)
.venv/bin/jaggedpin causes                          # reports/causes.md (why some rows miss the bound)
.venv/bin/jaggedpin limits --note "RUN"             # reports/limits.md, .csv: the limit rule over the kit, ours against shipped
.venv/bin/jaggedpin pincap                          # reports/pincap.md: pin-capacitance windows vs shipped and vs ngspice on random chains (a score)
.venv/bin/jaggedpin chains --seed 3                 # chains drawn from the written rc library: a score, not a gate (--save FILE)
.venv/bin/jaggedpin gaps                            # the figures not yet met and the models left out (GAPS.md)
.venv/bin/jaggedpin --lib sky130_fd_sc_hdll --corner ss_n40C_1v44 characterize a211oi_1 --netlist rc plain
.venv/bin/jaggedpin --lib sky130_fd_sc_hdll effort  # effort per library/corner: reports/<lib>__<corner>/
.venv/bin/jaggedpin twins; .venv/bin/jaggedpin path-corners; .venv/bin/jaggedpin corners
```

Any hd combinational cell name works (`jaggedpin characterize o311ai_1`), and the flip-flops dfxtp_*,
dfxbp_*: nothing is special-cased per cell. `--corner ss_n40C_1v44` (or any shipped corner) takes that
corner's header and model section. Bad input gets an error naming the cell, arc or point (exit code 2);
a sequential cell of a family not built yet (dfrtp, sdfxtp, latches ...) is refused by name.

## What it needs

Python 3.11 (the venv installs numpy, scipy, pandas, matplotlib, liberty-parser, pytest and, for
the tests only, spicelib), `$PDK_ROOT` pointing at the kits (sky130A), and on PATH: ngspice,
magic, sta, yosys. Found on the machine this was built on: ngspice-45, Magic 8.3.629,
OpenSTA 3.1.0, Yosys 0.69+post. All named Python packages are served by PyPI.

`.ci/run` installs what it uses: it looks up each program the Makefile and the tests call (make, git,
python3.11, ngspice, magic, sta, yosys) and prints the machine's path and version of each one on
PATH; a missing one is installed from Debian's packages where Debian 13 packages it (python3.11-venv,
ngspice, yosys, make, git; apt-get as root or through sudo), and a missing one Debian does not package
(magic, OpenSTA's sta) stops the run with one line naming it. On this machine every one comes with
the machine (/usr/local/bin, python3.11 by pyenv); Debian's ngspice would be 44.2, not the 45 the
figures here were measured with. pip installs the Python packages into the venv (`make`); HOME is not
read (`HOME=$(mktemp -d) bash .ci/run` passes). tests/test_ci.py runs the script with a PATH of its
own and stand-ins for apt-get and make: every program present, ngspice missing (installed from its
package, its version printed), magic or sta missing (the run stops by name, nothing installed).

## Reproducible runs (issue 27)

- **Bounded by counts.** Points per session, the step limit, reruns and bisection rounds bound the work;
  no test asserts a wall time. The one place a wall-clock limit lives is `jaggedpin.guards`: a hang guard
  per external tool at ten times its slowest run measured here, which only stops a tool that hangs
  (killed with its process group; the error names the tool, its command line and its folder) and no
  test needs to pass: Magic extracting a cell 20.5 s (slowest of 1524 runs, every hd and hdll cell,
  2.05 s), Magic reading a library's GDS 43 s (4.3 s), OpenSTA 17.2 s (1.72 s, three corners of the
  kit's hd library with an instance of each cell), Yosys 10.1 s (1.01 s, the adder mapped by abc),
  one ngspice session 5880 s (588 s: mux4_4's off-grid verification session, the slowest of 8278
  sessions of `make library`, 2026-12-20). `grep -rn timeout src tests` finds the guard's one line.
- **A folder per worker.** A cell's characterisation, verification and extraction run in
  `<cell>/<pid>.<thread id>/`, renamed `last` after a good run (a failed one keeps its folder, which its
  error names); each chain of a pool, each effort cause job, each causes job and each receiver variant of
  the chains report has its own folder. Every file is written through a temporary name carrying the
  target's name, the process and the thread (`jaggedpin.files`) and renamed over the target;
  `.spiceinit` is written once per folder, whole, and the raw reader's test uses it too (one thread per
  ngspice). tests/test_workers.py characterises inv_1 (plain) in two threads at once into one fresh build
  folder: both models and the files left equal make's serial run byte for byte (run 2026-12-20).
- **Seeds.** A seed fixes its chains whatever the models measure: the topology and the input slew's
  place in its range are drawn before any capacitance or index value is read; a chain whose pins pass a
  driver's max_capacitance is left out by its index and named, and the others keep theirs
  (tests/test_chains.py: pin capacitances x0.9 and x1.1, index x1.1, a limit just above, at and below).
- **The environment.** tests/conftest.py fails a test or a module that leaves the environment changed
  (and puts it back): JAGGEDPIN_BUILD no longer leaks from one module into the next.
- **Byte-identical outputs.** SDF carries no DATE (optional in SDF 3.0), SPEF `*DATE "none"`; a rerun
  writes the same bytes (tests/test_path.py). Two consecutive `make test` runs compared file by file
  (the specification asks for this check) have not been run yet.

## Conditions, models, netlists

- Thresholds, slew derate, units, supply voltages (voltage_map), temperature and process come from
  the shipped Liberty header of the corner (`kit.header`), cached under build/cache by the file's hash.
- Models: `libs.tech/ngspice/sky130.lib.spice` (binned), section from the corner name. Measured
  reason (reports/causes.md, section 2): with `libs.tech/combined` nand4_1's 4-NMOS stack falls
  +19.9% slow against the shipped table (binned: -1.2%), and inv_1's rise is 34.8% off (binned 23.1%).
  Loading the whole section takes 14-23 s, so each deck includes a file (build/models/) that follows
  the section line by line but leaves out the transistor model files the cell does not use, and the
  R and C device models with their 8909-parameter file unless the cell has such a device;
  waveforms are bit-identical to the full section (tests/test_sim.py), load ~0.4 s.
- Netlists: the kit's plain netlist; Magic C-only; Magic R+C with the C-only caps placed on its R
  network (extresist double-counts coupling caps, drops internal nets' caps and negative caps;
  netlist/extract.py says what is corrected, tests/test_netlist.py checks devices and per-net C).
- Sessions, one ngspice batch run each: `logic` (DC truth table -> function and arcs), `probe`
  (grid corners: sets each point's stop time and step), `sweep` (every point), rarely `refine`.
  ngspice's truncation-error control sets the step (gear, trtol=0.03, KLU; the input a plain
  linear ramp), the maximum step only the larger of 1/25 of the expected output edge and 1/100 of
  the window; each waveform must show 12 steps across its output edge, else the point reruns with
  the step bounded everywhere. Against a run four times finer than the former fixed step (1/25 of
  the edge everywhere, the ramp in 25 breakpoint pieces) delays agree within 0.06 ps where the
  former setting was 0.8-1.7 ps off, in 0.58x the ngspice time (fa_1; tests/test_timestep.py:
  within 0.2% or 0.3 ps and 1% of a 1/100-edge run). Resistors below 5 ohm are shorted before
  simulation (netlist/reduce.py: fa_1's 246 resistors -> 186, delays within 0.03%).
- Each probe and sweep transient halts just past the last crossing it measures (ngspice's `stop
  when`: the input ramp over and the output past its far slew threshold; arcs/combinational.py),
  its tstop and maximum step as for the full window, so its waveform is the full run's up to the
  halt: every measured value within 1e-9 relative of a full run to the same tstop (8e-12 measured,
  tests/test_timestep.py), the Liberty tables of inv_1, nand2_1, nand4_1, a21oi_1 (rc, plain)
  identical to those of a build without the stop. Those cells accept 0.55-0.57x the time points
  (the settling tails left out) in 0.67-0.79x the ngspice time, summed over the four per netlist kind
  in four rounds run beside a build without the stop (`jaggedpin characterize`, 2026-12-18).
  A halted output is never seen settled: the three-state disable points and the studies' fixed
  windows still run whole, and the `settle` charge window is measured only there.
- **Each table's index is refined where interpolation needs it** (characterize/refine.py; issue 51).
  OpenSTA's bilinear interpolation between the shipped 7x7 points is up to 6-7% off ngspice where
  delay curves in slew and load, and nearly exact where it does not; so every grid (one per output
  edge of each pin pair and timing type: cell_rise and rise_transition share one, cell_fall and
  fall_transition another; a flop's clock-to-output group one for both edges) starts from the
  corner's own shipped index, whose points are kept (the comparison with the kit's tables stays point
  for point at every corner), and grows in rounds: each cell of the grid (a slew interval x a load
  interval) not probed yet is run at its one-third point on the log scale of both axes (never a grid
  point, never a midpoint the gate judges) and ngspice there is set beside the bilinear value of the
  current tables (the default group's worst state and, where the states spread over 5%, each state's
  own); where a probe misses by more than **0.7 of the off-grid bound (3.5%)**, the cell's geometric
  midpoint joins the axis (or both) whose second differences put the error there, its new points run,
  and the next round probes the cell's parts. **Caps: 5 rounds of probes, 17 values per axis** (the
  shipped 7 and ten more). A grid that stops at a cap with probes still missing says so
  (<cell>.stats.json `refinement`; a left-out row's note: `index 17x17 at the cap`). The settings were
  chosen on the six cells left out at tt for the off-grid gate alone (rc and plain, 2026-12-18): 0.5 or
  0.8 with 13 points and 4 rounds passed 3 of their 12 models, 0.7 with 17 and 5 passed 10, for 1.27x
  the former fixed 13x13 grid's transients. Flat surfaces keep the shipped 7x7 (buf_*, and2_*, the
  rises of nand4_1 and a2111oi_0); delays through zero in the last slew interval reach the cap.
  Liberty: each table writes its own index_1/index_2 and names a template of its own shape (Yosys's
  abc refuses a table whose index is not as long as its template's; tests/test_index_per_table.py:
  OpenSTA and Yosys read it with no warning, OpenSTA's lookup is ours within its printed digit and
  single precision, one corner or two with different indices).

## The Liberty we write, read back (issue 23)

Every library we write is read back against the shipped library of its corner (check.attributes;
`jaggedpin readback FILE`, and `jaggedpin check` on each merged library before OpenSTA and Yosys):
- **Header, field by field.** Ours equals the shipped header in every field but those left out on
  purpose, each with its reason in `check.attributes.HEADER_LEFT_OUT`: the wire-load tables and
  default_wire_load (numbers not from our runs), the kit's characterisation-tool settings (its
  `define`d attributes: default_arc_mode, driver_model, min_pulse_width_mode ...), its
  normalized_driver_waveform (our decks drive their own ramps), revision (the kit's own) and hdll's bus
  types. Written besides the thresholds, derate, units, voltage_map, operating conditions and nom_*:
  default_max_transition (1.5 ns at tt and ff, 5 ns at ss), default_fanout_load, default_inout/input/
  output_pin_cap, default_cell_leakage_power, default_leakage_power_density, bus_naming_style,
  in_place_swap_mode, simulation, library_features and the operating conditions' tree_type. A field we
  write that the shipped header lacks is drift too. Table templates are each library's own.
- **Cells, pins and pg_pins.** Attributes whose source is the kit's naming or the cell's structure
  must equal the shipped ones: cell_footprint (the kit's class name, taken from its cell, as the cell
  and pin names are), direction, function and three_state (by truth table), clock (false on every
  input but a flop's clock), related_power_pin/related_ground_pin, power_down_function (both supplies
  for a gate's output, only the driving one for a tie cell's: the kit's conb_1 HI `!VPWR`, LO `VGND`),
  pg_type, voltage_name, related_bias_pin (the well under the supply's transistors: VPWR's VPB,
  VGND's VNB) and physical_connection (device_layer on the wells). Our own numbers (capacitance,
  rise/fall_capacitance, max_transition, max_capacitance) must be written wherever the shipped pin
  writes them; their values are judged by compare and the limits check. Left out on purpose: leakage
  (issue 34), internal power (issue 35) and the driver_waveform names. Any other attribute the kit
  writes and we do not is drift.
- tests/test_attributes.py writes the header of all six (library, corner) pairs we write and reads
  it back with no drift; a threshold off by one point on each side, the derate off by 0.01 either
  way (hd 1.0, hdll 0.75), default_max_transition off by 5%, a voltage, a temperature, a unit, a field
  dropped, a left-out field or an unknown one written each FAIL alone; a missing or cut file cannot be
  read back. tests/test_release.py reads back every file make's sample writes.

## Results (tt_025C_1v80)

- Against the shipped tables (reports/release1.md, `make` of 2026-12-17): extracted netlists within
  1-9% on falling outputs; rising outputs 2-10% except inv_1 (24.3%), nand2_1 (15.3%), buf_1 (13.5%),
  a21oi_1 (11.4%) and dfxtp_1 (11.3%); causes measured in reports/causes.md (the shipped inv_1 table
  is the kit's odd one out; p-diffusion contact resistance). Plain netlists 6-24%, nand2_8 fall 38%
  (needs R), the flops' plain 24-36% (no layout C).
- Against direct ngspice runs at off-grid points (`make offgrid`, 2026-12-18, each table's index
  refined): within 5% per arc and table for 19 of the 20 rc models and 17 of the 20 plain ones (11 of
  17 and 7 of 17 combinational models with the fixed 13x13 grid, 2026-12-17); the four left (o21ai_2 rc;
  a2111oi_0, inv_1 and xnor2_1 plain) miss by 0.04-0.14 ps at delays under 2 ps, where the delay passes
  through zero, three of them at the cap.
- The written libraries (`make everything` of 2026-12-18): rc holds and2_1, and2_2, buf_2, buf_6,
  clkinv_4, clkinvlp_4, inv_4, mux2i_1, nand2_8, nand4_1, nor3_2 and xnor2_1 (a2111oi_0 since issue 54
  left out for a committed chain 10.33% early, see above); plain holds
  a21oi_1, and2_1, and2_2, buf_1, buf_2, buf_6, clkinv_4, clkinvlp_4, inv_4, mux2i_1, nand2_1, nand4_1,
  nor3_2 and o21ai_2; every other model is left out, listed in GAPS.md with its misses (the flops for
  their setup tables against the kit's, issue 26).
- Logical effort (reports/effort.md): tau 25.6 ps rise, 17.6 ps fall, p_inv 0.86; held-out worst 2.1%.
- Path (reports/path.md): effort model, OpenSTA and OpenSTA+SDF within 8.4% of whole-path ngspice.

## Which pin is the fast one (reports/findings.md)

`jaggedpin compare` writes, per (library, corner) run, reports/findings.md (reports/<lib>__<corner>/ off hd
tt): one line per cell naming its fast pin per output edge, how far ahead it is, ties, whether the kit
agrees and its models' state in the written libraries; then per output edge the fastest and slowest pin,
ours and the kit's, at three points of the corner's shipped index (the first slew and load, the middle,
the last: 10 ps / 0.5 fF, 122.5 ps / the cell's fourth load, 1.5 ns / its last load at hd tt); the lever of
input ordering (the delay saved by putting the latest signal on the fast pin, beside the claim of
Lecture 10: Performance Optimization for Complex CMOS Gates, "Fast complex gates: technique #2" and
"Sizing and ordering effects"); rise against fall and the side-state spread on the points at or above
a floor (the delay at the fastest input slew and the same load), the points below it counted.

Two pins are a tie when their delays differ by no more than the margin of the tables that rank them,
measured, not chosen:
- ours: twice the run-to-run spread of two fresh builds plus each pin's off-grid error next to the point
  (from the run's own playback). The run-to-run figure is reports/repeat.csv (`jaggedpin repeat`): the
  main job's cells at hd tt in a `make everything` build and a clean clone's `.ci/run` build
  (2026-12-18) differ by at most 0.415 ps in the rc delay tables (the rc flops; the combinational
  cells by 0.00003 ps), not at all in the plain ones; nand4_1 and a21oi_1 built twice at the other five
  (library, corner) pairs differ by at most 0.0002 ps. The flops' setup and hold tables move by up to
  0.78 ps between the two builds (reports/repeat.md), a figure the findings do not use.
- the kit's: its own spread for one device, 8.4% at tt, 11.9% at ss, 7.9% at ff: the median over the
  six hd cells whose output is pulled up by single W=1 um hvt PMOS of (max - min) / min of those
  pins' shipped large-load cell_rise slopes, which should be equal (check.kit_consistency; hdll ships no
  netlists naming its devices and takes hd's figure).

A disagreement is a pair ours orders one way and the kit the other, each beyond its own margin. In the
runs of 2026-12-18 (reports of `make everything`, compare rerun on its build): none at hd tt and at hdll's
three corners; at hd ss mux2i_1 (the kit has A0 ahead of A1 by 13.3% on rise at the middle point, ours A1
by 0.4%); at hd ff a21oi_1 (kit B1 ahead of A1 by 21.2%, ours A1 by 3.2%, rise, middle point), o21ai_2
and a2111oi_0.

## The hdll twins and the corners

- **hdll** ships no .mag and no per-cell SPICE: Magic reads the library GDS once (build/layout),
  with the CDL's port order (readspice); the plain netlist is the CDL, converted. hdll has no
  a2111oi (nor o2111ai): a211oi_1, the same AOI stack with one series PMOS fewer, stands in, and
  hd's own a211oi_1 is run too so the stand-in's effect is kept apart from the library's.
- **Each corner on its own grid**: our tables at ss and ff start from that corner's shipped index
  (the kit's ss/ff grids differ from tt's: ss slews reach 3 ns) and are refined as at tt, so every
  error against the kit is on the shipped points, with no interpolation. OpenSTA reads the corners
  together all the same (`define_corners`, `read_liberty -corner`: tests/test_index_per_table.py,
  tests/test_release.py); before issue 51 every corner used tt's grid plus midpoints and ran each
  corner's shipped points a second time for the comparison.
- **State-dependent groups** where the kit has them: hdll's Liberty gives each side state its own
  timing group (`when`), hd's does not; ours follows each library, and the comparison pairs
  groups by `when` (by logic, not text).

Results (extracted netlists; reports/corners.md unless named; `make everything` of 2026-12-17,
with make's twenty hd and seventeen hdll cells):

- The written libraries (`make everything` of 2026-12-18, each table's index refined; in brackets
  2026-12-17, the fixed grid): hd tt rc 13 of 20 (10), plain 14 (7); hd ss rc 8 (8), plain 17 (17);
  hd ff rc 9 (6), plain 8 (4); hdll tt rc 12 of 17 (10), plain 13 (6); hdll ss rc 9 (9), plain 16
  (16); hdll ff rc 9 (4), plain 6 (5). The rest are left out, each listed in GAPS.md with its misses:
  at ff still mostly the off-grid gate (0.01-0.64 ps off delays of a few ps where the delay passes
  through zero, most of them with the index at its cap), at ss the rc rise medians; no flop is written at hd ss (rc, plain) or hd ff plain, and hdll has no flop built, so the
  counter runs on hd tt rc and hd ff rc only (notrun/ rows for the others).
- Median |error| against the shipped tables, rc rows, median over cells and edges: hd tt 4.9%,
  ss 7.0%, ff 4.1%; hdll tt 4.3%, ss 5.5%, ff 3.6%. Falling outputs stay within 0.7-9.9% everywhere;
  the misses are rising outputs, each with what was measured about it: inv_1 (hd ss 49.7%) is the
  kit's own odd table (same-PMOS slopes spread 59% in the kit at ss against 1.6% in ours: 39
  points of the error); at ss the C-only netlist keeps most of the rise error of buf_1, inv_1 and
  nor3_2 (not resistance), while inv_4's (12.9%) is resistance (C-only 3.9%).
- **The kit's side states move with the corner** (hd, no `when`): a2111oi_0 B1/C1 rise matches
  the slowest state (A1=1, A2=0) at tt, A1=0, A2=1 at ss and A1=A2=0 at ff; 10 of 12 arcs whose
  states differ by over 5% change state across corners. Our Liberty holds the slowest state at
  every corner; with the kit's own state a2111oi_0's ff rise falls from 20.7% to 3.4%.
- Logical effort: tau rise/fall hd 25.6/17.6 ps (tt), 81.9/61.5 (ss), 16.8/11.5 (ff); hdll
  28.8/18.6, 83.9/61.5, 19.9/12.2. g moves from tt by a median 10.7% at ss (series-PMOS pins'
  rise g +11-19%, series-NMOS pins' fall g -6 to -16%) and 4.8% at ff. Held-out worst at every corner
  within 2.8%.
- hd vs hdll (reports/twins.md), equal electrical effort H=4: hd's rising outputs are faster on
  every true-twin pin at tt (hdll/hd 1.06-1.16) and ff (1.10-1.23), nearly equal at ss
  (1.00-1.04); falling outputs within +-7%, hdll slightly faster. The shipped tables agree
  (medians 1.113, 1.026, 1.185). The fastest pin is the same in hd and hdll in 49-51 of 54 cases.
- Pin ranking across corners (ours): the fastest pin holds for 26 of 32 (hd) and 18 of 22
  (hdll) (cell, edge) rows; the full order for 20 and 16.
- The Release-3 path at three corners (reports/path_corners.md, `make everything` of 2026-12-17):
  whole-path ngspice 210/303 ps (rise/fall) at tt, 686/1021 at ss, 141/195 at ff; OpenSTA is not run
  at any corner, as every corner leaves out stage models (inv_1, inv_2, nor2_2 at tt; all four at ss
  and ff): notrun/path rows of GAPS.md. Before the accuracy gates left those models out, one
  multi-corner OpenSTA session was within 5.7% of it (ss rise; an earlier run's figure).

## The whole library (issues 12, 52)

The run of 2026-12-20 (`make -j7 library` of 84ecebd from a clean build, 8 cores; reports/library.md,
reports/library.csv, reports/library_errors.png, bench.md's "The whole library"): the rc half ran to its
end, the plain half did not. rc: every cell of the shipped tt Liberty that is not sequential, and the
five built flops, characterised from Magic's R+C netlist (363 models in 13.5 core-hours, 1.8 h on 7
workers; the slowest a41oi_4, 1567 s), verified (about as much ngspice again: 10 core-hours; the
slowest session, mux4_4's off-grid one, 588 s) and judged: 200 of the 350 judged models written, 150
left out and listed in GAPS.md by name with their figures (accuracy/rise 86, index 46, off-grid 42, pin
capacitance 38, accuracy/fall 9, on-grid 6, setup 5: a model may miss several), 14 cells not judged
(the 13 cells with no timing group, whose verification refuses them, and macro_sparecell), each a
`characterise/` row; 64 sequential cells refused. Written share by class: single-output 192/323,
three-state 6/13, multi-output 2/9, flops 0/5; of 121 families 30 are written whole and 28 not at all
(the xor/xnor families on pin capacitance, mux4 and the delay cells on accuracy, the _1 drives of a*
cells on their rise, the p-diffusion contact resistance measured for buf_1 and a21oi_1 in
reports/causes.md). Per edge against the kit's tables: rc rise 264 of 350 within 10% (median 5.9%), fall
341 of 350 (3.2%). The written rc library is read by OpenSTA with no warning (199 cells, a path through
each) and Yosys abc maps the adder and the comparator onto it; it holds no flop, so the counter is timed
again on each flop put back (it maps and times on every one). Its read-back against the shipped library
shows 30 drifts, all on the lpflow kapwr cells (KAPWR's pg_type and always_on: the intents a netlist
cannot show, below). A sample of four written cells (ha_2, ebufn_2, maj3_1, clkinv_2) is committed as
samples/jaggedpin_sky130_fd_sc_hd__tt_025C_1v80.library_run.lib. The plain half was stopped after 152
of 363 cells characterised (a2111o_1 to ha_2, 4.1 core-hours) and none verified: rc and plain together
come to about 40 core-hours, over 5 h on these 8 cores, more than one sitting, and build/ does not
survive between sittings (GAPS.md: notrun/library/sky130_fd_sc_hd/tt_025C_1v80/plain).


`make -j8 library` characterises every non-sequential cell of the shipped tt Liberty (359 of 428;
the 69 flip-flops, latches and clock gates are refused by the group that makes them sequential),
rc and plain, with `make -k`: a cell that fails leaves `<cell>.error.json` and the others go on.
`jaggedpin library` then writes reports/library.md and library.csv (class, arcs, transients, run
time, status, median and signed error per edge for rc and plain, families, a histogram), merges the
characterised cells and checks the merged libraries in OpenSTA and Yosys; it exits 1 for a failed
cell that GAPS.md does not list (`--gap-rows` prints the rows the run shows missing). Each netlist
kind's merged library holds the cells characterised from that kind; the check leaves the
multi-output cells (ha, fa) out of abc's mapping by name, as abc maps onto single-output cells only.

What the cell kinds need, each a module of arcs/:
- single- and multi-output combinational cells: combinational + capacitance, as before;
- tie cells (conb_1): a resistor drives each output; `function` "1" / "0" from the DC point;
- cells without outputs (decap, diode, bleeder): area and pg_pins; an input no output depends on
  (DIODE) gets its capacitance from its own ramps (pin_capacitance); the kit writes a diode's area
  and perimeter without their um units (area=4.347e+11 for 0.43 um^2), which ngspice read as 0.43 m^2
  (0.83 mA of reverse current, 270 fF); netlist.spicefile.diode_units corrects them (0.96 fF; shipped 0.88);
- tri-state cells (ebufn, einvn, einvp): Z is found in DC (outputs pulled up and down through
  1 Mohm), `three_state` and `function` come from the truth table, the data arcs are timed while
  enabled, and three_state (the kind) measures `three_state_enable` (the output held at the rail it
  leaves, delay and transition as a combinational arc) and `three_state_disable` (the output held
  near its driven rail, delay to the driver's current falling to 10%: flat in load, as the kit's);
  Z carries its own capacitance in the Z state, and every table of Z counts it in its load index
  ("The tri-state load index", below);
- state-dependent timing: where side states move an arc's delay by more than 5% (median over the
  grid), one group per state with `when` and `sdf_cond` beside the default (slowest) group; OpenSTA
  uses the state's group under constant side inputs and the fastest state in min analysis
  (tests/test_when.py).
- cells with a second supply (lpflow kapwr cells, isolation cells, level shifters): every supply
  of the corner's voltage_map that is a port is driven at its voltage; pg_type from the transistors
  (on a diffusion: primary, power or ground by the LEF pin's USE; only a bulk: nwell or pwell; on
  none: the LEF), and each pin's related_power_pin and related_ground_pin from the transistors it
  drives or gates (characterize.ports.related_supplies): as the shipped Liberty for every lpflow
  cell except two intents a netlist cannot show (KAPWR is `backup_power` there, primary_power
  here; isobufsrckapwr_16's SLEEP relates to KAPWR there, to VPWR, the supply of the pfets it
  gates, here; tests/test_supplies.py). A pin whose supplies sit at other voltages than 0 and vdd
  at the corner is refused (no such corner among the hd ones read);
- antenna cells: `antenna_diode_type` from the supplies the diode reaches (diode_2: ground, the
  diode runs from DIODE to the pwell pin VNB);
- probe cells (probe_p_8, probec_p_8): their met5 pads carry metal-resistor markers (shorts: the kit's
  netlist has no resistor there, its CDL writes `short`) on which Magic's extresist segfaults; both
  Magic runs paint them as metal (netlist.extract). A net only capacitors touch (the untapped well
  of lpflow_lsbuf_lh_isowell_4: ngspice stopped on a singular matrix) is joined to the net it
  couples to most (VNB), so every signal net keeps its capacitance.
A cell jaggedpin cannot characterise yet fails with an error naming it and is a row of GAPS.md: a
hierarchical netlist (macro_sparecell; its R+C extraction is killed by SIGSEGV in Magic's
extresist), a kit netlist that leaves a node unconnected (lpflow_lsbuf_lh_isowell_4 plain: its output and input
nfets' source is a_424_82#, VGND in its layout and CDL). lpflow_bleeder_1 and the flip-flops use
sky130_fd_pr__special_nfet_01v8, which the binned section defines in nfet_01v8's model file
(sim.models finds it there). The plain kind needs no Magic run, so a
cell Magic cannot extract is still characterised (or refused) from the kit's netlist.

## Flip-flops (issue 21)

dfxtp_1, dfxtp_2, dfxtp_4, dfxbp_1, dfxbp_2 are characterised rc and plain (`make flops`:
[reports/flops/release1.md](reports/flops/release1.md)); dfxtp_1 and dfxtp_2 are in make's sample, so CI runs them.

- **Behaviour from simulation** (characterize.sequential): a cell whose netlist has a feedback loop
  (a stage gating, through others, a transistor of its own) is walked in one transient through every
  single-input change of every input state (an Euler circuit, n 2^n steps, after a preamble that
  pulses each input: the DC point left dfxtp_1 rc's slave latch balanced at 0.98 V). The outputs at
  each step's end are explained as combinational or as one edge-triggered flop: the clock pin, its
  edge, next_state, Q = IQ / Q_N = IQ_N; the `ff` group and `clock : true` are written and checked
  equal to the shipped ones by logic. A loop alone decides nothing: xor3, fah and the isowell level
  shifters have loops and walk out combinational. Other families are refused by name
  (BUILT_FAMILIES), each a GAPS.md row.
- **Clock-to-output** (arcs/clock_to_output.py): `timing_type : rising_edge`, non_unate, CLK -> Q
  (and Q_N), on a grid refined as the combinational ones (one index for both output edges). Per point: a preload edge stores the level the
  output must leave, the data change after the clock falls and are settled D_BEFORE = 2 ns before
  the measured edge; delay from the clock's 2nd crossing (wave.measure.crossing n=2). D_BEFORE far
  exceeds what the master needs: over dfxtp_1 rc's whole grid, 4 ns moves delays by at most 0.04%
  and transitions 0.10%, and even 0.5 ns only 0.18% / 0.20% (tests/test_sequential.py runs the
  doubling on the grid's corners).
- **Two outputs, each with the other unloaded**: dfxbp's Q and Q_N tables are each characterised
  with the other output at 0 fF (arcs/clock_to_output.py loads only the measured output), and the
  verification stage runs them the same way, so neither sees the other output's load; a Liberty
  table has no index for it. Measured with a deck written for the purpose (ngspice 45, 2026-12-17,
  main ea533cb; "Measured facts for open work", section "Two-output flops"): dfxbp_1's Q and Q_N
  tables match it within 1% with the other output unloaded; with the same load on both outputs,
  Q_N's fall transition moves +2.8%, which the written tables do not show.
- **Capacitance**: CLK rise from the measured edge, CLK fall from the preload's falling edge, D from
  its own edges (D changes while CLK is low), all in the `slew` window. dfxtp_1 rc: CLK +0.5%,
  D -7.6% against the shipped values.
- **Accuracy** (median |error| per cell and edge, rc / plain): dfxtp_1 rise 11.3 / 24.2, fall 5.5 /
  36.1; dfxtp_2 6.5 / 27.4, 5.1 / 30.5; dfxtp_4 0.9 / 33.3, 6.3 / 31.5; dfxbp_1 11.5 / 24.9, 4.7 /
  33.9; dfxbp_2 4.3 / 29.0, 3.5 / 29.7. The rc rises over 10% carry the output stage's R (C-only:
  2.3%, 5.5%); the plain misses lack the layout's C (C-only 4.6-11.9%). Each model that misses is left
  out of the written libraries and listed in GAPS.md (`make flops` of 2026-12-17). dfxtp_2 and dfxtp_4
  rc met these; with setup and hold (below) no flop is written at tt.
- **Against ngspice off the grid** (check.clock_edges, its own clock train, three acting edges, the
  other edges checked still; on the characterisation's deck template, stimulus helpers and crossing
  code): dfxtp_1 worst 0.5% (rc), 0.7% (plain); the planted rising_edge -> falling_edge fault is
  caught on CLK->Q only.
- **Tools**: Yosys `dfflibmap` + `abc` map tests/cases/counter4.v onto our rc models alone (4
  dfxtp_2, 28 cells); OpenSTA times it with tests/cases/counter4.sdc (a 10 ns clock): clock-to-Q of
  dfxtp_2 within 1.7% (rise) and 8.4% (fall) of the shipped library's on the same netlist (`make
  check`, 2026-12-17, before setup and hold). The written libraries now hold no flop (plain: every
  flop misses its accuracy gate; rc: setup, below), so the counter cannot run on them (notrun/ rows
  of GAPS.md); `jaggedpin check` maps and times it on each left-out flop put back beside the written
  combinational models (check.libcheck.recheck_left_out_flops). OpenSTA
  times a CLK->Q arc typed `combinational` as if it were rising_edge, silently, so the check reads
  the Liberty's timing_type itself.
- **Models**: the flops' sky130_fd_pr__special_nfet_01v8 (0.36/0.15 um) is defined by the binned
  section in nfet_01v8's model file, as a wrapper of nfet_01v8; sim.models finds it there (the kit's
  combined library has a model of its own; only the binned one is loaded).
- Run time per flop, one core (reports/flops/release1.md): dfxtp rc 98-125 s, plain 55-87 s; dfxbp
  (two outputs) rc 223-320 s, plain 157-161 s; 346 transients an output.

## Setup and hold (issue 26)

`setup_rising` and `hold_rising` groups on D of every flop characterised (arcs/constraint.py), each
with rise_constraint (D rising) and fall_constraint (D falling) over related_pin_transition (CLK) x
constrained_pin_transition (D). **Each table carries its own index, refined by measurement**
(arcs.constraint.refine_tables; the same rule in `make`, `make flops` and CI, which characterises
dfxtp_1 and dfxtp_2 afresh). It starts from the corner's shipped constraint axes (hd tt and ff: 10,
500, 1500 ps; ss: 10, 2500, 5000 ps), kept so the comparison with the kit stays point for point. Then,
in rounds, every interval of each axis not yet probed is probed at its one-third point on the log scale
(never a geometric midpoint, where the gate judges) at every value of the other axis: the data edge
runs at the table's bilinear value there minus and plus 2 ps (`PROBE_SHARE`, 40% of the 5 ps off-grid
bound), and the probe passes when the first run fails and the second passes. An interval is probed
first at three values of the other axis (first, middle, last), at the others only where those pass.
Where a probe misses, the interval's geometric midpoint joins that axis and the new points are searched
(below). The caps: 9 points per axis (`AXIS_POINTS`, the fixed axis had 9) and 6 rounds that insert
points (`REFINE_ROUNDS`: 3 shipped points to 9, one a round), a last round of probes checking the last
insertions; where room runs short, the intervals whose probes miss by most go first. A probe still
missing at the cap stays in the cell's points (`<cell>.points.csv`, role `probe`: axis, interval, the
table's value, both push-outs, the miss estimated from them, the cap reached; arcs.constraint.cap_misses)
and in the log. rise_constraint and fall_constraint each carry their own index: their surfaces bend in
different places (at hd tt setup fall's data axis keeps 10-500 ps whole where setup rise's splits it
twice), so a shared axis would search the union in both; OpenSTA 3.1.0 and Yosys read the result with
no warning. The fixed 9 x 9 axis before this (10, 71, 188, 307, 500, 658, 866, 1140, 1500 ps) was
chosen at tt and missed the playback at ss (33.4 ps) and ff plain (41.6-47.2 ps).

Measured (`make -j3 libs offgrid CELLS="dfxtp_1 dfxtp_2"`, hd tt, 2026-12-18; before: 63a2b47, the
fixed 9 x 9 axis, in the same build folder the same day; setup and hold runs include the probes'):

| model | searches | setup and hold runs | transients, whole cell | worst off-grid \|file - ngspice\| |
|---|---|---|---|---|
| dfxtp_1 rc | 324 -> 237 | 2147 -> 2535 (1092 of them probes') | 2493 -> 2881 | 1.69 -> 2.41 ps |
| dfxtp_2 rc | 324 -> 237 | 2150 -> 2518 (1092) | 2496 -> 2864 | 1.63 -> 2.28 ps |
| dfxtp_1 plain | 324 -> 234 | 2363 -> 2616 (1098) | 2709 -> 2962 | 2.17 -> 2.63 ps |
| dfxtp_2 plain | 324 -> 234 | 2354 -> 2620 (1082) | 2709 -> 2975 | 2.14 -> 2.65 ps |

Fewer points, more runs: verifying every final interval at every value of the other axis costs two
runs a probe (522 probes on dfxtp_1 rc). Final axes, rc (dfxtp_1 and dfxtp_2 alike): setup rise 9 x 8
(clock 10, 71, 188, 307, 500, 658, 866, 1140, 1500; data 10, 71, 188, 307, 500, 866, 1140, 1500 ps),
setup fall 9 x 6 (clock the same; data 10, 500, 658, 866, 1140, 1500), hold rise 7 x 9 (clock 10, 71,
188, 307, 500, 866, 1500; data the fixed axis's 9), hold fall 8 x 6 (clock 10, 71, 188, 307, 500, 866,
1140, 1500; data as setup fall's); setup rise's clock interval 71-188 ps still misses at the cap, by an
estimated 2.5-2.9 ps (4 probes). At the corners (`make libs offgrid CELLS=dfxtp_1 KINDS=rc
CORNER=ss_n40C_1v44`, `... CELLS=dfxtp_2 KINDS=plain CORNER=ff_100C_1v95`, 2026-12-18) the cap is
reached and the playback still misses: dfxtp_1 ss rc, every table 9 x 9 with 14-20 probes missing at
the cap (estimated up to 69 ps), worst 16.5 ps (hold rise at 1254 ps clock, 2726 ps data, in the clock
interval 629-2500 ps its probes flagged at the cap), 5 of 36 points over 5 ps (setup fall 11.2 ps at 20 ps
clock, 14 ps data: in its first cell, 10-40 x 10-20 ps, every probe along the edges passed); the 33.4 ps point of before (40 ps, 40
ps) is now on hold rise's index. dfxtp_2 ff plain: 209 searches, 2504 runs (2378 before), setup fall 9 x
9 at the cap, worst 37.3 ps (41.6 ps before) at 1400 ps clock, 574 ps data: the boundary steps by
about 100 ps between 1140 and 1500 ps clock at small data slews, which no 9-point axis holds. With the
caps raised to 13 points and 10 rounds (an experiment, not the product: the same code with the two
constants set, 2026-12-18) the worst is 11.2 ps at ss (the same first cell; 6262 runs against 3286)
and 6.9 ps at ff plain (3493 runs against 2504): a larger cap alone does not bring either within 5 ps.

- **Criterion** (the shipped header's `violation_delay_degrade_pct : 10`): a data edge at a given
  offset passes when Q captures the data with a clock-to-Q delay at most 10% over its reference (the
  data settled 0.7 ns before the clock edge starts) and then stays within 10% of vdd of the captured
  level to the window's end (1.5 ns or 4 reference delays after the clock edge: the glitch
  criterion). Offsets are between 50% crossings. Setup: the latest data edge before the clock that
  passes; hold: the earliest data change after the clock that still leaves Q as captured
  (rise_constraint: D rising late, so 0 is captured). **Load**: Q carries the first load of its
  clock-to-output grid (0.5 fF for dfxtp and dfxbp); Q_N (dfxbp) is unloaded.
- **Search** (wave.search.Levels): per point, the offset to 1 ps, at most 16 rounds, all points of a
  cell advancing together, one ngspice session a round. Shipped-grid points search their whole span
  (0.7 ns beyond half the data edge and half the clock edge either side of the clock's 50% crossing:
  at hd ss the grid's 5 ns clock edge latched data changing 0.71 ns after that crossing); the points
  the refinement inserts start +-4 ps around the table so far plus the miss its interval's probes
  estimated (measured at hd tt: that guess is off by a median 0.8 ps, 90% within 4.0 ps, against 4.8
  and 11.9 ps for the interpolation alone), +-16 ps (then +-8 ps) around the interpolation alone where
  the probes give no estimate, widened 4x up to three times where that misses. Off the shipped points, where both ends of a bracket have a finite
  push-out, the next two points sit 0.5 ps either side of its interpolated (log) crossing, else at the
  midpoint; the shipped points are bisected alone, so their values (the figures against the kit's
  tables) repeat from run to run: with interpolation there, dfxtp_2 rc's setup rise figure came out
  188.77%, 188.79% and 188.83% in three fresh builds (two Magic extractions of a cell differ in the
  last digits of its capacitances). The value written is the passing end of the last bracket (at most
  1 ps pessimistic), with the search's own run there as its measurement.
- **Against ngspice off the grid** (check/setup_hold.py, in `make offgrid`): at up to 3 x 3 off-grid
  points of each table, the geometric midpoints of the table's own final index (check.setup_hold.judged:
  three intervals per axis spread by index as check.playback spreads them, the first and the last among
  them; never an index value, never a probe's point), the file's value interpolated as OpenSTA does is
  run with the data moved 5 ps early (must fail) and 5 ps late (must pass), then ngspice's boundary
  narrowed to 1 ps. At hd tt (above) every point of dfxtp_1 and dfxtp_2 passes, worst 2.41 ps rc,
  2.65 ps plain; at ss rc and ff plain they miss (above; before this, `make everything` of 2026-12-17:
  ss rc 33.4 ps at a 40 ps clock and data slew, ff plain 41.6-47.2 ps at 1308 ps clock, 574 ps data);
  those models are listed in GAPS.md with the figures of before. The planted fault
  (tests/plant.py swap_constraints: rise_constraint and fall_constraint swapped on setup_rising) is
  caught on both setup tables and nothing else (tests/test_flops.py).
- **Against the kit's tables** (report.accuracy.constraint_verdicts; per cell, group and data edge,
  the median over the kit's 9 points of |error| over its allowance, 10% of the shipped value or 10 ps
  where that is under 100 ps: at most 100%). `make flops` (2026-12-17): every rc flop misses
  setup_rising rise (dfxtp_1 214%, dfxtp_2 184%, dfxtp_4 167%, dfxbp_1 197% and setup fall 100.26%,
  dfxbp_2 184%; our setup 17-27 ps above the kit's, signed median), every rc hold table passes, every
  plain table misses (124-361%). hd tt rc, signed median in brackets: dfxtp_1 setup rise
  214% (+26.8 ps), setup fall 99% (+24.9), hold rise 79% (-7.9), hold fall 72% (+9.1); dfxtp_2 184%
  (+18.4), 89% (+24.9), 79% (-7.9), 49% (-0.2). Our setup for a rising D is 17-27 ps above the kit's;
  Magic's C-only netlist of dfxtp_1 still puts it 16.8 ps above (167%, on the branch's 8x8 grid the
  same day), and under a 20% push-out the kit's table is 8.0 ps from ours (reports/constraints.md).
  Every plain table misses:
  the plain netlist has no C of the layout (with it, three of dfxtp_1's four tables pass). So every
  flop of make's sample is left out at tt, rc and plain (GAPS.md), the written libraries hold no
  flop, and the counter does not run on them (notrun rows); `jaggedpin check` times each left-out
  flop on the counter all the same, put back beside the written combinational models, and prints its
  setup and hold against the shipped library's. Three of the four committed chains of seed 7 hang
  dfxtp_2's D as a side load and do not run (notrun rows); chain 0 does.
- **OpenSTA**: report_checks on the counter (tests/cases/counter4.sdc: 0.1 ns clock transition) reports
  setup and hold from our dfxtp_2 tables, our table interpolated to within 0.01 ps
  (tests/test_counter.py), printed beside the shipped library's on the same netlist.
- **Time** (one core each, hd tt, 2026-12-17, characterisation with clock-to-Q): dfxtp_1 rc 500 s,
  plain 296 s; dfxtp_2 rc 578 s, plain 331 s (dfxtp_4 rc 618 s, dfxbp_1 rc 647 s, dfxbp_2 rc 862 s in
  `make flops` on 6 shared cores). `make flops` judges each model's gates only (`compare
  --models-only`: it merges no library, so the written models' pin-capacitance median is not judged).
- **Criterion study** (`make constraints`, reports/constraints.md, 2026-12-18, 968 s): the kit's
  points searched at 5%, 10% and 20% push-out for the five flops (rc). Going from 10% to 20% lowers
  setup rise by about 20 ps and setup fall by 8 ps, hold fall by 26 ps and hold rise by 2 ps (medians);
  5% raises them by 16, 10, 33 and 2 ps. The kit's tables sit nearest our 20% in 14 of the 20 tables
  (every setup table: dfxtp_1 setup rise 8.0 ps off at 20% against 26.8 ps at 10%) and nearest 10% in
  6 (every hold fall table, dfxtp_4's hold rise), though the kit's header states 10%.

## The tri-state load index (issue 23)

**OpenSTA's convention** (OpenSTA 3.1.0; tests/cases/tristate_load: a made-up tri-state buffer whose
tables read 1 ps per fF of load, probe.tcl runs report_net, report_dcalc and report_checks -fields {cap
slew}, sta_output.txt records the runs; tests/test_three_state.py runs them again): the load a tri-state
driver's tables are looked up at (total_output_net_capacitance; data and enable arcs alike) is the
set_load, plus every receiver pin, plus the driver's own Z capacitance, plus the Z capacitance of every
other tri-state driver on the net, each by the output edge (rise_ or fall_capacitance where the pin has
them, else capacitance). 2 fF of set_load: Z capacitance 0 -> 2 fF; 50 fF -> 52 fF; two drivers -> 102
fF; into a 7 fF receiver -> 57 fF; rise 40 / fall 60 fF -> 42 / 62 fF (two drivers 82 / 122 fF).

**Ours.** Our tables come from ngspice with a capacitor outside the cell on the rc netlist, which already
holds Z's own diffusion and wiring. So that OpenSTA's delay equals ngspice's for the same net, a tri-state
output's index counts its own Z: a point at index value L attaches L - Z outside the cell
(arcs.combinational.external_load, Z of the table's output edge), and the index is the kit's loads
outside the cell (the kit's index less the kit's Z: its first is always 0.5 fF) plus our Z
(characterize.grids.own_loads). Z's capacitance (arcs.pin_capacitance, before any table point: the output
driven by a 100 ps ramp in place of its load, under every input state in which it is Z) is the charge
between its slew thresholds over that swing, the worst state per edge, the window our input pins take;
`capacitance` is the mean of rise and fall. check.compare reads the kit's index the same way (kit index -
kit Z + our Z, point for point; a tri-state output of ours without capacitance is an error), and the
off-grid playback attaches each index value less the Z capacitance the file under test gives (none: 0,
what OpenSTA then counts) and runs a tri-state output's data arcs only in states where it drives (its
three_state false). Z's capacitance is not judged against the kit's (no gate).

Measured at hd tt, rc, 2026-12-18 (`jaggedpin characterize <cell> --netlist rc` into one build):
- Z (fF, rise / fall, ours; the kit's `capacitance`): ebufn_2 4.65 / 4.93 (2.754), einvn_1 2.59 / 2.88
  (1.993), einvp_1 2.65 / 2.89 (1.926). The plain netlist gives ebufn_2 2.64 / 2.96 and einvp_1 1.43 / 1.44:
  the extracted output wiring adds the rest. The whole swing's charge instead: ebufn_2 5.47 / 4.87, einvn_1
  3.27 / 3.03, einvp_1 2.97 / 2.85 (fF).
- Against the kit's tables, each edge's median |error| (the accuracy gate, data, enable and disable groups
  together), the sources before this change (9789eaf) and after, same day: ebufn_2 rise 14.95 -> 4.78%,
  fall 15.95 -> 6.84%; einvn_1 21.36 -> 8.66%, 20.78 -> 3.73%; einvp_1 24.80 -> 9.09%, 13.47 -> 3.22%. Signed
  medians of the data and enable groups: before +10.5 to +26.0%, after -3.3 to +9.0% (ebufn_2 +3.9 to +6.4%,
  einvn_1 -2.5 to +9.0%, einvp_1 -3.3 to +8.8%). einvp_1 rc now meets the gate and its GAPS.md row is gone.
  The disable groups (flat in load) do not move: ebufn_2 +1.9 / +11.5%, einvn_1 -23.5 / +6.1%, einvp_1 +17.1
  / +38.0% (signed medians, fall / rise).
- **The gate** (tests/test_three_state.py, bounds.TRISTATE_LOAD: 1%): OpenSTA on the written einvp_1 (set_load
  C) against the test's own ngspice deck of einvp_1 (rc) driving C on Z: A rising and falling (TE at 1), TE
  enabling Z to 1 and to 0 (Z held before the edge through 10 Mohm, as characterised), each at the first
  and middle slew and load of the table's own index (C = index - Z, where OpenSTA's lookup is exact), 16
  nets: worst |error| delay 0.04% (rise) / 0.74% (fall: TE at 988 ps, 31.25 against 31.49 ps), transition
  0.37% / 0.30%. Copies of the file against the same nets: Z counted twice (x2) 88-236%, Z without
  capacitance 93-308%: FAIL; Z moved by +0.017 fF and by -0.0034 fF (predicted 1.1x the bound) 1.10%: FAIL;
  by +0.016 fF (predicted 0.9x) 0.90%: pass.
- The playback (tests/test_three_state.py on a copy of einvp_1's Liberty with its A->Z group only: the
  three_state groups are still refused by name, GAPS.md's notrun row): the grid's own corners and middle
  within 0.002% of the file, its off-grid points within 3.09% (rise_transition); the same copy without Z's
  capacitance 112% and 107%.
- **A second, disabled driver on the net** (tests/cases/tristate_load/two_drivers.py, a measurement, not a
  gate; 50 and 500 ps, 1 and 10 fF, data input rising and falling; OpenSTA counts the second Z): alone,
  OpenSTA is within 2.0% of ngspice (these C are off the index: interpolation); with the second driver,
  ebufn_2 -3.3 to +18.4% in delay, einvn_1 -12.2 to +15.3%, einvp_1 -8.0 to +20.3%. The disabled driver's
  load depends on its own data input: ebufn_2's on a rising net is 5.0-5.5 fF with its A at 0 and 2.2 fF at
  1, on a falling one 2.2-2.4 and 5.4-6.0 fF (the capacitor that gives the same delay, by a secant through
  C and C + 5 fF, in a deck of the same form at the same points; that script is not kept). One capacitance cannot
  carry both; the worst state's slew window (4.65 / 4.93 fF) misses them by at most 2.5 / 2.7 fF, the whole
  swing's (5.47 / 4.87) by 3.3 / 2.7 fF.
- OpenSTA 3.1.0 keeps a tri-state output's enable arcs in its slew under set_case_analysis on the enable:
  einvp_1's Z fall slew at its first point read 16.15 ps against the data arc's 14.78 ps; the gate's
  script disables those arcs (set_disable_timing -from TE -to Z).

## Pin capacitance (issue 12)

Input capacitance is the charge the input source delivers in the combinational sweep's own
transients, over a window (arcs/capacitance.py); every candidate window is measured in the same
transients (a column `cin_<window>` of the points) and `jaggedpin pincap` (reports/pincap.md) judges
each against the shipped values and, through OpenSTA on a Liberty holding that window's values,
against whole-path ngspice on 40 random chains of the eleven cells (check/chains.py: 5-8 stages,
0-3 real side-load pins per stage, side inputs tied and given to OpenSTA as set_case_analysis).
The chosen window is the charge between the input's slew thresholds over that swing: 3.4% median
from the shipped pin capacitances (the window to the output settled: +12.9%), chains mean -1.1%,
median |error| 2.6%, worst -8.3% (settled: +3.5%, 3.7%, +11.3%; the shipped values in our Liberty:
-3.4%, 3.5%, -11.1%). The sweep's transients now halt at their last crossing, so the settled window
is no longer among those measured (`jaggedpin pincap` judges out50, ramp, half and slew; its figures
above are from the run before). These chains are drawn with a seed from the eleven cells, left-out models
among them: a score, not a gate (its last run is reports/pincap.md's, before 2026-12-17): with every
side load a linear capacitor of its own Liberty value OpenSTA is within 1.7% median, 5.2% worst;
the rest is the load pins' charge, which is no constant capacitance (slow rising outputs meet loads
that draw more before the delay threshold). The gate is CI's: the committed chains of the written rc
library (tests/test_release.py), the specification's worst 10%. Seed 54's 24 chains, drawn from the
written library of 2026-12-18 (`jaggedpin chains --seed 54 --chains 24`, the make-everything build):
worst -10.33% (chain 12, falling input), median 2.86%, 40 of 48 (chain, edge) early; its worst stage,
a2111oi_0 Y rising at a 1.47 ns slew into 20.6 fF of receiver pins, is 237 ps (17%) early in OpenSTA,
so a2111oi_0 rc is left out of the written library (GAPS.md) and the 19 seed-54 chains through it
do not run (notrun rows); CI times chain 12 again with it put back. Seed 55's 16 chains, drawn from
the library without it: worst -7.06%, median 3.88% (same build). reports/chains.md (`jaggedpin
chains-report`, run on `make merge` of 9789eaf, 2026-12-18) names each chain's worst stage with its
driver, edge, input slew, load and receiver pins, and sets the five worst stages' drivers into a
capacitor of the net's Liberty load beside the same drivers into their real receiver pins in ngspice:
the real pins take 1.125-1.210x as long (every one a slow rising output into several pins, a2111oi_0
and mux2i_1 driving); an inv_4.A receiver shows its driver 1.16-1.26x its Liberty capacitance under
those edges, a buf_2.A or nand4_1.B about 1.00x (per receiver kind: reports/chains.md). Whether a
pin capacitance per input slew (CCS receiver_capacitance) is worth writing is not decided here.

## Pin limits (issue 23)

Each output's max_capacitance and max_transition and each input's max_transition are read off the
cell's own finished tables (model.limits, once per cell in characterize.cell, after every kind has
built its tables; before, they were the grid's ends and outputs carried no max_transition), by the
rule read off the kit's shipped Liberty:

- **max_capacitance** (output): the load at which the output's transition, at the last input slew of a
  rise_transition or fall_transition table (the driving input at its own max_transition), first reaches
  the header's default_max_transition (1.5 ns at tt and ff, 5 ns at ss) on any of the pin's tables, less
  the pin's own capacitance where it has one; where none reaches it, the tables' last load;
- **max_transition** (output): the worst transition at that load over every table and input slew;
- **max_transition** (input): the largest input slew of the tables it indexes; default_max_transition
  where it indexes none. Our header now writes default_max_transition (the kit's).

The figures that decided it (`jaggedpin limits`, 2026-12-18, [reports/limits.md](reports/limits.md) and
limits_fit.csv; every cell of hd and hdll at tt, ss and ff, the candidates on the shipped tables; hd has
451 outputs with tables per corner, hdll 323):

- The shipped output max_transition is the worst transition of the pin's tables at their last load:
  451 of 451 at every hd corner and 323 of 323 at every hdll corner, within 0.00004% (the printed
  digits). default_max_transition alone is within 1% for 412 of 451 (hd tt) and exact for 8.
- The shipped max_capacitance is the tables' last load less the pin's own capacitance: 451 of 451 at
  every hd corner, 323 of 323 at hdll tt and ss, 322 at ff (dlygate4sd1_1 X, 0.98%). Without the own
  capacitance 438 (the 13 three-state ebufn, einvn and einvp outputs, 2.1-3.0% over) and 302 (hdll's
  muxb, up to 9.5%).
- So the kit builds each table's load axis up to its limit, and the limit is where the transition
  reaches default_max_transition: on the pin's first related pin, at the last input slew, it lies
  within 0.5% of the shipped limit for 437, 429 and 448 of 451 hd outputs (tt, ss, ff) and 322, 321
  and 322 of 323 hdll ones; the outputs it misses are the kit's odd ones below. Within 0.1%: 416, 398
  and 428 hd outputs; every arc at the last slew (ours) 387, 368 and 405; every arc at any input slew
  184, 283 and 290. The kit searched one arc: at its limits other arcs pass default_max_transition
  (o221ai_4 tt: B1 and B2 rise reach 1.5 ns at the last slew at 208.9 and 207.7 fF, the limit is
  216.1 fF; ebufn_8 ff: TE_B's enable rise at the last slew reaches it 4.1% under the limit). Ours
  counts every arc, so that within max_capacitance no arc of ours passes default_max_transition at
  the input's own limit; over the kit that gives 425, 427 and 444 hd outputs within 0.5% (428, 437 and
  444 within 1%) and 318-320 hdll.
- Inputs: the largest slew of their tables is every shipped input max_transition, 1310 of 1310 hd and
  932 of 932 hdll per corner; default_max_transition alone is 1307 of 1310 at hd tt and ff (buf_8,
  buf_12 and buf_16 A: 5 ns, their slew index runs to 5 ns).
- Where the kit is odd: inputs without a limit (hd lpflow_bleeder_1 SHORT, hdll diode_2/4/6/8 DIODE);
  limits no table gives (conb_1 HI and LO, 1.9038 and 2.0468 pF at tt with max_transition 1.0 ns;
  macro_sparecell LO); and outputs no rule fits, their worst transition at the shipped limit 11-42% over
  default_max_transition (a221oi_1/2/4, a222oi_1, a22oi_1/2/4, a32oi_1/2/4 at tt and ss, fahcin_1 COUT
  at ss) or the limit 5 pF with 3.8-25.6 ns transitions there (buf_8, buf_12, buf_16 at every corner).

**Ours against shipped** (the same run, make's 20 cells on a build of 158ad67, rc and plain;
reports/limits.csv): rc outputs reach 1.5 ns inside our tables for 14 of 20 cells, max_capacitance
1.3-20.4% under the shipped (inv_1 144.2 fF against 181.3 fF: its rise is 24% slow, above), and stay
under it up to the grid's last load for six (buf_6, clkinv_4, clkinvlp_4, nand2_8, nand4_1, xnor2_1:
max_transition 1.36-1.48 ns there); plain outputs, faster, stay under it for 16 of 20. **Never beyond
the grid**: where 1.5 ns lies past our last load, the limit is that last load (the shipped one: our
grids keep the shipped index's ends) with the worst transition there as max_transition, basis `last
load` in the csv; nothing is extrapolated, and the true limit is larger by an amount not measured.
The 84 input limits equal the shipped ones.

**The gate** (check.limits.file_verdicts; report.bounds.LIMITS, 0.1%; gate `limits/<pin>/<attribute>`
of each model, report.bounds.judge_model): each limit a written file holds against the rule applied to
that file's own tables; a missing one, or one the rule does not give, FAILs; a file that cannot be read
or has no default_max_transition is an error. `jaggedpin compare` judges every model's per-cell file
and tests/test_release.py every per-cell file and both written libraries (164 limits of make's
models, worst 0.0004%: the written digits), and plants nand4_1 rc's Y max_capacitance x1.05 and
x0.95, its max_transition x1.05 and A's x0.95 in copies (each FAILs on that limit alone; a no-op
moves nothing). tests/test_limits.py: the rule on tables written there (closed forms), 0.11% either
way FAILs and 0.09% passes, a missing limit, a removed, empty or cut file.

**Committed chains** (check.chains draws within max_capacitance; a committed list is not checked
against it when loaded): against the new rc limits no stage of the three lists is over; the closest is
seed 54's chain 12, whose a2111oi_0 Y drives 19.71 fF of its 20.73 fF.

## Run times

Measured here (2026-12-17), each from a fresh clone with an empty HOME, venv install included:

- `.ci/run` pinned to 2 cores (`taskset -c 0,1`) with the verification stage and the near-zero reruns
  (issue 22), nothing else on those cores, a clean clone of 4d06cde (2026-12-19): 81.0 min (`make`
  50.2 min, `make test` 30.8 min, 1382 tests passed): over the guide's 60 minutes, GAPS.md's row
  speed/ci/2cores.
- `.ci/run` of two clean clones side by side in the same hour, 2 pinned cores each (2026-12-18): 42.5 min
  at 8b9a555 (each table's index refined, issue 51; 773 tests; summary 1241 pass, 42 left out, 5 not run,
  0 FAIL) against 45.1 min at 63a2b47 (the fixed grid); transients 0.96x and ngspice seconds 0.97x over
  the main job's models (reports/bench.md, "Transients before and after").
- `.ci/run` pinned to 2 cores with setup and hold (issue 26: dfxtp_1 and dfxtp_2 on the 9x9
  constraint grid, rc and plain, in `make`), other jobs on the other cores: 38.8 min (690 tests; summary
  1196 pass, 81 left out, 5 not run, 0 FAIL), 2026-12-18.
- `.ci/run` (`make`, then `make test`) pinned to 2 cores (`taskset -c 0,1`) with the accuracy gates
  (issue 44: twenty cells, every one played back off the grid in `make`), nothing else running:
  28.2 min (633 tests, `make test` 10.0 min; summary 1105 pass, 71 left out, 2 not run, 0 gap,
  0 FAIL); 28.9 min while `make flops` ran on the other cores. Before, 28.7 min with dfxtp_1 in the sample (issue 21; 561 tests), 46.2 min at
  issue 20 and 33.7 min before the gates: the machine is shared, so compare runs of one session only.
- `make -k everything` on 6 jobs with the gates (2026-12-17, the tt main job's build reused): 40 min
  for the first pass (every corner characterised and played back; each compare failed until
  GAPS.md listed its misses), 17 min for the second (the checks, effort fits, twins, path-corners and
  corners reports; exit 0).
- `make -k everything` on 6 cores (`taskset -c 2-7`, with dfxtp_1): 28.8 min, 2.6 CPU-hours, then
  10 min more for the checks and corner reports once the counter's ss/ff rows were in GAPS.md.
  Before dfxtp_1 (6 cores): 35.6 min, 2.9 CPU-hours (10,433 s user), no failed target: six
  (library, corner) pairs x 11 cells x 2 netlists, a211oi_1 at three corners,
  the effort fits of six pairs, the path at one and at three corners, twins and corners reports.
- hd default cells at one corner, `make -j2 libs`: reports/bench.md (446 s).
- `jaggedpin pincap` (40 chains, real and linear side loads, 3 ngspice at a time, 8 shared cores):
  9 min from the characterised cells (`make -j3 libs KINDS=rc`: 6 min); CI's four chains: 31 s.
- A rerun of `make` with nothing stale (2 cores): 40 s (compare, netlists and check again, no ngspice).

## Layout

The folders follow the flow: kit -> netlists -> decks -> ngspice -> raw -> measure -> cell model ->
Liberty / reports, with the studies apart.

```
src/jaggedpin/
  cli.py            argument parsing only; catches the one base error (errors.JaggedpinError), exit 2
  errors.py         the base error every stage's error derives from; MissingInput (an input not made yet)
  paths.py          where build/ puts things (per-cell results, work folders, merged libraries, reports)
                    and the make command that makes each (named when a command runs before its inputs)
  kit.py            the kit's files; a corner's shipped header; shipped cells (comparison only); cell area
  netlist/          plain (the kit's), extract (+ extract.tcl: Magic R+C with the cap corrections), cdl,
                    layout (GDS -> .mag for hdll), spicefile (one subckt reader)
  sim/              templates/cell.sp and chain.sp, deck.py (one cell's session), runner.py (the one ngspice runner),
                    raw.py (our raw reader), models.py (model-section subsets), bench.py (multi-cell test benches)
  wave/             measure.py (crossings, n-th crossing, delay, transition, charge, settling),
                    stimulus.py (ramps, two-edge pulses, the header's thresholds), search.py (bisection)
  model/            cell.py (Cell, Pin, TimingGroup, PowerGroup, LeakagePower, Table with its kind; JSON),
                    header.py (the library-level attributes), function.py (truth tables, functions, arcs),
                    lookup.py (the one table lookup), limits.py (pin limits read off a cell's tables)
  arcs/             measurement kinds behind one protocol (base.py), listed in arcs/__init__.KINDS:
                    combinational.py (cell_rise/fall, transitions, `when` groups), three_state.py
                    (enable/disable), capacitance.py (pin capacitance on those transients),
                    pin_capacitance.py (inputs no output depends on, tri-state outputs in Z)
  characterize/     ports.py (pin roles), logic.py (DC truth table, arcs), grids.py (index grids),
                    runner.py (the loop, generic over the kinds), cell.py (one cell end to end)
  liberty/          write.py (the one writer), read.py (ours and the kit's, into the model), merge.py (the
                    written libraries: without the models GAPS.md leaves out)
  check/            compare.py (vs shipped tables), playback.py (the "agrees with ngspice" gates on the rows of
                    verify/: bench.py + verify.sp (its own deck), wave.py (its own crossings), points.py,
                    timing.py, sequential.py, entries.py, pincap.py, cell.py: the verification stage),
                    tools.py + libcheck.py (OpenSTA, Yosys),
                    chains.py (chains: OpenSTA against whole-path ngspice; the committed list and drawn ones),
                    limits.py (the limit rule fitted over the kit, ours against shipped, the limits gate)
  report/           format.py, accuracy.py (accuracy.csv, release1.md, findings.md), gaps.py (GAPS.md's two
                    tables), bounds.py (every bound; judge_model, judge and judge_run), written.py (every
                    gate of every model, and which models a written library holds), unbuilt.py (GAPS.md's
                    not-built rows), library.py (library.md, library.csv)
  studies/          effort/, elmore/, path/ (+ sdf, spef, corners), corners.py, twins.py, causes.py, pincap.py,
                    benchmark.py, netlists.py, common.py (helpers two studies share): public core names
                    only, other studies' files rather than their modules; nothing in the core imports them
tcl/                sta.tcl (OpenSTA procs with keyed arguments, namespace jaggedpin), yosys.tcl
tests/              one module per stage, test_layering.py (the rules above), tests/cases (ours),
                    tests/fixtures (lines taken from the kit; its README.md names each source),
                    plant.py (the planted faults' code), faults/ (the code faults, as patches)
reports/            committed short reports
samples/            a merged Liberty sample (rc): six of the default cells, dfxtp_1 among them (`make sample`)
GAPS.md             the one list of figures not yet met (printed by CI; `make release` refuses while it has rows)
```

A new kind of measurement (three_state, leakage, internal power, clock-to-Q ...) is a new module in
arcs/ with the protocol of arcs/base.py and one line in arcs/__init__.KINDS; the typed model, the
writer, the reader, compare and faults already carry power groups, leakage, constraint tables and `when`.
