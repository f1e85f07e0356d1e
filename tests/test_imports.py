import ast
from pathlib import Path

import pytest

PACKAGE = Path(__file__).parent.parent / "arrhythmic_sizer"


class GraphError(Exception):
    pass


def modules(root):
    """Dotted name of every module under the package folder root, to its file."""
    found = {}
    for path in sorted(root.rglob("*.py")):
        parts = (root.name,) + path.relative_to(root).with_suffix("").parts
        if parts[-1] == "__init__":
            parts = parts[:-1]
        name = ".".join(parts)
        if name in found:
            raise GraphError(f"{found[name]} and {path} are both the module {name}")
        found[name] = path
    if not found:
        raise GraphError(f"{root}: no module")
    return found


def imported(name, path, known):
    """Modules of the package that the module name imports anywhere in its file."""
    try:
        tree = ast.parse(path.read_text(), filename=str(path))
    except (SyntaxError, ValueError) as error:
        raise GraphError(f"{path} does not parse: {error}") from None

    # relative imports count from the module's own package, which is itself for an __init__
    package = name.split(".") if path.name == "__init__.py" else name.split(".")[:-1]
    targets = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            targets.update(alias.name for alias in node.names)
        elif isinstance(node, ast.ImportFrom):
            if node.level:
                if node.level > len(package):
                    raise GraphError(f"{path}:{node.lineno}: relative import beyond the package")
                base = package[:len(package) - node.level + 1]
                if node.module:
                    base = base + node.module.split(".")
            else:
                base = node.module.split(".")
            base = ".".join(base)
            for alias in node.names:
                submodule = f"{base}.{alias.name}"
                targets.add(submodule if submodule in known else base)
    return {target for target in targets if target in known and target != name}


def graph(root):
    known = modules(root)
    return {name: imported(name, path, known) for name, path in known.items()}


def reachable(edges, start):
    seen = set()
    stack = [start]
    while stack:
        for child in edges[stack.pop()]:
            if child not in seen:
                seen.add(child)
                stack.append(child)
    return seen


def cycles(edges):
    """The shortest cycle through the first module of every group of modules that import each
    other, by name."""
    reach = {name: reachable(edges, name) for name in edges}
    found = []
    done = set()
    for start in sorted(edges):
        if start in done or start not in reach[start]:
            continue
        group = {name for name in reach[start] if start in reach[name]}
        done |= group

        # breadth first inside the group, back to the start
        previous = {}
        queue = [start]
        while start not in previous:
            node = queue.pop(0)
            for child in sorted(edges[node] & group):
                if child not in previous:
                    previous[child] = node
                    queue.append(child)
        loop = [start]
        node = previous[start]
        while node != start:
            loop.insert(1, node)
            node = previous[node]
        found.append(loop + [start])
    return found


def check(root):
    loops = cycles(graph(root))
    if loops:
        raise GraphError("import cycles: " + "; ".join(" -> ".join(loop) for loop in loops))


def package(folder, files):
    for name, text in files.items():
        path = folder / "pkg" / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    for parent in {(folder / "pkg" / name).parent for name in files}:
        (parent / "__init__.py").touch()
    return folder / "pkg"


def test_the_package_has_no_import_cycle():
    check(PACKAGE)


def test_the_package_graph_holds_known_edges():
    edges = graph(PACKAGE)
    assert "arrhythmic_sizer.cli" in edges["arrhythmic_sizer.__main__"]
    assert "arrhythmic_sizer.cells.asdm1" in edges["arrhythmic_sizer.cli"]
    assert "arrhythmic_sizer.wiring" in edges["arrhythmic_sizer.cells.current_comparator"]
    assert any(target.split(".")[:2] == ["arrhythmic_sizer", "layout"]
               for target in edges["arrhythmic_sizer.floorplans"])


def test_two_modules_importing_each_other_are_found(tmp_path):
    root = package(tmp_path, {"a.py": "from . import b\n",
                              "b.py": "def f():\n    from .a import g\n"})
    with pytest.raises(GraphError, match=r"pkg\.a -> pkg\.b -> pkg\.a"):
        check(root)


def test_three_modules_in_a_loop_are_found(tmp_path):
    root = package(tmp_path, {"a.py": "import pkg.b\n",
                              "b.py": "from .sub import c\n",
                              "sub/c.py": "from .. import a\n"})
    with pytest.raises(GraphError, match=r"pkg\.a -> pkg\.b -> pkg\.sub\.c -> pkg\.a"):
        check(root)


def test_a_package_split_into_a_folder_is_one_module(tmp_path):
    root = package(tmp_path, {"layout/__init__.py": "from .geometry import Rect\n",
                              "layout/geometry.py": "from ..circuit import fmt\n",
                              "circuit.py": "",
                              "floorplans.py": "from .layout import Rect\n"})
    edges = graph(root)
    assert edges["pkg.floorplans"] == {"pkg.layout"}
    assert edges["pkg.layout"] == {"pkg.layout.geometry"}
    assert edges["pkg.layout.geometry"] == {"pkg.circuit"}
    check(root)

    (root / "circuit.py").write_text("from .layout import geometry\n")
    with pytest.raises(GraphError, match=r"pkg\.circuit -> pkg\.layout\.geometry -> pkg\.circuit"):
        check(root)


def test_an_acyclic_package_passes(tmp_path):
    root = package(tmp_path, {"a.py": "from . import b, c\nimport os\n",
                              "b.py": "from .c import value\n",
                              "c.py": "value = 1\n"})
    assert graph(root) == {"pkg": set(), "pkg.a": {"pkg.b", "pkg.c"}, "pkg.b": {"pkg.c"},
                           "pkg.c": set()}
    check(root)


def test_a_module_that_does_not_parse_fails(tmp_path):
    root = package(tmp_path, {"a.py": "from . import b\n", "b.py": "def f(:\n"})
    with pytest.raises(GraphError, match=r"b\.py does not parse"):
        check(root)


def test_a_module_beside_a_package_of_its_name_fails(tmp_path):
    root = package(tmp_path, {"layout.py": "", "layout/__init__.py": ""})
    with pytest.raises(GraphError, match="are both the module pkg.layout"):
        check(root)


def test_an_empty_folder_is_no_package(tmp_path):
    (tmp_path / "pkg").mkdir()
    with pytest.raises(GraphError, match="no module"):
        check(tmp_path / "pkg")
