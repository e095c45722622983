import ast
from pathlib import Path

import pytest

PACKAGE = Path(__file__).resolve().parent.parent / "neroma"


def modules(root):
    """{dotted name: path} of every module of the package at root."""
    found = {}
    for path in sorted(root.rglob("*.py")):
        parts = [root.name, *path.relative_to(root).with_suffix("").parts]
        if parts[-1] == "__init__":
            parts.pop()
        found[".".join(parts)] = path
    return found


def imports(root):
    """{module: modules of the package that it imports}, imports inside functions included. A module also imports
    each package above it, since Python runs that package's __init__ first."""
    known = modules(root)
    edges = {}
    for name, path in known.items():
        tree = ast.parse(path.read_text(), str(path))
        package = name if path.name == "__init__.py" else name.rpartition(".")[0]
        found = set()
        for node in ast.walk(tree):
            if isinstance(node, ast.Import):
                found.update(alias.name for alias in node.names)
            elif isinstance(node, ast.ImportFrom):
                base = node.module or ""
                if node.level:
                    parts = package.split(".")[:len(package.split(".")) - node.level + 1]
                    base = ".".join(parts + ([node.module] if node.module else []))
                found.update(f"{base}.{alias.name}" if f"{base}.{alias.name}" in known else base
                             for alias in node.names)
        for target in list(found):
            parts = target.split(".")
            found.update(".".join(parts[:end]) for end in range(1, len(parts)))
        edges[name] = {target for target in found if target in known and target != name}
    return edges


def circles(root):
    """Every import circle among the modules of the package at root, each as its modules in sorted order."""
    edges = imports(root)
    index, low, stack, on, found = {}, {}, [], set(), []

    def visit(start):
        # iterative Tarjan, so that a long chain of modules needs no deep recursion
        work = [(start, iter(sorted(edges[start])))]
        index[start] = low[start] = len(index)
        stack.append(start), on.add(start)
        while work:
            node, targets = work[-1]
            for target in targets:
                if target not in index:
                    index[target] = low[target] = len(index)
                    stack.append(target), on.add(target)
                    work.append((target, iter(sorted(edges[target]))))
                    break
                if target in on:
                    low[node] = min(low[node], index[target])
            else:
                work.pop()
                if work:
                    low[work[-1][0]] = min(low[work[-1][0]], low[node])
                if low[node] == index[node]:
                    group = []
                    while True:
                        member = stack.pop()
                        on.discard(member)
                        group.append(member)
                        if member == node:
                            break
                    if len(group) > 1:
                        found.append(sorted(group))

    for name in sorted(edges):
        if name not in index:
            visit(name)
    return sorted(found)


def test_neroma_has_no_import_circle():
    assert len(modules(PACKAGE)) > 40
    assert circles(PACKAGE) == []


def _package(tmp_path, files):
    root = tmp_path / "pkg"
    for name, text in files.items():
        path = root / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return root


def test_a_circle_through_an_import_inside_a_function_is_found(tmp_path):
    root = _package(tmp_path, {"__init__.py": "", "stage.py": "from pkg import bus\n",
                               "bus.py": "def run():\n    from pkg import stage\n", "loop.py": "import pkg.stage\n"})
    assert circles(root) == [["pkg.bus", "pkg.stage"]]


def test_a_circle_through_a_package_init_is_found(tmp_path):
    root = _package(tmp_path, {"__init__.py": "", "benches/__init__.py": "from pkg.benches import stage\n",
                               "benches/stage.py": "from pkg.benches.loop import play\n",
                               "benches/loop.py": "play = 1\n"})
    assert circles(root) == [["pkg.benches", "pkg.benches.stage"]]
    (root / "benches" / "__init__.py").write_text("")
    assert circles(root) == []


def test_relative_imports_are_followed(tmp_path):
    root = _package(tmp_path, {"__init__.py": "", "a.py": "from . import b\n", "b.py": "from .a import x\n"})
    assert circles(root) == [["pkg.a", "pkg.b"]]


def test_a_module_that_does_not_parse_fails(tmp_path):
    root = _package(tmp_path, {"__init__.py": "", "a.py": "def (:\n"})
    with pytest.raises(SyntaxError, match="a.py"):
        circles(root)
