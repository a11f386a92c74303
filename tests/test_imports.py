import ast
from pathlib import Path

PACKAGE = Path(__file__).resolve().parent.parent / "strecov"


def imports(path, modules):
    """modules of the package that a file imports, at module level or inside a function"""
    found = set()
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.ImportFrom):
            if node.level == 1 and node.module:
                found.add(node.module.split(".")[0])
            elif node.level == 1:
                found.update(alias.name for alias in node.names)
            elif node.module and node.module.split(".")[0] == "strecov":
                parts = node.module.split(".")
                found.update([parts[1]] if len(parts) > 1 else [alias.name for alias in node.names])
        elif isinstance(node, ast.Import):
            found.update(alias.name.split(".")[1] for alias in node.names if alias.name.startswith("strecov."))
    return found & modules


def circles(graph):
    """every module that can reach itself"""
    looped = set()
    for start in graph:
        seen, stack = set(), list(graph[start])
        while stack:
            name = stack.pop()
            if name == start:
                looped.add(start)
                break
            if name not in seen:
                seen.add(name)
                stack.extend(graph.get(name, ()))
    return looped


def test_no_module_of_the_package_imports_itself_through_others():
    modules = {path.stem for path in PACKAGE.glob("*.py")}
    graph = {path.stem: imports(path, modules) for path in PACKAGE.glob("*.py")}
    assert circles(graph) == set()


def test_a_circle_is_found():
    assert circles({"a": {"b"}, "b": {"c"}, "c": {"a"}, "d": {"a"}}) == {"a", "b", "c"}
    assert circles({"a": {"b"}, "b": set()}) == set()
