# Release 2: logical effort from ngspice

Library sky130_fd_sc_hdll, corner ff_100C_1v95 (100 C, 1.95 V), Magic R+C (`rc`) netlists. Regenerate with `jaggedpin effort` (this run: `make effort`, 2026-12-18, 175 s wall, 10 cells; every number below is from our own ngspice runs).

## How it was measured

- **Stage.** Each input pin is driven as in a chain of equal-effort stages: an ideal ramp (100 ps, 0-100%) -> shaper (m x inv_1) -> driver (m x inv_1) -> the pin. The shaper's load (m driver inputs plus a capacitor) and the driver's load (the pin plus a capacitor) are set to f times their own input capacitance, the cell's output to f x Cin: all three stages run at the same electrical effort f, so the pin sees the slew a chain at effort f gives. m is the smallest number of inverters with m x Cin(inv_1) >= Cin(pin) (so the driver can be loaded to f = 1).
- **Ramp.** Doubling the ideal ramp to 200 ps moves inv_1's delay at f=4 by fall -0.033%, rise +0.019%: the two stages absorb it.
- **f = Cout/Cin.** Cin of a pin is its measured charge / Vdd (a 0 V source between driver and pin, the charge integrated from the ramp's start until pin and output settle: gate plus Miller charge), at f = 4 under the chosen side states, mean of both edges. Cin(inv_1) = 2.678 fF. Over the whole sweep the measured charge of a pin moves by at most 0.79%.
- **Side states.** From each cell's own DC truth table (characterize.logic + plan_arcs); where several states sensitise a pin for an output edge, the slowest at f = 4 is kept (all were run).
- **Delay** between the header's thresholds (input 50/50%, output 50/50% rise/fall). Edges are named by the output's edge.
- **Load points fixed before fitting.** Train f in {1, 2, 3, 4, 6, 8}; held out f in {5, 7, 10, 12, 16} (5, 7 inside, 10, 12, 16 beyond the training range); the model file is played back at f in {1.5, 9, 14}, never run before it was written. Bound: held-out worst |error| <= 5%.
- **Fit.** d = tau (p + g f) by least squares on the training points; tau per output edge from inv_1 with capacitive load (g(inv_1) = 1 by definition). Parallel ngspice blocks: the pins of a cell are independent copies of the circuit in one deck, switched in the same transient.

## tau and p_inv (sky130_fd_sc_hd__inv_1, extracted)

| load | edge | tau (ps) | p_inv | training residual max (%) | held-out worst (%) |
|---|---|---|---|---|---|
| capacitance f x Cin | rise | 19.89 | 0.816 | 0.058 | 0.026 |
| capacitance f x Cin | fall | 12.22 | 0.935 | 0.146 | 0.116 |
| capacitance f x Cin | avg | 16.06 | 0.862 | 0.093 | 0.061 |
| f copies of inv_1 | rise | 19.44 | 0.767 | 0.593 | 0.171 |
| f copies of inv_1 | fall | 10.38 | 1.049 | 0.501 | 0.297 |
| f copies of inv_1 | avg | 14.91 | 0.866 | 0.558 | 0.215 |

Residuals (fit - ngspice, % of ngspice) of the capacitive rise/fall average: training f=1: -0.093, f=2: -0.002, f=3: +0.032, f=4: +0.029, f=6: +0.005, f=8: -0.013; held out f=5: +0.013, f=7: -0.006, f=10: -0.030, f=12: -0.037, f=16: -0.061.

With fanout copies (each copy itself loaded by f x Cin, the next stage of a chain) tau differs from the capacitive fit by rise -2.3%, fall -15.1%, avg -7.1%. Measured with a 0 V source in front of the copies: the charge they take until the inverter's output crosses its threshold, per volt moved by then, is fall 0.795, rise 0.943 of f x Cin (mean over f); until the inverter's own output has settled fall 0.961, rise 0.998. The copies' own Miller charge arrives mostly after the delay has ended, so within the delay they are a smaller load than the measured Cin (which counts the charge until the driving stage settles): the smaller tau, more so on the fall edge where the ratio is lower.

## g and p per pin and output edge, beside the textbook

A comparison, not a pass mark. tau per output edge as above: rise 19.89 ps, fall 12.22 ps. `flagged`: `stack` = pin of a series stack whose delay spread exceeds the model's error (below); `holdout` = held-out error over the bound. The quadratic term is from a fit of all 11 points (negative: the delay grows a little less than linearly at large f).

| cell | pin | edge | Cin fF | g | g textbook | p | p textbook | fit max % | held-out worst % | at f | quadratic term at f=16 (% of d) | flagged |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| inv_1 | A | fall | 2.68 | 1 | 1 | 0.935 | 1 | 0.146 | 0.116 | 16 | 0.232 |  |
| inv_1 | A | rise | 2.68 | 1 | 1 | 0.816 | 1 | 0.0583 | 0.0264 | 16 | 0.0494 |  |
| inv_4 | A | fall | 10.6 | 1.06 | 1 | 0.91 | 1 | 0.029 | 0.0408 | 16 | 0.0826 |  |
| inv_4 | A | rise | 10.6 | 1.06 | 1 | 0.783 | 1 | 0.153 | 0.0434 | 16 | -0.0868 |  |
| nand2_8 | A | fall | 21 | 1.69 | 1.33 | 1.53 | 2 | 0.745 | 0.574 | 16 | 1.13 | stack |
| nand2_8 | B | fall | 20.9 | 1.43 | 1.33 | 1.97 | 2 | 0.655 | 0.827 | 16 | -1.65 | stack |
| nand2_8 | A | rise | 21 | 1.06 | 1.33 | 0.946 | 2 | 0.17 | 0.152 | 16 | -0.307 |  |
| nand2_8 | B | rise | 20.9 | 1.07 | 1.33 | 1.25 | 2 | 0.23 | 0.376 | 16 | -0.755 |  |
| nand4_1 | A | fall | 2.83 | 1.93 | 2 | 2.26 | 4 | 0.0842 | 0.0397 | 16 | -0.0661 | stack |
| nand4_1 | B | fall | 2.92 | 1.9 | 2 | 3.03 | 4 | 0.0357 | 0.0323 | 16 | 0.0754 | stack |
| nand4_1 | C | fall | 2.84 | 1.72 | 2 | 3.49 | 4 | 0.293 | 0.105 | 16 | -0.196 | stack |
| nand4_1 | D | fall | 2.63 | 1.51 | 2 | 3.82 | 4 | 0.766 | 0.62 | 16 | -1.22 | stack |
| nand4_1 | A | rise | 2.83 | 1.06 | 2 | 1.32 | 4 | 0.0887 | 0.0607 | 16 | -0.12 |  |
| nand4_1 | B | rise | 2.92 | 1.08 | 2 | 1.71 | 4 | 0.00629 | 0.0252 | 16 | -0.0499 |  |
| nand4_1 | C | rise | 2.84 | 1.07 | 2 | 1.98 | 4 | 0.183 | 0.195 | 16 | -0.384 |  |
| nand4_1 | D | rise | 2.63 | 1 | 2 | 2.14 | 4 | 0.477 | 0.559 | 16 | -1.11 |  |
| nor3_2 | A | fall | 5.25 | 1.08 | 2.33 | 1.68 | 3 | 3 | 2.76 | 16 | -5.47 |  |
| nor3_2 | B | fall | 5.29 | 1.05 | 2.33 | 1.74 | 3 | 1.44 | 1.11 | 16 | -2.19 |  |
| nor3_2 | C | fall | 5.38 | 1.05 | 2.33 | 1.29 | 3 | 0.483 | 0.359 | 16 | -0.701 |  |
| nor3_2 | A | rise | 5.25 | 2.48 | 2.33 | 4.98 | 3 | 0.73 | 1.06 | 16 | -2.11 | stack |
| nor3_2 | B | rise | 5.29 | 2.5 | 2.33 | 4.09 | 3 | 0.572 | 0.565 | 16 | -1.11 | stack |
| nor3_2 | C | rise | 5.38 | 2.58 | 2.33 | 2.12 | 3 | 0.196 | 0.154 | 16 | -0.305 | stack |
| a21oi_1 | A1 | fall | 2.85 | 1.42 | 2 | 2.14 | 2.33 | 1.21 | 0.858 | 16 | -1.69 | stack |
| a21oi_1 | A2 | fall | 2.63 | 1.23 | 2 | 2.39 | 2.33 | 1.07 | 0.993 | 16 | -1.96 | stack |
| a21oi_1 | B1 | fall | 2.81 | 1.08 | 1.67 | 1.23 | 2.33 | 0.705 | 0.742 | 16 | -1.45 |  |
| a21oi_1 | A1 | rise | 2.85 | 1.77 | 2 | 2.74 | 2.33 | 0.821 | 0.811 | 16 | -1.6 | stack |
| a21oi_1 | A2 | rise | 2.63 | 1.71 | 2 | 3.5 | 2.33 | 0.694 | 0.887 | 16 | -1.75 | stack |
| a21oi_1 | B1 | rise | 2.81 | 1.86 | 1.67 | 2.36 | 2.33 | 0.0773 | 0.0228 | 16 | 0.0466 | stack |
| o21ai_2 | A1 | fall | 5.74 | 1.34 | 2 | 2.62 | 2.67 | 1.21 | 0.858 | 16 | -1.7 | stack |
| o21ai_2 | A2 | fall | 5.21 | 1.24 | 2 | 2.07 | 2.67 | 0.754 | 0.363 | 16 | -0.716 | stack |
| o21ai_2 | B1 | fall | 5.33 | 1.41 | 1.33 | 1.97 | 2.67 | 1.12 | 0.797 | 16 | -1.58 | stack |
| o21ai_2 | A1 | rise | 5.74 | 1.76 | 2 | 3.41 | 2.67 | 0.942 | 0.769 | 16 | -1.51 | stack |
| o21ai_2 | A2 | rise | 5.21 | 1.66 | 2 | 2.47 | 2.67 | 0.245 | 0.193 | 16 | -0.38 | stack |
| o21ai_2 | B1 | rise | 5.33 | 1.05 | 1.33 | 1 | 2.67 | 0.0995 | 0.0525 | 16 | -0.0931 |  |
| mux2i_1 | A0 | fall | 2.69 | 1.46 | 2 | 2.27 | 4 | 1.09 | 0.75 | 16 | -1.49 |  |
| mux2i_1 | A1 | fall | 2.89 | 1.58 | 2 | 2.53 | 4 | 1.5 | 1.11 | 16 | -2.2 | stack |
| mux2i_1 | S | fall | 5.37 | 2.26 | 2 | 5.78 | 4 | 1.07 | 2.14 | 16 | -4.27 | stack |
| mux2i_1 | A0 | rise | 2.69 | 1.75 | 2 | 2.68 | 4 | 0.0077 | 0.00575 | 16 | -0.0104 | stack |
| mux2i_1 | A1 | rise | 2.89 | 1.77 | 2 | 2.69 | 4 | 0.0181 | 0.00665 | 5 | 0.0143 |  |
| mux2i_1 | S | rise | 5.37 | 3.2 | 2 | 3.57 | 4 | 0.663 | 0.579 | 16 | -1.14 | stack |
| xnor2_1 | A | fall | 5.02 | 2.02 | 4 | 5.59 | 4 | 1.32 | 2.31 | 16 | -4.63 | stack |
| xnor2_1 | B | fall | 4.98 | 2.06 | 4 | 6.01 | 4 | 0.734 | 1.82 | 16 | -3.65 | stack |
| xnor2_1 | A | rise | 5.02 | 2.83 | 4 | 3.34 | 4 | 0.705 | 0.39 | 16 | -0.768 | stack |
| xnor2_1 | B | rise | 4.98 | 2.87 | 4 | 2.61 | 4 | 0.3 | 0.145 | 16 | -0.288 | stack |
| a211oi_1 | A1 | fall | 2.92 | 1.49 | 2.67 | 2.58 | 3.33 | 2.39 | 2.14 | 16 | -4.25 | stack |
| a211oi_1 | A2 | fall | 2.66 | 1.29 | 2.67 | 2.78 | 3.33 | 2 | 2.31 | 16 | -4.59 | stack |
| a211oi_1 | B1 | fall | 2.91 | 1.13 | 2.33 | 1.91 | 3.33 | 1.48 | 1.3 | 16 | -2.59 |  |
| a211oi_1 | C1 | fall | 2.81 | 1.08 | 2.33 | 1.42 | 3.33 | 0.833 | 0.766 | 16 | -1.53 |  |
| a211oi_1 | A1 | rise | 2.92 | 2.47 | 2.67 | 5.13 | 3.33 | 0.623 | 1.01 | 16 | -2.02 | stack |
| a211oi_1 | A2 | rise | 2.66 | 2.38 | 2.67 | 6.3 | 3.33 | 0.514 | 1.03 | 16 | -2.06 | stack |
| a211oi_1 | B1 | rise | 2.91 | 2.57 | 2.33 | 5.35 | 3.33 | 0.282 | 0.239 | 16 | -0.463 | stack |
| a211oi_1 | C1 | rise | 2.81 | 2.53 | 2.33 | 3.68 | 3.33 | 0.0103 | 0.0399 | 16 | -0.0776 | stack |

**Held-out worst error: 2.76%** (nor3_2 pin A fall, f=16); bound 5%. Pins over the bound: 0.

Per cell, averaged over pins and edges:

| cell | g | g_textbook | p | p_textbook | g_fall | g_rise | g / textbook | p / textbook |
|---|---|---|---|---|---|---|---|---|
| inv_1 | 1 | 1 | 0.876 | 1 | 1 | 1 | 1 | 0.876 |
| inv_4 | 1.06 | 1 | 0.846 | 1 | 1.06 | 1.06 | 1.06 | 0.846 |
| nand2_8 | 1.31 | 1.33 | 1.42 | 2 | 1.56 | 1.06 | 0.983 | 0.712 |
| nand4_1 | 1.41 | 2 | 2.47 | 4 | 1.77 | 1.05 | 0.705 | 0.617 |
| nor3_2 | 1.79 | 2.33 | 2.65 | 3 | 1.06 | 2.52 | 0.767 | 0.883 |
| a21oi_1 | 1.51 | 1.89 | 2.39 | 2.33 | 1.24 | 1.78 | 0.801 | 1.03 |
| o21ai_2 | 1.41 | 1.78 | 2.26 | 2.67 | 1.33 | 1.49 | 0.793 | 0.846 |
| mux2i_1 | 2 | 2 | 3.25 | 4 | 1.77 | 2.24 | 1 | 0.813 |
| xnor2_1 | 2.45 | 4 | 4.39 | 4 | 2.04 | 2.85 | 0.611 | 1.1 |
| a211oi_1 | 1.87 | 2.5 | 3.64 | 3.33 | 1.25 | 2.49 | 0.747 | 1.09 |

### Textbook values: how derived

Sutherland, Sproull and Harris, unit inverter with a 2:1 pull-up (input capacitance 3). NAND n: (n+2)/3, p = n; NOR n: (2n+1)/3, p = n; 2:1 inverting mux: g = 2, p = 4; XOR/XNOR2: g = 4, p = 4 (sky130's xnor2 is not that circuit, so its comparison is loose). AOI/OAI: each transistor sized so every pull-down path equals a unit NMOS (width 1 per series device, x depth) and every pull-up path a unit PMOS (width 2, x depth); g = the pin's gate width / 3, p = the drain width on the output / 3:

- a21oi: pull-down A1-A2 series (2,2) || B1 (1); pull-up (A1||A2) series B1 (4,4,4): A1 g=2, A2 g=2, B1 g=1.67, p=2.33.
- o21ai: pull-up A1-A2 series (4,4) || B1 (2); pull-down (A1||A2) series B1 (2,2,2): A1 g=2, A2 g=2, B1 g=1.33, p=2.67.
- a211oi: pull-down A1-A2 series (2,2) || B1 || C1 (1 each); pull-up (A1||A2)-B1-C1 series (6 each): A1 g=2.67, A2 g=2.67, B1 g=2.33, C1 g=2.33, p=3.33.

## Series stacks: input ordering

Stacks found from the netlist (transistors of one type joined through internal diffusion nets); the edge a stack pulls (NMOS: output fall, PMOS: rise); the delay spread across its pins at f = 4 ((slowest - fastest) / fastest) against the worst fit or held-out error of those pins. Flagged when the spread exceeds it: then the input order is a design lever the model resolves. `rail end` = pins whose transistor sits on the stack's rail (VGND for NMOS, VPWR for PMOS); `fast pin` = the fastest at f = 4 (f per pin's own Cin, as logical effort compares them).

| cell | stack | edge | pins | rail end | delay ps at f=4 | spread % | model err % | flagged | fast pin | same fast pin at every training f |
|---|---|---|---|---|---|---|---|---|---|---|
| nand2_8 | NMOS | fall | A B | B | A:100.9 B:94.2 | 7.08 | 0.827 | True | B | False |
| nand4_1 | NMOS | fall | A B C D | D | A:122.1 B:129.9 C:127.0 D:120.5 | 7.74 | 0.766 | True | D | False |
| nor3_2 | PMOS | rise | A B C | A | A:297.0 B:280.5 C:247.7 | 19.9 | 1.06 | True | C | True |
| a21oi_1 | PMOS | rise | A1 A2 B1 | A1 A2 | A1:195.7 A2:206.5 B1:194.9 | 5.95 | 0.887 | True | B1 | False |
| a21oi_1 | NMOS | fall | A1 A2 | A2 | A1:95.7 A2:89.8 | 6.54 | 1.21 | True | A2 | False |
| o21ai_2 | PMOS | rise | A1 A2 | A1 | A1:208.5 A2:181.5 | 14.9 | 0.942 | True | A2 | True |
| o21ai_2 | NMOS | fall | A1 A2 B1 | A1 A2 | A1:97.9 A2:86.2 B1:93.3 | 13.5 | 1.21 | True | A2 | True |
| mux2i_1 | NMOS | fall | A1 S | S | A1:108.5 S:182.2 | 67.8 | 2.14 | True | A1 | True |
| mux2i_1 | PMOS | rise | A0 S | S | A0:192.4 S:326.1 | 69.4 | 0.663 | True | A0 | True |
| xnor2_1 | PMOS | rise | A B | A | A:292.5 B:280.2 | 4.39 | 0.705 | True | B | True |
| xnor2_1 | NMOS | fall | A B | A B | A:167.8 B:174.8 | 4.2 | 2.31 | True | A | True |
| a211oi_1 | PMOS | rise | A1 A2 B1 C1 | A1 A2 | A1:299.2 A2:315.1 B1:311.4 C1:274.7 | 14.7 | 1.03 | True | C1 | True |
| a211oi_1 | NMOS | fall | A1 A2 | A2 | A1:105.3 A2:97.9 | 7.58 | 2.39 | True | A2 | False |

## The model file played back

`effort_model.json` (here, and under build/effort/; cell, pin, output edge, side state, Cin, g, p, tau, training range in f and in farads, fit and held-out worst errors). Read back and predicted d = tau (p + g f) at f in {1.5, 9, 14} against direct ngspice runs: worst |error| **2.32%** (nor3_2 A fall, f=14). Per cell: inv_1 0.10%, inv_4 0.30%, nand2_8 0.85%, nand4_1 0.71%, nor3_2 2.32%, a21oi_1 0.87%, o21ai_2 0.79%, mux2i_1 1.80%, xnor2_1 1.94%, a211oi_1 1.95%.

## Run

| cell | pins | m per pin | ngspice s | wall s |
|---|---|---|---|---|
| inv_1 | A | 1 | 1.7 | 1.9 |
| inv_4 | A | 4 | 4.5 | 4.7 |
| nand2_8 | A B | 8 8 | 38.3 | 38.8 |
| nand4_1 | A B C D | 2 2 2 1 | 14.3 | 14.7 |
| nor3_2 | A B C | 2 2 3 | 18.3 | 18.5 |
| a21oi_1 | A1 A2 B1 | 2 1 2 | 13.1 | 13.6 |
| o21ai_2 | A1 A2 B1 | 3 2 2 | 25.0 | 25.3 |
| mux2i_1 | A0 A1 S | 2 2 3 | 23.0 | 23.4 |
| xnor2_1 | A B | 2 2 | 14.9 | 15.1 |
| a211oi_1 | A1 A2 B1 C1 | 2 1 2 2 | 21.5 | 21.8 |

Total wall time 175 s (cells in parallel, plus the inverter's fanout and ramp runs and the playback).
