# =============================================================================
# test_imports.py : layer direction and circles of package imports
# =============================================================================

import ast
from pathlib import Path

import pytest

ROOT    = Path(__file__).resolve().parents[1]
CASES   = ROOT / "tests" / "cases" / "imports"
MODULES = {"agave_guard.kit", "agave_guard.extract", "agave_guard.extract.capacitance",
           "agave_guard.extract.nets"}
LAYERS  = {"agave_guard":          0, "agave_guard.kit":      0, "agave_guard.spice":   0,
           "agave_guard.tech":     0,
           "agave_guard.sizing":   1,
           "agave_guard.layout":   2, "agave_guard.circuits": 2, "agave_guard.extract": 2,
           "agave_guard.blocks":   3, "agave_guard.checks":   3,
           "agave_guard.analysis": 4}


# -----------------------------------------------------------------------------
# Checker
# -----------------------------------------------------------------------------

def package(name):
    return ".".join(name.split(".")[:2])


def layer(name):
    return LAYERS.get(package(name))


def imports(path, name, modules):
    """(target, line, at module level) of every absolute or relative import."""
    tree = ast.parse(path.read_text(), filename=str(path))
    found = []
    for node in ast.walk(tree):
        top = node in tree.body
        if isinstance(node, ast.Import):
            found += [(alias.name, node.lineno, top) for alias in node.names]
        elif isinstance(node, ast.ImportFrom):
            base = node.module or ""
            if node.level:
                parts = name.split(".")[: name.count(".") + (path.name == "__init__.py") - node.level + 1]
                base = ".".join(parts + ([base] if base else []))
            for alias in node.names:
                target = f"{base}.{alias.name}"
                found.append((target if target in modules else base, node.lineno, top))
    return found


def direction(source, target):
    own, other = layer(source), layer(target)
    if other is None:
        return f"imports {target}, which is in no layer"
    if other > own:
        return f"imports {target} (layer {other}) from layer {own}"
    if other == own > 0 and package(target) != package(source):
        return f"imports its sibling {target}"
    return None


def cycles(graph):
    reach = {}
    for start in graph:
        seen, stack = set(), list(graph[start])
        while stack:
            node = stack.pop()
            if node not in seen:
                seen.add(node)
                stack += graph.get(node, ())
        reach[start] = seen
    return sorted({tuple(sorted(m for m in graph if m in reach[n] and n in reach[m]))
                   for n in graph if n in reach[n]})


def violations(root):
    files   = {}
    for path in sorted(root.rglob("*.py")):
        parts = path.relative_to(root.parent).with_suffix("").parts
        files[".".join(parts[:-1] if parts[-1] == "__init__" else parts)] = path
    modules = {".".join(name.split(".")[:i]) for name in files for i in range(1, name.count(".") + 2)}
    graph   = {name: set() for name in files}
    found   = []
    for name, path in files.items():
        where = path.relative_to(root.parent)
        if layer(name) is None:
            found.append(f"{where} is in no layer")
            continue
        for target, line, top in imports(path, name, modules):
            head = target.split(".")[0]
            # kit.py loads the kit's PCell library; sizing reads no layout
            if head == "klayout" and layer(name) == 1:
                found.append(f"{where}:{line} imports {target} in layer {layer(name)}")
            if head != "agave_guard":
                continue
            if not top:
                found.append(f"{where}:{line} imports {target} below module level")
            elif target in files and target != name:
                graph[name].add(target)
            problem = direction(name, target)
            if problem:
                found.append(f"{where}:{line} {problem}")
    return found + ["circle of " + ", ".join(circle) for circle in cycles(graph)]


# -----------------------------------------------------------------------------
# Whole package
# -----------------------------------------------------------------------------

def test_package_follows_the_direction():
    found = violations(ROOT / "agave_guard")
    assert not found, "\n".join(["import violations:"] + found)


# -----------------------------------------------------------------------------
# Cases
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("case, expected", [
    ("upward",  "sizing/width.py:3 imports agave_guard.analysis.report (layer 4) from layer 1"),
    ("sibling", "circuits/deck.py:3 imports its sibling agave_guard.layout.draw"),
    ("circle",  "circle of agave_guard.extract.nets, agave_guard.extract.probe"),
    ("nested",  "sizing/hand.py:5 imports agave_guard.kit below module level"),
    ("klayout", "sizing/gds.py:3 imports klayout.db in layer 1"),
])
def test_case_gives_exactly_its_violation(case, expected):
    found = violations(CASES / case / "agave_guard")
    assert len(found) == 1 and found[0].endswith(expected), found


def test_clean_case_gives_none():
    assert violations(CASES / "clean" / "agave_guard") == []


def test_unparsable_module_is_refused():
    with pytest.raises(SyntaxError):
        violations(CASES / "unparsable" / "agave_guard")


# -----------------------------------------------------------------------------
# Helpers
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("name, expected", [
    ("agave_guard", 0), ("agave_guard.kit", 0), ("agave_guard.spice", 0), ("agave_guard.tech", 0),
    ("agave_guard.sizing.hand", 1),
    ("agave_guard.extract", 2), ("agave_guard.checks.drc", 3), ("agave_guard.analysis.spice", 4),
    ("agave_guard.other", None), ("agave_guardian.kit", None),
])
def test_layer_of_a_name(name, expected):
    assert layer(name) == expected


@pytest.mark.parametrize("first, second", [("layout", "circuits"), ("extract", "layout"),
                                           ("blocks", "checks")])
def test_siblings_are_refused_in_both_orders(first, second):
    assert direction(f"agave_guard.{first}.a", f"agave_guard.{second}.b")
    assert direction(f"agave_guard.{second}.a", f"agave_guard.{first}.b")


def _read(tmp_path, text, file="nets.py"):
    path = tmp_path / file
    path.write_text(text)
    name = "agave_guard.extract" + ("" if file == "__init__.py" else ".nets")
    return [target for target, _, _ in imports(path, name, MODULES)]


@pytest.mark.parametrize("names", ["ExtractionError, capacitance", "capacitance, ExtractionError"])
def test_from_import_takes_a_submodule_or_else_the_package(names, tmp_path):
    targets = _read(tmp_path, f"from agave_guard.extract import {names}\n")
    assert sorted(targets) == ["agave_guard.extract", "agave_guard.extract.capacitance"]


@pytest.mark.parametrize("file, text, expected", [
    ("nets.py",     "from . import capacitance\n", "agave_guard.extract.capacitance"),
    ("nets.py",     "from .. import kit\n",        "agave_guard.kit"),
    ("__init__.py", "from .nets import Net\n",     "agave_guard.extract.nets"),
])
def test_relative_import_resolves_from_its_package(file, text, expected, tmp_path):
    assert _read(tmp_path, text, file) == [expected]


def test_import_in_a_block_is_not_at_module_level(tmp_path):
    path = tmp_path / "hand.py"
    path.write_text("import agave_guard.kit\nif True:\n    import agave_guard.spice\n")
    assert [top for _, _, top in imports(path, "agave_guard.sizing.hand", MODULES)] == [True, False]


@pytest.mark.parametrize("order", [0, 1])
def test_circle_is_the_same_whichever_module_is_read_first(order):
    edges = [("c", {"a"}), ("a", {"b"}), ("b", {"c", "d"}), ("d", set()), ("e", {"e"})]
    graph = dict(edges if order == 0 else edges[::-1])
    assert cycles(graph) == [("a", "b", "c"), ("e",)]
