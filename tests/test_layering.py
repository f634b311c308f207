"""The layering the layout promises, read from the source with ast (no import is run):

- nothing in the core (every module but studies/ and cli.py) imports a study;
- no module reaches into another module's underscore names (`from x import _y`, `x._y`);
- a study imports no other study (its own package and studies/common.py excepted).

Reference: the rules of shared/STYLE.md and issue 11; the synthetic cases below show each rule fails.
"""
from __future__ import annotations

import ast
from pathlib import Path

import pytest

SRC = Path(__file__).resolve().parents[1] / "src"
PKG = SRC / "jaggedpin"


def module_name(path: Path, src: Path = SRC) -> str:
    rel = path.relative_to(src).with_suffix("")
    parts = list(rel.parts)
    if parts[-1] == "__init__":
        parts = parts[:-1]
    return ".".join(parts)


def is_package(path: Path) -> bool:
    return path.name == "__init__.py"


def resolve(importer: str, is_pkg: bool, level: int, module: str | None) -> str:
    """The absolute module named by a (possibly relative) import inside `importer`."""
    if level == 0:
        return module or ""
    base = importer.split(".")
    base = base if is_pkg else base[:-1]
    base = base[: len(base) - (level - 1)]
    return ".".join(base + ([module] if module else []))


def known_modules(src: Path = SRC) -> set[str]:
    return {module_name(p, src) for p in (src / "jaggedpin").rglob("*.py")}


def imports(path: Path, src: Path = SRC, modules: set[str] | None = None):
    """(imported module, names imported from it, aliases bound to jaggedpin modules) of one file."""
    modules = modules if modules is not None else known_modules(src)
    name = module_name(path, src)
    tree = ast.parse(path.read_text())
    found, aliases = [], {}
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            for a in node.names:
                found.append((a.name, []))
                if a.name in modules:
                    aliases[a.asname or a.name.split(".")[0]] = a.name
        elif isinstance(node, ast.ImportFrom):
            mod = resolve(name, is_package(path), node.level, node.module)
            found.append((mod, [a.name for a in node.names]))
            for a in node.names:
                sub = f"{mod}.{a.name}"
                if sub in modules:      # `from . import kit`: a module
                    found.append((sub, []))
                    aliases[a.asname or a.name] = sub
    return tree, found, aliases


def violations(src: Path = SRC) -> list[str]:
    modules = known_modules(src)
    out = []
    for path in sorted((src / "jaggedpin").rglob("*.py")):
        me = module_name(path, src)
        parts = me.split(".")
        study = parts[2] if len(parts) > 2 and parts[1] == "studies" else None
        core = parts[1:2] != ["studies"] and me != "jaggedpin.cli"
        tree, found, aliases = imports(path, src, modules)
        for mod, names in found:
            if not mod.startswith("jaggedpin"):
                continue
            mparts = mod.split(".")
            target_study = mparts[2] if len(mparts) > 2 and mparts[1] == "studies" else None
            if core and mparts[1:2] == ["studies"]:
                out.append(f"{me}: core module imports the study {mod}")
            if study and target_study and target_study not in (study, "common"):
                out.append(f"{me}: study {study} imports another study, {mod}")
            if study and mod == "jaggedpin.studies":
                for n in names:
                    if n not in (study, "common"):
                        out.append(f"{me}: study {study} imports another study, jaggedpin.studies.{n}")
            for n in names:
                if n.startswith("_") and not n.startswith("__") and mod != me:
                    out.append(f"{me}: imports the private name {n} of {mod}")
        for node in ast.walk(tree):
            if (isinstance(node, ast.Attribute) and isinstance(node.value, ast.Name)
                    and node.value.id in aliases and node.attr.startswith("_") and not node.attr.startswith("__")
                    and aliases[node.value.id] != me):
                out.append(f"{me}:{node.lineno}: uses the private name {aliases[node.value.id]}.{node.attr}")
    return out


def test_layering_holds():
    """No core module imports a study, no module uses another's private names, no study imports another."""
    bad = violations()
    assert not bad, "\n".join(bad)


def _tree(tmp_path: Path, files: dict[str, str]) -> Path:
    for rel, text in files.items():
        p = tmp_path / "jaggedpin" / rel
        p.parent.mkdir(parents=True, exist_ok=True)
        p.write_text(text)
    return tmp_path


@pytest.mark.parametrize("files,expected", [
    ({"__init__.py": "", "kit.py": "from .studies import effort\n", "studies/__init__.py": "",
      "studies/effort.py": ""}, "core module imports the study"),
    ({"__init__.py": "", "a.py": "from .b import _hidden\n", "b.py": "_hidden = 1\n"}, "private name _hidden"),
    ({"__init__.py": "", "a.py": "from . import b\nx = b._hidden\n", "b.py": "_hidden = 1\n"},
     "private name jaggedpin.b._hidden"),
    ({"__init__.py": "", "studies/__init__.py": "", "studies/path.py": "from . import effort\n",
      "studies/effort.py": ""}, "imports another study"),
    ({"__init__.py": "", "studies/__init__.py": "", "studies/path/__init__.py": "",
      "studies/path/flow.py": "from ..effort import fit\n", "studies/effort/__init__.py": "",
      "studies/effort/fit.py": ""}, "imports another study"),
])
def test_layering_check_catches(tmp_path, files, expected):
    """Each rule, broken on purpose in a small synthetic tree, is reported."""
    bad = violations(_tree(tmp_path, files))
    assert any(expected in b for b in bad), bad


def test_layering_allows_own_package_and_common(tmp_path):
    src = _tree(tmp_path, {"__init__.py": "", "model.py": "", "studies/__init__.py": "",
                           "studies/common.py": "", "studies/path/__init__.py": "from .flow import run\n",
                           "studies/path/flow.py": "from .. import common\nfrom ...model import x\nrun = 1\n"})
    assert violations(src) == []
