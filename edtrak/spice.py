"""ngspice in batch"""

import os
import re
import subprocess
from pathlib import Path


class SpiceError(Exception):
    """ngspice could not run a deck, or reported an error."""


def run(text, folder, name):
    """Run one deck in a folder of its own on one thread; returns all that ngspice printed."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(text)

    # Hold ngspice to one thread, which OMP_NUM_THREADS alone does not do, and skip its model check
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                              stdin=subprocess.DEVNULL, env=environment)
    except FileNotFoundError:
        raise SpiceError("ngspice is not on PATH") from None
    output = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(output)
    if done.returncode != 0:
        raise SpiceError(f"ngspice exited {done.returncode} on {deck}")

    # Refuse any error but a failed measure, which the caller reads, because ngspice skips a failed alterparam
    # or alter and still exits 0
    for line in output.splitlines():
        if line.lower().startswith("error") and "measure" not in line.lower():
            raise SpiceError(f"ngspice reported '{line.strip()}' on {deck}")
    return output


def version():
    """ngspice's name and version, as it prints them."""
    try:
        done = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise SpiceError("ngspice is not on PATH") from None
    match = re.search(r"ngspice-(\S+)", done.stdout + done.stderr)
    if not match:
        raise SpiceError("cannot read the ngspice version")
    return f"ngspice-{match.group(1)}"
