# Setup and hold: the push-out criterion

`jaggedpin constraints` writes this file; this one by `make constraints`, 2026-12-18 (1070 s), sky130_fd_sc_hd tt_025C_1v80, the rc netlists of dfxbp_1, dfxbp_2, dfxtp_1, dfxtp_2, dfxtp_4. Every figure is from that run's ngspice searches (arcs/constraint.py: a search on the data-to-clock offset to 1 ps, the output loaded with the first load of its clock-to-output grid; the other outputs unloaded).

A run passes a criterion when the output captures the data with a clock-to-output delay at most that many percent over its reference (the data settled far from the clock edge) and keeps the level (within 10% of vdd after its crossing). Our tables use 10%, the shipped libraries' `violation_delay_degrade_pct`. Each value below is at the shipped grid's points (3 x 3 per table); the shipped tables are another characterisation, not a reference.

| cell | group | table | vs shipped at 5% (ps) | vs shipped at 10% (ps) | vs shipped at 20% (ps) | closest | 10% -> 5% (ps) | 10% -> 20% (ps) |
|---|---|---|---|---|---|---|---|---|
| dfxtp_1 | setup_rising | rise_constraint | 49.3 | 26.8 | 8.0 | 20% | 15.6 | -19.6 |
| dfxtp_1 | setup_rising | fall_constraint | 35.5 | 24.9 | 18.3 | 20% | 10.5 | -8.2 |
| dfxtp_1 | hold_rising | rise_constraint | 10.3 | 12.5 | 9.8 | 20% | 2.3 | -1.5 |
| dfxtp_1 | hold_rising | fall_constraint | 39.7 | 12.7 | 22.4 | 10% | 33.5 | -26.0 |
| dfxtp_2 | setup_rising | rise_constraint | 40.9 | 18.4 | 9.2 | 20% | 15.6 | -19.6 |
| dfxtp_2 | setup_rising | fall_constraint | 35.5 | 24.9 | 18.3 | 20% | 10.4 | -7.7 |
| dfxtp_2 | hold_rising | rise_constraint | 10.3 | 12.4 | 9.4 | 20% | 2.3 | -1.5 |
| dfxtp_2 | hold_rising | fall_constraint | 30.5 | 10.7 | 27.3 | 10% | 33.0 | -26.0 |
| dfxtp_4 | setup_rising | rise_constraint | 39.0 | 16.7 | 10.6 | 20% | 17.3 | -20.3 |
| dfxtp_4 | setup_rising | fall_constraint | 32.1 | 23.5 | 17.8 | 20% | 9.3 | -7.7 |
| dfxtp_4 | hold_rising | rise_constraint | 10.2 | 9.6 | 11.1 | 10% | 2.3 | -2.1 |
| dfxtp_4 | hold_rising | fall_constraint | 25.0 | 8.2 | 30.4 | 10% | 31.2 | -26.2 |
| dfxbp_1 | setup_rising | rise_constraint | 44.0 | 21.4 | 10.5 | 20% | 16.2 | -19.6 |
| dfxbp_1 | setup_rising | fall_constraint | 36.7 | 26.2 | 19.5 | 20% | 10.4 | -7.7 |
| dfxbp_1 | hold_rising | rise_constraint | 10.3 | 11.9 | 10.1 | 20% | 2.2 | -2.2 |
| dfxbp_1 | hold_rising | fall_constraint | 33.2 | 12.0 | 25.8 | 10% | 33.5 | -26.0 |
| dfxbp_2 | setup_rising | rise_constraint | 40.4 | 18.4 | 9.2 | 20% | 16.2 | -19.6 |
| dfxbp_2 | setup_rising | fall_constraint | 34.5 | 24.0 | 17.3 | 20% | 9.9 | -7.7 |
| dfxbp_2 | hold_rising | rise_constraint | 10.3 | 11.9 | 9.4 | 20% | 2.2 | -2.2 |
| dfxbp_2 | hold_rising | fall_constraint | 29.9 | 11.2 | 27.0 | 10% | 33.0 | -26.0 |

Closest to the shipped tables (median |difference| per table): 20% in 14 of 20 tables, 10% in 6 of 20 tables.

The 10% values here and the characterised Liberty's at the same points differ by at most 0.00 ps (the same bisection, from the same ends, on the same points).
