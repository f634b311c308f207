# Release 2: logical effort from ngspice

Library sky130_fd_sc_hd, corner ss_n40C_1v44 (-40 C, 1.44 V), Magic R+C (`rc`) netlists. Regenerate with `jaggedpin effort` (this run: `make effort`, 2026-12-18, 470 s wall, 10 cells; every number below is from our own ngspice runs).

## How it was measured

- **Stage.** Each input pin is driven as in a chain of equal-effort stages: an ideal ramp (100 ps, 0-100%) -> shaper (m x inv_1) -> driver (m x inv_1) -> the pin. The shaper's load (m driver inputs plus a capacitor) and the driver's load (the pin plus a capacitor) are set to f times their own input capacitance, the cell's output to f x Cin: all three stages run at the same electrical effort f, so the pin sees the slew a chain at effort f gives. m is the smallest number of inverters with m x Cin(inv_1) >= Cin(pin) (so the driver can be loaded to f = 1).
- **Ramp.** Doubling the ideal ramp to 200 ps moves inv_1's delay at f=4 by fall -0.001%, rise -0.000%: the two stages absorb it.
- **f = Cout/Cin.** Cin of a pin is its measured charge / Vdd (a 0 V source between driver and pin, the charge integrated from the ramp's start until pin and output settle: gate plus Miller charge), at f = 4 under the chosen side states, mean of both edges. Cin(inv_1) = 2.347 fF. Over the whole sweep the measured charge of a pin moves by at most 0.72%.
- **Side states.** From each cell's own DC truth table (characterize.logic + plan_arcs); where several states sensitise a pin for an output edge, the slowest at f = 4 is kept (all were run).
- **Delay** between the header's thresholds (input 50/50%, output 50/50% rise/fall). Edges are named by the output's edge.
- **Load points fixed before fitting.** Train f in {1, 2, 3, 4, 6, 8}; held out f in {5, 7, 10, 12, 16} (5, 7 inside, 10, 12, 16 beyond the training range); the model file is played back at f in {1.5, 9, 14}, never run before it was written. Bound: held-out worst |error| <= 5%.
- **Fit.** d = tau (p + g f) by least squares on the training points; tau per output edge from inv_1 with capacitive load (g(inv_1) = 1 by definition). Parallel ngspice blocks: the pins of a cell are independent copies of the circuit in one deck, switched in the same transient.

## tau and p_inv (sky130_fd_sc_hd__inv_1, extracted)

| load | edge | tau (ps) | p_inv | training residual max (%) | held-out worst (%) |
|---|---|---|---|---|---|
| capacitance f x Cin | rise | 81.89 | 0.955 | 0.160 | 0.072 |
| capacitance f x Cin | fall | 61.45 | 0.732 | 0.321 | 0.098 |
| capacitance f x Cin | avg | 71.67 | 0.860 | 0.224 | 0.083 |
| f copies of inv_1 | rise | 76.61 | 0.990 | 0.278 | 0.096 |
| f copies of inv_1 | fall | 58.03 | 0.771 | 0.368 | 0.109 |
| f copies of inv_1 | avg | 67.32 | 0.895 | 0.314 | 0.102 |

Residuals (fit - ngspice, % of ngspice) of the capacitive rise/fall average: training f=1: -0.224, f=2: +0.049, f=3: +0.061, f=4: +0.045, f=6: +0.004, f=8: -0.022; held out f=5: +0.024, f=7: -0.008, f=10: -0.048, f=12: -0.063, f=16: -0.083.

With fanout copies (each copy itself loaded by f x Cin, the next stage of a chain) tau differs from the capacitive fit by rise -6.5%, fall -5.6%, avg -6.1%. Measured with a 0 V source in front of the copies: the charge they take until the inverter's output crosses its threshold, per volt moved by then, is fall 0.839, rise 0.910 of f x Cin (mean over f); until the inverter's own output has settled fall 0.894, rise 0.998. The copies' own Miller charge arrives mostly after the delay has ended, so within the delay they are a smaller load than the measured Cin (which counts the charge until the driving stage settles): the smaller tau, more so on the fall edge where the ratio is lower.

## g and p per pin and output edge, beside the textbook

A comparison, not a pass mark. tau per output edge as above: rise 81.89 ps, fall 61.45 ps. `flagged`: `stack` = pin of a series stack whose delay spread exceeds the model's error (below); `holdout` = held-out error over the bound. The quadratic term is from a fit of all 11 points (negative: the delay grows a little less than linearly at large f).

| cell | pin | edge | Cin fF | g | g textbook | p | p textbook | fit max % | held-out worst % | at f | quadratic term at f=16 (% of d) | flagged |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| inv_1 | A | fall | 2.35 | 1 | 1 | 0.732 | 1 | 0.321 | 0.0976 | 16 | 0.189 |  |
| inv_1 | A | rise | 2.35 | 1 | 1 | 0.955 | 1 | 0.16 | 0.0716 | 16 | 0.141 |  |
| inv_4 | A | fall | 9.29 | 1.02 | 1 | 0.706 | 1 | 0.501 | 0.141 | 16 | 0.281 |  |
| inv_4 | A | rise | 9.29 | 1.03 | 1 | 0.869 | 1 | 0.0831 | 0.036 | 16 | 0.0664 |  |
| nand2_8 | A | fall | 18.2 | 1.32 | 1.33 | 0.965 | 2 | 0.165 | 0.099 | 16 | -0.192 |  |
| nand2_8 | B | fall | 17.8 | 1.21 | 1.33 | 1.4 | 2 | 1.32 | 0.751 | 16 | -1.47 |  |
| nand2_8 | A | rise | 18.2 | 1.02 | 1.33 | 1.05 | 2 | 0.54 | 0.276 | 16 | -0.548 |  |
| nand2_8 | B | rise | 17.8 | 1.01 | 1.33 | 1.4 | 2 | 0.457 | 0.421 | 16 | -0.834 |  |
| nand4_1 | A | fall | 2.49 | 1.61 | 2 | 1.78 | 4 | 0.0765 | 0.0144 | 16 | 0.0274 | stack |
| nand4_1 | B | fall | 2.55 | 1.61 | 2 | 2.24 | 4 | 0.0135 | 0.00312 | 5 | 0.00548 | stack |
| nand4_1 | C | fall | 2.45 | 1.52 | 2 | 2.49 | 4 | 0.325 | 0.197 | 16 | -0.389 | stack |
| nand4_1 | D | fall | 2.27 | 1.41 | 2 | 2.62 | 4 | 0.785 | 0.761 | 16 | -1.5 | stack |
| nand4_1 | A | rise | 2.49 | 1.06 | 2 | 1.54 | 4 | 0.188 | 0.101 | 16 | 0.202 |  |
| nand4_1 | B | rise | 2.55 | 1.08 | 2 | 1.93 | 4 | 0.175 | 0.07 | 16 | 0.141 |  |
| nand4_1 | C | rise | 2.45 | 1.05 | 2 | 2.18 | 4 | 0.0248 | 0.0817 | 16 | -0.159 |  |
| nand4_1 | D | rise | 2.27 | 0.988 | 2 | 2.36 | 4 | 0.202 | 0.337 | 16 | -0.667 |  |
| nor3_2 | A | fall | 4.49 | 1.02 | 2.33 | 0.939 | 3 | 1.3 | 0.915 | 16 | -1.82 |  |
| nor3_2 | B | fall | 4.58 | 1.01 | 2.33 | 0.964 | 3 | 0.624 | 0.399 | 16 | -0.792 |  |
| nor3_2 | C | fall | 4.66 | 1.01 | 2.33 | 0.866 | 3 | 0.17 | 0.0119 | 10 | 0.00635 |  |
| nor3_2 | A | rise | 4.49 | 3.01 | 2.33 | 5.81 | 3 | 0.0248 | 0.171 | 16 | -0.346 | stack |
| nor3_2 | B | rise | 4.58 | 3.05 | 2.33 | 5.17 | 3 | 0.164 | 0.0307 | 12 | 0.026 | stack |
| nor3_2 | C | rise | 4.66 | 3.09 | 2.33 | 3.5 | 3 | 0.239 | 0.137 | 16 | 0.269 | stack |
| a21oi_1 | A1 | fall | 2.5 | 1.25 | 2 | 1.26 | 2.33 | 0.56 | 0.352 | 16 | -0.695 | stack |
| a21oi_1 | A2 | fall | 2.23 | 1.15 | 2 | 1.4 | 2.33 | 0.735 | 0.503 | 16 | -0.995 | stack |
| a21oi_1 | B1 | fall | 2.49 | 1.04 | 1.67 | 0.848 | 2.33 | 0.0568 | 0.0109 | 10 | -0.000646 |  |
| a21oi_1 | A1 | rise | 2.5 | 2.14 | 2 | 3.19 | 2.33 | 0.0371 | 0.168 | 16 | -0.338 | stack |
| a21oi_1 | A2 | rise | 2.23 | 1.98 | 2 | 4 | 2.33 | 0.0392 | 0.286 | 16 | -0.572 | stack |
| a21oi_1 | B1 | rise | 2.49 | 2.15 | 1.67 | 3.19 | 2.33 | 0.173 | 0.0555 | 16 | 0.111 | stack |
| o21ai_2 | A1 | fall | 4.89 | 1.19 | 2 | 1.52 | 2.67 | 0.735 | 0.429 | 16 | -0.85 | stack |
| o21ai_2 | A2 | fall | 4.45 | 1.15 | 2 | 1.33 | 2.67 | 0.442 | 0.23 | 16 | -0.456 | stack |
| o21ai_2 | B1 | fall | 4.65 | 1.22 | 1.33 | 1.11 | 2.67 | 0.449 | 0.278 | 16 | -0.549 | stack |
| o21ai_2 | A1 | rise | 4.89 | 2.09 | 2 | 3.95 | 2.67 | 0.227 | 0.401 | 16 | -0.801 | stack |
| o21ai_2 | A2 | rise | 4.45 | 1.91 | 2 | 3.21 | 2.67 | 0.0223 | 0.068 | 16 | -0.137 | stack |
| o21ai_2 | B1 | rise | 4.65 | 1.02 | 1.33 | 1.03 | 2.67 | 0.174 | 0.0832 | 16 | 0.165 |  |
| mux2i_1 | A0 | fall | 2.36 | 1.25 | 2 | 1.31 | 4 | 0.494 | 0.303 | 16 | -0.599 |  |
| mux2i_1 | A1 | fall | 2.57 | 1.31 | 2 | 1.38 | 4 | 0.718 | 0.444 | 16 | -0.879 | stack |
| mux2i_1 | S | fall | 4.64 | 1.18 | 2 | 4.76 | 4 | 0.0187 | 0.219 | 16 | -0.471 | stack |
| mux2i_1 | A0 | rise | 2.36 | 2.03 | 2 | 3.53 | 4 | 0.225 | 0.0757 | 16 | 0.148 | stack |
| mux2i_1 | A1 | rise | 2.57 | 2.15 | 2 | 3.61 | 4 | 0.183 | 0.0534 | 16 | 0.104 |  |
| mux2i_1 | S | rise | 4.64 | 3.95 | 2 | 5.26 | 4 | 1.15 | 1.4 | 16 | -2.79 | stack |
| xnor2_1 | A | fall | 4.31 | 1.08 | 4 | 5.09 | 4 | 0.386 | 0.376 | 16 | -0.774 | stack |
| xnor2_1 | B | fall | 4.54 | 1.12 | 4 | 5.22 | 4 | 0.113 | 0.212 | 16 | 0.388 | stack |
| xnor2_1 | A | rise | 4.31 | 3.46 | 4 | 4.01 | 4 | 0.247 | 0.273 | 16 | -0.543 | stack |
| xnor2_1 | B | rise | 4.54 | 3.61 | 4 | 3.5 | 4 | 0.0912 | 0.0874 | 16 | -0.174 | stack |
| a2111oi_0 | A1 | fall | 1.95 | 1.46 | 3.33 | 1.69 | 4.33 | 1.28 | 1.04 | 16 | -2.07 | stack |
| a2111oi_0 | A2 | fall | 1.82 | 1.36 | 3.33 | 1.84 | 4.33 | 1.14 | 1.05 | 16 | -2.08 | stack |
| a2111oi_0 | B1 | fall | 1.79 | 1.14 | 3 | 1.2 | 4.33 | 0.882 | 0.593 | 16 | -1.18 |  |
| a2111oi_0 | C1 | fall | 2.01 | 1.18 | 3 | 1.19 | 4.33 | 0.374 | 0.241 | 16 | -0.477 |  |
| a2111oi_0 | D1 | fall | 1.93 | 1.16 | 3 | 1.07 | 4.33 | 0.0792 | 0.0742 | 16 | -0.147 |  |
| a2111oi_0 | A1 | rise | 1.95 | 4.86 | 3.33 | 9.97 | 4.33 | 0.135 | 0.0178 | 16 | -0.0414 | stack |
| a2111oi_0 | A2 | rise | 1.82 | 4.63 | 3.33 | 11.5 | 4.33 | 0.0196 | 0.144 | 16 | -0.291 | stack |
| a2111oi_0 | B1 | rise | 1.79 | 4.52 | 3 | 10.9 | 4.33 | 0.0998 | 0.0366 | 16 | -0.0773 | stack |
| a2111oi_0 | C1 | rise | 2.01 | 5.04 | 3 | 10.3 | 4.33 | 0.187 | 0.0683 | 16 | 0.133 | stack |
| a2111oi_0 | D1 | rise | 1.93 | 4.84 | 3 | 8.18 | 4.33 | 0.221 | 0.113 | 16 | 0.221 | stack |

**Held-out worst error: 1.40%** (mux2i_1 pin S rise, f=16); bound 5%. Pins over the bound: 0.

Per cell, averaged over pins and edges:

| cell | g | g_textbook | p | p_textbook | g_fall | g_rise | g / textbook | p / textbook |
|---|---|---|---|---|---|---|---|---|
| inv_1 | 1 | 1 | 0.844 | 1 | 1 | 1 | 1 | 0.844 |
| inv_4 | 1.02 | 1 | 0.788 | 1 | 1.02 | 1.03 | 1.02 | 0.788 |
| nand2_8 | 1.14 | 1.33 | 1.2 | 2 | 1.26 | 1.01 | 0.854 | 0.602 |
| nand4_1 | 1.29 | 2 | 2.14 | 4 | 1.54 | 1.04 | 0.645 | 0.535 |
| nor3_2 | 2.03 | 2.33 | 2.87 | 3 | 1.01 | 3.05 | 0.871 | 0.958 |
| a21oi_1 | 1.62 | 1.89 | 2.31 | 2.33 | 1.14 | 2.09 | 0.856 | 0.991 |
| o21ai_2 | 1.43 | 1.78 | 2.02 | 2.67 | 1.19 | 1.67 | 0.805 | 0.759 |
| mux2i_1 | 1.98 | 2 | 3.31 | 4 | 1.25 | 2.71 | 0.989 | 0.827 |
| xnor2_1 | 2.32 | 4 | 4.46 | 4 | 1.1 | 3.54 | 0.58 | 1.11 |
| a2111oi_0 | 3.02 | 3.13 | 5.79 | 4.33 | 1.26 | 4.78 | 0.963 | 1.34 |

### Textbook values: how derived

Sutherland, Sproull and Harris, unit inverter with a 2:1 pull-up (input capacitance 3). NAND n: (n+2)/3, p = n; NOR n: (2n+1)/3, p = n; 2:1 inverting mux: g = 2, p = 4; XOR/XNOR2: g = 4, p = 4 (sky130's xnor2 is not that circuit, so its comparison is loose). AOI/OAI: each transistor sized so every pull-down path equals a unit NMOS (width 1 per series device, x depth) and every pull-up path a unit PMOS (width 2, x depth); g = the pin's gate width / 3, p = the drain width on the output / 3:

- a21oi: pull-down A1-A2 series (2,2) || B1 (1); pull-up (A1||A2) series B1 (4,4,4): A1 g=2, A2 g=2, B1 g=1.67, p=2.33.
- o21ai: pull-up A1-A2 series (4,4) || B1 (2); pull-down (A1||A2) series B1 (2,2,2): A1 g=2, A2 g=2, B1 g=1.33, p=2.67.
- a2111oi: pull-down A1-A2 series (2,2) || B1 || C1 || D1 (1 each); pull-up (A1||A2)-B1-C1-D1 series (8 each): A1 g=3.33, A2 g=3.33, B1 g=3, C1 g=3, D1 g=3, p=4.33.

## Series stacks: input ordering

Stacks found from the netlist (transistors of one type joined through internal diffusion nets); the edge a stack pulls (NMOS: output fall, PMOS: rise); the delay spread across its pins at f = 4 ((slowest - fastest) / fastest) against the worst fit or held-out error of those pins. Flagged when the spread exceeds it: then the input order is a design lever the model resolves. `rail end` = pins whose transistor sits on the stack's rail (VGND for NMOS, VPWR for PMOS); `fast pin` = the fastest at f = 4 (f per pin's own Cin, as logical effort compares them).

| cell | stack | edge | pins | rail end | delay ps at f=4 | spread % | model err % | flagged | fast pin | same fast pin at every training f |
|---|---|---|---|---|---|---|---|---|---|---|
| nand2_8 | NMOS | fall | A B | B | A:383.2 B:384.8 | 0.415 | 1.32 | False | A | False |
| nand4_1 | NMOS | fall | A B C D | D | A:505.3 B:533.8 C:525.7 D:509.3 | 5.64 | 0.785 | True | A | False |
| nor3_2 | PMOS | rise | A B C | A | A:1462.8 B:1422.1 C:1296.6 | 12.8 | 0.239 | True | C | True |
| a21oi_1 | NMOS | fall | A1 A2 | A2 | A1:384.1 A2:368.1 | 4.36 | 0.735 | True | A2 | False |
| a21oi_1 | PMOS | rise | A1 A2 B1 | A1 A2 | A1:961.4 A2:976.4 B1:965.2 | 1.55 | 0.286 | True | A1 | False |
| o21ai_2 | NMOS | fall | A1 A2 B1 | A1 A2 | A1:387.4 A2:364.7 B1:369.6 | 6.23 | 0.735 | True | A2 | False |
| o21ai_2 | PMOS | rise | A1 A2 | A1 | A1:1010.1 A2:887.4 | 13.8 | 0.401 | True | A2 | True |
| mux2i_1 | PMOS | rise | A0 S | S | A0:955.2 S:1729.1 | 81 | 1.4 | True | A0 | True |
| mux2i_1 | NMOS | fall | A1 S | S | A1:407.3 S:582.8 | 43.1 | 0.718 | True | A1 | True |
| xnor2_1 | PMOS | rise | A B | A | A:1462.5 B:1471.4 | 0.604 | 0.273 | True | A | False |
| xnor2_1 | NMOS | fall | A B | A B | A:579.3 B:595.6 | 2.82 | 0.386 | True | A | True |
| a2111oi_0 | PMOS | rise | A1 A2 B1 C1 D1 | A1 A2 | A1:2406.4 A2:2459.7 B1:2373.5 C1:2492.6 D1:2253.7 | 10.6 | 0.221 | True | D1 | True |
| a2111oi_0 | NMOS | fall | A1 A2 | A2 | A1:465.2 A2:449.2 | 3.56 | 1.28 | True | A2 | False |

## The model file played back

`effort_model.json` (here, and under build/effort/; cell, pin, output edge, side state, Cin, g, p, tau, training range in f and in farads, fit and held-out worst errors). Read back and predicted d = tau (p + g f) at f in {1.5, 9, 14} against direct ngspice runs: worst |error| **2.30%** (mux2i_1 A1 fall, f=1.5). Per cell: inv_1 0.10%, inv_4 0.90%, nand2_8 1.31%, nand4_1 1.97%, nor3_2 0.77%, a21oi_1 2.26%, o21ai_2 0.55%, mux2i_1 2.30%, xnor2_1 0.39%, a2111oi_0 0.90%.

## Run

| cell | pins | m per pin | ngspice s | wall s |
|---|---|---|---|---|
| inv_1 | A | 1 | 1.5 | 1.7 |
| inv_4 | A | 4 | 5.5 | 5.9 |
| nand2_8 | A B | 8 8 | 41.0 | 41.5 |
| nand4_1 | A B C D | 2 2 2 1 | 16.5 | 16.8 |
| nor3_2 | A B C | 2 2 2 | 28.3 | 28.6 |
| a21oi_1 | A1 A2 B1 | 2 1 2 | 14.0 | 14.2 |
| o21ai_2 | A1 A2 B1 | 3 2 2 | 24.7 | 25.0 |
| mux2i_1 | A0 A1 S | 2 2 2 | 36.2 | 36.4 |
| xnor2_1 | A B | 2 2 | 19.4 | 19.7 |
| a2111oi_0 | A1 A2 B1 C1 D1 | 1 1 1 1 1 | 84.7 | 85.2 |

Total wall time 470 s (cells in parallel, plus the inverter's fanout and ramp runs and the playback).
