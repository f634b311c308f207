# Release 2: logical effort from ngspice

Library sky130_fd_sc_hdll, corner tt_025C_1v80 (25 C, 1.8 V), Magic R+C (`rc`) netlists. Regenerate with `jaggedpin effort` (this run: `make effort`, 2026-12-18, 200 s wall, 10 cells; every number below is from our own ngspice runs).

## How it was measured

- **Stage.** Each input pin is driven as in a chain of equal-effort stages: an ideal ramp (100 ps, 0-100%) -> shaper (m x inv_1) -> driver (m x inv_1) -> the pin. The shaper's load (m driver inputs plus a capacitor) and the driver's load (the pin plus a capacitor) are set to f times their own input capacitance, the cell's output to f x Cin: all three stages run at the same electrical effort f, so the pin sees the slew a chain at effort f gives. m is the smallest number of inverters with m x Cin(inv_1) >= Cin(pin) (so the driver can be loaded to f = 1).
- **Ramp.** Doubling the ideal ramp to 200 ps moves inv_1's delay at f=4 by fall -0.003%, rise +0.006%: the two stages absorb it.
- **f = Cout/Cin.** Cin of a pin is its measured charge / Vdd (a 0 V source between driver and pin, the charge integrated from the ramp's start until pin and output settle: gate plus Miller charge), at f = 4 under the chosen side states, mean of both edges. Cin(inv_1) = 2.608 fF. Over the whole sweep the measured charge of a pin moves by at most 0.76%.
- **Side states.** From each cell's own DC truth table (characterize.logic + plan_arcs); where several states sensitise a pin for an output edge, the slowest at f = 4 is kept (all were run).
- **Delay** between the header's thresholds (input 50/50%, output 50/50% rise/fall). Edges are named by the output's edge.
- **Load points fixed before fitting.** Train f in {1, 2, 3, 4, 6, 8}; held out f in {5, 7, 10, 12, 16} (5, 7 inside, 10, 12, 16 beyond the training range); the model file is played back at f in {1.5, 9, 14}, never run before it was written. Bound: held-out worst |error| <= 5%.
- **Fit.** d = tau (p + g f) by least squares on the training points; tau per output edge from inv_1 with capacitive load (g(inv_1) = 1 by definition). Parallel ngspice blocks: the pins of a cell are independent copies of the circuit in one deck, switched in the same transient.

## tau and p_inv (sky130_fd_sc_hd__inv_1, extracted)

| load | edge | tau (ps) | p_inv | training residual max (%) | held-out worst (%) |
|---|---|---|---|---|---|
| capacitance f x Cin | rise | 28.84 | 0.863 | 0.126 | 0.056 |
| capacitance f x Cin | fall | 18.64 | 0.868 | 0.375 | 0.110 |
| capacitance f x Cin | avg | 23.74 | 0.865 | 0.224 | 0.077 |
| f copies of inv_1 | rise | 28.18 | 0.828 | 0.371 | 0.236 |
| f copies of inv_1 | fall | 16.30 | 0.969 | 0.558 | 0.203 |
| f copies of inv_1 | avg | 22.24 | 0.880 | 0.443 | 0.224 |

Residuals (fit - ngspice, % of ngspice) of the capacitive rise/fall average: training f=1: -0.224, f=2: +0.041, f=3: +0.064, f=4: +0.045, f=6: +0.007, f=8: -0.025; held out f=5: +0.024, f=7: -0.013, f=10: -0.041, f=12: -0.057, f=16: -0.077.

With fanout copies (each copy itself loaded by f x Cin, the next stage of a chain) tau differs from the capacitive fit by rise -2.3%, fall -12.5%, avg -6.3%. Measured with a 0 V source in front of the copies: the charge they take until the inverter's output crosses its threshold, per volt moved by then, is fall 0.790, rise 0.949 of f x Cin (mean over f); until the inverter's own output has settled fall 0.942, rise 0.998. The copies' own Miller charge arrives mostly after the delay has ended, so within the delay they are a smaller load than the measured Cin (which counts the charge until the driving stage settles): the smaller tau, more so on the fall edge where the ratio is lower.

## g and p per pin and output edge, beside the textbook

A comparison, not a pass mark. tau per output edge as above: rise 28.84 ps, fall 18.64 ps. `flagged`: `stack` = pin of a series stack whose delay spread exceeds the model's error (below); `holdout` = held-out error over the bound. The quadratic term is from a fit of all 11 points (negative: the delay grows a little less than linearly at large f).

| cell | pin | edge | Cin fF | g | g textbook | p | p textbook | fit max % | held-out worst % | at f | quadratic term at f=16 (% of d) | flagged |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| inv_1 | A | fall | 2.61 | 1 | 1 | 0.868 | 1 | 0.375 | 0.11 | 16 | 0.218 |  |
| inv_1 | A | rise | 2.61 | 1 | 1 | 0.863 | 1 | 0.126 | 0.0559 | 16 | 0.111 |  |
| inv_4 | A | fall | 10.3 | 1.05 | 1 | 0.841 | 1 | 0.323 | 0.0878 | 16 | 0.176 |  |
| inv_4 | A | rise | 10.3 | 1.05 | 1 | 0.819 | 1 | 0.0546 | 0.00681 | 5 | -0.0183 |  |
| nand2_8 | A | fall | 20.4 | 1.56 | 1.33 | 1.28 | 2 | 1.07 | 0.578 | 16 | 1.13 | stack |
| nand2_8 | B | fall | 20.2 | 1.36 | 1.33 | 1.81 | 2 | 1.25 | 1.15 | 16 | -2.27 | stack |
| nand2_8 | A | rise | 20.4 | 1.06 | 1.33 | 0.951 | 2 | 0.0935 | 0.339 | 16 | -0.673 |  |
| nand2_8 | B | rise | 20.2 | 1.05 | 1.33 | 1.3 | 2 | 0.267 | 0.438 | 16 | -0.873 |  |
| nand4_1 | A | fall | 2.76 | 1.83 | 2 | 2.1 | 4 | 0.00925 | 0.0304 | 16 | -0.0617 | stack |
| nand4_1 | B | fall | 2.84 | 1.8 | 2 | 2.8 | 4 | 0.101 | 0.0179 | 12 | -0.0237 | stack |
| nand4_1 | C | fall | 2.76 | 1.66 | 2 | 3.21 | 4 | 0.438 | 0.225 | 16 | -0.445 | stack |
| nand4_1 | D | fall | 2.55 | 1.48 | 2 | 3.48 | 4 | 0.936 | 0.838 | 16 | -1.65 | stack |
| nand4_1 | A | rise | 2.76 | 1.06 | 2 | 1.37 | 4 | 0.0357 | 0.0152 | 16 | 0.0321 |  |
| nand4_1 | B | rise | 2.84 | 1.08 | 2 | 1.78 | 4 | 0.035 | 0.002 | 10 | 0.00614 |  |
| nand4_1 | C | rise | 2.76 | 1.07 | 2 | 2.05 | 4 | 0.171 | 0.203 | 16 | -0.399 |  |
| nand4_1 | D | rise | 2.55 | 1 | 2 | 2.22 | 4 | 0.45 | 0.56 | 16 | -1.11 |  |
| nor3_2 | A | fall | 5.08 | 1.06 | 2.33 | 1.39 | 3 | 2.48 | 2.16 | 16 | -4.27 |  |
| nor3_2 | B | fall | 5.13 | 1.04 | 2.33 | 1.46 | 3 | 1.14 | 0.896 | 16 | -1.77 |  |
| nor3_2 | C | fall | 5.24 | 1.04 | 2.33 | 1.14 | 3 | 0.315 | 0.255 | 16 | -0.498 |  |
| nor3_2 | A | rise | 5.08 | 2.65 | 2.33 | 5.23 | 3 | 0.347 | 0.648 | 16 | -1.3 | stack |
| nor3_2 | B | rise | 5.13 | 2.67 | 2.33 | 4.42 | 3 | 0.199 | 0.377 | 16 | -0.75 | stack |
| nor3_2 | C | rise | 5.24 | 2.73 | 2.33 | 2.55 | 3 | 0.00775 | 0.0294 | 16 | -0.0597 | stack |
| a21oi_1 | A1 | fall | 2.76 | 1.36 | 2 | 1.82 | 2.33 | 1.1 | 0.769 | 16 | -1.52 | stack |
| a21oi_1 | A2 | fall | 2.53 | 1.19 | 2 | 2.05 | 2.33 | 1.13 | 0.796 | 16 | -1.57 | stack |
| a21oi_1 | B1 | fall | 2.74 | 1.06 | 1.67 | 1.05 | 2.33 | 0.0427 | 0.0572 | 16 | -0.114 |  |
| a21oi_1 | A1 | rise | 2.76 | 1.88 | 2 | 2.85 | 2.33 | 0.418 | 0.624 | 16 | -1.24 | stack |
| a21oi_1 | A2 | rise | 2.53 | 1.8 | 2 | 3.67 | 2.33 | 0.376 | 0.708 | 16 | -1.41 | stack |
| a21oi_1 | B1 | rise | 2.74 | 1.94 | 1.67 | 2.66 | 2.33 | 0.137 | 0.0576 | 16 | 0.114 | stack |
| o21ai_2 | A1 | fall | 5.54 | 1.28 | 2 | 2.27 | 2.67 | 1.32 | 0.92 | 16 | -1.81 | stack |
| o21ai_2 | A2 | fall | 5.04 | 1.2 | 2 | 1.87 | 2.67 | 0.943 | 0.48 | 16 | -0.938 | stack |
| o21ai_2 | B1 | fall | 5.19 | 1.35 | 1.33 | 1.65 | 2.67 | 0.928 | 0.683 | 16 | -1.35 | stack |
| o21ai_2 | A1 | rise | 5.54 | 1.86 | 2 | 3.62 | 2.67 | 0.69 | 0.774 | 16 | -1.54 | stack |
| o21ai_2 | A2 | rise | 5.04 | 1.73 | 2 | 2.76 | 2.67 | 0.183 | 0.173 | 16 | -0.345 | stack |
| o21ai_2 | B1 | rise | 5.19 | 1.04 | 1.33 | 1.01 | 2.67 | 0.0436 | 0.0263 | 16 | 0.0455 |  |
| mux2i_1 | A0 | fall | 2.62 | 1.39 | 2 | 1.91 | 4 | 0.94 | 0.642 | 16 | -1.27 |  |
| mux2i_1 | A1 | fall | 2.81 | 1.49 | 2 | 2.1 | 4 | 1.3 | 0.939 | 16 | -1.86 | stack |
| mux2i_1 | S | fall | 5.12 | 1.88 | 2 | 5.45 | 4 | 0.561 | 1.86 | 16 | -3.74 | stack |
| mux2i_1 | A0 | rise | 2.62 | 1.83 | 2 | 2.97 | 4 | 0.0763 | 0.0254 | 16 | 0.0503 | stack |
| mux2i_1 | A1 | rise | 2.81 | 1.86 | 2 | 3 | 4 | 0.0652 | 0.0227 | 16 | 0.0458 |  |
| mux2i_1 | S | rise | 5.12 | 3.11 | 2 | 4.96 | 4 | 1.44 | 1.85 | 16 | -3.7 | stack |
| xnor2_1 | A | fall | 4.87 | 1.71 | 4 | 5.48 | 4 | 0.918 | 1.86 | 16 | -3.75 | stack |
| xnor2_1 | B | fall | 4.92 | 1.76 | 4 | 5.83 | 4 | 0.254 | 1.28 | 16 | -2.61 | stack |
| xnor2_1 | A | rise | 4.87 | 3.01 | 4 | 3.58 | 4 | 0.556 | 0.429 | 16 | -0.848 | stack |
| xnor2_1 | B | rise | 4.92 | 3.06 | 4 | 2.92 | 4 | 0.217 | 0.121 | 16 | -0.24 | stack |
| a211oi_1 | A1 | fall | 2.83 | 1.42 | 2.67 | 2.17 | 3.33 | 2.1 | 1.81 | 16 | -3.59 | stack |
| a211oi_1 | A2 | fall | 2.56 | 1.24 | 2.67 | 2.34 | 3.33 | 1.9 | 1.84 | 16 | -3.64 | stack |
| a211oi_1 | B1 | fall | 2.83 | 1.09 | 2.33 | 1.55 | 3.33 | 1 | 0.717 | 16 | -1.42 |  |
| a211oi_1 | C1 | fall | 2.74 | 1.06 | 2.33 | 1.24 | 3.33 | 0.448 | 0.268 | 16 | -0.537 |  |
| a211oi_1 | A1 | rise | 2.83 | 2.69 | 2.67 | 5.53 | 3.33 | 0.262 | 0.585 | 16 | -1.17 | stack |
| a211oi_1 | A2 | rise | 2.56 | 2.56 | 2.67 | 6.82 | 3.33 | 0.238 | 0.638 | 16 | -1.28 | stack |
| a211oi_1 | B1 | rise | 2.83 | 2.78 | 2.33 | 5.96 | 3.33 | 0.0986 | 0.231 | 16 | -0.458 | stack |
| a211oi_1 | C1 | rise | 2.74 | 2.71 | 2.33 | 4.38 | 3.33 | 0.0984 | 0.0315 | 16 | 0.0613 | stack |

**Held-out worst error: 2.16%** (nor3_2 pin A fall, f=16); bound 5%. Pins over the bound: 0.

Per cell, averaged over pins and edges:

| cell | g | g_textbook | p | p_textbook | g_fall | g_rise | g / textbook | p / textbook |
|---|---|---|---|---|---|---|---|---|
| inv_1 | 1 | 1 | 0.865 | 1 | 1 | 1 | 1 | 0.865 |
| inv_4 | 1.05 | 1 | 0.83 | 1 | 1.05 | 1.05 | 1.05 | 0.83 |
| nand2_8 | 1.26 | 1.33 | 1.34 | 2 | 1.46 | 1.05 | 0.942 | 0.668 |
| nand4_1 | 1.37 | 2 | 2.38 | 4 | 1.69 | 1.05 | 0.687 | 0.594 |
| nor3_2 | 1.86 | 2.33 | 2.7 | 3 | 1.05 | 2.68 | 0.799 | 0.899 |
| a21oi_1 | 1.54 | 1.89 | 2.35 | 2.33 | 1.2 | 1.87 | 0.814 | 1.01 |
| o21ai_2 | 1.41 | 1.78 | 2.2 | 2.67 | 1.28 | 1.54 | 0.794 | 0.823 |
| mux2i_1 | 1.93 | 2 | 3.4 | 4 | 1.59 | 2.27 | 0.964 | 0.85 |
| xnor2_1 | 2.38 | 4 | 4.45 | 4 | 1.74 | 3.03 | 0.596 | 1.11 |
| a211oi_1 | 1.95 | 2.5 | 3.75 | 3.33 | 1.2 | 2.69 | 0.778 | 1.12 |

### Textbook values: how derived

Sutherland, Sproull and Harris, unit inverter with a 2:1 pull-up (input capacitance 3). NAND n: (n+2)/3, p = n; NOR n: (2n+1)/3, p = n; 2:1 inverting mux: g = 2, p = 4; XOR/XNOR2: g = 4, p = 4 (sky130's xnor2 is not that circuit, so its comparison is loose). AOI/OAI: each transistor sized so every pull-down path equals a unit NMOS (width 1 per series device, x depth) and every pull-up path a unit PMOS (width 2, x depth); g = the pin's gate width / 3, p = the drain width on the output / 3:

- a21oi: pull-down A1-A2 series (2,2) || B1 (1); pull-up (A1||A2) series B1 (4,4,4): A1 g=2, A2 g=2, B1 g=1.67, p=2.33.
- o21ai: pull-up A1-A2 series (4,4) || B1 (2); pull-down (A1||A2) series B1 (2,2,2): A1 g=2, A2 g=2, B1 g=1.33, p=2.67.
- a211oi: pull-down A1-A2 series (2,2) || B1 || C1 (1 each); pull-up (A1||A2)-B1-C1 series (6 each): A1 g=2.67, A2 g=2.67, B1 g=2.33, C1 g=2.33, p=3.33.

## Series stacks: input ordering

Stacks found from the netlist (transistors of one type joined through internal diffusion nets); the edge a stack pulls (NMOS: output fall, PMOS: rise); the delay spread across its pins at f = 4 ((slowest - fastest) / fastest) against the worst fit or held-out error of those pins. Flagged when the spread exceeds it: then the input order is a design lever the model resolves. `rail end` = pins whose transistor sits on the stack's rail (VGND for NMOS, VPWR for PMOS); `fast pin` = the fastest at f = 4 (f per pin's own Cin, as logical effort compares them).

| cell | stack | edge | pins | rail end | delay ps at f=4 | spread % | model err % | flagged | fast pin | same fast pin at every training f |
|---|---|---|---|---|---|---|---|---|---|---|
| nand2_8 | NMOS | fall | A B | B | A:139.8 B:135.5 | 3.21 | 1.25 | True | B | False |
| nand4_1 | NMOS | fall | A B C D | D | A:176.0 B:186.5 C:183.7 D:176.1 | 6 | 0.936 | True | A | False |
| nor3_2 | PMOS | rise | A B C | A | A:457.1 B:435.4 C:388.2 | 17.8 | 0.648 | True | C | True |
| a21oi_1 | PMOS | rise | A1 A2 B1 | A1 A2 | A1:299.5 A2:314.5 B1:300.0 | 4.99 | 0.708 | True | A1 | False |
| a21oi_1 | NMOS | fall | A1 A2 | A2 | A1:135.8 A2:127.2 | 6.76 | 1.13 | True | A2 | False |
| o21ai_2 | PMOS | rise | A1 A2 | A1 | A1:320.1 A2:279.1 | 14.7 | 0.774 | True | A2 | True |
| o21ai_2 | NMOS | fall | A1 A2 B1 | A1 A2 | A1:138.4 A2:124.8 B1:132.0 | 10.9 | 1.32 | True | A2 | False |
| mux2i_1 | NMOS | fall | A1 S | S | A1:150.7 S:242.7 | 61 | 1.86 | True | A1 | True |
| mux2i_1 | PMOS | rise | A0 S | S | A0:296.4 S:504.4 | 70.2 | 1.85 | True | A0 | True |
| xnor2_1 | PMOS | rise | A B | A | A:451.2 B:437.3 | 3.18 | 0.556 | True | B | True |
| xnor2_1 | NMOS | fall | A B | A B | A:230.2 B:240.3 | 4.41 | 1.86 | True | A | True |
| a211oi_1 | PMOS | rise | A1 A2 B1 C1 | A1 A2 | A1:470.6 A2:493.0 B1:493.5 C1:439.1 | 12.4 | 0.638 | True | C1 | True |
| a211oi_1 | NMOS | fall | A1 A2 | A2 | A1:147.5 A2:136.8 | 7.81 | 2.1 | True | A2 | True |

## The model file played back

`effort_model.json` (here, and under build/effort/; cell, pin, output edge, side state, Cin, g, p, tau, training range in f and in farads, fit and held-out worst errors). Read back and predicted d = tau (p + g f) at f in {1.5, 9, 14} against direct ngspice runs: worst |error| **1.81%** (nor3_2 A fall, f=14). Per cell: inv_1 0.12%, inv_4 0.11%, nand2_8 1.10%, nand4_1 1.18%, nor3_2 1.81%, a21oi_1 1.27%, o21ai_2 0.85%, mux2i_1 1.57%, xnor2_1 1.54%, a211oi_1 1.73%.

## Run

| cell | pins | m per pin | ngspice s | wall s |
|---|---|---|---|---|
| inv_1 | A | 1 | 1.6 | 1.8 |
| inv_4 | A | 4 | 5.2 | 5.5 |
| nand2_8 | A B | 8 8 | 41.5 | 42.0 |
| nand4_1 | A B C D | 2 2 2 1 | 16.2 | 16.7 |
| nor3_2 | A B C | 2 2 3 | 19.3 | 19.7 |
| a21oi_1 | A1 A2 B1 | 2 1 2 | 11.8 | 12.1 |
| o21ai_2 | A1 A2 B1 | 3 2 2 | 23.2 | 23.5 |
| mux2i_1 | A0 A1 S | 2 2 2 | 22.5 | 22.8 |
| xnor2_1 | A B | 2 2 | 14.3 | 14.6 |
| a211oi_1 | A1 A2 B1 C1 | 2 1 2 2 | 25.1 | 25.6 |

Total wall time 200 s (cells in parallel, plus the inverter's fanout and ramp runs and the playback).
