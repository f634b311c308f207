"""The kit's ngspice model section, loaded with only the transistor models a cell uses.

libs.tech/ngspice/sky130.lib.spice takes 14-18 s to load because a section pulls in every
device of the kit.  This module writes (under build/) a file of `.include`s that follows the section
line by line but leaves out the transistor model files of devices the netlist does not use.
The kit's files are read where they lie; only the list of includes is ours.  Results are
bit-identical to loading the whole section (tests/test_sim.py).

The R and C device models (sky130_fd_pr__model__r+c.model.spice) are left out too when the cell uses
none of them, and with them parameters/typical.spice, whose 8909 capacitance parameters only that
file reads (measured: of the subset's 2.0 s of load, 1.6 s are that parameter file).

A device may be defined in another device's file: the binned section defines the flip-flops'
sky130_fd_pr__special_nfet_01v8 (0.36/0.15 um) in sky130_fd_pr__nfet_01v8's model file, as a wrapper of
nfet_01v8 (the kit's combined library has a model of its own; only the binned one is loaded, README).
Such a host file is kept when a used device has no file of its own.
"""
from __future__ import annotations

import hashlib
import os
import re
from functools import lru_cache
from pathlib import Path

from .. import kit, paths
from ..files import write_atomic

_INCLUDE = re.compile(r'^\s*\.include\s+"?([^"\s]+)"?', re.IGNORECASE)
# a transistor model file of the kit: sky130_fd_pr__<device>__<corner>.pm3.spice, .corner.spice, ...
_FET_FILE = re.compile(r"^(sky130_fd_pr__\w*fet\w*?)(__|\.pm3)")
# the R and C device models and the parameter file only they read
_RC_MODELS = "sky130_fd_pr__model__r+c.model.spice"
_RC_PARAMS = ("parameters", "typical.spice")
_DEFINES = re.compile(r"^\s*\.(?:subckt|model)\s+(\S+)", re.IGNORECASE | re.MULTILINE)


def section_lines(lib: Path, section: str) -> list[str]:
    """The lines of `.lib <section>` ... `.endl` in a model library."""
    out, inside = [], False
    for line in lib.read_text().splitlines():
        s = line.strip().lower()
        if s.startswith(".lib ") and s.split()[1:2] == [section.lower()]:
            inside = True
            continue
        if inside and s.startswith(".endl"):
            return out
        if inside:
            out.append(line)
    raise kit.KitError(f"no section {section} in {lib}")


def rc_models_used(path: Path, used: set[str]) -> bool:
    """Does the cell use a device that the kit's R and C model file defines?"""
    return bool({m.lower() for m in used} & _defined(path))


def _expand(lines: list[str], base: Path, used: set[str], depth: int, found: set[str] | None = None,
            files: dict[str, list[Path]] | None = None) -> list[str]:
    out = []
    found = found if found is not None else set()
    files = files if files is not None else {}
    for line in lines:
        m = _INCLUDE.match(line)
        if not m:
            out.append(line)
            continue
        path = Path(os.path.normpath(base / m.group(1)))
        fet = _FET_FILE.match(path.name)
        if fet:
            files.setdefault(fet.group(1), []).append(path)   # every transistor file of the section, kept or not
        if fet and fet.group(1) not in used:
            continue   # a transistor the cell does not use
        if fet:
            found.add(fet.group(1))
        if path.name == _RC_MODELS and not rc_models_used(path, used):
            continue   # no resistor or capacitor device of the kit in the cell
        if path.parts[-2:] == _RC_PARAMS and not rc_models_used(path.parent.parent / _RC_MODELS, used):
            continue   # read by the R and C models only
        if depth > 0 and not fet and path.suffix == ".spice" and _has_includes(path):
            out.append(f"* from {path}")
            out += _expand(path.read_text().splitlines(), path.parent, used, depth - 1, found, files)
        else:
            out.append(f'.include "{path}"')
    return out


@lru_cache(maxsize=None)
def _defined(path: Path) -> frozenset[str]:
    """The subckt and model names a kit model file defines (lower case)."""
    return frozenset(d.lower() for d in _DEFINES.findall(path.read_text()))


def _has_includes(path: Path) -> bool:
    """Does the file include a transistor model file or the R and C models (to be expanded inline)?"""
    for line in path.read_text().splitlines():
        m = _INCLUDE.match(line)
        if m and (_FET_FILE.match(Path(m.group(1)).name) or Path(m.group(1)).name == _RC_MODELS):
            return True
    return False


def subset_library(section: str, models: set[str], build: Path | str | None = None) -> Path:
    """A model file for `section` holding only the transistor models in `models` (and all else the
    section defines); written once under build/models/ and reused."""
    lib = kit.model_lib()
    found: set[str] = set()
    files: dict[str, list[Path]] = {}
    body = _expand(section_lines(lib, section), lib.parent, set(models), depth=2, found=found, files=files)
    missing = sorted(m for m in models if "fet" in m and m not in found)
    hosts = {dev: p for m in missing for dev, paths_ in files.items() for p in paths_ if m.lower() in _defined(p)}
    if hosts:   # a device defined in another device's file: the flip-flops' special_nfet_01v8 (module doc)
        if set(hosts) - set(models):
            body = _expand(section_lines(lib, section), lib.parent, set(models) | set(hosts), depth=2)
        missing = [m for m in missing if not any(m.lower() in _defined(p) for p in hosts.values())]
    if missing:
        raise kit.KitError(f"the model library {lib} section {section} defines no {', '.join(missing)}: "
                           f"a cell using it cannot be simulated with these models")
    text = (f"* jaggedpin: {lib} section {section}, transistor models limited to "
            f"{', '.join(sorted(models))}\n" + "\n".join(body) + "\n")
    key = hashlib.sha256(text.encode()).hexdigest()[:12]
    path = paths.models_dir(build) / f"{section}.{key}.spice"
    if not path.is_file():
        write_atomic(path, text)
    return path.resolve()
