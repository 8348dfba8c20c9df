"""Package import tests."""

import ast
from pathlib import Path

import pytest

PACKAGE = Path(__file__).resolve().parents[1] / "ditto_rung"
MODULES = sorted(path.stem for path in PACKAGE.glob("*.py") if path.stem != "__init__")


def imports(tree: ast.Module) -> dict[str, set[str]]:
    """The package modules that a module imports, each with the names it takes from them."""
    found: dict[str, set[str]] = {}
    for item in ast.walk(tree):
        # Take relative and absolute imports of the package alike
        if isinstance(item, ast.ImportFrom):
            source = item.module or ""
            if item.level == 1 and source:
                found.setdefault(source.split(".")[0], set()).update(alias.name for alias in item.names)
            elif item.level == 1 or source == "ditto_rung":
                for alias in item.names:
                    found.setdefault(alias.name, set())
            elif source.startswith("ditto_rung."):
                found.setdefault(source.split(".")[1], set()).update(alias.name for alias in item.names)
    return {name: taken for name, taken in found.items() if name in MODULES}


def aliases(tree: ast.Module) -> dict[str, str]:
    """The local names under which a module holds other package modules."""
    found = {}
    for item in ast.walk(tree):
        if isinstance(item, ast.ImportFrom) and (item.level == 1 and not item.module or item.module == "ditto_rung"):
            for alias in item.names:
                found[alias.asname or alias.name] = alias.name
    return found


def graph() -> dict[str, dict[str, set[str]]]:
    return {name: imports(ast.parse((PACKAGE / f"{name}.py").read_text())) for name in MODULES}


def cycle(edges: dict[str, set[str]]) -> list[str] | None:
    """One loop of imports, or None."""
    state: dict[str, int] = {}
    trail: list[str] = []

    def visit(name):
        state[name] = 1
        trail.append(name)
        for other in sorted(edges.get(name, ())):
            if state.get(other) == 1:
                return trail[trail.index(other):] + [other]
            if other not in state:
                found = visit(other)
                if found:
                    return found
        state[name] = 2
        trail.pop()
        return None

    for name in sorted(edges):
        if name not in state:
            found = visit(name)
            if found:
                return found
    return None


def test_no_loop_of_imports():
    found = cycle({name: set(taken) for name, taken in graph().items()})
    assert found is None, f"loop of imports: {' -> '.join(found)}"
    print(f"imports: {len(MODULES)} modules import each other without a loop")


def test_no_private_name_taken_from_another_module():
    taken = []
    for name in MODULES:
        tree = ast.parse((PACKAGE / f"{name}.py").read_text())

        # Find private names imported by name
        for source, names in imports(tree).items():
            taken += [f"{name} imports {source}.{item}" for item in names if item.startswith("_")]

        # Find private attributes read from an imported module
        held = aliases(tree)
        for item in ast.walk(tree):
            if isinstance(item, ast.Attribute) and isinstance(item.value, ast.Name) \
                    and item.value.id in held and item.attr.startswith("_"):
                taken.append(f"{name} reads {held[item.value.id]}.{item.attr}")
    assert not taken, "; ".join(taken)
    print(f"imports: no module of {len(MODULES)} takes a private name of another")


@pytest.mark.parametrize("edges, expected", [
    ({"a": {"b"}, "b": {"c"}, "c": set()}, None),
    ({"a": {"b"}, "b": {"a"}}, ["a", "b", "a"]),
    ({"b": {"a"}, "a": {"b"}}, ["a", "b", "a"]),
    ({"a": {"b"}, "b": {"c"}, "c": {"b"}}, ["b", "c", "b"]),
])
def test_cycle_finder(edges, expected):
    assert cycle(edges) == expected
    print(f"imports: the loop finder gives {expected} for {edges}")


def test_private_reads_are_seen():
    tree = ast.parse("from . import fit\nfrom .sweep import _spiceinit\nvalue = fit._start\n")
    assert imports(tree) == {"fit": set(), "sweep": {"_spiceinit"}}
    assert aliases(tree) == {"fit": "fit"}
    print("imports: a private name taken by import and by attribute is seen")
