"""Command line: one sub-command a step of the flow."""
import ast
import importlib
import importlib.util
import sys

STEPS = {
    "threshold": "ignel.threshold",
    "order": "ignel.order",
    "route": "ignel.route",
    "draw": "ignel.draw",
    "views": "ignel.views.write",
    "plugs": "ignel.plugs",
    "spec": "ignel.spec",
    "char": "ignel.char",
}


def describe(step: str) -> str:
    """A step's one-line description: the first line of its module's docstring, read without importing it."""
    spec = importlib.util.find_spec(STEPS[step])
    if spec is None or spec.origin is None:
        raise RuntimeError(f"step {step}: module {STEPS[step]} not found")
    with open(spec.origin, encoding="utf-8") as source:
        doc = ast.get_docstring(ast.parse(source.read()))
    if not doc:
        raise RuntimeError(f"step {step}: module {STEPS[step]} has no docstring")
    line = doc.splitlines()[0]
    head, sep, rest = line.partition(": ")
    return rest if sep and len(head.split()) <= 2 else line


def listing() -> str:
    """The usage line and the steps, one line each."""
    width = max(len(step) for step in STEPS)
    lines = ["usage: python -m ignel STEP [options]   (python -m ignel STEP --help: the step's options)",
             "", "steps:"]
    lines += [f"  {step:<{width}}  {describe(step)}" for step in STEPS]
    return "\n".join(lines)


def main(argv: list[str] | None = None) -> int:
    """Run one step; each step module has main(argv) -> exit code."""
    argv = sys.argv[1:] if argv is None else argv
    if argv and argv[0] in ("-h", "--help"):
        print(listing())
        return 0
    if not argv or argv[0] not in STEPS:
        if argv:
            print(f"python -m ignel: no step {argv[0]!r}", file=sys.stderr)
        print(listing(), file=sys.stderr)
        return 2
    module = importlib.import_module(STEPS[argv[0]])
    return int(module.main(argv[1:]) or 0)
