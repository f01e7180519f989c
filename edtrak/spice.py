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

    # Start as the kit's start-up file does, held to one thread, which OMP_NUM_THREADS alone does not do
    (folder / ".spiceinit").write_text(startup())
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


def startup_file():
    """The kit's ngspice start-up file."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SpiceError("PDK_ROOT is not set")
    return Path(pdk_root) / "sky130A" / "libs.tech" / "ngspice" / "spinit"


def startup():
    """The .spiceinit of every run: the kit's start-up file, which sets ngbehavior=hsa, then one thread."""
    path = startup_file()
    try:
        text = path.read_text()
    except OSError as error:
        raise SpiceError(f"cannot read the kit's ngspice start-up file ({error})") from None
    if not re.search(r"^\s*set\s+ngbehavior\s*=", text, re.M):
        raise SpiceError(f"{path} sets no ngbehavior")
    return text.rstrip("\n") + "\nset num_threads=1\n"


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
