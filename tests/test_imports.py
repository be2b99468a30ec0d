# ------------------------------------------------------------------------------
# test_imports.py    module imports run one way
# ------------------------------------------------------------------------------

import ast

import networkx as nx

from conftest import ROOT

PACKAGE = ROOT / "src" / "frivet"


def module_name(path):
    parts = path.relative_to(PACKAGE.parent).with_suffix("").parts
    return ".".join(parts[:-1] if parts[-1] == "__init__" else parts)


def import_graph():
    """Every frivet import, inside functions too, as module -> module."""
    modules = {module_name(path): path for path in PACKAGE.rglob("*.py")}
    graph = nx.DiGraph()
    for name, path in modules.items():
        graph.add_node(name)
        for node in ast.walk(ast.parse(path.read_text())):
            targets = []
            if isinstance(node, ast.Import):
                targets = [alias.name for alias in node.names]
            elif isinstance(node, ast.ImportFrom) and node.module:
                targets = [node.module] + [f"{node.module}.{alias.name}" for alias in node.names]
            for target in targets:
                if target in modules and target != name and not name.startswith(target + "."):
                    graph.add_edge(name, target)
    return graph


def test_no_import_circle():
    graph = import_graph()
    assert "frivet.records" in graph and graph.number_of_edges() > 20
    assert list(nx.simple_cycles(graph)) == []


def test_circle_is_found():
    graph = import_graph()
    graph.add_edge("frivet.records", "frivet.compare")
    assert list(nx.simple_cycles(graph))
