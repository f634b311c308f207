"""The layering the layout promises, read from the source with ast (no import is run):

- nothing in the core (every module but studies/ and cli.py) imports a study;
- no module reaches into another module's underscore names (`from x import _y`, `x._y`);
- a study imports no other study (its own package and studies/common.py excepted).

Reference: the rules of shared/STYLE.md and issue 11; the synthetic cases below show each rule fails.
"""
from __future__ import annotations

import ast
import re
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


# --- no fault machinery in the product --------------------------------------------------------------
#
# A bug planted to show that a check catches it is a patch the tests apply to a copy of src/
# (tests/faults/), and a fault in data is made by test code on a copy (tests/plant.py): src/ holds no
# code that plants a fault, and no environment variable changes what a gate judges by.

# every environment variable src/ reads, and what it sets: where things are, never what is judged
ENVIRONMENT = {"JAGGEDPIN_BUILD": "the build folder (paths.build_dir; the CLI's --build sets it)",
               "PDK_ROOT": "where the kits are (kit.pdk_root)"}
# the one module that names planted faults without planting any: it lists the faults the open issues
# ask for that no test plants yet (GAPS.md's notbuilt/fault rows), read from tests/ with ast
FAULT_LISTING = ("jaggedpin.report.unbuilt",)
FAULT_WORD = re.compile(r"(?<!de)fault|plant", re.IGNORECASE)


def _identifiers(node):
    """The names a node binds or uses: functions, classes, arguments, variables, attributes, imports."""
    if isinstance(node, (ast.FunctionDef, ast.AsyncFunctionDef, ast.ClassDef)):
        yield node.name
    elif isinstance(node, ast.arg):
        yield node.arg
    elif isinstance(node, ast.Name):
        yield node.id
    elif isinstance(node, ast.Attribute):
        yield node.attr
    elif isinstance(node, ast.keyword) and node.arg:
        yield node.arg
    elif isinstance(node, ast.alias):
        yield node.name
        if node.asname:
            yield node.asname
    elif isinstance(node, (ast.Import, ast.ImportFrom)) and getattr(node, "module", None):
        yield node.module


def _is_environ(node) -> bool:
    return isinstance(node, ast.Attribute) and node.attr == "environ" and isinstance(node.value, ast.Name) \
        and node.value.id == "os"


def _env_key(node) -> str | None:
    return node.value if isinstance(node, ast.Constant) and isinstance(node.value, str) else None


def fault_violations(src: Path = SRC) -> list[str]:
    """Modules or names of src/ that speak of planting faults (FAULT_LISTING excepted), and every read
    of the environment but ENVIRONMENT's variables: os.environ.get(NAME), os.environ[NAME], os.getenv,
    and os.environ handed on whole to a subprocess ({**os.environ, ...}) are the forms allowed."""
    out = []
    for path in sorted((src / "jaggedpin").rglob("*.py")):
        me = module_name(path, src)
        if FAULT_WORD.search(me):
            out.append(f"{me}: a module named for faults")
        tree = ast.parse(path.read_text())
        allowed = set()     # os.environ nodes in an allowed form
        for node in ast.walk(tree):
            if me not in FAULT_LISTING:
                for name in _identifiers(node):
                    if FAULT_WORD.search(name):
                        out.append(f"{me}:{getattr(node, 'lineno', '?')}: the name {name}")
            if isinstance(node, ast.Call) and isinstance(node.func, ast.Attribute):
                f = node.func
                env_get = f.attr == "get" and _is_environ(f.value)
                getenv = f.attr == "getenv" and isinstance(f.value, ast.Name) and f.value.id == "os"
                if env_get or getenv:
                    key = _env_key(node.args[0]) if node.args else None
                    if key not in ENVIRONMENT:
                        out.append(f"{me}:{node.lineno}: reads the environment variable {key or '(not a literal)'}")
                    if env_get:
                        allowed.add(id(f.value))
            elif isinstance(node, ast.Subscript) and _is_environ(node.value):
                key = _env_key(node.slice)
                if key not in ENVIRONMENT:
                    out.append(f"{me}:{node.lineno}: uses the environment variable {key or '(not a literal)'}")
                allowed.add(id(node.value))
            elif isinstance(node, ast.Dict):
                allowed |= {id(v) for k, v in zip(node.keys, node.values) if k is None and _is_environ(v)}
        for node in ast.walk(tree):
            if _is_environ(node) and id(node) not in allowed:
                out.append(f"{me}:{node.lineno}: uses os.environ other than to read {', '.join(ENVIRONMENT)} "
                           "or hand it to a subprocess")
    return out


def test_no_fault_machinery_in_src():
    """src/ plants no fault and reads no environment variable but where things are (ENVIRONMENT)."""
    bad = fault_violations()
    assert not bad, "\n".join(bad)


@pytest.mark.parametrize("files,expected", [
    ({"__init__.py": "", "check/__init__.py": "", "check/faults.py": ""}, "a module named for faults"),
    ({"__init__.py": "", "a.py": "def swap(cell):\n    return cell\nplanted = swap\n"}, "the name planted"),
    ({"__init__.py": "", "a.py": "def run(fault=False):\n    pass\n"}, "the name fault"),
    ({"__init__.py": "", "a.py": "import os\nGAPS = os.environ.get('JAGGEDPIN_GAPS')\n"},
     "reads the environment variable JAGGEDPIN_GAPS"),
    ({"__init__.py": "", "a.py": "import os\nx = os.environ['JAGGEDPIN_LIST']\n"},
     "uses the environment variable JAGGEDPIN_LIST"),
    ({"__init__.py": "", "a.py": "import os\nx = os.getenv('GATE_BOUND')\n"}, "reads the environment variable GATE_BOUND"),
    ({"__init__.py": "", "a.py": "import os\nname = 'X'\nx = os.environ.get(name)\n"}, "(not a literal)"),
    ({"__init__.py": "", "a.py": "import os\nx = dict(os.environ)\n"}, "uses os.environ other than"),
])
def test_fault_check_catches(tmp_path, files, expected):
    """Each rule, broken on purpose in a small synthetic tree, is reported."""
    bad = fault_violations(_tree(tmp_path, files))
    assert any(expected in b for b in bad), bad


def test_fault_check_allows(tmp_path):
    """What the product does: read the build folder and the kit's root, hand the environment to a
    subprocess, and name default values (not a fault)."""
    src = _tree(tmp_path, {"__init__.py": "", "a.py": (
        "import os, subprocess\nb = os.environ.get('JAGGEDPIN_BUILD', 'build')\nos.environ['JAGGEDPIN_BUILD'] = b\n"
        "r = os.environ.get('PDK_ROOT')\nsubprocess.run(['true'], env={**os.environ, 'TMPDIR': '/tmp'})\n"
        "def f(default=1):\n    return default\n")})
    assert fault_violations(src) == []
