# Setup and hold: the push-out criterion

`jaggedpin constraints` writes this file; this one by `make constraints`, 2026-12-17 (903 s), sky130_fd_sc_hd tt_025C_1v80, the rc netlists of dfxbp_1, dfxbp_2, dfxtp_1, dfxtp_2, dfxtp_4. Every figure is from that run's ngspice searches (arcs/constraint.py: a search on the data-to-clock offset to 1 ps, the output loaded with the first load of its clock-to-output grid; the other outputs unloaded).

A run passes a criterion when the output captures the data with a clock-to-output delay at most that many percent over its reference (the data settled far from the clock edge) and keeps the level (within 10% of vdd after its crossing). Our tables use 10%, the shipped libraries' `violation_delay_degrade_pct`. Each value below is at the shipped grid's points (3 x 3 per table); the shipped tables are another characterisation, not a reference.

| cell | group | table | vs shipped at 5% (ps) | vs shipped at 10% (ps) | vs shipped at 20% (ps) | closest | 10% -> 5% (ps) | 10% -> 20% (ps) |
|---|---|---|---|---|---|---|---|---|
| dfxtp_1 | setup_rising | rise_constraint | 49.1 | 26.4 | 7.7 | 20% | 15.8 | -20.1 |
| dfxtp_1 | setup_rising | fall_constraint | 35.2 | 24.8 | 18.3 | 20% | 10.2 | -8.0 |
| dfxtp_1 | hold_rising | rise_constraint | 10.8 | 12.5 | 9.8 | 20% | 2.0 | -2.0 |
| dfxtp_1 | hold_rising | fall_constraint | 39.4 | 13.0 | 21.8 | 10% | 34.2 | -25.8 |
| dfxtp_2 | setup_rising | rise_constraint | 40.8 | 18.9 | 9.3 | 20% | 16.0 | -20.2 |
| dfxtp_2 | setup_rising | fall_constraint | 35.2 | 24.5 | 18.1 | 20% | 10.7 | -8.0 |
| dfxtp_2 | hold_rising | rise_constraint | 10.7 | 12.4 | 9.4 | 20% | 2.0 | -2.0 |
| dfxtp_2 | hold_rising | fall_constraint | 31.1 | 10.6 | 27.3 | 10% | 33.9 | -25.5 |
| dfxtp_4 | setup_rising | rise_constraint | 39.3 | 16.8 | 10.1 | 20% | 17.8 | -20.6 |
| dfxtp_4 | setup_rising | fall_constraint | 32.3 | 24.0 | 17.9 | 20% | 9.3 | -7.5 |
| dfxtp_4 | hold_rising | rise_constraint | 10.5 | 9.2 | 11.1 | 10% | 2.3 | -2.1 |
| dfxtp_4 | hold_rising | fall_constraint | 25.4 | 8.6 | 30.6 | 10% | 31.3 | -25.9 |
| dfxbp_1 | setup_rising | rise_constraint | 44.0 | 21.2 | 10.4 | 20% | 16.0 | -20.3 |
| dfxbp_1 | setup_rising | fall_constraint | 36.4 | 25.6 | 19.3 | 20% | 10.6 | -7.5 |
| dfxbp_1 | hold_rising | rise_constraint | 10.7 | 12.4 | 10.1 | 20% | 1.9 | -2.0 |
| dfxbp_1 | hold_rising | fall_constraint | 33.2 | 11.8 | 25.4 | 10% | 34.0 | -26.4 |
| dfxbp_2 | setup_rising | rise_constraint | 40.1 | 18.1 | 9.6 | 20% | 16.1 | -19.9 |
| dfxbp_2 | setup_rising | fall_constraint | 35.1 | 24.1 | 17.9 | 20% | 10.2 | -7.9 |
| dfxbp_2 | hold_rising | rise_constraint | 10.7 | 12.4 | 9.4 | 20% | 1.9 | -2.1 |
| dfxbp_2 | hold_rising | fall_constraint | 30.0 | 11.5 | 26.9 | 10% | 33.6 | -26.2 |

Closest to the shipped tables (median |difference| per table): 20% in 14 of 20 tables, 10% in 6 of 20 tables.

The 10% values here and the characterised Liberty's at the same points differ by at most 0.83 ps (each is the passing end of a bracket at most 1 ps wide; the study's runs serve three criteria at once, so its brackets end elsewhere).
