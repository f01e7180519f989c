"""Shared test fixtures"""

import json
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CENTRAL_LOGIC = ["edtrak__inv_1", "edtrak__inv_4", "edtrak__a21oi_1"]


def extract(folder, cells):
    """The RC netlists that signoff extract writes for committed cells, by cell."""
    assert shutil.which("signoff"), "signoff must be on PATH"
    config = folder / "cells.toml"
    config.write_text(f'kind = "cells"\nkit = "sky130"\n[library]\ncells = {json.dumps(cells)}\n'
                      'layout = "views/mag/{cell}.mag"\nschematic = "views/cdl/{cell}.cdl"\nparasitics = "rc"\n')
    subprocess.run(["signoff", "extract", str(config), *cells, "--out", str(folder / "signoff"),
                    "--to", str(folder / "extracted")], cwd=ROOT, check=True, capture_output=True)
    return {cell: folder / "extracted" / f"{cell}.spice" for cell in cells}


@pytest.fixture(scope="session")
def inverter_netlist(tmp_path_factory):
    """The RC netlist that signoff extract writes for the committed inv_1."""
    return extract(tmp_path_factory.mktemp("extract"), ["edtrak__inv_1"])["edtrak__inv_1"]


@pytest.fixture(scope="session")
def central_netlists(tmp_path_factory):
    """The RC netlists of the committed central logic cells, extracted in the same way."""
    return extract(tmp_path_factory.mktemp("extract_central"), CENTRAL_LOGIC)
