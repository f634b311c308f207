# Pin limits (issue 23)

Run: hd tt, make's 20 cells rc and plain, characterised at 158ad67 (BUILD=/work/h23-build: make libs offgrid, 2 cores) (2026-12-18; `jaggedpin limits`).

## The rule

Read off the kit's shipped Liberty (model.limits):

- an output's **max_capacitance** is the load at which its transition, at the last input slew of each rise_transition and fall_transition table of its timing groups (the driving input at its own max_transition), first reaches the header's default_max_transition on any of them, less the pin's own capacitance where it has one (the kit's three-state outputs); where none reaches it up to the tables' last load, that last load (basis `last load`; never beyond the tables). The kit searched its first arc only (the candidate so named below); ours counts every arc;
- an output's **max_transition** is the worst transition at that load over every table and input slew;
- an input's **max_transition** is the largest input slew of the tables it is an index of (default_max_transition where it is of none).

## The rule and the other candidates over the kit

Every pin with a shipped limit, each candidate applied to the shipped tables; within 0.01% is the shipped file's printed digits.

### input max_transition

| candidate | library | corner | within 0.01% | within 0.1% | within 0.5% | within 1% | within 5% | no value | median | worst |
|---|---|---|---|---|---|---|---|---|---|---|
| the rule (model.limits) | sky130_fd_sc_hd | tt_025C_1v80 | 1310/1310 | 1310 | 1310 | 1310 | 1310 | 0 | 0.000% | 0.00% a2111o_1 A1 |
| default_max_transition | sky130_fd_sc_hd | tt_025C_1v80 | 1307/1310 | 1307 | 1307 | 1307 | 1307 | 0 | 0.000% | 70.00% buf_12 A |
| the rule (model.limits) | sky130_fd_sc_hd | ss_n40C_1v44 | 1310/1310 | 1310 | 1310 | 1310 | 1310 | 0 | 0.000% | 0.00% a2111o_1 A1 |
| default_max_transition | sky130_fd_sc_hd | ss_n40C_1v44 | 1310/1310 | 1310 | 1310 | 1310 | 1310 | 0 | 0.000% | 0.00% a2111o_1 A1 |
| the rule (model.limits) | sky130_fd_sc_hd | ff_100C_1v95 | 1310/1310 | 1310 | 1310 | 1310 | 1310 | 0 | 0.000% | 0.00% a2111o_1 A1 |
| default_max_transition | sky130_fd_sc_hd | ff_100C_1v95 | 1307/1310 | 1307 | 1307 | 1307 | 1307 | 0 | 0.000% | 70.00% buf_12 A |
| the rule (model.limits) | sky130_fd_sc_hdll | tt_025C_1v80 | 932/932 | 932 | 932 | 932 | 932 | 0 | 0.000% | 0.00% a211o_1 A1 |
| default_max_transition | sky130_fd_sc_hdll | tt_025C_1v80 | 932/932 | 932 | 932 | 932 | 932 | 0 | 0.000% | 0.00% a211o_1 A1 |
| the rule (model.limits) | sky130_fd_sc_hdll | ss_n40C_1v44 | 932/932 | 932 | 932 | 932 | 932 | 0 | 0.000% | 0.00% a211o_1 A1 |
| default_max_transition | sky130_fd_sc_hdll | ss_n40C_1v44 | 932/932 | 932 | 932 | 932 | 932 | 0 | 0.000% | 0.00% a211o_1 A1 |
| the rule (model.limits) | sky130_fd_sc_hdll | ff_100C_1v95 | 932/932 | 932 | 932 | 932 | 932 | 0 | 0.000% | 0.00% a211o_1 A1 |
| default_max_transition | sky130_fd_sc_hdll | ff_100C_1v95 | 932/932 | 932 | 932 | 932 | 932 | 0 | 0.000% | 0.00% a211o_1 A1 |

### output max_capacitance

| candidate | library | corner | within 0.01% | within 0.1% | within 0.5% | within 1% | within 5% | no value | median | worst |
|---|---|---|---|---|---|---|---|---|---|---|
| the rule (model.limits) | sky130_fd_sc_hd | tt_025C_1v80 | 346/454 | 387 | 425 | 428 | 438 | 3 | 0.000% | 80.72% buf_8 X |
| the tables' last load | sky130_fd_sc_hd | tt_025C_1v80 | 438/454 | 438 | 438 | 438 | 451 | 3 | 0.000% | 2.97% ebufn_1 Z |
| the tables' last load less the pin's own capacitance | sky130_fd_sc_hd | tt_025C_1v80 | 451/454 | 451 | 451 | 451 | 451 | 3 | 0.000% | 0.00% nor4b_1 Y |
| the first related pin's tables reach it at their last input slew (the kit's search) | sky130_fd_sc_hd | tt_025C_1v80 | 389/454 | 416 | 437 | 438 | 438 | 3 | 0.000% | 80.72% buf_8 X |
| every table reaches it at any input slew | sky130_fd_sc_hd | tt_025C_1v80 | 156/454 | 184 | 388 | 427 | 438 | 3 | 0.207% | 80.72% buf_8 X |
| every table reaches it at its first input slew | sky130_fd_sc_hd | tt_025C_1v80 | 241/454 | 280 | 424 | 436 | 438 | 3 | 0.001% | 80.64% buf_8 X |
| the rule (model.limits) | sky130_fd_sc_hd | ss_n40C_1v44 | 328/454 | 368 | 427 | 437 | 437 | 3 | 0.000% | 80.49% buf_8 X |
| the tables' last load | sky130_fd_sc_hd | ss_n40C_1v44 | 438/454 | 438 | 438 | 438 | 451 | 3 | 0.000% | 3.05% ebufn_1 Z |
| the tables' last load less the pin's own capacitance | sky130_fd_sc_hd | ss_n40C_1v44 | 451/454 | 451 | 451 | 451 | 451 | 3 | 0.000% | 0.00% a2111oi_0 Y |
| the first related pin's tables reach it at their last input slew (the kit's search) | sky130_fd_sc_hd | ss_n40C_1v44 | 379/454 | 398 | 429 | 437 | 437 | 3 | 0.000% | 80.49% buf_8 X |
| every table reaches it at any input slew | sky130_fd_sc_hd | ss_n40C_1v44 | 234/454 | 283 | 413 | 437 | 437 | 3 | 0.001% | 80.58% buf_8 X |
| every table reaches it at its first input slew | sky130_fd_sc_hd | ss_n40C_1v44 | 345/454 | 372 | 434 | 437 | 437 | 3 | 0.000% | 80.49% buf_8 X |
| the rule (model.limits) | sky130_fd_sc_hd | ff_100C_1v95 | 369/454 | 405 | 444 | 444 | 448 | 3 | 0.000% | 73.33% buf_8 X |
| the tables' last load | sky130_fd_sc_hd | ff_100C_1v95 | 438/454 | 438 | 438 | 438 | 451 | 3 | 0.000% | 2.10% einvn_0 Z |
| the tables' last load less the pin's own capacitance | sky130_fd_sc_hd | ff_100C_1v95 | 451/454 | 451 | 451 | 451 | 451 | 3 | 0.000% | 0.00% a2111oi_0 Y |
| the first related pin's tables reach it at their last input slew (the kit's search) | sky130_fd_sc_hd | ff_100C_1v95 | 407/454 | 428 | 448 | 448 | 448 | 3 | 0.000% | 73.33% buf_8 X |
| every table reaches it at any input slew | sky130_fd_sc_hd | ff_100C_1v95 | 237/454 | 290 | 436 | 444 | 448 | 3 | 0.001% | 73.33% buf_8 X |
| every table reaches it at its first input slew | sky130_fd_sc_hd | ff_100C_1v95 | 330/454 | 376 | 447 | 448 | 448 | 3 | 0.000% | 72.51% buf_8 X |
| the rule (model.limits) | sky130_fd_sc_hdll | tt_025C_1v80 | 269/325 | 293 | 318 | 322 | 323 | 2 | 0.000% | 1.04% ebufn_4 Z |
| the tables' last load | sky130_fd_sc_hdll | tt_025C_1v80 | 302/325 | 302 | 302 | 302 | 323 | 2 | 0.000% | 4.47% ebufn_1 Z |
| the tables' last load less the pin's own capacitance | sky130_fd_sc_hdll | tt_025C_1v80 | 323/325 | 323 | 323 | 323 | 323 | 2 | 0.000% | 0.00% o32ai_1 Y |
| the first related pin's tables reach it at their last input slew (the kit's search) | sky130_fd_sc_hdll | tt_025C_1v80 | 293/325 | 307 | 322 | 323 | 323 | 2 | 0.000% | 0.67% clkinv_2 Y |
| every table reaches it at any input slew | sky130_fd_sc_hdll | tt_025C_1v80 | 145/325 | 174 | 264 | 319 | 323 | 2 | 0.066% | 1.10% nand2b_2 Y |
| every table reaches it at its first input slew | sky130_fd_sc_hdll | tt_025C_1v80 | 200/325 | 225 | 302 | 323 | 323 | 2 | 0.000% | 0.86% a22o_1 X |
| the rule (model.limits) | sky130_fd_sc_hdll | ss_n40C_1v44 | 271/325 | 293 | 320 | 323 | 323 | 2 | 0.000% | 0.58% buf_6 X |
| the tables' last load | sky130_fd_sc_hdll | ss_n40C_1v44 | 302/325 | 302 | 302 | 302 | 314 | 2 | 0.000% | 9.53% muxb16to1_1 Z |
| the tables' last load less the pin's own capacitance | sky130_fd_sc_hdll | ss_n40C_1v44 | 323/325 | 323 | 323 | 323 | 323 | 2 | 0.000% | 0.00% muxb16to1_2 Z |
| the first related pin's tables reach it at their last input slew (the kit's search) | sky130_fd_sc_hdll | ss_n40C_1v44 | 294/325 | 306 | 321 | 323 | 323 | 2 | 0.000% | 0.58% buf_6 X |
| every table reaches it at any input slew | sky130_fd_sc_hdll | ss_n40C_1v44 | 165/325 | 207 | 304 | 323 | 323 | 2 | 0.003% | 0.82% dlxtn_4 Q |
| every table reaches it at its first input slew | sky130_fd_sc_hdll | ss_n40C_1v44 | 246/325 | 273 | 320 | 323 | 323 | 2 | 0.000% | 0.79% dlxtn_4 Q |
| the rule (model.limits) | sky130_fd_sc_hdll | ff_100C_1v95 | 271/325 | 293 | 318 | 319 | 323 | 2 | 0.000% | 3.30% ebufn_4 Z |
| the tables' last load | sky130_fd_sc_hdll | ff_100C_1v95 | 301/325 | 301 | 301 | 302 | 323 | 2 | 0.000% | 3.04% ebufn_1 Z |
| the tables' last load less the pin's own capacitance | sky130_fd_sc_hdll | ff_100C_1v95 | 322/325 | 322 | 322 | 323 | 323 | 2 | 0.000% | 0.98% dlygate4sd1_1 X |
| the first related pin's tables reach it at their last input slew (the kit's search) | sky130_fd_sc_hdll | ff_100C_1v95 | 293/325 | 303 | 322 | 323 | 323 | 2 | 0.000% | 0.65% inv_12 Y |
| every table reaches it at any input slew | sky130_fd_sc_hdll | ff_100C_1v95 | 184/325 | 230 | 317 | 319 | 323 | 2 | 0.000% | 3.30% ebufn_4 Z |
| every table reaches it at its first input slew | sky130_fd_sc_hdll | ff_100C_1v95 | 253/325 | 289 | 323 | 323 | 323 | 2 | 0.000% | 0.49% bufinv_8 Y |

### output max_transition

| candidate | library | corner | within 0.01% | within 0.1% | within 0.5% | within 1% | within 5% | no value | median | worst |
|---|---|---|---|---|---|---|---|---|---|---|
| the rule (model.limits) | sky130_fd_sc_hd | tt_025C_1v80 | 346/454 | 388 | 426 | 428 | 438 | 3 | 0.000% | 80.40% buf_8 X |
| default_max_transition | sky130_fd_sc_hd | tt_025C_1v80 | 8/454 | 66 | 352 | 412 | 438 | 3 | 0.295% | 80.40% buf_8 X |
| the worst transition at the tables' last load | sky130_fd_sc_hd | tt_025C_1v80 | 451/454 | 451 | 451 | 451 | 451 | 3 | 0.000% | 0.00% mux2i_2 Y |
| the worst transition at the last input slew and last load | sky130_fd_sc_hd | tt_025C_1v80 | 164/454 | 178 | 363 | 447 | 451 | 3 | 0.251% | 1.06% lpflow_lsbuf_lh_isowell_tap_1 X |
| the rule (model.limits) | sky130_fd_sc_hd | ss_n40C_1v44 | 328/454 | 368 | 428 | 437 | 437 | 3 | 0.000% | 80.35% buf_8 X |
| default_max_transition | sky130_fd_sc_hd | ss_n40C_1v44 | 12/454 | 105 | 360 | 423 | 437 | 3 | 0.228% | 80.44% buf_8 X |
| the worst transition at the tables' last load | sky130_fd_sc_hd | ss_n40C_1v44 | 451/454 | 451 | 451 | 451 | 451 | 3 | 0.000% | 0.00% sedfxbp_2 Q |
| the worst transition at the last input slew and last load | sky130_fd_sc_hd | ss_n40C_1v44 | 117/454 | 216 | 405 | 451 | 451 | 3 | 0.107% | 0.88% clkdlybuf4s15_2 X |
| the rule (model.limits) | sky130_fd_sc_hd | ff_100C_1v95 | 370/454 | 405 | 444 | 444 | 448 | 3 | 0.000% | 72.38% buf_8 X |
| default_max_transition | sky130_fd_sc_hd | ff_100C_1v95 | 26/454 | 151 | 412 | 441 | 448 | 3 | 0.162% | 72.38% buf_8 X |
| the worst transition at the tables' last load | sky130_fd_sc_hd | ff_100C_1v95 | 451/454 | 451 | 451 | 451 | 451 | 3 | 0.000% | 0.00% a221oi_2 Y |
| the worst transition at the last input slew and last load | sky130_fd_sc_hd | ff_100C_1v95 | 197/454 | 229 | 432 | 450 | 451 | 3 | 0.094% | 1.04% dlygate4sd2_1 X |
| the rule (model.limits) | sky130_fd_sc_hdll | tt_025C_1v80 | 269/325 | 293 | 318 | 323 | 323 | 2 | 0.000% | 0.92% ebufn_4 Z |
| default_max_transition | sky130_fd_sc_hdll | tt_025C_1v80 | 9/325 | 64 | 222 | 308 | 323 | 2 | 0.346% | 1.50% nor3b_1 Y |
| the worst transition at the tables' last load | sky130_fd_sc_hdll | tt_025C_1v80 | 323/325 | 323 | 323 | 323 | 323 | 2 | 0.000% | 0.00% o32ai_1 Y |
| the worst transition at the last input slew and last load | sky130_fd_sc_hdll | tt_025C_1v80 | 146/325 | 162 | 248 | 317 | 323 | 2 | 0.089% | 1.35% clkbuf_1 X |
| the rule (model.limits) | sky130_fd_sc_hdll | ss_n40C_1v44 | 271/325 | 295 | 321 | 323 | 323 | 2 | 0.000% | 0.57% buf_6 X |
| default_max_transition | sky130_fd_sc_hdll | ss_n40C_1v44 | 8/325 | 86 | 265 | 304 | 314 | 2 | 0.203% | 240.54% muxb16to1_2 Z |
| the worst transition at the tables' last load | sky130_fd_sc_hdll | ss_n40C_1v44 | 323/325 | 323 | 323 | 323 | 323 | 2 | 0.000% | 0.00% muxb16to1_2 Z |
| the worst transition at the last input slew and last load | sky130_fd_sc_hdll | ss_n40C_1v44 | 60/325 | 120 | 285 | 323 | 323 | 2 | 0.157% | 0.80% clkinv_12 Y |
| the rule (model.limits) | sky130_fd_sc_hdll | ff_100C_1v95 | 271/325 | 295 | 317 | 319 | 323 | 2 | 0.000% | 2.76% ebufn_4 Z |
| default_max_transition | sky130_fd_sc_hdll | ff_100C_1v95 | 10/325 | 98 | 291 | 315 | 323 | 2 | 0.161% | 2.76% ebufn_4 Z |
| the worst transition at the tables' last load | sky130_fd_sc_hdll | ff_100C_1v95 | 323/325 | 323 | 323 | 323 | 323 | 2 | 0.000% | 0.00% a221oi_1 Y |
| the worst transition at the last input slew and last load | sky130_fd_sc_hdll | ff_100C_1v95 | 166/325 | 195 | 316 | 323 | 323 | 2 | 0.000% | 0.71% buf_6 X |

### The rule by basis

The three corners together.  `reached`: a transition at the last input slew reaches default_max_transition inside the shipped tables (their last load lies past it: the kit's search, or an arc other than the one it searched, went over it); `last load`: none does (the kit's search stopped short of it); `slew end` / `default`: inputs.  "no value" above: pins with a shipped limit and no table (below).  Within 0.1%, 0.5% beside 1%: the kit's search tolerance.

| library | direction | limit | basis | pins | within 0.01% | within 0.1% | within 0.5% | within 1% | median | worst |
|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd | input | max_transition | slew end | 3927 | 3927 | 3927 | 3927 | 3927 | 0.000% | 0.00% |
| sky130_fd_sc_hd | output | max_capacitance | last load | 1020 | 1020 | 1020 | 1020 | 1020 | 0.000% | 0.00% |
| sky130_fd_sc_hd | output | max_transition | last load | 1020 | 1020 | 1020 | 1020 | 1020 | 0.000% | 0.00% |
| sky130_fd_sc_hd | output | max_capacitance | reached | 333 | 23 | 140 | 276 | 289 | 0.125% | 80.72% |
| sky130_fd_sc_hd | output | max_transition | reached | 333 | 24 | 141 | 278 | 289 | 0.121% | 80.40% |
| sky130_fd_sc_hd | input | max_transition | default | 3 | 3 | 3 | 3 | 3 | 0.000% | 0.00% |
| sky130_fd_sc_hdll | input | max_transition | slew end | 2796 | 2796 | 2796 | 2796 | 2796 | 0.000% | 0.00% |
| sky130_fd_sc_hdll | output | max_capacitance | last load | 800 | 800 | 800 | 800 | 800 | 0.000% | 0.00% |
| sky130_fd_sc_hdll | output | max_transition | last load | 800 | 800 | 800 | 800 | 800 | 0.000% | 0.00% |
| sky130_fd_sc_hdll | output | max_capacitance | reached | 169 | 11 | 79 | 156 | 164 | 0.116% | 3.30% |
| sky130_fd_sc_hdll | output | max_transition | reached | 169 | 11 | 83 | 156 | 165 | 0.111% | 2.76% |

## Where the kit is odd

**no shipped limit** (15 pin limits):

- hd tt_025C_1v80 max_transition: lpflow_bleeder_1 SHORT - (rule 1500.0 ps)
- hd ss_n40C_1v44 max_transition: lpflow_bleeder_1 SHORT - (rule 5000.0 ps)
- hd ff_100C_1v95 max_transition: lpflow_bleeder_1 SHORT - (rule 1500.0 ps)
- hdll tt_025C_1v80 max_transition: diode_2 DIODE - (rule 1500.0 ps), diode_4 DIODE - (rule 1500.0 ps), diode_6 DIODE - (rule 1500.0 ps), diode_8 DIODE - (rule 1500.0 ps)
- hdll ss_n40C_1v44 max_transition: diode_2 DIODE - (rule 5000.0 ps), diode_4 DIODE - (rule 5000.0 ps), diode_6 DIODE - (rule 5000.0 ps), diode_8 DIODE - (rule 5000.0 ps)
- hdll ff_100C_1v95 max_transition: diode_2 DIODE - (rule 1500.0 ps), diode_4 DIODE - (rule 1500.0 ps), diode_6 DIODE - (rule 1500.0 ps), diode_8 DIODE - (rule 1500.0 ps)

**a shipped limit with no table to read it from** (30 pin limits):

- hd tt_025C_1v80 max_capacitance: conb_1 HI 1903.80 fF, conb_1 LO 2046.80 fF, macro_sparecell LO 1894.80 fF
- hd tt_025C_1v80 max_transition: conb_1 HI 1000.0 ps, conb_1 LO 1000.0 ps, macro_sparecell LO 1000.0 ps
- hd ss_n40C_1v44 max_capacitance: conb_1 HI 2059.60 fF, conb_1 LO 2221.30 fF, macro_sparecell LO 2066.00 fF
- hd ss_n40C_1v44 max_transition: conb_1 HI 1000.0 ps, conb_1 LO 1000.0 ps, macro_sparecell LO 1000.0 ps
- hd ff_100C_1v95 max_capacitance: conb_1 HI 1789.90 fF, conb_1 LO 1921.00 fF, macro_sparecell LO 1777.40 fF
- hd ff_100C_1v95 max_transition: conb_1 HI 1000.0 ps, conb_1 LO 1000.0 ps, macro_sparecell LO 1000.0 ps
- hdll tt_025C_1v80 max_capacitance: conb_1 HI 1903.80 fF, conb_1 LO 2046.80 fF
- hdll tt_025C_1v80 max_transition: conb_1 HI 1000.0 ps, conb_1 LO 1000.0 ps
- hdll ss_n40C_1v44 max_capacitance: conb_1 HI 2059.60 fF, conb_1 LO 2221.30 fF
- hdll ss_n40C_1v44 max_transition: conb_1 HI 1000.0 ps, conb_1 LO 1000.0 ps
- hdll ff_100C_1v95 max_capacitance: conb_1 HI 1789.90 fF, conb_1 LO 1921.00 fF
- hdll ff_100C_1v95 max_transition: conb_1 HI 1000.0 ps, conb_1 LO 1000.0 ps

**the rule over 5% from the shipped limit** (60 pin limits):

- hd tt_025C_1v80 max_capacitance: a221oi_1 Y 54.94 fF (rule 45.74 fF), a221oi_2 Y 96.14 fF (rule 80.96 fF), a221oi_4 Y 166.64 fF (rule 138.82 fF), a222oi_1 Y 65.93 fF (rule 43.32 fF), a22oi_1 Y 88.82 fF (rule 69.55 fF), a22oi_2 Y 170.30 fF (rule 124.68 fF), a22oi_4 Y 293.89 fF (rule 217.91 fF), a32oi_1 Y 85.15 fF (rule 66.85 fF), a32oi_2 Y 155.65 fF (rule 116.90 fF), a32oi_4 Y 251.78 fF (rule 191.08 fF), buf_12 X 5000.00 fF (rule 1373.61 fF), buf_16 X 5000.00 fF (rule 1481.10 fF), buf_8 X 5000.00 fF (rule 964.14 fF)
- hd tt_025C_1v80 max_transition: a221oi_1 Y 1751.7 ps (rule 1500.0 ps), a221oi_2 Y 1738.0 ps (rule 1500.0 ps), a221oi_4 Y 1760.3 ps (rule 1500.0 ps), a222oi_1 Y 2135.5 ps (rule 1500.0 ps), a22oi_1 Y 1861.2 ps (rule 1500.0 ps), a22oi_2 Y 1955.2 ps (rule 1500.0 ps), a22oi_4 Y 1933.0 ps (rule 1500.0 ps), a32oi_1 Y 1864.3 ps (rule 1500.0 ps), a32oi_2 Y 1919.0 ps (rule 1500.0 ps), a32oi_4 Y 1915.6 ps (rule 1500.0 ps), buf_12 X 5398.8 ps (rule 1501.3 ps), buf_16 X 5007.3 ps (rule 1500.0 ps), buf_8 X 7652.2 ps (rule 1500.0 ps)
- hd ss_n40C_1v44 max_capacitance: a221oi_1 Y 54.18 fF (rule 43.78 fF), a221oi_2 Y 96.14 fF (rule 78.68 fF), a221oi_4 Y 164.04 fF (rule 134.57 fF), a222oi_1 Y 63.33 fF (rule 43.07 fF), a22oi_1 Y 95.38 fF (rule 74.33 fF), a22oi_2 Y 167.86 fF (rule 127.02 fF), a22oi_4 Y 257.88 fF (rule 200.83 fF), a32oi_1 Y 78.59 fF (rule 64.09 fF), a32oi_2 Y 137.34 fF (rule 108.04 fF), a32oi_4 Y 237.28 fF (rule 187.88 fF), buf_12 X 5000.00 fF (rule 1361.07 fF), buf_16 X 5000.00 fF (rule 1636.38 fF), buf_8 X 5000.00 fF (rule 975.49 fF), fahcin_1 COUT 62.57 fF (rule 56.46 fF)
- hd ss_n40C_1v44 max_transition: a221oi_1 Y 6071.8 ps (rule 5000.0 ps), a221oi_2 Y 6036.4 ps (rule 5000.0 ps), a221oi_4 Y 6013.9 ps (rule 5000.3 ps), a222oi_1 Y 7135.4 ps (rule 5004.3 ps), a22oi_1 Y 6339.2 ps (rule 5000.0 ps), a22oi_2 Y 6517.6 ps (rule 5000.0 ps), a22oi_4 Y 6358.1 ps (rule 5000.0 ps), a32oi_1 Y 6079.6 ps (rule 5000.0 ps), a32oi_2 Y 6284.5 ps (rule 5000.0 ps), a32oi_4 Y 6238.7 ps (rule 5000.0 ps), buf_12 X 18261.6 ps (rule 5022.5 ps), buf_16 X 15135.2 ps (rule 5000.0 ps), buf_8 X 25567.9 ps (rule 5023.5 ps), fahcin_1 COUT 5534.4 ps (rule 5013.7 ps)
- hd ff_100C_1v95 max_capacitance: buf_12 X 5000.00 fF (rule 1904.45 fF), buf_16 X 5000.00 fF (rule 1901.04 fF), buf_8 X 5000.00 fF (rule 1333.55 fF)
- hd ff_100C_1v95 max_transition: buf_12 X 3820.5 ps (rule 1500.0 ps), buf_16 X 3838.9 ps (rule 1500.0 ps), buf_8 X 5431.7 ps (rule 1500.0 ps)

## Ours against shipped

Our written per-cell Liberty: each limit as written, the rule on the same file's tables (the gate: within 0.1%), and the shipped limit.

| model | pin | limit | ours | basis | shipped | ours vs shipped | drift |
|---|---|---|---|---|---|---|---|
| rc a2111oi_0 | Y | max_capacitance | 20.73 fF | reached | 21.07 fF | -1.6% | 0.0003% |
| rc a2111oi_0 | Y | max_transition | 1500.0 ps | reached | 1462.2 ps | +2.6% | 0.0000% |
| rc a21oi_1 | Y | max_capacitance | 65.57 fF | reached | 74.17 fF | -11.6% | 0.0000% |
| rc a21oi_1 | Y | max_transition | 1500.0 ps | reached | 1504.7 ps | -0.3% | 0.0000% |
| rc and2_1 | X | max_capacitance | 142.94 fF | reached | 158.40 fF | -9.8% | 0.0003% |
| rc and2_1 | X | max_transition | 1500.0 ps | reached | 1510.5 ps | -0.7% | 0.0000% |
| rc and2_2 | X | max_capacitance | 284.41 fF | reached | 303.05 fF | -6.2% | 0.0001% |
| rc and2_2 | X | max_transition | 1500.0 ps | reached | 1505.8 ps | -0.4% | 0.0000% |
| rc buf_1 | X | max_capacitance | 113.87 fF | reached | 130.01 fF | -12.4% | 0.0001% |
| rc buf_1 | X | max_transition | 1500.0 ps | reached | 1506.1 ps | -0.4% | 0.0000% |
| rc buf_2 | X | max_capacitance | 286.24 fF | reached | 315.87 fF | -9.4% | 0.0001% |
| rc buf_2 | X | max_transition | 1500.0 ps | reached | 1510.4 ps | -0.7% | 0.0000% |
| rc buf_6 | X | max_capacitance | 785.53 fF | last load | 785.53 fF | +0.0% | 0.0000% |
| rc buf_6 | X | max_transition | 1453.0 ps | last load | 1503.7 ps | -3.4% | 0.0002% |
| rc clkinv_4 | Y | max_capacitance | 782.79 fF | last load | 782.79 fF | +0.0% | 0.0000% |
| rc clkinv_4 | Y | max_transition | 1479.9 ps | last load | 1499.7 ps | -1.3% | 0.0001% |
| rc clkinvlp_4 | Y | max_capacitance | 321.36 fF | last load | 321.36 fF | +0.0% | 0.0000% |
| rc clkinvlp_4 | Y | max_transition | 1453.6 ps | last load | 1496.8 ps | -2.9% | 0.0001% |
| rc dfxtp_1 | Q | max_capacitance | 143.28 fF | reached | 162.06 fF | -11.6% | 0.0003% |
| rc dfxtp_1 | Q | max_transition | 1500.2 ps | reached | 1498.0 ps | +0.1% | 0.0003% |
| rc dfxtp_2 | Q | max_capacitance | 282.23 fF | reached | 303.05 fF | -6.9% | 0.0001% |
| rc dfxtp_2 | Q | max_transition | 1500.7 ps | reached | 1503.5 ps | -0.2% | 0.0000% |
| rc inv_1 | Y | max_capacitance | 144.23 fF | reached | 181.28 fF | -20.4% | 0.0003% |
| rc inv_1 | Y | max_transition | 1500.0 ps | reached | 1498.4 ps | +0.1% | 0.0000% |
| rc inv_4 | Y | max_capacitance | 531.19 fF | reached | 563.06 fF | -5.7% | 0.0000% |
| rc inv_4 | Y | max_transition | 1500.0 ps | reached | 1500.3 ps | -0.0% | 0.0000% |
| rc mux2i_1 | Y | max_capacitance | 66.58 fF | reached | 68.67 fF | -3.1% | 0.0000% |
| rc mux2i_1 | Y | max_transition | 1500.0 ps | reached | 1458.3 ps | +2.9% | 0.0000% |
| rc nand2_1 | Y | max_capacitance | 144.02 fF | reached | 166.64 fF | -13.6% | 0.0001% |
| rc nand2_1 | Y | max_transition | 1500.0 ps | reached | 1496.4 ps | +0.2% | 0.0000% |
| rc nand2_8 | Y | max_capacitance | 933.85 fF | last load | 933.85 fF | +0.0% | 0.0000% |
| rc nand2_8 | Y | max_transition | 1364.5 ps | last load | 1496.1 ps | -8.8% | 0.0000% |
| rc nand4_1 | Y | max_capacitance | 124.52 fF | last load | 124.52 fF | +0.0% | 0.0000% |
| rc nand4_1 | Y | max_transition | 1470.9 ps | last load | 1495.5 ps | -1.7% | 0.0001% |
| rc nor3_2 | Y | max_capacitance | 85.13 fF | reached | 92.48 fF | -7.9% | 0.0000% |
| rc nor3_2 | Y | max_transition | 1500.0 ps | reached | 1491.9 ps | +0.5% | 0.0000% |
| rc o21ai_2 | Y | max_capacitance | 137.39 fF | reached | 139.17 fF | -1.3% | 0.0001% |
| rc o21ai_2 | Y | max_transition | 1500.0 ps | reached | 1499.8 ps | +0.0% | 0.0000% |
| rc xnor2_1 | Y | max_capacitance | 69.59 fF | last load | 69.59 fF | +0.0% | 0.0000% |
| rc xnor2_1 | Y | max_transition | 1469.4 ps | last load | 1489.3 ps | -1.3% | 0.0003% |
| plain a2111oi_0 | Y | max_capacitance | 21.07 fF | last load | 21.07 fF | +0.0% | 0.0000% |
| plain a2111oi_0 | Y | max_transition | 1360.5 ps | last load | 1462.2 ps | -7.0% | 0.0004% |
| plain a21oi_1 | Y | max_capacitance | 74.17 fF | last load | 74.17 fF | -0.0% | 0.0000% |
| plain a21oi_1 | Y | max_transition | 1434.6 ps | last load | 1504.7 ps | -4.7% | 0.0000% |
| plain and2_1 | X | max_capacitance | 158.40 fF | last load | 158.40 fF | +0.0% | 0.0000% |
| plain and2_1 | X | max_transition | 1475.9 ps | last load | 1510.5 ps | -2.3% | 0.0002% |
| plain and2_2 | X | max_capacitance | 303.05 fF | last load | 303.05 fF | +0.0% | 0.0000% |
| plain and2_2 | X | max_transition | 1413.4 ps | last load | 1505.8 ps | -6.1% | 0.0001% |
| plain buf_1 | X | max_capacitance | 125.37 fF | reached | 130.01 fF | -3.6% | 0.0002% |
| plain buf_1 | X | max_transition | 1500.5 ps | reached | 1506.1 ps | -0.4% | 0.0001% |
| plain buf_2 | X | max_capacitance | 315.87 fF | last load | 315.87 fF | +0.0% | 0.0000% |
| plain buf_2 | X | max_transition | 1470.6 ps | last load | 1510.4 ps | -2.6% | 0.0001% |
| plain buf_6 | X | max_capacitance | 785.53 fF | last load | 785.53 fF | +0.0% | 0.0000% |
| plain buf_6 | X | max_transition | 1220.1 ps | last load | 1503.7 ps | -18.9% | 0.0004% |
| plain clkinv_4 | Y | max_capacitance | 782.79 fF | last load | 782.79 fF | +0.0% | 0.0000% |
| plain clkinv_4 | Y | max_transition | 1286.1 ps | last load | 1499.7 ps | -14.2% | 0.0004% |
| plain clkinvlp_4 | Y | max_capacitance | 321.36 fF | last load | 321.36 fF | +0.0% | 0.0000% |
| plain clkinvlp_4 | Y | max_transition | 1330.5 ps | last load | 1496.8 ps | -11.1% | 0.0002% |
| plain dfxtp_1 | Q | max_capacitance | 161.31 fF | reached | 162.06 fF | -0.5% | 0.0003% |
| plain dfxtp_1 | Q | max_transition | 1500.4 ps | reached | 1498.0 ps | +0.2% | 0.0001% |
| plain dfxtp_2 | Q | max_capacitance | 303.05 fF | last load | 303.05 fF | +0.0% | 0.0000% |
| plain dfxtp_2 | Q | max_transition | 1409.9 ps | last load | 1503.5 ps | -6.2% | 0.0001% |
| plain inv_1 | Y | max_capacitance | 158.51 fF | reached | 181.28 fF | -12.6% | 0.0003% |
| plain inv_1 | Y | max_transition | 1500.0 ps | reached | 1498.4 ps | +0.1% | 0.0000% |
| plain inv_4 | Y | max_capacitance | 563.06 fF | last load | 563.06 fF | +0.0% | 0.0000% |
| plain inv_4 | Y | max_transition | 1329.9 ps | last load | 1500.3 ps | -11.4% | 0.0002% |
| plain mux2i_1 | Y | max_capacitance | 68.67 fF | last load | 68.67 fF | -0.0% | 0.0000% |
| plain mux2i_1 | Y | max_transition | 1355.9 ps | last load | 1458.3 ps | -7.0% | 0.0001% |
| plain nand2_1 | Y | max_capacitance | 158.55 fF | reached | 166.64 fF | -4.9% | 0.0001% |
| plain nand2_1 | Y | max_transition | 1500.0 ps | reached | 1496.4 ps | +0.2% | 0.0000% |
| plain nand2_8 | Y | max_capacitance | 933.85 fF | last load | 933.85 fF | +0.0% | 0.0000% |
| plain nand2_8 | Y | max_transition | 1134.4 ps | last load | 1496.1 ps | -24.2% | 0.0004% |
| plain nand4_1 | Y | max_capacitance | 124.52 fF | last load | 124.52 fF | +0.0% | 0.0000% |
| plain nand4_1 | Y | max_transition | 1377.7 ps | last load | 1495.5 ps | -7.9% | 0.0001% |
| plain nor3_2 | Y | max_capacitance | 92.48 fF | last load | 92.48 fF | +0.0% | 0.0000% |
| plain nor3_2 | Y | max_transition | 1369.8 ps | last load | 1491.9 ps | -8.2% | 0.0002% |
| plain o21ai_2 | Y | max_capacitance | 139.17 fF | last load | 139.17 fF | +0.0% | 0.0000% |
| plain o21ai_2 | Y | max_transition | 1357.3 ps | last load | 1499.8 ps | -9.5% | 0.0002% |
| plain xnor2_1 | Y | max_capacitance | 69.59 fF | last load | 69.59 fF | +0.0% | 0.0000% |
| plain xnor2_1 | Y | max_transition | 1357.6 ps | last load | 1489.3 ps | -8.8% | 0.0000% |

Inputs: 84 max_transition limits, 84 equal to the shipped one within 0.01% (our grids keep the shipped index's ends).

## The gate

164 written limits judged, 0 FAIL.
