"""Waveforms: measurement (crossings, delay, transition, charge), stimuli (ramps, pulses), and the
bisection search constraint measurements need.  Pure NumPy; thresholds come from the header."""
