"""Schematic and netlist tests"""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from edtrak import schematic
from edtrak.drives import Drive, DriveError
from edtrak.schematic import SchematicError

ROOT = Path(__file__).resolve().parent.parent
PACKAGE = ("__init__.py", "drives.py", "rules.py", "rules.toml", "schematic.py")



def test_tools_present():
    assert shutil.which("xschem"), "xschem is not on PATH"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"


def copy_project(root):
    shutil.copytree(ROOT / "cells", root / "cells")
    (root / "edtrak").mkdir()
    for name in PACKAGE:
        shutil.copy(ROOT / "edtrak" / name, root / "edtrak" / name)
    return root


def test_netlist_same_in_any_folder(tmp_path):
    netlists = []
    for folder in ("first", "second/deeper"):
        root = copy_project(tmp_path / folder)
        environment = dict(os.environ, PYTHONPATH=str(root))
        subprocess.run([sys.executable, "-m", "edtrak.schematic", "edtrak__inv_1"], cwd=root, env=environment,
                       check=True)
        assert (root / "views" / "sch" / "edtrak__inv_1.sch").is_file()
        netlists.append((root / "views" / "cdl" / "edtrak__inv_1.cdl").read_bytes())
    assert netlists[0] == netlists[1]
    assert netlists[0].splitlines()[0] == b"** sch_path: views/sch/edtrak__inv_1.sch"


def test_log_goes_beside_the_folder_it_netlists(tmp_path):
    # Two pytest workers netlist the same cell into their own folders, so neither may write the project's log
    root = copy_project(tmp_path / "project")
    out = tmp_path / "elsewhere" / "views"
    schematic.write("edtrak__inv_1", root, out=out)
    schematic.netlist("edtrak__inv_1", root, out=out)
    assert (tmp_path / "elsewhere" / "xschem" / "edtrak__inv_1.log").is_file()
    assert not (root / "build" / "xschem").exists()


def test_inverter_sizes():
    # The unit of the sizing study, Wp/Wn = 1.8
    lines = schematic.render("edtrak__inv_1").splitlines()
    assert "W=0.75" in lines
    assert "W=1.35" in lines
    assert "L=0.5" in lines


def test_unknown_function(tmp_path):
    root = copy_project(tmp_path)
    (root / "cells" / "drives.toml").write_text('[edtrak__nokit_1]\nfunction = "nokit"\ndrive = 1\n'
                                                'wn = 0.75\nwp = 1.5\n')
    with pytest.raises(DriveError, match="unknown function"):
        schematic.write("edtrak__nokit_1", root)

    # Check a drive entry that bypasses the table
    drives = {"edtrak__nokit_1": Drive("edtrak__nokit_1", "nokit", 1, 0.75, 1.5)}
    with pytest.raises(SchematicError, match="no template"):
        schematic.write("edtrak__nokit_1", root, drives=drives)
    assert not (root / "views").exists()


def test_undefined_variable(tmp_path):
    root = copy_project(tmp_path)
    template = root / "cells" / "inv" / "inv.sch.j2"
    template.write_text(template.read_text().replace("fingers.wn", "nmos_width"))
    with pytest.raises(SchematicError, match="nmos_width"):
        schematic.write("edtrak__inv_1", root)
    assert not (root / "views").exists()


def test_garbled_schematic(tmp_path):
    sch = tmp_path / "views" / "sch" / "edtrak__inv_1.sch"
    cdl = tmp_path / "views" / "cdl" / "edtrak__inv_1.cdl"
    sch.parent.mkdir(parents=True)
    cdl.parent.mkdir(parents=True)

    # Leave a device record open and a stale netlist behind
    sch.write_text("v {xschem version=3.4.5 file_version=1.2\n}\n"
                   "C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=M1\n")
    cdl.write_text("stale\n")
    with pytest.raises(SchematicError, match="log: "):
        schematic.netlist("edtrak__inv_1", tmp_path)
    assert not cdl.exists()
