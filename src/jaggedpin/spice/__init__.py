"""SPICE simulation helpers (ngspice I/O)."""
