# Release 2: logical effort from ngspice

Library sky130_fd_sc_hd, corner ff_100C_1v95 (100 C, 1.95 V), Magic R+C (`rc`) netlists. Regenerate with `jaggedpin effort` (this run: `make effort`, 2026-12-18, 189 s wall, 10 cells; every number below is from our own ngspice runs).

## How it was measured

- **Stage.** Each input pin is driven as in a chain of equal-effort stages: an ideal ramp (100 ps, 0-100%) -> shaper (m x inv_1) -> driver (m x inv_1) -> the pin. The shaper's load (m driver inputs plus a capacitor) and the driver's load (the pin plus a capacitor) are set to f times their own input capacitance, the cell's output to f x Cin: all three stages run at the same electrical effort f, so the pin sees the slew a chain at effort f gives. m is the smallest number of inverters with m x Cin(inv_1) >= Cin(pin) (so the driver can be loaded to f = 1).
- **Ramp.** Doubling the ideal ramp to 200 ps moves inv_1's delay at f=4 by fall -0.043%, rise +0.048%: the two stages absorb it.
- **f = Cout/Cin.** Cin of a pin is its measured charge / Vdd (a 0 V source between driver and pin, the charge integrated from the ramp's start until pin and output settle: gate plus Miller charge), at f = 4 under the chosen side states, mean of both edges. Cin(inv_1) = 2.586 fF. Over the whole sweep the measured charge of a pin moves by at most 0.87%.
- **Side states.** From each cell's own DC truth table (characterize.logic + plan_arcs); where several states sensitise a pin for an output edge, the slowest at f = 4 is kept (all were run).
- **Delay** between the header's thresholds (input 50/50%, output 50/50% rise/fall). Edges are named by the output's edge.
- **Load points fixed before fitting.** Train f in {1, 2, 3, 4, 6, 8}; held out f in {5, 7, 10, 12, 16} (5, 7 inside, 10, 12, 16 beyond the training range); the model file is played back at f in {1.5, 9, 14}, never run before it was written. Bound: held-out worst |error| <= 5%.
- **Fit.** d = tau (p + g f) by least squares on the training points; tau per output edge from inv_1 with capacitive load (g(inv_1) = 1 by definition). Parallel ngspice blocks: the pins of a cell are independent copies of the circuit in one deck, switched in the same transient.

## tau and p_inv (sky130_fd_sc_hd__inv_1, extracted)

| load | edge | tau (ps) | p_inv | training residual max (%) | held-out worst (%) |
|---|---|---|---|---|---|
| capacitance f x Cin | rise | 16.79 | 0.820 | 0.111 | 0.038 |
| capacitance f x Cin | fall | 11.48 | 0.931 | 0.180 | 0.089 |
| capacitance f x Cin | avg | 14.14 | 0.865 | 0.140 | 0.059 |
| f copies of inv_1 | rise | 16.11 | 0.786 | 0.633 | 0.204 |
| f copies of inv_1 | fall | 10.09 | 1.004 | 0.525 | 0.289 |
| f copies of inv_1 | avg | 13.10 | 0.870 | 0.588 | 0.237 |

Residuals (fit - ngspice, % of ngspice) of the capacitive rise/fall average: training f=1: -0.140, f=2: +0.024, f=3: +0.031, f=4: +0.033, f=6: +0.012, f=8: -0.020; held out f=5: +0.021, f=7: -0.008, f=10: -0.029, f=12: -0.040, f=16: -0.059.

With fanout copies (each copy itself loaded by f x Cin, the next stage of a chain) tau differs from the capacitive fit by rise -4.1%, fall -12.1%, avg -7.3%. Measured with a 0 V source in front of the copies: the charge they take until the inverter's output crosses its threshold, per volt moved by then, is fall 0.827, rise 0.918 of f x Cin (mean over f); until the inverter's own output has settled fall 0.970, rise 0.998. The copies' own Miller charge arrives mostly after the delay has ended, so within the delay they are a smaller load than the measured Cin (which counts the charge until the driving stage settles): the smaller tau, more so on the fall edge where the ratio is lower.

## g and p per pin and output edge, beside the textbook

A comparison, not a pass mark. tau per output edge as above: rise 16.79 ps, fall 11.48 ps. `flagged`: `stack` = pin of a series stack whose delay spread exceeds the model's error (below); `holdout` = held-out error over the bound. The quadratic term is from a fit of all 11 points (negative: the delay grows a little less than linearly at large f).

| cell | pin | edge | Cin fF | g | g textbook | p | p textbook | fit max % | held-out worst % | at f | quadratic term at f=16 (% of d) | flagged |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| inv_1 | A | fall | 2.59 | 1 | 1 | 0.931 | 1 | 0.18 | 0.0887 | 16 | 0.186 |  |
| inv_1 | A | rise | 2.59 | 1 | 1 | 0.82 | 1 | 0.111 | 0.038 | 16 | 0.0723 |  |
| inv_4 | A | fall | 10.3 | 1.06 | 1 | 0.902 | 1 | 0.0507 | 0.0556 | 16 | 0.109 |  |
| inv_4 | A | rise | 10.3 | 1.07 | 1 | 0.788 | 1 | 0.0915 | 0.0303 | 16 | -0.0648 |  |
| nand2_8 | A | fall | 20.2 | 1.66 | 1.33 | 1.5 | 2 | 0.814 | 0.599 | 16 | 1.17 | stack |
| nand2_8 | B | fall | 20.1 | 1.43 | 1.33 | 1.98 | 2 | 0.725 | 0.774 | 16 | -1.54 | stack |
| nand2_8 | A | rise | 20.2 | 1.06 | 1.33 | 0.97 | 2 | 0.222 | 0.0614 | 16 | -0.126 |  |
| nand2_8 | B | rise | 20.1 | 1.07 | 1.33 | 1.26 | 2 | 0.2 | 0.349 | 16 | -0.693 |  |
| nand4_1 | A | fall | 2.73 | 1.93 | 2 | 2.29 | 4 | 0.0206 | 0.0326 | 16 | -0.0622 | stack |
| nand4_1 | B | fall | 2.83 | 1.91 | 2 | 3.09 | 4 | 0.0143 | 0.0545 | 16 | 0.107 | stack |
| nand4_1 | C | fall | 2.73 | 1.73 | 2 | 3.58 | 4 | 0.296 | 0.0984 | 16 | -0.194 | stack |
| nand4_1 | D | fall | 2.54 | 1.53 | 2 | 3.91 | 4 | 0.731 | 0.631 | 16 | -1.24 | stack |
| nand4_1 | A | rise | 2.73 | 1.06 | 2 | 1.33 | 4 | 0.091 | 0.0586 | 16 | -0.117 |  |
| nand4_1 | B | rise | 2.83 | 1.09 | 2 | 1.72 | 4 | 0.0137 | 0.0254 | 16 | -0.0507 |  |
| nand4_1 | C | rise | 2.73 | 1.06 | 2 | 1.98 | 4 | 0.201 | 0.22 | 16 | -0.442 |  |
| nand4_1 | D | rise | 2.54 | 1 | 2 | 2.12 | 4 | 0.526 | 0.631 | 16 | -1.25 |  |
| nor3_2 | A | fall | 5.07 | 1.07 | 2.33 | 1.68 | 3 | 2.8 | 2.59 | 16 | -5.14 |  |
| nor3_2 | B | fall | 5.13 | 1.05 | 2.33 | 1.7 | 3 | 1.27 | 0.992 | 16 | -1.97 |  |
| nor3_2 | C | fall | 5.14 | 1.03 | 2.33 | 1.27 | 3 | 0.164 | 0.215 | 16 | -0.433 |  |
| nor3_2 | A | rise | 5.07 | 2.38 | 2.33 | 4.78 | 3 | 0.837 | 1.13 | 16 | -2.24 | stack |
| nor3_2 | B | rise | 5.13 | 2.41 | 2.33 | 3.89 | 3 | 0.624 | 0.457 | 16 | -0.891 | stack |
| nor3_2 | C | rise | 5.14 | 2.46 | 2.33 | 2 | 3 | 0.168 | 0.153 | 16 | -0.303 | stack |
| a21oi_1 | A1 | fall | 2.79 | 1.42 | 2 | 2.16 | 2.33 | 0.988 | 0.729 | 16 | -1.43 | stack |
| a21oi_1 | A2 | fall | 2.56 | 1.23 | 2 | 2.45 | 2.33 | 0.854 | 0.806 | 16 | -1.59 | stack |
| a21oi_1 | B1 | fall | 2.72 | 1.1 | 1.67 | 1.24 | 2.33 | 0.631 | 0.735 | 16 | -1.44 |  |
| a21oi_1 | A1 | rise | 2.79 | 1.74 | 2 | 2.69 | 2.33 | 0.839 | 0.653 | 16 | -1.28 | stack |
| a21oi_1 | A2 | rise | 2.56 | 1.68 | 2 | 3.46 | 2.33 | 0.717 | 0.734 | 16 | -1.44 | stack |
| a21oi_1 | B1 | rise | 2.72 | 1.82 | 1.67 | 2.35 | 2.33 | 0.0486 | 0.0127 | 16 | 0.0241 | stack |
| o21ai_2 | A1 | fall | 5.55 | 1.34 | 2 | 2.61 | 2.67 | 1.11 | 0.746 | 16 | -1.47 | stack |
| o21ai_2 | A2 | fall | 5.03 | 1.24 | 2 | 2.05 | 2.67 | 0.728 | 0.302 | 16 | -0.587 | stack |
| o21ai_2 | B1 | fall | 5.14 | 1.39 | 1.33 | 1.94 | 2.67 | 0.986 | 0.732 | 16 | -1.43 | stack |
| o21ai_2 | A1 | rise | 5.55 | 1.71 | 2 | 3.29 | 2.67 | 0.911 | 0.621 | 16 | -1.22 | stack |
| o21ai_2 | A2 | rise | 5.03 | 1.62 | 2 | 2.36 | 2.67 | 0.262 | 0.204 | 16 | -0.401 | stack |
| o21ai_2 | B1 | rise | 5.14 | 1.06 | 1.33 | 1.01 | 2.67 | 0.0798 | 0.0402 | 16 | -0.0831 |  |
| mux2i_1 | A0 | fall | 2.61 | 1.45 | 2 | 2.38 | 4 | 0.868 | 0.634 | 16 | -1.26 |  |
| mux2i_1 | A1 | fall | 2.83 | 1.58 | 2 | 2.58 | 4 | 1.25 | 0.95 | 16 | -1.88 | stack |
| mux2i_1 | S | fall | 5.11 | 2.25 | 2 | 5.59 | 4 | 1.06 | 2.1 | 16 | -4.18 | stack |
| mux2i_1 | A0 | rise | 2.61 | 1.71 | 2 | 2.67 | 4 | 0.0656 | 0.0435 | 16 | -0.0873 | stack |
| mux2i_1 | A1 | rise | 2.83 | 1.73 | 2 | 2.64 | 4 | 0.0644 | 0.039 | 16 | -0.0766 |  |
| mux2i_1 | S | rise | 5.11 | 2.76 | 2 | 4.83 | 4 | 1.34 | 1.56 | 16 | -3.11 | stack |
| xnor2_1 | A | fall | 4.83 | 2.04 | 4 | 5.2 | 4 | 1.25 | 2.27 | 16 | -4.54 | stack |
| xnor2_1 | B | fall | 4.81 | 2.05 | 4 | 5.65 | 4 | 0.723 | 1.78 | 16 | -3.56 | stack |
| xnor2_1 | A | rise | 4.83 | 2.73 | 4 | 3.25 | 4 | 0.665 | 0.316 | 16 | -0.622 | stack |
| xnor2_1 | B | rise | 4.81 | 2.76 | 4 | 2.56 | 4 | 0.319 | 0.152 | 16 | -0.302 | stack |
| a2111oi_0 | A1 | fall | 2.23 | 1.92 | 3.33 | 3.25 | 4.33 | 2.38 | 2.35 | 16 | -4.65 | stack |
| a2111oi_0 | A2 | fall | 2.12 | 1.71 | 3.33 | 3.54 | 4.33 | 2.11 | 2.42 | 16 | -4.8 | stack |
| a2111oi_0 | B1 | fall | 2.06 | 1.34 | 3 | 2.34 | 4.33 | 1.75 | 1.68 | 16 | -3.34 |  |
| a2111oi_0 | C1 | fall | 2.28 | 1.41 | 3 | 2.2 | 4.33 | 0.691 | 0.685 | 16 | -1.36 |  |
| a2111oi_0 | D1 | fall | 2.18 | 1.35 | 3 | 1.7 | 4.33 | 0.449 | 0.498 | 16 | -0.99 |  |
| a2111oi_0 | A1 | rise | 2.23 | 3.82 | 3.33 | 8.33 | 4.33 | 0.45 | 0.81 | 16 | -1.62 | stack |
| a2111oi_0 | A2 | rise | 2.12 | 3.73 | 3.33 | 9.76 | 4.33 | 0.396 | 0.811 | 16 | -1.62 | stack |
| a2111oi_0 | B1 | rise | 2.06 | 3.61 | 3 | 8.79 | 4.33 | 0.28 | 0.475 | 16 | -0.943 | stack |
| a2111oi_0 | C1 | rise | 2.28 | 3.99 | 3 | 7.63 | 4.33 | 0.155 | 0.066 | 16 | -0.125 | stack |
| a2111oi_0 | D1 | rise | 2.18 | 3.86 | 3 | 5.19 | 4.33 | 0.00769 | 0.0652 | 16 | -0.13 | stack |

**Held-out worst error: 2.59%** (nor3_2 pin A fall, f=16); bound 5%. Pins over the bound: 0.

Per cell, averaged over pins and edges:

| cell | g | g_textbook | p | p_textbook | g_fall | g_rise | g / textbook | p / textbook |
|---|---|---|---|---|---|---|---|---|
| inv_1 | 1 | 1 | 0.875 | 1 | 1 | 1 | 1 | 0.875 |
| inv_4 | 1.06 | 1 | 0.845 | 1 | 1.06 | 1.07 | 1.06 | 0.845 |
| nand2_8 | 1.3 | 1.33 | 1.43 | 2 | 1.54 | 1.06 | 0.977 | 0.713 |
| nand4_1 | 1.41 | 2 | 2.5 | 4 | 1.77 | 1.05 | 0.707 | 0.625 |
| nor3_2 | 1.73 | 2.33 | 2.55 | 3 | 1.05 | 2.42 | 0.743 | 0.851 |
| a21oi_1 | 1.5 | 1.89 | 2.39 | 2.33 | 1.25 | 1.75 | 0.793 | 1.02 |
| o21ai_2 | 1.39 | 1.78 | 2.21 | 2.67 | 1.32 | 1.46 | 0.784 | 0.829 |
| mux2i_1 | 1.91 | 2 | 3.45 | 4 | 1.76 | 2.07 | 0.956 | 0.862 |
| xnor2_1 | 2.39 | 4 | 4.17 | 4 | 2.04 | 2.74 | 0.598 | 1.04 |
| a2111oi_0 | 2.67 | 3.13 | 5.27 | 4.33 | 1.55 | 3.8 | 0.854 | 1.22 |

### Textbook values: how derived

Sutherland, Sproull and Harris, unit inverter with a 2:1 pull-up (input capacitance 3). NAND n: (n+2)/3, p = n; NOR n: (2n+1)/3, p = n; 2:1 inverting mux: g = 2, p = 4; XOR/XNOR2: g = 4, p = 4 (sky130's xnor2 is not that circuit, so its comparison is loose). AOI/OAI: each transistor sized so every pull-down path equals a unit NMOS (width 1 per series device, x depth) and every pull-up path a unit PMOS (width 2, x depth); g = the pin's gate width / 3, p = the drain width on the output / 3:

- a21oi: pull-down A1-A2 series (2,2) || B1 (1); pull-up (A1||A2) series B1 (4,4,4): A1 g=2, A2 g=2, B1 g=1.67, p=2.33.
- o21ai: pull-up A1-A2 series (4,4) || B1 (2); pull-down (A1||A2) series B1 (2,2,2): A1 g=2, A2 g=2, B1 g=1.33, p=2.67.
- a2111oi: pull-down A1-A2 series (2,2) || B1 || C1 || D1 (1 each); pull-up (A1||A2)-B1-C1-D1 series (8 each): A1 g=3.33, A2 g=3.33, B1 g=3, C1 g=3, D1 g=3, p=4.33.

## Series stacks: input ordering

Stacks found from the netlist (transistors of one type joined through internal diffusion nets); the edge a stack pulls (NMOS: output fall, PMOS: rise); the delay spread across its pins at f = 4 ((slowest - fastest) / fastest) against the worst fit or held-out error of those pins. Flagged when the spread exceeds it: then the input order is a design lever the model resolves. `rail end` = pins whose transistor sits on the stack's rail (VGND for NMOS, VPWR for PMOS); `fast pin` = the fastest at f = 4 (f per pin's own Cin, as logical effort compares them).

| cell | stack | edge | pins | rail end | delay ps at f=4 | spread % | model err % | flagged | fast pin | same fast pin at every training f |
|---|---|---|---|---|---|---|---|---|---|---|
| nand2_8 | NMOS | fall | A B | B | A:93.1 B:88.5 | 5.18 | 0.814 | True | B | False |
| nand4_1 | NMOS | fall | A B C D | D | A:114.7 B:123.0 C:120.5 D:115.7 | 7.21 | 0.731 | True | A | False |
| nor3_2 | PMOS | rise | A B C | A | A:240.9 B:227.5 C:199.3 | 20.9 | 1.13 | True | C | True |
| a21oi_1 | NMOS | fall | A1 A2 | A2 | A1:90.2 A2:85.0 | 6.09 | 0.988 | True | A2 | False |
| a21oi_1 | PMOS | rise | A1 A2 B1 | A1 A2 | A1:162.4 A2:171.5 B1:161.6 | 6.12 | 0.839 | True | B1 | False |
| o21ai_2 | NMOS | fall | A1 A2 B1 | A1 A2 | A1:91.7 A2:80.6 B1:86.5 | 13.7 | 1.11 | True | A2 | True |
| o21ai_2 | PMOS | rise | A1 A2 | A1 | A1:170.8 A2:148.3 | 15.2 | 0.911 | True | A2 | True |
| mux2i_1 | PMOS | rise | A0 S | S | A0:160.0 S:267.4 | 67.2 | 1.56 | True | A0 | True |
| mux2i_1 | NMOS | fall | A1 S | S | A1:102.4 S:168.1 | 64.1 | 2.1 | True | A1 | True |
| xnor2_1 | PMOS | rise | A B | A | A:238.1 B:228.3 | 4.29 | 0.665 | True | B | True |
| xnor2_1 | NMOS | fall | A B | A B | A:153.9 B:159.6 | 3.73 | 2.27 | True | A | True |
| a2111oi_0 | PMOS | rise | A1 A2 B1 C1 D1 | A1 A2 | A1:397.2 A2:415.4 B1:390.6 C1:396.4 D1:346.4 | 19.9 | 0.811 | True | D1 | True |
| a2111oi_0 | NMOS | fall | A1 A2 | A2 | A1:126.4 A2:120.2 | 5.1 | 2.42 | True | A2 | False |

## The model file played back

`effort_model.json` (here, and under build/effort/; cell, pin, output edge, side state, Cin, g, p, tau, training range in f and in farads, fit and held-out worst errors). Read back and predicted d = tau (p + g f) at f in {1.5, 9, 14} against direct ngspice runs: worst |error| **2.18%** (nor3_2 A fall, f=14). Per cell: inv_1 0.09%, inv_4 0.20%, nand2_8 0.78%, nand4_1 0.67%, nor3_2 2.18%, a21oi_1 0.72%, o21ai_2 0.72%, mux2i_1 1.80%, xnor2_1 1.91%, a2111oi_0 2.06%.

## Run

| cell | pins | m per pin | ngspice s | wall s |
|---|---|---|---|---|
| inv_1 | A | 1 | 1.7 | 1.9 |
| inv_4 | A | 4 | 5.0 | 5.3 |
| nand2_8 | A B | 8 8 | 36.2 | 36.7 |
| nand4_1 | A B C D | 2 2 2 1 | 12.8 | 13.1 |
| nor3_2 | A B C | 2 2 2 | 16.7 | 17.1 |
| a21oi_1 | A1 A2 B1 | 2 1 2 | 13.5 | 14.0 |
| o21ai_2 | A1 A2 B1 | 3 2 2 | 23.9 | 24.2 |
| mux2i_1 | A0 A1 S | 2 2 2 | 19.8 | 20.1 |
| xnor2_1 | A B | 2 2 | 12.4 | 12.8 |
| a2111oi_0 | A1 A2 B1 C1 D1 | 1 1 1 1 1 | 34.1 | 34.5 |

Total wall time 189 s (cells in parallel, plus the inverter's fanout and ramp runs and the playback).
