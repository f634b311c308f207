"""Studies: effort, elmore, path (+ sdf, spef, corners), corners, twins, causes, bench, netlists.

Each uses public names of the core only and reads other studies' files, never their modules;
nothing in the core imports a study (tests/test_layering.py enforces both).  common.py holds the
few helpers two studies share; it is not a study and imports none.
"""
