"""Planted faults, each made on a copy: the checks must catch every one on the arc it hits.

Liberty faults edit our writer's text (its layout is known: one attribute per line, timing
groups opened by `timing () {`); the netlist fault edits one transistor's l= in a copy.
"""
from __future__ import annotations

import re
from pathlib import Path

from .netlist import spicefile


class FaultError(Exception):
    """The fault cannot be planted where asked (no such cell, arc or device)."""


def _timing_group_span(text: str, cell: str, related_pin: str, timing_sense: str | None = None) -> tuple[int, int]:
    """Character span of the first timing group of `cell` with that related_pin (and sense)."""
    c = text.find(f'cell ("{cell}")')
    if c < 0:
        raise FaultError(f"no cell {cell} in the library text")
    for m in re.finditer(r"timing \(\) \{", text[c:]):
        start = c + m.start()
        end = _group_end(text, start)
        body = text[start:end]
        if f'related_pin : "{related_pin}";' in body and (timing_sense is None or
                                                          f"timing_sense : {timing_sense};" in body):
            return start, end
    raise FaultError(f"{cell}: no timing group for related_pin {related_pin} {timing_sense or ''}")


def _group_end(text: str, start: int) -> int:
    depth = 0
    for k in range(text.index("{", start), len(text)):
        if text[k] == "{":
            depth += 1
        elif text[k] == "}":
            depth -= 1
            if depth == 0:
                return k + 1
    raise FaultError("unbalanced braces in the library text")


def swap_rise_fall(text: str, cell: str, related_pin: str, timing_sense: str | None = None) -> str:
    """Swap cell_rise<->cell_fall and rise_transition<->fall_transition in one timing group."""
    a, b = _timing_group_span(text, cell, related_pin, timing_sense)
    body = text[a:b]
    swap = {"cell_rise": "cell_fall", "cell_fall": "cell_rise",
            "rise_transition": "fall_transition", "fall_transition": "rise_transition"}
    body = re.sub(r"\b(cell_rise|cell_fall|rise_transition|fall_transition)\b", lambda m: swap[m.group(1)], body)
    return text[:a] + body + text[b:]


def flip_timing_sense(text: str, cell: str, related_pin: str, timing_sense: str | None = None) -> str:
    """positive_unate <-> negative_unate in one timing group."""
    a, b = _timing_group_span(text, cell, related_pin, timing_sense)
    body = text[a:b]
    flip = {"positive_unate": "negative_unate", "negative_unate": "positive_unate"}
    body, n = re.subn(r"timing_sense : (positive_unate|negative_unate);",
                      lambda m: f"timing_sense : {flip[m.group(1)]};", body)
    if n != 1:
        raise FaultError(f"{cell} {related_pin}: no unate timing_sense to flip")
    return text[:a] + body + text[b:]


def unit_off_by_1000(text: str, attribute: str) -> str:
    """capacitive_load_unit (1, pf) -> (1, ff), or time_unit "1ns" -> "1ps": every value it
    scales is then read 1000 times too small."""
    if attribute == "capacitive_load_unit":
        new, n = re.subn(r"capacitive_load_unit \(1, pf\);", "capacitive_load_unit (1, ff);", text)
    elif attribute == "time_unit":
        new, n = re.subn(r'time_unit : "1ns";', 'time_unit : "1ps";', text)
    else:
        raise FaultError(f"no unit fault for {attribute}")
    if n != 1:
        raise FaultError(f"{attribute} not found in the form this fault edits")
    return new


def double_length(netlist_text: str, device: str) -> str:
    """A copy of a netlist with one transistor's channel length doubled."""
    out, done = [], False
    for line in netlist_text.splitlines():
        tok = line.split()
        if tok and tok[0] == device:
            m = re.search(r"\bl=(\S+)", line)
            if not m:
                raise FaultError(f"device {device} has no l=")
            line = line[:m.start(1)] + f"{2 * spicefile.value(m.group(1)):.6g}" + line[m.end(1):]
            done = True
        out.append(line)
    if not done:
        raise FaultError(f"no device {device} in the netlist")
    return "\n".join(out) + "\n"


def write(path: Path, text: str) -> Path:
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path
