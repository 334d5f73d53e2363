import ast
import subprocess
import sys
from pathlib import Path

PACKAGE = Path(__file__).resolve().parent.parent / "sampling_clock"


def imports(path):
    """Modules of the package that a file imports, at its top or inside a function."""
    found = set()
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.ImportFrom) and node.module:
            if node.module == "sampling_clock":
                found |= {f"sampling_clock.{alias.name}" for alias in node.names}
            elif node.module.startswith("sampling_clock."):
                found.add(node.module)
        elif isinstance(node, ast.Import):
            found |= {alias.name for alias in node.names if alias.name.startswith("sampling_clock.")}
    return found


def graph():
    return {f"sampling_clock.{path.stem}": imports(path) for path in PACKAGE.glob("*.py") if path.stem != "__init__"}


def cycle(edges):
    """One circle of imports as a list of modules, or None."""
    state = {}

    def visit(module, trail):
        state[module] = "open"
        for target in sorted(edges.get(module, ())):
            if state.get(target) == "open":
                return trail[trail.index(target):] + [target]
            if target not in state:
                found = visit(target, trail + [target])
                if found:
                    return found
        state[module] = "done"
        return None

    for module in sorted(edges):
        if module not in state:
            found = visit(module, [module])
            if found:
                return found
    return None


def test_model_imports_no_simulation_code():
    code = "import sys, sampling_clock.model; print(' '.join(sorted(sys.modules)))"
    loaded = subprocess.run([sys.executable, "-c", code], cwd=PACKAGE.parent, capture_output=True, text=True,
                            check=True).stdout.split()
    assert "sampling_clock.model" in loaded
    assert [name for name in loaded if name.startswith("sampling_clock.") and name != "sampling_clock.model"] == []


def test_no_circle_of_imports_in_the_package():
    edges = graph()
    assert edges["sampling_clock.blocks"] >= {"sampling_clock.model", "sampling_clock.ngspice"}
    assert cycle(edges) is None


def test_a_circle_is_found_both_ways_round():
    assert cycle({"a": {"b"}, "b": {"c"}, "c": {"a"}}) == ["a", "b", "c", "a"]
    assert cycle({"a": {"c"}, "c": {"b"}, "b": {"a"}}) == ["a", "c", "b", "a"]
    assert cycle({"a": {"b"}, "b": set()}) is None
    assert cycle({"a": {"a"}}) == ["a", "a"]
