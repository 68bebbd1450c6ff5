# ----------------------------------------------------------------------
# test_imports.py  no import circle inside the arcsize package
# ----------------------------------------------------------------------

import ast
from pathlib import Path

import pytest

from conftest import ROOT

PACKAGE = ROOT / "src" / "arcsize"


# ==== import graph =====================================================

def modules(root):
    """Dotted name of every module under root, packages by their __init__."""
    found = {}
    for path in sorted(Path(root).rglob("*.py")):
        parts = list(path.relative_to(root.parent).with_suffix("").parts)
        if parts[-1] == "__init__":
            parts.pop()
        found[".".join(parts)] = path
    return found


def imports(name, path, known):
    """Modules of the package that one module imports, at any depth of its code."""
    tree = ast.parse(Path(path).read_text(), filename=str(path))
    package = name if path.name == "__init__.py" else name.rpartition(".")[0]
    targets = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            targets.update(alias.name for alias in node.names if alias.name in known)
        elif isinstance(node, ast.ImportFrom):
            base = node.module or ""
            if node.level:
                base = ".".join(package.split(".")[:len(package.split(".")) - node.level + 1]
                                + ([node.module] if node.module else []))
            for alias in node.names:
                whole = f"{base}.{alias.name}"
                if whole in known:
                    targets.add(whole)
                elif base in known:
                    targets.add(base)
    targets.discard(name)
    return targets


def circles(root):
    """Every import circle among the package's modules, as lists of names."""
    known = modules(root)
    graph = {name: imports(name, path, known) for name, path in known.items()}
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


# ==== tests ============================================================

def test_package_has_no_import_circle():
    assert circles(PACKAGE) == []


def write_package(root, files):
    for relative, text in files.items():
        path = root / relative
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return root / "pkg"


@pytest.mark.parametrize("order", [("first", "second"), ("second", "first")])
def test_a_function_level_circle_is_found(tmp_path, order):
    one, two = order
    root = write_package(tmp_path, {
        "pkg/__init__.py": "",
        f"pkg/{one}.py": f"from pkg import {two}\n",
        f"pkg/{two}.py": f"def late():\n    from pkg import {one}\n",
    })
    assert len(circles(root)) == 1
    assert set(circles(root)[0]) == {"pkg.first", "pkg.second"}


def test_a_three_module_circle_is_found(tmp_path):
    root = write_package(tmp_path, {
        "pkg/__init__.py": "",
        "pkg/a.py": "import pkg.b\n",
        "pkg/b.py": "from pkg.c import thing\n",
        "pkg/c.py": "from . import a\nthing = 1\n",
    })
    assert [set(circle) for circle in circles(root)] == [{"pkg.a", "pkg.b", "pkg.c"}]


def test_a_one_way_chain_is_no_circle(tmp_path):
    root = write_package(tmp_path, {
        "pkg/__init__.py": "",
        "pkg/a.py": "from pkg import b\n",
        "pkg/b.py": "from pkg import c\n",
        "pkg/c.py": "",
    })
    assert circles(root) == []


def test_a_garbled_module_fails(tmp_path):
    root = write_package(tmp_path, {"pkg/__init__.py": "", "pkg/a.py": "def broken(:\n"})
    with pytest.raises(SyntaxError):
        circles(root)
