"""Checks of what we wrote: against the shipped tables (compare), against direct ngspice runs at
points no table saw (playback), planted faults, and the tools that read Liberty (OpenSTA, Yosys)."""
