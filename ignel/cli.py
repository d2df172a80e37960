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
    module = importlib.import_module(STEPS[argv[0]])
    return int(module.main(argv[1:]) or 0)
