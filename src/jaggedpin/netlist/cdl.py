"""A cell's plain netlist from the library CDL, converted so ngspice reads it like the kit's
.spice netlists (for libraries that ship no per-cell spice, such as sky130_fd_sc_hdll).

What is converted (CDL specifics):
* `$` starts an inline comment (dropped); `*` comment lines (`*.PININFO`) dropped; `+` joined.
* `/` between an X call's nets and its cell name is dropped.
* `M<name> d g s b <model> ...` becomes `X<name> d g s b sky130_fd_pr__<model> w=.. l=..`: the
  kit's models are subcircuits named sky130_fd_pr__<device>, instanced with X.
* `m=N` (and `mult=K`) become N*K parallel devices X<name>_1..: the same device list Magic extracts
  from the layout (one device per finger), so the two can be compared device by device.
* Units: the models declare `.option scale=1u`, so w and l are written as plain numbers in um.
  A CDL value with a unit suffix (0.65u, 650n) is converted to um; a bare number is taken as um,
  as this kit's CDL writes it (w=0.65 l=0.15); anything outside 0.01-1000 um is an error.
* sa/sb/sd, area, perim, topography are dropped: the kit's .spice netlists (hd) and Magic's
  extraction carry none of them, so plain hd, plain hdll and extracted netlists stay like for like
  (with sa=sb=0 the models' LOD stress terms are off, as for every other netlist here).
Other elements (diodes, resistors to `short`) are refused with the cell named.
"""
from __future__ import annotations

import re
from functools import lru_cache
from pathlib import Path

from .spicefile import NetlistError, value

PREFIX = "sky130_fd_pr__"
_KEEP = ("w", "l")
_DROP = {"sa", "sb", "sd", "area", "perim", "topography", "nf"}


@lru_cache(maxsize=2)
def _text(path: Path, mtime: float) -> str:
    return path.read_text()


def cdl_subckt(cell: str, path: Path) -> list[str]:
    """The logical lines of `cell`'s .SUBCKT ... .ENDS block (comments dropped, '+' joined)."""
    text = _text(path, path.stat().st_mtime)
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\s.*?^\.ends\b[^\n]*", text,
                  re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not m:
        raise NetlistError(f"cell {cell}: no .SUBCKT in {path}")
    out: list[str] = []
    for raw in m.group(0).splitlines():
        s = raw.split("$", 1)[0].rstrip()
        if not s.strip() or s.lstrip().startswith("*"):
            continue
        if s.lstrip().startswith("+") and out:
            out[-1] += " " + s.lstrip()[1:].strip()
        else:
            out.append(s.strip())
    return out


def _um(cell: str, dev: str, key: str, text: str) -> float:
    if re.fullmatch(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?", text):
        v = float(text)          # bare number: um, as the kit's CDL writes it
    else:
        v = value(text) / 1e-6   # with a unit suffix: SI -> um
    if not 0.01 <= v <= 1000:
        raise NetlistError(f"cell {cell}: {dev} {key}={text} is {v:g} um, outside 0.01-1000 um")
    return v


def to_spice(cell: str, path: Path) -> str:
    """ngspice text (.subckt ... .ends) of `cell` from the CDL at `path` (see module doc)."""
    lines = cdl_subckt(cell, path)
    head = lines[0].split()
    ports = [t for t in head[2:] if "=" not in t]
    out = [f"* {cell}: from {path} (CDL converted by jaggedpin.netlist.cdl)",
           f".subckt {cell} {' '.join(ports)}"]
    for line in lines[1:]:
        tok = [t for t in line.split() if t != "/"]
        key = tok[0][0].lower()
        if tok[0].lower().startswith(".ends"):
            break
        if key == "m":
            name, nets, model = tok[0], tok[1:5], tok[5]
            if len(tok) < 6 or any("=" in t for t in tok[1:6]):
                raise NetlistError(f"cell {cell}: cannot read MOS line {line!r} in {path}")
            params, count = {}, 1
            for t in tok[6:]:
                if "=" not in t:
                    raise NetlistError(f"cell {cell}: {name}: unexpected token {t!r} in {path}")
                k, v = t.split("=", 1)
                k = k.lower()
                if k in ("m", "mult"):
                    n = float(v)
                    if n != int(n) or n < 1:
                        raise NetlistError(f"cell {cell}: {name} {k}={v} is not a positive integer")
                    count *= int(n)
                elif k in _KEEP:
                    params[k] = _um(cell, name, k, v)
                elif k not in _DROP:
                    raise NetlistError(f"cell {cell}: {name}: parameter {k} not handled ({path})")
            if set(params) != set(_KEEP):
                raise NetlistError(f"cell {cell}: {name} lacks w or l ({path})")
            model = model if model.startswith(PREFIX) else PREFIX + model
            geo = " ".join(f"{k}={params[k]:.6g}" for k in _KEEP)
            for i in range(count):
                inst = "X" + name[1:] + (f"_{i + 1}" if count > 1 else "")
                out.append(f"{inst} {' '.join(nets)} {model} {geo}")
        elif key == "x":
            out.append(" ".join(tok))
        else:
            raise NetlistError(f"cell {cell}: element {tok[0]} ({line!r}) is not converted from CDL ({path})")
    out += [".ends", ""]
    return "\n".join(out)
