"""The benches' folder keeps its layers: the library never reaches into a bench, and no import goes round a circle."""

import ast
from pathlib import Path

import pytest

BENCH = Path(__file__).resolve().parent.parent / "bench"
FOLDERS = {"lib", "benches", "parts", "characterise", "plots", "measure"}


def module_name(path, root):
    parts = list(path.relative_to(root).with_suffix("").parts)
    return ".".join(parts[:-1] if parts[-1] == "__init__" else parts)


def imports_of(path, known):
    """The bench modules one file imports, by their dotted names."""
    found = set()
    for node in ast.walk(ast.parse(path.read_text(), str(path))):
        if isinstance(node, ast.Import):
            names = [alias.name for alias in node.names]
        elif isinstance(node, ast.ImportFrom) and node.module:
            names = [f"{node.module}.{alias.name}" if f"{node.module}.{alias.name}" in known else node.module
                     for alias in node.names]
        else:
            continue
        found |= {name for name in names if name.split(".")[0] in FOLDERS}
    return found


def graph_of(root):
    paths = {module_name(path, root): path for path in sorted(root.rglob("*.py")) if "__pycache__" not in path.parts}
    return {name: imports_of(path, paths) for name, path in paths.items()}


def cycles(graph):
    """Every circle that a depth-first walk meets, each as the list of modules round it."""
    state, stack, found = {}, [], []

    def visit(node):
        state[node] = "open"
        stack.append(node)
        for target in sorted(graph.get(node, ())):
            if state.get(target) == "open":
                found.append(stack[stack.index(target):] + [target])
            elif target not in state:
                visit(target)
        stack.pop()
        state[node] = "done"

    for node in sorted(graph):
        if node not in state:
            visit(node)
    return found


def test_the_benches_folder_has_no_circle():
    graph = graph_of(BENCH)
    assert "lib.tables" in graph and "benches.lane" in graph and "measure" in graph
    assert cycles(graph) == []


def test_the_library_imports_no_bench():
    graph = graph_of(BENCH)
    reaching = {name: sorted(target for target in targets if not target.startswith(("lib", "parts")))
                for name, targets in graph.items() if name.startswith("lib")}
    assert {name: targets for name, targets in reaching.items() if targets} == {}


def test_every_bench_import_names_a_module_that_exists():
    graph = graph_of(BENCH)
    missing = {name: sorted(target for target in targets if target not in graph) for name, targets in graph.items()}
    assert {name: targets for name, targets in missing.items() if targets} == {}


@pytest.mark.parametrize("files, circle", [
    ({"lib/a.py": "from lib import b\n", "lib/b.py": "import lib.a\n", "lib/__init__.py": ""}, True),
    ({"lib/a.py": "from lib import b\n", "lib/b.py": "import os\n", "lib/__init__.py": ""}, False),
    ({"measure.py": "from benches import one\n", "benches/one.py": "import measure\n", "benches/__init__.py": ""},
     True),
])
def test_a_circle_is_found_and_a_chain_is_not(tmp_path, files, circle):
    for name, text in files.items():
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / name).write_text(text)
    assert bool(cycles(graph_of(tmp_path))) == circle
