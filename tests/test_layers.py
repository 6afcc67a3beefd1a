import ast
import subprocess
import sys

import pytest

from onpitch.spec import ROOT

PACKAGE = ROOT / "onpitch"

# Lowest first. A module imports only from its own layer and those below it.
LAYERS = (
    ("readers", ("onpitch.kit", "onpitch.spec", "onpitch.tokens", "onpitch.logic", "onpitch.libparse",
                 "onpitch.report", "onpitch.corners", "onpitch.progress", "onpitch.spice")),
    ("cells", ("onpitch.cells", "onpitch.pcells", "onpitch.generator")),
    ("decks", ("onpitch.decks",)),
    ("benches", ("onpitch.bench",)),
    ("views", ("onpitch.views",)),
    ("studies", ("onpitch.studies",)),
    ("tools", ("onpitch.cases", "onpitch.mutate", "onpitch.plots", "onpitch.cli")),
)


def module_names() -> dict[str, object]:
    found = {}
    for path in sorted(PACKAGE.rglob("*.py")):
        parts = path.relative_to(ROOT).with_suffix("").parts
        name = ".".join(parts[:-1] if parts[-1] == "__init__" else parts)
        found[name] = path
    return found


MODULES = module_names()


def layer(name: str) -> int:
    for rank, (_, prefixes) in enumerate(LAYERS):
        if any(name == prefix or name.startswith(prefix + ".") for prefix in prefixes):
            return rank
    raise AssertionError(f"{name} is in no layer")


def imports(name: str) -> set[str]:
    """Every onpitch module that a module imports, at its top or inside a function."""
    path = MODULES[name]
    package = name if path.name == "__init__.py" else name.rpartition(".")[0]
    found = set()
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.Import):
            found |= {alias.name for alias in node.names}
        elif isinstance(node, ast.ImportFrom):
            base = node.module or ""
            if node.level:
                parts = package.split(".")[:len(package.split(".")) - node.level + 1]
                base = ".".join(parts + ([base] if base else []))
            for alias in node.names:
                full = f"{base}.{alias.name}"
                found.add(full if full in MODULES else base)
    return {module for module in found if module == "onpitch" or module.startswith("onpitch.")} - {name}


def test_every_module_has_a_layer():
    assert {"onpitch.spice.netlist", "onpitch.bench.select", "onpitch.studies.select"} <= set(MODULES)
    for name in MODULES:
        if name != "onpitch":
            layer(name)


@pytest.mark.parametrize("name", [name for name in MODULES if name != "onpitch"])
def test_a_module_imports_only_from_its_layer_and_below(name):
    above = sorted(module for module in imports(name) if module in MODULES and module != "onpitch"
                   and layer(module) > layer(name))
    assert not above, f"{name} ({LAYERS[layer(name)][0]}) imports {', '.join(above)}"


def test_no_bench_imports_a_view_or_a_study():
    for name in MODULES:
        if name.startswith("onpitch.bench."):
            found = [module for module in imports(name) if module.startswith(("onpitch.views", "onpitch.studies"))]
            assert not found, f"{name} imports {', '.join(found)}"


def test_modules_import_each_other_in_no_circle():
    graph = {name: {module for module in imports(name) if module in MODULES} for name in MODULES}
    done, path = set(), []

    def visit(name):
        if name in path:
            raise AssertionError(" -> ".join(path[path.index(name):] + [name]))
        if name in done:
            return
        path.append(name)
        for module in sorted(graph[name]):
            visit(module)
        path.pop()
        done.add(name)

    for name in MODULES:
        visit(name)


def test_the_netlist_reader_loads_no_deck():
    script = ("import sys\nimport onpitch.spice.netlist\n"
              "print(' '.join(sorted(name for name in sys.modules if name.startswith('onpitch'))))")
    result = subprocess.run([sys.executable, "-c", script], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    loaded = result.stdout.split()
    assert "onpitch.spice.netlist" in loaded
    assert not [name for name in loaded if name.startswith("onpitch.decks")], loaded
    assert all(layer(name) == 0 for name in loaded if name != "onpitch"), loaded
