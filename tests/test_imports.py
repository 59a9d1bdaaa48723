import ast
from pathlib import Path

import pytest

PACKAGE = Path(__file__).resolve().parents[1] / "hopline"


def imports(path):
    """The hopline modules that a module imports, at its top or inside a function."""
    found = set()
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.ImportFrom) and node.module == "hopline":
            found |= {alias.name for alias in node.names}
        elif isinstance(node, ast.ImportFrom) and node.module and node.module.startswith("hopline."):
            found.add(node.module.split(".")[1])
    return found


def cycle(graph):
    """One cycle of the graph as a list of its nodes, or None."""
    state = {}

    def visit(node, path):
        state[node] = "open"
        for onward in sorted(graph.get(node, ())):
            if state.get(onward) == "open":
                return path[path.index(onward):] + [onward]
            if onward not in state:
                found = visit(onward, path + [onward])
                if found:
                    return found
        state[node] = "done"
        return None

    for node in sorted(graph):
        if node not in state:
            found = visit(node, [node])
            if found:
                return found
    return None


def test_no_module_of_hopline_imports_itself_round_a_circle():
    graph = {path.stem: imports(path) for path in PACKAGE.glob("*.py")}
    assert cycle(graph) is None


@pytest.mark.parametrize("graph, expected", [
    ({"core": {"tuning_map"}, "tuning_map": {"core", "modes"}, "modes": {"core"}}, ["core", "tuning_map", "core"]),
    ({"modes": {"core"}, "tuning_map": {"modes", "core"}, "core": set()}, None),
])
def test_the_cycle_finder_on_small_graphs(graph, expected):
    assert cycle(graph) == expected
