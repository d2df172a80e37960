"""ngspice for the benches that signoff runs: one process, one thread, in the deck's folder, signoff's own
.spiceinit lines kept (ngspice reads the folder's .spiceinit instead of $SPICE_USERINIT_DIR's once there is one)."""
from __future__ import annotations

import os
import subprocess
from pathlib import Path


def one_thread(folder: Path, marker: str, user: Path | None = None) -> Path:
    """A .spiceinit in the deck's folder: its own lines, then signoff's (user), then one thread and an echo of marker,
    so the log shows ngspice read it; written once."""
    path = folder / ".spiceinit"
    old = path.read_text() if path.is_file() else ""
    if marker in old:
        return path
    given = user.read_text() if user is not None and user.is_file() and user.resolve() != path.resolve() else ""
    lines = [text if not text or text.endswith("\n") else text + "\n" for text in (old, given)]
    path.write_text("".join(lines) + f"set num_threads=1\necho {marker}\n")
    return path


def simulate(deck_path: Path, marker: str, error: type[Exception]) -> str:
    """Run ngspice once in batch mode in the deck's folder; the log's text. error: what a failed run raises."""
    log, err = deck_path.with_suffix(".log"), deck_path.with_suffix(".err")
    user = os.environ.get("SPICE_USERINIT_DIR")
    one_thread(deck_path.parent, marker, Path(user) / ".spiceinit" if user else None)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with open(log, "w") as out, open(err, "w") as errors:
        done = subprocess.run(["ngspice", "-b", deck_path.name], cwd=deck_path.parent, stdout=out, stderr=errors,
                              env=environment, check=False)
    text = log.read_text(errors="replace") + "\n" + err.read_text(errors="replace")
    if done.returncode != 0:
        raise error(f"ngspice exited with {done.returncode}; see {log}")
    if marker not in text:
        raise error(f"ngspice did not read {deck_path.parent / '.spiceinit'}, which sets one thread")
    return text
