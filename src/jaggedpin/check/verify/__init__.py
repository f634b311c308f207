"""The verification stage: a Liberty file against direct transistor-level runs, every entry type we write.

Independent of the characterisation: its own deck template (verify.sp), the unreduced extracted netlist,
the stimulus from the Liberty file under test (thresholds, slew derate, voltage_map, nom_temperature
read from that file's own header), its own crossing and slew measurement (wave.py).  It shares with the
characterisation the ngspice runner (sim.runner: launch, error lines, plot markers), the raw reader and
the kit's model section cut to the netlist's transistors (sim.models).

bench: one session's deck; wave: crossings; points: where it looks; timing: combinational and
three-state groups; sequential: a flip-flop's; entries: function, three_state, timing_sense,
timing_type, limits; cell: one cell end to end, the rows `jaggedpin compare` judges.
"""
