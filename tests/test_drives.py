"""Drive table tests"""

import pytest

from edtrak import drives
from edtrak.drives import DriveError


def write(tmp_path, text):
    path = tmp_path / "drives.toml"
    path.write_text(text)
    return path


def test_tap_width_has_one_source(tmp_path):
    table = drives.load(write(tmp_path, '[edtrak__tap_1]\nfunction = "tap"\n'))
    assert table["edtrak__tap_1"].sites == 0


def test_tap_with_its_own_width_is_refused(tmp_path):
    with pytest.raises(DriveError, match="tap.sites in the rule table"):
        drives.load(write(tmp_path, '[edtrak__tap_1]\nfunction = "tap"\nsites = 2\n'))


def test_fill_without_sites_is_refused(tmp_path):
    with pytest.raises(DriveError, match="whole number of sites"):
        drives.load(write(tmp_path, '[edtrak__fill_1]\nfunction = "fill"\n'))


def test_garbled_table_is_refused(tmp_path):
    with pytest.raises(DriveError, match="malformed"):
        drives.load(write(tmp_path, '[edtrak__fill_1\nfunction = "fill"\n'))
