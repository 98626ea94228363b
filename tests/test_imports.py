import ast
from pathlib import Path

import pytest

PACKAGE = Path(__file__).resolve().parent.parent / "vestat"


def imported_modules(path):
    names = set()
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.ImportFrom) and node.module == "vestat":
            names.update(alias.name for alias in node.names)
        elif isinstance(node, ast.ImportFrom) and node.module and node.module.startswith("vestat."):
            names.add(node.module.split(".")[1])
        elif isinstance(node, ast.Import):
            names.update(alias.name.split(".")[1] for alias in node.names if alias.name.startswith("vestat."))
    return names


def import_graph(folder):
    modules = {path.stem: path for path in folder.glob("*.py")}
    return {name: imported_modules(path) & set(modules) for name, path in modules.items()}


def find_loop(graph):
    state = {}

    def visit(name, trail):
        state[name] = "open"
        for other in sorted(graph[name]):
            if state.get(other) == "open":
                return trail[trail.index(other):] + [other]
            if other not in state:
                loop = visit(other, trail + [other])
                if loop:
                    return loop
        state[name] = "done"
        return None

    for name in sorted(graph):
        if name not in state:
            loop = visit(name, [name])
            if loop:
                return loop
    return None


def test_package_imports_form_no_loop():
    assert find_loop(import_graph(PACKAGE)) is None


@pytest.mark.parametrize("files, loop", [
    ({"a": "from vestat import b\n", "b": "from vestat.c import thing\n", "c": "import vestat.a\n"}, ["a", "b", "c", "a"]),
    ({"a": "from vestat import b\n", "b": "import numpy\n"}, None),
])
def test_find_loop(tmp_path, files, loop):
    for name, text in files.items():
        (tmp_path / f"{name}.py").write_text(text)

    assert find_loop(import_graph(tmp_path)) == loop
