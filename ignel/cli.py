"""Command line: one sub-command a step of the flow."""
import importlib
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


def main(argv: list[str] | None = None) -> int:
    """Run one step; each step module has main(argv) -> exit code."""
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] not in STEPS:
        print(f"usage: python -m ignel {{{','.join(STEPS)}}} ...", file=sys.stderr)
        return 2
    return run_step(argv[0], argv[1:])


# the project's own error classes: a user error, told in one line; any other exception is a bug and keeps its traceback
USER_ERRORS = (
    ("ignel.netlist", "NetlistError"), ("ignel.rules", "RuleError"), ("ignel.plan", "PlanError"),
    ("ignel.order", "OrderError"), ("ignel.enumerate", "SearchLimit"), ("ignel.route", "RouteError"),
    ("ignel.draw", "DrawError"), ("ignel.views.verilog", "ViewError"), ("ignel.plugs", "PlugError"),
    ("ignel.spec", "SpecError"), ("ignel.char", "CharError"),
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
