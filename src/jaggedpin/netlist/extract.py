"""Extract a cell's layout with Magic into a C-only and a corrected R+C netlist.

Both kinds come from one Magic script (extract.tcl), run in a work folder under
build/ so no by-product lands in the kit:

* c:  `extract all; ext2spice`.  ext2spice prints every cap below 1 aF as 0 and
  drops negative caps, losing up to ~2 aF on a net (measured on fa_1); so the
  caps of c.spice are rewritten from the .ext file itself (exact, negatives kept).
  Devices (with ad/as/pd/ps) are Magic's.
* rc: `extresist all; ext2spice extresist on`.  Devices and the resistor network
  are kept, its capacitors are not, because extresist (Magic issues 550, 537)
  counts coupling caps of named nets twice, lets node caps on the R network not
  sum to the net's cap, drops internal nets' coupling caps and may emit negative
  node caps that ext2spice then drops.  Instead the C-only caps are placed on the
  R network:
  - a net's cap to the substrate is spread over that net's R-network nodes in
    proportion to extresist's own per-node caps read from the .res.ext `rnode`
    lines (negatives counted as 0; equal split when all are 0).  The .res.ext is
    used rather than the rc netlist's node caps because the latter carry the
    duplicated whole-net cap on the bare-named node (issue 550);
  - a coupling cap (negative ones too) joins the two nets' anchor nodes: the
    bare net-name node if the network has one (a port), else its heaviest node.
  So every net's total capacitance in rc equals the C-only extraction.
Ports are listed in the kit's plain-netlist order in both kinds.

Metal-resistor markers (rm1..rm5; Magic makes each a device sky130_fd_pr__res_generic_m<N>) are
shorts: the probe cells carry them on their met5 pads (probe_p_8: one, 3.02 um x 5 nm, X to X;
probec_p_8: three, X to X and the VPWR and VGND pads to their rails), the kit's SPICE netlists have
no resistor there and its CDL writes probec_p_8's as `short` (rI119 VPWR met5vpwr short).  Magic
8.3.629's extresist segfaults on them (exit -11, measured on both cells), so both runs paint every
marker as its metal (shorts_tcl; milliohms left out) and the .ext is checked to hold none.

A net only capacitors touch (no device terminal, port or resistor: an untapped well) has no DC
path, and ngspice stops on a singular matrix (lpflow_lsbuf_lh_isowell_4's w_n38_261#: 0.285 fF
to VNB, 0.049 to VPWR, 0.023 to LOWLVPWR, 0.022 to VGND, at most 3 aF to any signal net).  It is
joined to the connected net it couples to most (join_floating): its caps to supplies, AC ground
like it, become caps between supplies, and each signal net keeps its total capacitance.

The kit's plain netlist is written first, so a cell whose Magic run fails still has it.
"""
from __future__ import annotations

import re
import shutil
import signal
from collections import defaultdict
from pathlib import Path

from .. import guards, kit
from .layout import mag_path, run_magic
from .plain import plain_netlist
from .spicefile import NetlistError, Subckt, diode_units, net_capacitance, net_of, parse, read
from ..files import keep_last, worker, write_atomic

KINDS = ("plain", "c", "rc")
_TCL = Path(__file__).with_name("extract.tcl")

_METAL_RES = re.compile(r"^<< (?:rm|rmetal|rmet)([1-5]) >>$")   # Magic's metal-resistor types in a .mag
INTERNAL_PER_LAMBDA = 2   # the sky130A tech: "2 Magic internal units = 1 Lambda" (Magic's start-up log)


def netlist_path(cell: str, kind: str, build: Path | str = "build", lib: str = kit.DEFAULT_LIB) -> Path:
    """build/netlists/<lib>/<cell>.<kind>.spice"""
    if kind not in KINDS:
        raise NetlistError(f"unknown netlist kind {kind!r} (one of {KINDS})")
    return Path(build) / "netlists" / lib / f"{cell}.{kind}.spice"


def metal_resistors(mag: Path) -> list[tuple[int, tuple[int, int, int, int]]]:
    """(metal N, rect in Magic internal units) of every metal-resistor marker painted in a .mag file.
    The file's magscale n d says one of its units is n/d lambda."""
    text = mag.read_text()
    scale = re.search(r"^magscale\s+(\d+)\s+(\d+)", text, re.MULTILINE)
    num, den = (int(scale.group(1)), int(scale.group(2))) if scale else (1, 1)
    out, layer = [], None
    for line in text.splitlines():
        if line.startswith("<<"):
            m = _METAL_RES.match(line.strip())
            layer = int(m.group(1)) if m else None
        elif layer is not None and line.startswith("rect "):
            vals = [int(v) * num * INTERNAL_PER_LAMBDA for v in line.split()[1:5]]
            if any(v % den for v in vals):
                raise NetlistError(f"{mag}: metal resistor {line!r} is off Magic's internal grid")
            out.append((layer, tuple(v // den for v in vals)))
    return out


def shorts_tcl(rects: list[tuple[int, tuple[int, int, int, int]]]) -> str:
    """Magic commands painting each metal-resistor marker as its metal (module docstring: why)."""
    if not rects:
        return ""
    lines = ["snap internal"]
    for n, (x0, y0, x1, y1) in rects:
        lines += [f"box values {x0} {y0} {x1} {y1}", f"paint metal{n}"]
    return "\n".join(lines + ["snap lambda"])


def _run_magic(cell: str, lib: str, work: Path, rc: bool) -> Subckt:
    """Run extract.tcl for one kind in `work`; return Magic's netlist."""
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    out = work / "magic.spice"
    script = _TCL.read_text()
    shorts = shorts_tcl(metal_resistors(mag_path(cell, lib)))
    for k, v in {"@MAGDIR@": str(mag_path(cell, lib).parent), "@CELL@": cell, "@SHORTS@": shorts,
                 "@WORK@": str(work.resolve()), "@OUT@": str(out.resolve()), "@RC@": str(int(rc))}.items():
        script = script.replace(k, v)
    (work / "extract.tcl").write_text(script)
    code, tail = run_magic(work, "extract.tcl", guards.MAGIC_EXTRACT_S)
    if code != 0 or not out.is_file():
        how = f"killed by {signal.Signals(-code).name}" if code < 0 else f"exit {code}"
        raise NetlistError(f"cell {cell}: Magic {'R+C' if rc else 'C'} extraction failed "
                           f"({how}, see {work}/magic.log):\n{tail}")
    if shorts and re.search(r"^device \S+ sky130_fd_pr__res_generic_m", (work / f"{cell}.ext").read_text(), re.MULTILINE):
        raise NetlistError(f"cell {cell}: metal resistors left in {work / (cell + '.ext')} after painting them "
                           f"as metal (jaggedpin.netlist.extract)")
    return parse(out.read_text(), cell)


def ext_caps(ext: Path, names: set[str]) -> tuple[str, list[tuple[str, str, float]]]:
    """Substrate net and all caps (farads, exact) of a flat .ext file.

    Node caps become (net, substrate, C); names are mapped through `equiv`
    lines onto the spelling found in `names` (the C-only netlist's nodes).
    """
    sub, caps, alias = None, [], {}
    lines = [l.split() for l in ext.read_text().splitlines()]
    q = lambda s: s.strip('"')
    for t in lines:
        if t and t[0] == "equiv":
            a, b = q(t[1]), q(t[2])
            keep = a if a in names or b not in names else b
            alias[a] = alias[b] = keep
        elif t and t[0] == "substrate":
            sub = q(t[1])
    name = lambda s: alias.get(s, s)
    if sub is None:
        raise NetlistError(f"{ext}: no substrate line")
    for t in lines:
        if t and t[0] == "node" and float(t[3]) != 0:
            caps.append((name(q(t[1])), name(sub), float(t[3]) * 1e-18))
        elif t and t[0] == "cap" and float(t[3]) != 0:
            caps.append((name(q(t[1])), name(q(t[2])), float(t[3]) * 1e-18))
    return name(sub), caps


def join_floating(caps, connected: set[str]) -> tuple[list[tuple[str, str, float]], dict[str, str]]:
    """Caps with every floating net (one no device, port or resistor touches: net_of(name) not in
    `connected`) renamed to the connected net it has the largest capacitance to; a cap between a
    floating net and the net it joins is dropped.  Returns the caps and {floating: joined to}."""
    floating = {n for a, b, _ in caps for n in (a, b) if net_of(n) not in connected}
    to: dict[str, str] = {}
    for f in sorted(floating):
        weight: dict[str, float] = defaultdict(float)
        for a, b, v in caps:
            if f in (a, b) and (b if a == f else a) not in floating:
                weight[b if a == f else a] += abs(v)
        if not weight:
            raise NetlistError(f"floating net {f} has no capacitance to a connected net")
        to[f] = max(sorted(weight), key=lambda n: weight[n])
    out = [(to.get(a, a), to.get(b, b), v) for a, b, v in caps if not (a in to or b in to) or to.get(a, a) != to.get(b, b)]
    return out, to


def rnode_caps(res_ext: Path) -> dict[str, float]:
    """extresist's own per-node caps (farads) from the .res.ext rnode lines."""
    out: dict[str, float] = defaultdict(float)
    for l in res_ext.read_text().splitlines():
        t = l.split()
        if t and t[0] == "rnode":
            out[t[1].strip('"')] += float(t[3]) * 1e-18
    return out


def _fmt(c: float) -> str:
    return f"{c * 1e15:.9g}f"


def _write(path: Path, sub: Subckt, ports: list[str], elements: list[str], caps, source: str) -> None:
    lines = [f"* {sub.name}: {source}", f".subckt {sub.name} {' '.join(ports)}"]
    lines += elements
    lines += [f"C{i} {a} {b} {_fmt(v)}" for i, (a, b, v) in enumerate(caps)]
    lines += [".ends", ""]
    write_atomic(path, "\n".join(lines))


def _ports(cell: str, magic: Subckt, plain: Subckt) -> list[str]:
    if sorted(magic.ports) != sorted(plain.ports):
        raise NetlistError(f"cell {cell}: Magic ports {magic.ports} differ from the kit's {plain.ports}")
    return plain.ports


def place_caps(rc: Subckt, caps, sub: str, weights: dict[str, float]) -> list[tuple[str, str, float]]:
    """Put net-to-net caps on the R+C nodes (see module docstring); returns (node, node, F)."""
    nodes = defaultdict(list)
    for n in sorted(rc.nodes()):
        nodes[net_of(n)].append(n)

    def net_nodes(net):
        return nodes.setdefault(net_of(net), [net])  # a net without devices keeps one node

    def anchor(net):
        ns = net_nodes(net)
        bare = [n for n in ns if n.rstrip("#") == net_of(net)]
        return bare[0] if bare else max(ns, key=lambda n: (max(weights.get(n, 0), 0), n))

    out: dict[tuple[str, str], float] = defaultdict(float)
    for a, b, v in caps:
        if a == sub:
            a, b = b, a
        if b == sub:
            ns = net_nodes(a)
            w = [max(weights.get(n, 0.0), 0.0) for n in ns]
            tot = sum(w)
            for n, wn in zip(ns, w):
                out[(n, anchor(sub))] += v * (wn / tot if tot > 0 else 1 / len(ns))
        else:
            out[(anchor(a), anchor(b))] += v
    return [(a, b, v) for (a, b), v in out.items() if v != 0]


def write_plain(cell: str, outdir: Path | str, lib: str = kit.DEFAULT_LIB) -> Path:
    """Only the kit's netlist (the plain kind needs no Magic run), as extract writes it."""
    path = Path(outdir) / f"{cell}.plain.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    write_atomic(path, plain_netlist(cell, lib))
    return path


def extract(cell: str, outdir: Path | str | None = None, lib: str = kit.DEFAULT_LIB) -> dict[str, Path]:
    """Write <cell>.plain/.c/.rc.spice into outdir (default build/netlists/<lib>/)."""
    outdir = Path(outdir) if outdir is not None else netlist_path(cell, "plain", lib=lib).parent
    plain_text = plain_netlist(cell, lib)
    plain = parse(plain_text, cell)
    mag_path(cell, lib)  # a clear KitError when the cell has no layout
    outdir.mkdir(parents=True, exist_ok=True)
    paths = {k: outdir / f"{cell}.{k}.spice" for k in KINDS}
    write_atomic(paths["plain"], plain_text)   # before Magic: the plain kind does not need it
    # a work folder per worker: two jobs may extract the same cell at once (make -j, pools)
    work = outdir / "work" / cell / worker()
    c = _run_magic(cell, lib, work / "c", rc=False)
    rc = _run_magic(cell, lib, work / "rc", rc=True)

    sub, caps = ext_caps(work / "c" / f"{cell}.ext", c.nodes())
    caps, _ = join_floating(caps, {net_of(n) for d in c.devices for n in d.nodes} | {net_of(n) for n in c.ports}
                            | {net_of(n) for e in c.resistors for n in (e.a, e.b)})
    cnets = {net_of(n) for n in c.nodes()} | {net_of(a) for a, b, _ in caps} | {net_of(b) for a, b, _ in caps}
    stray = sorted({net_of(n) for n in rc.nodes()} - cnets)
    if stray:
        raise NetlistError(f"cell {cell}: R+C nets {stray} not in the C-only extraction")

    _write(paths["c"], c, _ports(cell, c, plain), [diode_units(d.line) for d in c.devices], caps,
           "Magic C-only extraction; caps exact from the .ext (aF), negatives kept")
    weights = rnode_caps(work / "rc" / f"{cell}.res.ext")
    _write(paths["rc"], rc, _ports(cell, rc, plain),
           [diode_units(d.line) for d in rc.devices] + [r.line for r in rc.resistors],
           place_caps(rc, caps, sub, weights),
           "Magic extresist R network + C-only caps placed on it (jaggedpin.netlist.extract)")
    keep_last(work)     # the good run's by-products (.ext, logs) as work/<cell>/last; a failed run keeps its own
    return paths


def summary(cell: str, lib: str = kit.DEFAULT_LIB, build: Path | str = "build") -> dict:
    """Per kind: device, R and C counts and total capacitance (F) per port."""
    paths = {k: netlist_path(cell, k, build, lib) for k in KINDS}
    if not all(p.is_file() for p in paths.values()):
        paths = extract(cell, paths["plain"].parent, lib)
    out = {}
    for k, p in paths.items():
        s, cap = read(p), net_capacitance(p)
        out[k] = {"devices": len(s.devices), "R": len(s.resistors), "C": len(s.caps),
                  "pin_cap": {port: cap.get(net_of(port), 0.0) for port in s.ports}}
    return out
