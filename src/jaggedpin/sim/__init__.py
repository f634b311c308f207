"""Decks, the one ngspice runner, our raw reader, model subsets and multi-cell benches."""
