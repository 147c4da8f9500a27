# Batch ngspice runs

import os
import shutil
import subprocess
from pathlib import Path

from illrail.errors import IllrailError


def run(deck_text, folder, name="run"):
    """Run one deck in its own folder with one thread; returns the folder."""
    if shutil.which("ngspice") is None:
        raise IllrailError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                          capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    problems = [line for line in (done.stdout + done.stderr).splitlines()
                if line.lower().startswith(("error", "fatal")) or "could not find a valid modelname" in line]
    if done.returncode != 0 or problems:
        detail = problems[0] if problems else f"exit code {done.returncode}"
        raise IllrailError(f"ngspice failed on {deck}: {detail}")
    return folder
