# Release 2: logical effort from ngspice

Library sky130_fd_sc_hd, corner tt_025C_1v80 (25 C, 1.8 V), Magic R+C (`rc`) netlists. Regenerate with `jaggedpin effort` (this run: `make effort`, 2026-12-19, 393 s wall, 10 cells; every number below is from our own ngspice runs).

## How it was measured

- **Stage.** Each input pin is driven as in a chain of equal-effort stages: an ideal ramp (100 ps, 0-100%) -> shaper (m x inv_1) -> driver (m x inv_1) -> the pin. The shaper's load (m driver inputs plus a capacitor) and the driver's load (the pin plus a capacitor) are set to f times their own input capacitance, the cell's output to f x Cin: all three stages run at the same electrical effort f, so the pin sees the slew a chain at effort f gives. m is the smallest number of inverters with m x Cin(inv_1) >= Cin(pin) (so the driver can be loaded to f = 1).
- **Ramp.** Doubling the ideal ramp to 200 ps moves inv_1's delay at f=4 by fall -0.004%, rise +0.008%: the two stages absorb it.
- **f = Cout/Cin.** Cin of a pin is its measured charge / Vdd (a 0 V source between driver and pin, the charge integrated from the ramp's start until pin and output settle: gate plus Miller charge), at f = 4 under the chosen side states, mean of both edges. Cin(inv_1) = 2.530 fF. Over the whole sweep the measured charge of a pin moves by at most 0.78%.
- **Side states.** From each cell's own DC truth table (characterize.logic + plan_arcs); where several states sensitise a pin for an output edge, the slowest at f = 4 is kept (all were run).
- **Delay** between the header's thresholds (input 50/50%, output 50/50% rise/fall). Edges are named by the output's edge.
- **Load points fixed before fitting.** Train f in {1, 2, 3, 4, 6, 8}; held out f in {5, 7, 10, 12, 16} (5, 7 inside, 10, 12, 16 beyond the training range); the model file is played back at f in {1.5, 9, 14}, never run before it was written. Bound: held-out worst |error| <= 5%.
- **Fit.** d = tau (p + g f) by least squares on the training points; tau per output edge from inv_1 with capacitive load (g(inv_1) = 1 by definition). Parallel ngspice blocks: the pins of a cell are independent copies of the circuit in one deck, switched in the same transient.

## tau and p_inv (sky130_fd_sc_hd__inv_1, extracted)

| load | edge | tau (ps) | p_inv | training residual max (%) | held-out worst (%) |
|---|---|---|---|---|---|
| capacitance f x Cin | rise | 25.60 | 0.860 | 0.111 | 0.051 |
| capacitance f x Cin | fall | 17.55 | 0.867 | 0.323 | 0.121 |
| capacitance f x Cin | avg | 21.57 | 0.863 | 0.198 | 0.080 |
| f copies of inv_1 | rise | 24.65 | 0.837 | 0.379 | 0.214 |
| f copies of inv_1 | fall | 15.65 | 0.943 | 0.556 | 0.208 |
| f copies of inv_1 | avg | 20.15 | 0.878 | 0.450 | 0.212 |

Residuals (fit - ngspice, % of ngspice) of the capacitive rise/fall average: training f=1: -0.198, f=2: +0.034, f=3: +0.060, f=4: +0.039, f=6: +0.006, f=8: -0.022; held out f=5: +0.024, f=7: -0.008, f=10: -0.042, f=12: -0.054, f=16: -0.080.

With fanout copies (each copy itself loaded by f x Cin, the next stage of a chain) tau differs from the capacitive fit by rise -3.7%, fall -10.8%, avg -6.6%. Measured with a 0 V source in front of the copies: the charge they take until the inverter's output crosses its threshold, per volt moved by then, is fall 0.815, rise 0.928 of f x Cin (mean over f); until the inverter's own output has settled fall 0.950, rise 0.998. The copies' own Miller charge arrives mostly after the delay has ended, so within the delay they are a smaller load than the measured Cin (which counts the charge until the driving stage settles): the smaller tau, more so on the fall edge where the ratio is lower.

## g and p per pin and output edge, beside the textbook

A comparison, not a pass mark. tau per output edge as above: rise 25.60 ps, fall 17.55 ps. `flagged`: `stack` = pin of a series stack whose delay spread exceeds the model's error (below); `holdout` = held-out error over the bound. The quadratic term is from a fit of all 11 points (negative: the delay grows a little less than linearly at large f).

| cell | pin | edge | Cin fF | g | g textbook | p | p textbook | fit max % | held-out worst % | at f | quadratic term at f=16 (% of d) | flagged |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| inv_1 | A | fall | 2.53 | 1 | 1 | 0.867 | 1 | 0.323 | 0.121 | 16 | 0.242 |  |
| inv_1 | A | rise | 2.53 | 1 | 1 | 0.86 | 1 | 0.111 | 0.0513 | 16 | 0.102 |  |
| inv_4 | A | fall | 10 | 1.05 | 1 | 0.834 | 1 | 0.306 | 0.0994 | 16 | 0.195 |  |
| inv_4 | A | rise | 10 | 1.06 | 1 | 0.813 | 1 | 0.0576 | 0.00623 | 16 | -0.014 |  |
| nand2_8 | A | fall | 19.7 | 1.55 | 1.33 | 1.27 | 2 | 1.1 | 0.562 | 16 | 1.1 | stack |
| nand2_8 | B | fall | 19.5 | 1.36 | 1.33 | 1.82 | 2 | 1.29 | 1.13 | 16 | -2.23 | stack |
| nand2_8 | A | rise | 19.7 | 1.05 | 1.33 | 0.957 | 2 | 0.0737 | 0.242 | 16 | -0.485 |  |
| nand2_8 | B | rise | 19.5 | 1.05 | 1.33 | 1.3 | 2 | 0.268 | 0.409 | 16 | -0.818 |  |
| nand4_1 | A | fall | 2.68 | 1.84 | 2 | 2.13 | 4 | 0.0237 | 0.0191 | 16 | -0.0359 | stack |
| nand4_1 | B | fall | 2.76 | 1.82 | 2 | 2.85 | 4 | 0.0812 | 0.0153 | 12 | -0.0122 | stack |
| nand4_1 | C | fall | 2.66 | 1.67 | 2 | 3.28 | 4 | 0.448 | 0.247 | 16 | -0.485 | stack |
| nand4_1 | D | fall | 2.48 | 1.51 | 2 | 3.56 | 4 | 0.921 | 0.868 | 16 | -1.72 | stack |
| nand4_1 | A | rise | 2.68 | 1.06 | 2 | 1.37 | 4 | 0.0259 | 0.00617 | 5 | 0.0192 |  |
| nand4_1 | B | rise | 2.76 | 1.08 | 2 | 1.78 | 4 | 0.041 | 0.00282 | 5 | 0.00494 |  |
| nand4_1 | C | rise | 2.66 | 1.06 | 2 | 2.05 | 4 | 0.178 | 0.216 | 16 | -0.423 |  |
| nand4_1 | D | rise | 2.48 | 1 | 2 | 2.2 | 4 | 0.472 | 0.585 | 16 | -1.15 |  |
| nor3_2 | A | fall | 4.92 | 1.06 | 2.33 | 1.39 | 3 | 2.44 | 2.13 | 16 | -4.2 |  |
| nor3_2 | B | fall | 5 | 1.04 | 2.33 | 1.43 | 3 | 1.11 | 0.859 | 16 | -1.69 |  |
| nor3_2 | C | fall | 5.03 | 1.03 | 2.33 | 1.13 | 3 | 0.0464 | 0.114 | 16 | -0.209 |  |
| nor3_2 | A | rise | 4.92 | 2.58 | 2.33 | 5.07 | 3 | 0.396 | 0.707 | 16 | -1.41 | stack |
| nor3_2 | B | rise | 5 | 2.6 | 2.33 | 4.24 | 3 | 0.225 | 0.374 | 16 | -0.742 | stack |
| nor3_2 | C | rise | 5.03 | 2.62 | 2.33 | 2.38 | 3 | 0.0421 | 0.0122 | 16 | -0.0263 | stack |
| a21oi_1 | A1 | fall | 2.72 | 1.37 | 2 | 1.83 | 2.33 | 1.04 | 0.73 | 16 | -1.45 | stack |
| a21oi_1 | A2 | fall | 2.48 | 1.2 | 2 | 2.08 | 2.33 | 1.12 | 0.788 | 16 | -1.55 | stack |
| a21oi_1 | B1 | fall | 2.67 | 1.07 | 1.67 | 1.06 | 2.33 | 0.0569 | 0.062 | 16 | -0.127 |  |
| a21oi_1 | A1 | rise | 2.72 | 1.87 | 2 | 2.84 | 2.33 | 0.456 | 0.618 | 16 | -1.23 | stack |
| a21oi_1 | A2 | rise | 2.48 | 1.79 | 2 | 3.66 | 2.33 | 0.412 | 0.711 | 16 | -1.41 | stack |
| a21oi_1 | B1 | rise | 2.67 | 1.91 | 1.67 | 2.63 | 2.33 | 0.13 | 0.0531 | 16 | 0.105 | stack |
| o21ai_2 | A1 | fall | 5.38 | 1.28 | 2 | 2.26 | 2.67 | 1.27 | 0.876 | 16 | -1.73 | stack |
| o21ai_2 | A2 | fall | 4.89 | 1.2 | 2 | 1.85 | 2.67 | 0.882 | 0.444 | 16 | -0.877 | stack |
| o21ai_2 | B1 | fall | 5.03 | 1.35 | 1.33 | 1.64 | 2.67 | 0.925 | 0.659 | 16 | -1.3 | stack |
| o21ai_2 | A1 | rise | 5.38 | 1.83 | 2 | 3.52 | 2.67 | 0.695 | 0.73 | 16 | -1.45 | stack |
| o21ai_2 | A2 | rise | 4.89 | 1.69 | 2 | 2.65 | 2.67 | 0.168 | 0.156 | 16 | -0.312 | stack |
| o21ai_2 | B1 | rise | 5.03 | 1.04 | 1.33 | 0.993 | 2.67 | 0.0334 | 0.026 | 16 | 0.0449 |  |
| mux2i_1 | A0 | fall | 2.55 | 1.4 | 2 | 2.01 | 4 | 0.84 | 0.603 | 16 | -1.2 |  |
| mux2i_1 | A1 | fall | 2.77 | 1.5 | 2 | 2.15 | 4 | 1.21 | 0.889 | 16 | -1.76 | stack |
| mux2i_1 | S | fall | 5.01 | 1.92 | 2 | 5.35 | 4 | 0.611 | 1.99 | 16 | -4 | stack |
| mux2i_1 | A0 | rise | 2.55 | 1.8 | 2 | 2.96 | 4 | 0.0426 | 0.00578 | 10 | 0.00665 | stack |
| mux2i_1 | A1 | rise | 2.77 | 1.84 | 2 | 2.96 | 4 | 0.0354 | 0.0046 | 10 | 0.00896 |  |
| mux2i_1 | S | rise | 5.01 | 3.06 | 2 | 5.02 | 4 | 1.46 | 1.91 | 16 | -3.83 | stack |
| xnor2_1 | A | fall | 4.71 | 1.74 | 4 | 5.25 | 4 | 0.897 | 1.96 | 16 | -3.96 | stack |
| xnor2_1 | B | fall | 4.76 | 1.77 | 4 | 5.61 | 4 | 0.274 | 1.43 | 16 | -2.91 | stack |
| xnor2_1 | A | rise | 4.71 | 2.93 | 4 | 3.52 | 4 | 0.565 | 0.407 | 16 | -0.802 | stack |
| xnor2_1 | B | rise | 4.76 | 2.97 | 4 | 2.87 | 4 | 0.215 | 0.12 | 16 | -0.238 | stack |
| a2111oi_0 | A1 | fall | 2.14 | 1.75 | 3.33 | 2.63 | 4.33 | 2.22 | 2.08 | 16 | -4.12 | stack |
| a2111oi_0 | A2 | fall | 2.02 | 1.56 | 3.33 | 2.87 | 4.33 | 1.99 | 2.1 | 16 | -4.17 | stack |
| a2111oi_0 | B1 | fall | 1.97 | 1.25 | 3 | 1.85 | 4.33 | 1.55 | 1.26 | 16 | -2.48 |  |
| a2111oi_0 | C1 | fall | 2.19 | 1.3 | 3 | 1.79 | 4.33 | 0.65 | 0.468 | 16 | -0.92 |  |
| a2111oi_0 | D1 | fall | 2.1 | 1.26 | 3 | 1.43 | 4.33 | 0.225 | 0.176 | 16 | -0.342 |  |
| a2111oi_0 | A1 | rise | 2.14 | 4.07 | 3.33 | 8.74 | 4.33 | 0.133 | 0.417 | 16 | -0.839 | stack |
| a2111oi_0 | A2 | rise | 2.02 | 3.94 | 3.33 | 10.3 | 4.33 | 0.176 | 0.474 | 16 | -0.951 | stack |
| a2111oi_0 | B1 | rise | 1.97 | 3.82 | 3 | 9.36 | 4.33 | 0.0699 | 0.271 | 16 | -0.543 | stack |
| a2111oi_0 | C1 | rise | 2.19 | 4.23 | 3 | 8.33 | 4.33 | 0.0251 | 0.0583 | 16 | -0.116 | stack |
| a2111oi_0 | D1 | rise | 2.1 | 4.06 | 3 | 5.95 | 4.33 | 0.156 | 0.0501 | 16 | 0.097 | stack |

**Held-out worst error: 2.13%** (nor3_2 pin A fall, f=16); bound 5%. Pins over the bound: 0.

Per cell, averaged over pins and edges:

| cell | g | g_textbook | p | p_textbook | g_fall | g_rise | g / textbook | p / textbook |
|---|---|---|---|---|---|---|---|---|
| inv_1 | 1 | 1 | 0.864 | 1 | 1 | 1 | 1 | 0.864 |
| inv_4 | 1.05 | 1 | 0.824 | 1 | 1.05 | 1.06 | 1.05 | 0.824 |
| nand2_8 | 1.25 | 1.33 | 1.33 | 2 | 1.45 | 1.05 | 0.939 | 0.667 |
| nand4_1 | 1.38 | 2 | 2.4 | 4 | 1.71 | 1.05 | 0.69 | 0.601 |
| nor3_2 | 1.82 | 2.33 | 2.61 | 3 | 1.04 | 2.6 | 0.781 | 0.869 |
| a21oi_1 | 1.53 | 1.89 | 2.35 | 2.33 | 1.21 | 1.85 | 0.812 | 1.01 |
| o21ai_2 | 1.4 | 1.78 | 2.15 | 2.67 | 1.28 | 1.52 | 0.787 | 0.807 |
| mux2i_1 | 1.92 | 2 | 3.41 | 4 | 1.6 | 2.23 | 0.96 | 0.852 |
| xnor2_1 | 2.35 | 4 | 4.31 | 4 | 1.75 | 2.95 | 0.588 | 1.08 |
| a2111oi_0 | 2.72 | 3.13 | 5.32 | 4.33 | 1.42 | 4.02 | 0.869 | 1.23 |

### Textbook values: how derived

The logical-effort textbook (Sutherland, Sproull and Harris, "Logical Effort"), as printed in Lecture 10: Performance Optimization for Complex CMOS Gates, sections "Logical effort term, g" and "Intrinsic delay term, p": unit inverter with a 2:1 pull-up (input capacitance 3). NAND n: (n+2)/3, p = n; NOR n: (2n+1)/3, p = n; 2:1 inverting mux: g = 2, p = 4; XOR/XNOR2: g = 4, p = 4 (sky130's xnor2 is not that circuit, so its comparison is loose). AOI/OAI: each transistor sized so every pull-down path equals a unit NMOS (width 1 per series device, x depth) and every pull-up path a unit PMOS (width 2, x depth); g = the pin's gate width / 3, p = the drain width on the output / 3:

- a21oi: pull-down A1-A2 series (2,2) || B1 (1); pull-up (A1||A2) series B1 (4,4,4): A1 g=2, A2 g=2, B1 g=1.67, p=2.33.
- o21ai: pull-up A1-A2 series (4,4) || B1 (2); pull-down (A1||A2) series B1 (2,2,2): A1 g=2, A2 g=2, B1 g=1.33, p=2.67.
- a2111oi: pull-down A1-A2 series (2,2) || B1 || C1 || D1 (1 each); pull-up (A1||A2)-B1-C1-D1 series (8 each): A1 g=3.33, A2 g=3.33, B1 g=3, C1 g=3, D1 g=3, p=4.33.

## Series stacks: input ordering

Stacks found from the netlist (transistors of one type joined through internal diffusion nets); the edge a stack pulls (NMOS: output fall, PMOS: rise); the delay spread across its pins at f = 4 ((slowest - fastest) / fastest) against the worst fit or held-out error of those pins. Flagged when the spread exceeds it: then the input order is a design lever the model resolves. `rail end` = pins whose transistor sits on the stack's rail (VGND for NMOS, VPWR for PMOS); `fast pin` = the fastest at f = 4 (f per pin's own Cin, as logical effort compares them).

| cell | stack | edge | pins | rail end | delay ps at f=4 | spread % | model err % | flagged | fast pin | same fast pin at every training f |
|---|---|---|---|---|---|---|---|---|---|---|
| nand2_8 | NMOS | fall | A B | B | A:130.5 B:127.5 | 2.37 | 1.29 | True | B | False |
| nand4_1 | NMOS | fall | A B C D | D | A:166.8 B:177.7 C:174.8 D:168.7 | 6.54 | 0.921 | True | A | False |
| nor3_2 | PMOS | rise | A B C | A | A:394.3 B:375.4 C:329.4 | 19.7 | 0.707 | True | C | True |
| a21oi_1 | NMOS | fall | A1 A2 | A2 | A1:128.9 A2:120.9 | 6.58 | 1.12 | True | A2 | False |
| a21oi_1 | PMOS | rise | A1 A2 B1 | A1 A2 | A1:264.1 A2:277.2 B1:262.3 | 5.67 | 0.711 | True | B1 | False |
| o21ai_2 | NMOS | fall | A1 A2 B1 | A1 A2 | A1:130.2 A2:117.1 B1:123.6 | 11.2 | 1.27 | True | A2 | False |
| o21ai_2 | PMOS | rise | A1 A2 | A1 | A1:278.1 A2:241.2 | 15.3 | 0.73 | True | A2 | True |
| mux2i_1 | PMOS | rise | A0 S | S | A0:260.0 S:444.0 | 70.8 | 1.91 | True | A0 | True |
| mux2i_1 | NMOS | fall | A1 S | S | A1:143.5 S:229.1 | 59.6 | 1.99 | True | A1 | True |
| xnor2_1 | PMOS | rise | A B | A | A:390.8 B:378.4 | 3.28 | 0.565 | True | B | True |
| xnor2_1 | NMOS | fall | A B | A B | A:214.9 B:222.9 | 3.71 | 1.96 | True | A | True |
| a2111oi_0 | PMOS | rise | A1 A2 B1 C1 D1 | A1 A2 | A1:640.4 A2:667.2 B1:631.4 C1:645.8 D1:567.4 | 17.6 | 0.474 | True | D1 | True |
| a2111oi_0 | NMOS | fall | A1 A2 | A2 | A1:170.2 A2:160.6 | 5.96 | 2.22 | True | A2 | False |

## The model file played back

`effort_model.json` (here, and under build/effort/; cell, pin, output edge, side state, Cin, g, p, tau, training range in f and in farads, fit and held-out worst errors). Read back and predicted d = tau (p + g f) at f in {1.5, 9, 14} against direct ngspice runs: worst |error| **1.79%** (a2111oi_0 A2 fall, f=14). Per cell: inv_1 0.12%, inv_4 0.09%, nand2_8 1.08%, nand4_1 1.09%, nor3_2 1.78%, a21oi_1 1.21%, o21ai_2 0.80%, mux2i_1 1.67%, xnor2_1 1.62%, a2111oi_0 1.79%.

## Figures

![effort_inv_1](effort_inv_1.png)
![effort_nand4_1](effort_nand4_1.png)
![effort_worst_holdout](effort_worst_holdout.png)

## Run

| cell | pins | m per pin | ngspice s | wall s |
|---|---|---|---|---|
| inv_1 | A | 1 | 3.3 | 3.8 |
| inv_4 | A | 4 | 11.2 | 11.8 |
| nand2_8 | A B | 8 8 | 81.5 | 82.5 |
| nand4_1 | A B C D | 2 2 2 1 | 32.1 | 32.8 |
| nor3_2 | A B C | 2 2 2 | 34.3 | 35.0 |
| a21oi_1 | A1 A2 B1 | 2 1 2 | 31.8 | 32.4 |
| o21ai_2 | A1 A2 B1 | 3 2 2 | 55.3 | 56.0 |
| mux2i_1 | A0 A1 S | 2 2 2 | 42.4 | 43.2 |
| xnor2_1 | A B | 2 2 | 26.7 | 27.1 |
| a2111oi_0 | A1 A2 B1 C1 D1 | 1 1 1 1 1 | 68.9 | 69.6 |

Total wall time 393 s (cells in parallel, plus the inverter's fanout and ramp runs and the playback).
