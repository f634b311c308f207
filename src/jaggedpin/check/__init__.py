"""Checks of the written Liberty: against the shipped tables (compare), against direct ngspice runs at
points no table saw (playback), and the tools that read Liberty (OpenSTA, Yosys).  The faults the
checks must catch are planted by the tests, on copies (tests/plant.py, tests/faults/)."""
