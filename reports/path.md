# Release 3: the four-stage path

`jaggedpin path` writes this file. sky130_fd_sc_hd tt_025C_1v80, rc (Magic R+C) netlists, ngspice, thresholds from the corner header (delay 50%/50%, transition 20-80%, derate 1). Every figure is from our own ngspice runs or computed from kit files; tolerance 10% of the ngspice figure.

## Sizing

Path inverter -> NAND3 -> NOR2 -> inverter, path pin A of each stage, side inputs at their non-controlling value (nand3 B=C=1, nor2 B=0: the sensitising state our DC truth table gives). Stage 1 is inv_1: Cin1 = 2.538 fF (its input charge / vdd, our measurement), CL = H * Cin1 = 5 * Cin1 = 12.689 fF.

Logical effort with textbook g: G = 1 * 5/3 * 5/3 * 1 = 25/9 = 2.7778; path effort G*H = 125/9 = 13.8889 (the issue calls it H, its F being our H = 5); stage effort f = (GH)^(1/4) = 1.9305. Each stage's target Cin = g * C_out / f, backwards from CL; the chosen cell is the available hd drive strength whose measured Cin is nearest the target (ratio, log scale):

| stage | g | target Cin (fF) | target / Cin1 | chosen | its Cin (fF) | off | other neighbour |
|---|---|---|---|---|---|---|---|
| 1 inv | 1.000 | 2.538 | 1.000 | inv_1 | 2.538 | +0.0% | (fixed) |
| 2 nand3 | 1.667 | 4.899 | 1.930 | nand3_2 | 4.954 | +1.1% | nand3_1 |
| 3 nor2 | 1.667 | 5.675 | 2.236 | nor2_2 | 4.914 | -13.4% | nor2_4 |
| 4 inv | 1.000 | 6.573 | 2.590 | inv_2 | 4.931 | -25.0% | inv_4 |

Candidates' input capacitance (fF, charge / vdd at 50 ps, 10 fF, mean of both input edges): inv_1 2.54, inv_2 4.93, inv_4 10.06, inv_6 15.11, inv_8 20.15, nand3_1 2.61, nand3_2 4.95, nand3_4 10.08, nor2_1 2.56, nor2_2 4.91, nor2_4 9.85, nor2_8 19.78.

In the hd library the `_1` cells of every family have about the same input capacitance (inv_1 2.54, nand3_1 2.61, nor2_1 2.56 fF): the kit does not size a NAND3 or NOR2 up to the inverter's drive, so a cell's size index is not its logical-effort size; the pick goes by measured Cin, not by the index.

Fitted logical-effort parameters (d = tau (g h + p), per output edge, tau per output edge from the inverter): inv_1 from reports/effort.csv; nand3_2 from build/path/effort/reports/effort.csv; nor2_2 from build/path/effort/reports/effort.csv; inv_2 from build/path/effort/reports/effort.csv. Release 2's file holds its ten cells; the others were fitted by the effort study (`jaggedpin effort --out build/path/effort`, its chain bench and fit) into build/path/effort, and its tau is checked to be the same fit.

| stage | cell | pin | g rise | p rise | g fall | p fall | textbook g | textbook p |
|---|---|---|---|---|---|---|---|---|
| 1 | inv_1 | A | 1.000 | 0.860 | 1.000 | 0.867 | 1.000 | 1 |
| 2 | nand3_2 | A | 0.995 | 1.128 | 1.713 | 1.668 | 1.667 | 3 |
| 3 | nor2_2 | A | 1.747 | 2.480 | 1.014 | 1.273 | 1.667 | 2 |
| 4 | inv_2 | A | 0.983 | 0.764 | 0.983 | 0.797 | 1.000 | 1 |

tau: rise 25.60 ps, fall 17.55 ps (output edge).

Sizing with our fitted g (per stage the mean of its cell's two output-edge fits; g does not depend on size): G = 1.8374, GH = 9.1868, f = 1.7410:

| stage | g | target Cin (fF) | target / Cin1 | chosen | its Cin (fF) | off | other neighbour |
|---|---|---|---|---|---|---|---|
| 1 inv | 1.000 | 2.538 | 1.000 | inv_1 | 2.538 | +0.0% | (fixed) |
| 2 nand3 | 1.354 | 4.418 | 1.741 | nand3_2 | 4.954 | +12.1% | nand3_1 |
| 3 nor2 | 1.381 | 5.681 | 2.239 | nor2_2 | 4.914 | -13.5% | nor2_4 |
| 4 inv | 0.983 | 7.164 | 2.823 | inv_4 | 10.064 | +40.5% | inv_2 |

The fitted g picks other cells at stage(s) 4; the path below is the textbook sizing.

## Delays per edge

ngspice: the four extracted netlists wired in one deck (src/jaggedpin/studies/path/path.sp), the path input driven by inv_1 from an ideal 100 ps ramp; CL at the output. Input transition at the path input (handed to OpenSTA's set_input_transition): rise 40.0 ps, fall 23.0 ps. Edge = the path input's (and output's) edge.

| figure | rise (ps) | err | fall (ps) | err |
|---|---|---|---|---|
| ngspice, whole path | 210.4 | | 303.1 | |
| effort, fitted g/p/tau | 228.1 | +8.4% | 297.8 | -1.8% |
| OpenSTA, our Liberty | 198.2 | -5.8% | 291.2 | -3.9% |
| OpenSTA + SDF (Liberty at actual slews) | 202.8 | -3.6% | 294.5 | -2.8% |
| OpenSTA + SDF (ngspice stage delays) | 210.4 | +0.0% | 303.1 | +0.0% |
| effort, textbook g/p, fitted tau | 326.8 | +55.3% | 313.9 | +3.6% |

The textbook figures assume gates sized for the unit inverter's drive with a 2:1 pull-up (NAND3 g 5/3, p 3; NOR2 g 5/3, p 2); the hd cells are not sized that way (fitted g, p above). The largest gap is u2 nand3_2 with the path input rise: textbook g 1.667, p 3 -> 119.1 ps, fitted g 0.995, p 1.13 -> 54.1 ps (ngspice 56.9 ps).

The fitted sizing's path (inv_1 -> nand3_2 -> nor2_2 -> inv_4), same driver and CL:

| figure | rise (ps) | err | fall (ps) | err |
|---|---|---|---|---|
| ngspice, whole path | 203.5 | | 336.2 | |
| effort, fitted g/p/tau | 217.3 | +6.8% | 323.9 | -3.7% |
| OpenSTA, our Liberty | 189.0 | -7.1% | 325.7 | -3.1% |

In ngspice the fitted sizing's path is faster on rise (-3.3%), slower on fall (+10.9%) than the textbook sizing's.

Per stage (ps): ngspice in the path; OpenSTA's own stage delay; our Liberty at the stage's ngspice input transition (the SDF values); the effort terms tau (g h + p), fitted and textbook, h = C_out / C_in in the effort study's units (input charge until settled, flow.EFFORT_WINDOW).

| stage | cell | edge out | ngspice | OpenSTA | Liberty @ actual slew | effort (fitted) | effort (textbook) | h |
|---|---|---|---|---|---|---|---|---|
| u1 (rise in) | inv_1 | fall | 37.2 | 36.9 | 36.8 | 49.5 | 51.8 | 1.952 |
| u2 (rise in) | nand3_2 | rise | 56.9 | 52.2 | 53.6 | 54.1 | 119.1 | 0.992 |
| u3 (rise in) | nor2_2 | fall | 39.9 | 37.2 | 38.4 | 40.2 | 64.4 | 1.003 |
| u4 (rise in) | inv_2 | rise | 76.4 | 71.9 | 73.9 | 84.3 | 91.5 | 2.573 |
| u1 (fall in) | inv_1 | rise | 60.5 | 59.1 | 59.3 | 72.0 | 75.6 | 1.952 |
| u2 (fall in) | nand3_2 | fall | 61.5 | 58.7 | 59.7 | 59.1 | 81.6 | 0.992 |
| u3 (fall in) | nor2_2 | rise | 119.7 | 115.5 | 116.2 | 108.3 | 94.0 | 1.003 |
| u4 (fall in) | inv_2 | fall | 61.4 | 57.9 | 59.3 | 58.4 | 62.7 | 2.573 |

## SDF

Two SDF 3.0 files (our writer, src/jaggedpin/studies/path/sdf.py; TIMESCALE = the Liberty time_unit), IOPATH per instance, read by OpenSTA (read_sdf) after our Liberty:

- path.liberty.sdf: our Liberty tables interpolated as OpenSTA does at each stage's actual input transition (measured in the whole-path ngspice run) and its load (the next stage's Liberty pin capacitance, CL at the end);
- path.spice.sdf: the stage delays the whole-path ngspice run measured (a round trip: the annotated path must give the ngspice sum).

- path.liberty.sdf: OpenSTA warnings/errors: 0; annotated path delay rise 202.8 ps, fall 294.5 ps.
- path.spice.sdf: OpenSTA warnings/errors: 0; annotated path delay rise 210.4 ps, fall 303.1 ps.

## A wire as an RC chain

Net n2 (u2 nand3_2 -> u3 nor2_2) as a met1 wire, 1000 um at minimum width 0.14 um, 20 pi segments. From /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef: RESISTANCE RPERSQ 0.125 ohm/sq, CAPACITANCE CPERSQDIST 25.78 aF/um^2, EDGECAPACITANCE 40.57 aF/um (Magic's sky130A.tech nominal extract style: 0.125 ohm/sq, 25.78 aF/um^2, 40.57 aF/um). R = 0.8929 ohm/um, C = 84.7430 aF/um (area * W + 2 edges); total R 892.9 ohm, C 84.74 fF; receiver pin capacitance (our Liberty) 4.540 fF.

SPEF: path.spef (our writer, src/jaggedpin/studies/path/spef.py), read by OpenSTA (read_spef) with default: 0 warnings, dmp_ceff_elmore: 0 warnings, dmp_ceff_two_pole: 0 warnings, arnoldi: 0 warnings, prima: 0 warnings. ngspice: the same R and C elements in the whole-path deck. Wire delay = arrival at the receiver pin - arrival at the driver pin (50% points).

| wire delay | rise (ps) | err vs ngspice | fall (ps) | err vs ngspice |
|---|---|---|---|---|
| ngspice | 43.7 | | 42.2 | |
| Elmore | 41.89 | -4.1% | 41.89 | -0.7% |
| OpenSTA + SPEF (default) | 41.51 | -5.0% | 41.24 | -2.2% |
| OpenSTA + SPEF (dmp_ceff_elmore) | 41.51 | -5.0% | 41.24 | -2.2% |
| OpenSTA + SPEF (dmp_ceff_two_pole) | 42.03 | -3.8% | 41.73 | -1.1% |
| OpenSTA + SPEF (arnoldi) | 43.83 | +0.3% | 43.36 | +2.8% |
| OpenSTA + SPEF (prima) | 41.51 | -5.0% | 41.24 | -2.2% |

Whole path with the wire (ps):

| | rise | err | fall | err |
|---|---|---|---|---|
| ngspice | 604.3 | | 817.4 | |
| OpenSTA + SPEF (default) | 602.4 | -0.3% | 813.8 | -0.4% |
| OpenSTA + SPEF (dmp_ceff_elmore) | 602.4 | -0.3% | 813.8 | -0.4% |
| OpenSTA + SPEF (dmp_ceff_two_pole) | 602.5 | -0.3% | 812.9 | -0.6% |
| OpenSTA + SPEF (arnoldi) | 601.7 | -0.4% | 816.8 | -0.1% |
| OpenSTA + SPEF (prima) | 602.4 | -0.3% | 813.8 | -0.4% |

Why Elmore is close here: Elmore is the first moment of the wire's impulse response, which the 50%-50% delay approaches when the wire's input edge is slow against its RC; a step would give about 0.38 R C + 0.69 R C_pin = 31.5 ps instead. The driver pin's transition in ngspice is 502.8 ps (rise) / 530.3 ps (fall) against R*C = 75.7 ps.

Run time: 20 s in all (ngspice path runs 5.4 s and 5.9 s; cells not yet characterised are characterised first).
