import ast
import importlib
from pathlib import Path

import pytest

from snorx import model

ROOT = Path(__file__).resolve().parents[1]
PACKAGES = ("snorx.model", "snorx.measure", "snorx.benches", "snorx.docgen")


def module_names(root):
    """Path of every module under root/snorx by its dotted name, a package's __init__ under the package's name."""
    names = {}
    for path in sorted((root / "snorx").rglob("*.py")):
        parts = path.relative_to(root).with_suffix("").parts
        names[".".join(parts[:-1] if parts[-1] == "__init__" else parts)] = path
    return names


def import_base(node, name, is_package):
    if not node.level:
        return node.module or ""
    package = name.split(".") if is_package else name.split(".")[:-1]
    package = package[:len(package) - node.level + 1]
    return ".".join(package + ([node.module] if node.module else []))


def import_graph(root):
    """The snorx modules that each snorx module imports anywhere in its file, and the imports that name none."""
    names = module_names(root)
    graph, unknown = {}, []
    for name, path in names.items():
        graph[name] = set()
        for node in ast.walk(ast.parse(path.read_text(), str(path))):
            if isinstance(node, ast.Import):
                wanted = [alias.name for alias in node.names]
            elif isinstance(node, ast.ImportFrom):
                base = import_base(node, name, path.name == "__init__.py")
                wanted = [f"{base}.{alias.name}" if f"{base}.{alias.name}" in names else base for alias in node.names]
            else:
                continue
            for target in wanted:
                if target in names:
                    graph[name].add(target)
                elif target == "snorx" or target.startswith("snorx."):
                    unknown.append(f"{name} imports {target}")
    return graph, unknown


def circles(graph):
    """One import circle for every import that closes one, each as the names along it."""
    found, state = [], {}

    def visit(name, trail):
        state[name] = "open"
        for target in sorted(graph[name]):
            if state.get(target) == "open":
                found.append(trail[trail.index(target):] + [target])
            elif target not in state:
                visit(target, trail + [target])
        state[name] = "done"

    for name in sorted(graph):
        if name not in state:
            visit(name, [name])
    return found


def within(name, package):
    return name == package or name.startswith(package + ".")


def breaches(graph, source, forbidden, allowed=lambda name, target: False):
    return sorted(f"{name} imports {target}" for name, targets in graph.items() if within(name, source)
                  for target in targets if forbidden(target) and not allowed(name, target))


@pytest.fixture(scope="module")
def graph():
    graph, _ = import_graph(ROOT)
    missing = [package for package in PACKAGES if package not in graph]
    assert not missing, f"no package {', '.join(missing)} under {ROOT / 'snorx'}"
    return graph


def test_every_snorx_import_names_a_module():
    _, unknown = import_graph(ROOT)
    assert not unknown, "\n".join(unknown)


def test_no_import_circle(graph):
    found = circles(graph)
    assert not found, "\n".join(" -> ".join(circle) for circle in found)


def test_no_module_imports_its_own_package(graph):
    found = sorted(f"{name} imports {target}" for name, targets in graph.items() for target in targets
                   if target != "snorx" and within(name, target) and name != target)
    assert not found, "\n".join(found)


def test_the_model_imports_no_bench_and_no_generator(graph):
    found = breaches(graph, "snorx.model",
                     lambda target: within(target, "snorx.benches") or within(target, "snorx.docgen"))
    assert not found, "\n".join(found)


def test_measurements_import_nothing_else_of_snorx(graph):
    found = breaches(graph, "snorx.measure", lambda target: not within(target, "snorx.measure"))
    assert not found, "\n".join(found)


def test_no_bench_imports_the_lane_bench_or_a_generator(graph):
    found = breaches(graph, "snorx.benches",
                     lambda target: target == "snorx.benches.lane" or within(target, "snorx.docgen"),
                     lambda name, target: name == target)
    assert not found, "\n".join(found)


def test_the_graph_holds_imports_inside_functions_and_finds_a_circle(tmp_path):
    package = tmp_path / "snorx" / "part"
    package.mkdir(parents=True)
    (tmp_path / "snorx" / "__init__.py").write_text("")
    (package / "__init__.py").write_text("from snorx.part.first import value\n")
    (package / "first.py").write_text("from snorx.part import second\n\nvalue = 1\n")
    (package / "second.py").write_text("def late():\n    from . import first\n    import snorx.part.third\n")

    graph, unknown = import_graph(tmp_path)
    assert graph["snorx.part"] == {"snorx.part.first"}
    assert graph["snorx.part.first"] == {"snorx.part.second"}
    assert graph["snorx.part.second"] == {"snorx.part.first"}
    assert unknown == ["snorx.part.second imports snorx.part.third"]
    assert circles(graph) == [["snorx.part.first", "snorx.part.second", "snorx.part.first"]]


def test_the_model_package_offers_every_public_name_of_its_submodules():
    for submodule, names in model.NAMES.items():
        tree = ast.parse((ROOT / "snorx" / "model" / f"{submodule}.py").read_text())
        defined = {node.name for node in tree.body if isinstance(node, (ast.FunctionDef, ast.ClassDef))}
        defined |= {target.id for node in tree.body if isinstance(node, ast.Assign) for target in node.targets
                    if isinstance(target, ast.Name)}
        assert set(names) == {name for name in defined if not name.startswith("_")}, submodule
        for name in names:
            assert getattr(model, name) is getattr(importlib.import_module(f"snorx.model.{submodule}"), name)
