import ast
import json
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PACKAGE = ROOT / "serac_miller"
SIZING = tuple(f"serac_miller.{name}" for name in (
    "elements", "support_cells", "sizing_record", "targets", "stage_sizing", "support_sizing", "objective", "plan", "sizing",
))
WRITERS = ("serac_miller.netlist", "serac_miller.device_voltage")


def module_name(path):
    parts = path.relative_to(ROOT).with_suffix("").parts
    return ".".join(parts[:-1] if parts[-1] == "__init__" else parts)


MODULES = {module_name(path): path for path in sorted(PACKAGE.rglob("*.py"))}


def imported(module):
    """The package's modules that a fresh interpreter holds once it has imported module alone."""
    script = "import importlib, json, sys; importlib.import_module(sys.argv[1]); print(json.dumps(sorted(sys.modules)))"
    result = subprocess.run([sys.executable, "-c", script, module], cwd=ROOT, capture_output=True, text=True, timeout=120)
    if result.returncode != 0:
        raise ImportError(f"{module}: {result.stderr.strip() or f'exit {result.returncode}'}")
    return {name for name in json.loads(result.stdout.splitlines()[-1]) if name.split(".")[0] == "serac_miller"}


def resolved(package, level, name):
    if not level:
        return name
    parts = package.split(".")
    base = ".".join(parts[:len(parts) - level + 1])
    return f"{base}.{name}" if name else base


def edges(module, text):
    """The package's modules that a module's text imports, at its top or inside a function."""
    package = module if MODULES.get(module, Path()).name == "__init__.py" else module.rpartition(".")[0]
    found = set()
    for node in ast.walk(ast.parse(text)):
        if isinstance(node, ast.Import):
            found.update(alias.name for alias in node.names)
        elif isinstance(node, ast.ImportFrom):
            base = resolved(package, node.level, node.module)
            for alias in node.names:
                found.add(f"{base}.{alias.name}" if f"{base}.{alias.name}" in MODULES else base)
    return {name for name in found if name in MODULES}


def reachable(module):
    """Every package module that module can import, directly or through others, wherever the import stands."""
    seen, waiting = set(), [module]
    while waiting:
        current = waiting.pop()
        if current in seen:
            continue
        seen.add(current)
        waiting += edges(current, MODULES[current].read_text())
    return seen - {module}


@pytest.mark.parametrize("module", MODULES)
def test_every_module_imports_alone(module):
    assert module in imported(module)


@pytest.mark.parametrize("module", SIZING)
def test_sizing_imports_no_netlist_writer(module):
    assert module in MODULES
    assert not imported(module) & set(WRITERS)
    assert not reachable(module) & set(WRITERS)


def test_the_netlist_writer_is_seen_where_it_is_imported():
    assert "serac_miller.netlist" in imported("serac_miller.cli")
    assert "serac_miller.netlist" in reachable("serac_miller.layout.write")


def test_an_import_inside_a_function_is_an_edge():
    text = "def run():\n    from . import netlist, ngspice\n"
    assert edges("serac_miller.support_sizing", text) == {"serac_miller.netlist", "serac_miller.ngspice"}
    assert edges("serac_miller.layout.stage1", "from ..netlist import STAGE1_PORTS\n") == {"serac_miller.netlist"}


def test_a_module_that_cannot_be_imported_fails():
    with pytest.raises(ImportError, match="nomodule"):
        imported("serac_miller.nomodule")
