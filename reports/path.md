# Release 3: the four-stage path

Written by `jaggedpin path`, 2026-12-19 (`make path` runs it). sky130_fd_sc_hd tt_025C_1v80, rc (Magic R+C) netlists, ngspice, thresholds from the corner header (delay 50%/50%, transition 20-80%, derate 1). Every figure is from our own ngspice runs or computed from kit files, and names its run; the specification's bound: 10% of the whole-path ngspice figure.

## The path's models

OpenSTA times the path on models of the written library only. Every model this study would write into its libraries (sky130_fd_sc_hd tt_025C_1v80, rc: the chosen cells and the fitted sizing's) judged on every accuracy gate of a model (as report.written.model_verdicts judges one: the median error per output edge against the kit's tables, each input pin's capacitance, the worst error of each arc and table at off-grid points against direct ngspice), by `jaggedpin path`, 2026-12-19 from the per-cell results in build/lib; a model that misses a gate is left out of every written library and listed in GAPS.md's section 'Left out of the written libraries' (a miss it does not list FAILs).

| model | stage | status | misses | per-cell results |
|---|---|---|---|---|
| inv_1 | textbook u1, fitted u1 | left out | accuracy/rise 24.25% > 10%; offgrid/A->Y/negative_unate/cell_fall 7.2% > 5% | characterised 2026-12-19, played back off the grid 2026-12-19 |
| nand3_2 | textbook u2, fitted u2 | written | none | characterised 2026-12-19, played back off the grid 2026-12-19 |
| nor2_2 | textbook u3, fitted u3 | written | none | characterised 2026-12-19, played back off the grid 2026-12-19 |
| inv_2 | textbook u4 | left out | accuracy/rise 14.26% > 10%; offgrid/A->Y/negative_unate/cell_fall 5.24% > 5% | characterised 2026-12-19, played back off the grid 2026-12-19 |
| inv_4 | fitted u4 | written | none | characterised 2026-12-19, played back off the grid 2026-12-19 |

**OpenSTA on the path: not run** (`jaggedpin path`, 2026-12-19): stage models not written: inv_1 left out (accuracy/rise 24.25% > 10%; offgrid/A->Y/negative_unate/cell_fall 7.2% > 5%), inv_2 left out (accuracy/rise 14.26% > 10%; offgrid/A->Y/negative_unate/cell_fall 5.24% > 5%). Judged as `notrun/path/sky130_fd_sc_hd/tt_025C_1v80`: not run, listed in GAPS.md. The OpenSTA, SDF and SPEF/wire figures are not made; the effort prediction and the whole-path ngspice run use no Liberty and run.

## Sizing

Path inverter -> NAND3 -> NOR2 -> inverter, path pin A of each stage, side inputs at their non-controlling value (nand3 B=C=1, nor2 B=0: the sensitising state our DC truth table gives). Stage 1 is inv_1: Cin1 = 2.538 fF (its input charge / vdd, our measurement), CL = H * Cin1 = 5 * Cin1 = 12.689 fF.

The path is the example of Lecture 10: Performance Optimization for Complex CMOS Gates, section "Path delay of logic gate network (cont.)"; textbook g as its section "Logical effort term, g" prints them. Logical effort with textbook g: G = 1 * 5/3 * 5/3 * 1 = 25/9 = 2.7778; path effort G*H = 125/9 = 13.8889 (the issue calls it H, its F being our H = 5); stage effort f = (GH)^(1/4) = 1.9305. Each stage's target Cin = g * C_out / f, backwards from CL; the chosen cell is the available hd drive strength whose measured Cin is nearest the target (ratio, log scale; `jaggedpin path`, 2026-12-19):

| stage | g | target Cin (fF) | target / Cin1 | chosen | its Cin (fF) | off | other neighbour |
|---|---|---|---|---|---|---|---|
| 1 inv | 1.000 | 2.538 | 1.000 | inv_1 | 2.538 | +0.0% | (fixed) |
| 2 nand3 | 1.667 | 4.899 | 1.930 | nand3_2 | 4.954 | +1.1% | nand3_1 |
| 3 nor2 | 1.667 | 5.675 | 2.236 | nor2_2 | 4.914 | -13.4% | nor2_4 |
| 4 inv | 1.000 | 6.573 | 2.590 | inv_2 | 4.931 | -25.0% | inv_4 |

Candidates' input capacitance (fF, charge / vdd at 50 ps, 10 fF, mean of both input edges; ngspice runs of flow.input_cap, read from their cache build/path/cin.json, written 2026-12-19): inv_1 2.54, inv_2 4.93, inv_4 10.06, inv_6 15.11, inv_8 20.15, nand3_1 2.61, nand3_2 4.95, nand3_4 10.08, nor2_1 2.56, nor2_2 4.91, nor2_4 9.85, nor2_8 19.78.

In the hd library the `_1` cells of every family have about the same input capacitance (inv_1 2.54, nand3_1 2.61, nor2_1 2.56 fF): the kit does not size a NAND3 or NOR2 up to the inverter's drive, so a cell's size index is not its logical-effort size; the pick goes by measured Cin, not by the index.

Fitted logical-effort parameters (d = tau (g h + p), per output edge, tau per output edge from the inverter): inv_1 from reports/effort.csv, written 2026-12-19; nand3_2 from build/path/effort/reports/effort.csv, written 2026-12-19; nor2_2 from build/path/effort/reports/effort.csv, written 2026-12-19; inv_2 from build/path/effort/reports/effort.csv, written 2026-12-19. Release 2's file (`make effort`) holds its ten cells; the others were fitted by the effort study (`jaggedpin effort --out build/path/effort`, its chain bench and fit, run by `jaggedpin path` where they are missing) into build/path/effort, and its tau is checked to be the same fit.

| stage | cell | pin | g rise | p rise | g fall | p fall | textbook g | textbook p |
|---|---|---|---|---|---|---|---|---|
| 1 | inv_1 | A | 1.000 | 0.860 | 1.000 | 0.867 | 1.000 | 1 |
| 2 | nand3_2 | A | 0.995 | 1.128 | 1.713 | 1.668 | 1.667 | 3 |
| 3 | nor2_2 | A | 1.747 | 2.480 | 1.014 | 1.273 | 1.667 | 2 |
| 4 | inv_2 | A | 0.983 | 0.764 | 0.983 | 0.797 | 1.000 | 1 |

tau: rise 25.60 ps, fall 17.55 ps (output edge).

Sizing with our fitted g (per stage the mean of its cell's two output-edge fits; g does not depend on size): G = 1.8374, GH = 9.1868, f = 1.7410 (`jaggedpin path`, 2026-12-19):

| stage | g | target Cin (fF) | target / Cin1 | chosen | its Cin (fF) | off | other neighbour |
|---|---|---|---|---|---|---|---|
| 1 inv | 1.000 | 2.538 | 1.000 | inv_1 | 2.538 | +0.0% | (fixed) |
| 2 nand3 | 1.354 | 4.418 | 1.741 | nand3_2 | 4.954 | +12.1% | nand3_1 |
| 3 nor2 | 1.381 | 5.681 | 2.239 | nor2_2 | 4.914 | -13.5% | nor2_4 |
| 4 inv | 0.983 | 7.164 | 2.823 | inv_4 | 10.064 | +40.5% | inv_2 |

The fitted g picks other cells at stage(s) 4; the path below is the textbook sizing.

## Delays per edge

ngspice: the four extracted netlists wired in one deck (src/jaggedpin/studies/path/path.sp), the path input driven by inv_1 from an ideal 100 ps ramp; CL at the output. Input transition at the path input (handed to OpenSTA's set_input_transition where it runs): rise 40.0 ps, fall 23.0 ps. Edge = the path input's (and output's) edge. All figures: `jaggedpin path`, 2026-12-19.

| figure | rise (ps) | err | fall (ps) | err |
|---|---|---|---|---|
| ngspice, whole path | 210.4 | | 303.1 | |
| effort, fitted g/p/tau | 228.1 | +8.4% | 297.8 | -1.8% |
| effort, textbook g/p, fitted tau | 326.8 | +55.3% | 313.9 | +3.6% |

OpenSTA on our Liberty, and with our SDF: not run (the path's models above).

The textbook figures assume gates sized for the unit inverter's drive with a 2:1 pull-up (NAND3 g 5/3, p 3; NOR2 g 5/3, p 2); the hd cells are not sized that way (fitted g, p above). The largest gap is u2 nand3_2 with the path input rise: textbook g 1.667, p 3 -> 119.1 ps, fitted g 0.995, p 1.13 -> 54.1 ps (ngspice 56.9 ps).

The fitted sizing's path (inv_1 -> nand3_2 -> nor2_2 -> inv_4), same driver and CL (`jaggedpin path`, 2026-12-19):

| figure | rise (ps) | err | fall (ps) | err |
|---|---|---|---|---|
| ngspice, whole path | 203.5 | | 336.2 | |
| effort, fitted g/p/tau | 217.3 | +6.8% | 323.9 | -3.7% |

OpenSTA on this path's Liberty: not run (a reported figure, not gated): stage models not written: inv_1 left out (accuracy/rise 24.25% > 10%; offgrid/A->Y/negative_unate/cell_fall 7.2% > 5%).

In ngspice the fitted sizing's path is faster on rise (-3.3%), slower on fall (+10.9%) than the textbook sizing's.

Per stage (ps): ngspice in the path; the effort terms tau (g h + p), fitted and textbook, h = C_out / C_in in the effort study's units (input charge until settled, flow.EFFORT_WINDOW). `jaggedpin path`, 2026-12-19.

| stage | cell | edge out | ngspice | effort (fitted) | effort (textbook) | h |
|---|---|---|---|---|---|---|
| u1 (rise in) | inv_1 | fall | 37.2 | 49.5 | 51.8 | 1.952 |
| u2 (rise in) | nand3_2 | rise | 56.9 | 54.1 | 119.1 | 0.992 |
| u3 (rise in) | nor2_2 | fall | 39.9 | 40.2 | 64.4 | 1.003 |
| u4 (rise in) | inv_2 | rise | 76.4 | 84.3 | 91.5 | 2.573 |
| u1 (fall in) | inv_1 | rise | 60.5 | 72.0 | 75.6 | 1.952 |
| u2 (fall in) | nand3_2 | fall | 61.5 | 59.1 | 81.6 | 0.992 |
| u3 (fall in) | nor2_2 | rise | 119.7 | 108.3 | 94.0 | 1.003 |
| u4 (fall in) | inv_2 | fall | 61.4 | 58.4 | 62.7 | 2.573 |

## SDF

Not run: the SDF files are read by OpenSTA after our Liberty of the stage models, which the written library does not hold (the path's models above).

## A wire as an RC chain

Not run: the wire is timed by OpenSTA with our SPEF on our Liberty of the stage models, which the written library does not hold (the path's models above).

## Verdicts

The path gate (studies/path/gates.py: each figure against the whole-path ngspice run within 10%, an accuracy figure of no one model, never a GAPS.md row) and OpenSTA's run on the written library (`jaggedpin path`, 2026-12-19):

- path hd tt_025C_1v80: OpenSTA on the path's written library: not run, listed in GAPS.md (the path's models above)
- path hd tt_025C_1v80 rise: effort (fitted g, p, tau) vs ngspice: 8.40% (+8.40%: 228.1 ps vs 210.4 ps) (bound 10%): pass
- path hd tt_025C_1v80 fall: effort (fitted g, p, tau) vs ngspice: 1.76% (-1.76%: 297.8 ps vs 303.1 ps) (bound 10%): pass

Run time (`jaggedpin path`, 2026-12-19): 73 s in all (ngspice path run 1.7 s; cells not yet characterised are characterised, and models not yet played back off the grid are played back, first).
