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
    "slice": "ignel.slice",
    "place": "ignel.place",
    "rails": "ignel.rails",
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
    return run_step(argv[0], argv[1:])


# the project's own error classes: a user error, told in one line; any other exception is a bug and keeps its traceback
USER_ERRORS = (
    ("ignel.netlist", "NetlistError"), ("ignel.rules", "RuleError"), ("ignel.plan", "PlanError"),
    ("ignel.order", "OrderError"), ("ignel.enumerate", "SearchLimit"), ("ignel.route", "RouteError"),
    ("ignel.draw", "DrawError"), ("ignel.views.verilog", "ViewError"), ("ignel.plugs", "PlugError"),
    ("ignel.spec", "SpecError"), ("ignel.char", "CharError"),
    ("ignel.slice", "SliceError"), ("ignel.place", "PlaceError"),
    ("ignel.rails", "RailsError"), ("ignel.views.block_lef", "LefError"),
)


def user_errors() -> tuple[type, ...]:
    """The classes of USER_ERRORS whose modules are loaded (an error can come only from a loaded module)."""
    return tuple(getattr(sys.modules[module], name) for module, name in USER_ERRORS if module in sys.modules)


def run_step(step: str, argv: list[str]) -> int:
    """Run one step; a user error prints 'ignel STEP: message' on stderr and exits 1."""
    try:
        module = importlib.import_module(STEPS[step])
        return int(module.main(argv) or 0)
    except Exception as error:
        if not isinstance(error, user_errors()):
            raise
        message = "; ".join(line.strip() for line in str(error).splitlines() if line.strip())
        print(f"ignel {step}: {message}", file=sys.stderr)
        return 1
