"""ngspice runner tests"""

import os
from pathlib import Path

import pytest

from edtrak import spice

KIT = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "ngspice" / "spinit"


def fake_kit(monkeypatch, tmp_path, text):
    spinit = tmp_path / "sky130A" / "libs.tech" / "ngspice" / "spinit"
    spinit.parent.mkdir(parents=True, exist_ok=True)
    if text is not None:
        spinit.write_text(text)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    return spinit


# Start-up file
def test_every_run_starts_as_the_kit_does(tmp_path):
    print("running one deck and reading its .spiceinit", flush=True)
    output = spice.run("* start-up\nV1 a 0 1\nR1 a 0 1k\n.control\nop\necho mode $ngbehavior\n.endc\n.end\n",
                       tmp_path, "startup")
    written = (tmp_path / ".spiceinit").read_text()
    assert written.startswith(KIT.read_text().rstrip("\n"))
    assert written.endswith("set num_threads=1\n")
    assert "mode hsa" in output
    assert "No compatibility mode selected" not in output


def test_missing_kit_startup_file_is_an_error(tmp_path, monkeypatch):
    fake_kit(monkeypatch, tmp_path, None)
    with pytest.raises(spice.SpiceError, match="cannot read the kit's ngspice start-up file"):
        spice.run("* none\n.end\n", tmp_path / "run", "none")


def test_kit_startup_file_without_a_mode_is_an_error(tmp_path, monkeypatch):
    fake_kit(monkeypatch, tmp_path, "* ngspice initialization\nset ng_nomodcheck\n")
    with pytest.raises(spice.SpiceError, match="sets no ngbehavior"):
        spice.startup()


def test_unset_pdk_root_is_an_error(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(spice.SpiceError, match="PDK_ROOT"):
        spice.startup()


def test_kit_lines_come_before_the_thread_limit(tmp_path, monkeypatch):
    fake_kit(monkeypatch, tmp_path, "set ngbehavior=hsa\nset ng_nomodcheck")
    assert spice.startup() == "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
