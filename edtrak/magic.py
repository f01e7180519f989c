"""Magic in batch"""

import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class MagicError(Exception):
    """Magic failed or printed an error."""


def rcfile():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise MagicError("PDK_ROOT is not set, so the kit's magicrc cannot be found")
    path = Path(pdk_root) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not path.is_file():
        raise MagicError(f"no magicrc at {path}")
    return path


def run(script, folder, name="magic"):
    """Run one Tcl script in Magic without graphics; returns its output."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    tcl = folder / f"{name}.tcl"
    log = folder / f"{name}.out"
    tcl.write_text(script + "\nquit -noprompt\n")
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile()), str(tcl.resolve())]
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise MagicError("magic is not on PATH") from None
    log.write_text(done.stdout + done.stderr)
    text = done.stdout + done.stderr
    if done.returncode != 0:
        raise MagicError(f"magic exited {done.returncode} on {tcl}; see {log}")
    for line in text.splitlines():
        if line.startswith(("Error", "error:")) or "Tcl error" in line or line.startswith("invalid command"):
            raise MagicError(f"magic reported '{line.strip()}' on {tcl}; see {log}")
    return text
