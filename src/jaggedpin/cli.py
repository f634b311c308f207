"""jaggedpin command line: thin; parses arguments and calls the stages."""
from __future__ import annotations

import argparse
import os
import sys
from pathlib import Path

from . import kit


def _cells(names: list[str], lib: str) -> list[str]:
    return [n if n.startswith(lib + "__") else f"{lib}__{n}" for n in names]


def cmd_extract(a) -> None:
    from .netlist import extract
    for cell in _cells(a.cells, a.lib):
        paths = extract(cell, Path(a.build) / "netlists" / a.lib, a.lib)
        print(f"{cell}: " + ", ".join(str(p) for p in paths.values()))


def cmd_characterize(a) -> None:
    from .characterize import characterize_cell
    for cell in _cells(a.cells, a.lib):
        for kind in a.netlist:
            characterize_cell(cell, a.lib, a.corner, kind, a.build)


def cmd_merge(a) -> None:
    from .liberty.merge import merge
    out = merge(a.cells and _cells(a.cells, a.lib), a.lib, a.corner, a.netlist[0], a.build, a.output)
    print(out)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="jaggedpin", description=__doc__)
    ap.add_argument("--lib", default=kit.DEFAULT_LIB)
    ap.add_argument("--corner", default=kit.DEFAULT_CORNER)
    ap.add_argument("--build", default="build")
    sub = ap.add_subparsers(dest="cmd", required=True)
    p = sub.add_parser("extract", help="write plain, C-only and R+C netlists of cells")
    p.add_argument("cells", nargs="+")
    p.set_defaults(func=cmd_extract)
    p = sub.add_parser("characterize", help="characterise cells into per-cell Liberty files")
    p.add_argument("cells", nargs="+")
    p.add_argument("--netlist", nargs="+", default=["rc"], choices=["rc", "plain", "c"])
    p.set_defaults(func=cmd_characterize)
    p = sub.add_parser("merge", help="merge per-cell Liberty files into one library")
    p.add_argument("cells", nargs="*")
    p.add_argument("--netlist", nargs=1, default=["rc"], choices=["rc", "plain", "c"])
    p.add_argument("-o", "--output")
    p.set_defaults(func=cmd_merge)
    a = ap.parse_args(argv)
    os.environ["JAGGEDPIN_BUILD"] = a.build
    try:
        a.func(a)
    except Exception as e:  # every stage raises its own error naming what is wrong
        from .characterize import CharacterizeError
        from .netlist import NetlistError
        from .spice.ngspice import SimulationError
        if isinstance(e, (kit.KitError, CharacterizeError, NetlistError, SimulationError)):
            print(f"jaggedpin: error: {e}", file=sys.stderr)
            return 2
        raise
    return 0


if __name__ == "__main__":
    sys.exit(main())
