"""Shared test fixtures"""

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="session")
def inverter_netlist(tmp_path_factory):
    """The RC netlist that signoff extract writes for the committed inv_1."""
    assert shutil.which("signoff"), "signoff must be on PATH"
    folder = tmp_path_factory.mktemp("extract")
    config = folder / "cells.toml"
    config.write_text('kind = "cells"\nkit = "sky130"\n[library]\ncells = ["edtrak__inv_1"]\n'
                      'layout = "views/mag/{cell}.mag"\nschematic = "views/cdl/{cell}.cdl"\nparasitics = "rc"\n')
    subprocess.run(["signoff", "extract", str(config), "edtrak__inv_1", "--out", str(folder / "signoff"),
                    "--to", str(folder / "extracted")], cwd=ROOT, check=True, capture_output=True)
    return folder / "extracted" / "edtrak__inv_1.spice"
