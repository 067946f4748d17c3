"""Imports among the block modules"""

import ast
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BLOCKS = ROOT / "sg13cells" / "blocks"
PACKAGE = "sg13cells.blocks"


def imported_blocks(source: Path, names: set[str]) -> set[str]:
    """The modules of the blocks package that source imports anywhere, at its top or inside a function."""
    found = set()
    for node in ast.walk(ast.parse(source.read_text())):
        if isinstance(node, ast.ImportFrom):
            module = node.module or ""
            if (node.level == 1 and not module) or (node.level == 0 and module == PACKAGE):
                found |= {alias.name for alias in node.names}
            elif node.level == 1:
                found.add(module.split(".")[0])
            elif node.level == 0 and module.startswith(PACKAGE + "."):
                found.add(module.split(".")[2])
        elif isinstance(node, ast.Import):
            found |= {alias.name.split(".")[2] for alias in node.names if alias.name.startswith(PACKAGE + ".")}
    return found & names


def graph() -> dict[str, set[str]]:
    names = {source.stem for source in BLOCKS.glob("*.py") if source.stem != "__init__"}
    return {name: imported_blocks(BLOCKS / f"{name}.py", names) for name in sorted(names)}


def circle(edges: dict[str, set[str]]) -> list[str] | None:
    """One import circle of the graph as the modules along it, the first repeated at the end, or None."""
    done = set()

    def visit(name: str, path: list[str]) -> list[str] | None:
        if name in path:
            return path[path.index(name):] + [name]
        if name in done:
            return None
        for other in sorted(edges.get(name, ())):
            found = visit(other, path + [name])
            if found:
                return found
        done.add(name)
        return None

    for name in sorted(edges):
        found = visit(name, [])
        if found:
            return found
    return None


@pytest.mark.parametrize("edges, expected", [
    ({"a": {"b"}, "b": {"a"}}, ["a", "b", "a"]),
    ({"a": {"b"}, "b": {"c"}, "c": {"a"}}, ["a", "b", "c", "a"]),
    ({"a": {"a"}}, ["a", "a"]),
    ({"a": {"b", "c"}, "b": {"c"}, "c": set()}, None),
])
def test_the_circle_finder(edges, expected):
    assert circle(edges) == expected


def test_the_finder_reads_imports_inside_functions(tmp_path):
    source = tmp_path / "m.py"
    source.write_text("from . import a\n\ndef f():\n    from .b import x\n    import sg13cells.blocks.c\n")
    assert imported_blocks(source, {"a", "b", "c", "d"}) == {"a", "b", "c"}


def test_no_circle_among_the_block_modules():
    edges = graph()
    for name, imports in edges.items():
        print(f"{name} imports {', '.join(sorted(imports)) or 'no block module'}")
    assert "uwb_pg" not in edges["uwb_pg_layout"]
    assert circle(edges) is None, " -> ".join(circle(edges))


@pytest.mark.parametrize("module", ["uwb_pg_layout", "uwb_pg", "uwb_pg_parts"])
def test_each_module_imports_first_in_a_fresh_interpreter(module):
    code = (f"import sys, {PACKAGE}.{module}; "
            f"print(' '.join(sorted(m for m in sys.modules if m.startswith('{PACKAGE}.'))))")
    run = subprocess.run([sys.executable, "-c", code], cwd=ROOT, capture_output=True, text=True, timeout=120)
    print(f"{module} first: {run.stdout.strip()}")

    assert run.returncode == 0, run.stderr
    if module == "uwb_pg_layout":
        assert f"{PACKAGE}.uwb_pg" not in run.stdout.split()
