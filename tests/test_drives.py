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


def test_buffer_needs_its_first_stage(tmp_path):
    with pytest.raises(DriveError, match="first stage's drive"):
        drives.load(write(tmp_path, '[edtrak__buf_2]\nfunction = "buf"\ndrive = 2\nwn = 0.75\nwp = 1.35\n'))


def test_first_stage_only_for_a_buffer(tmp_path):
    with pytest.raises(DriveError, match="only a buffer"):
        drives.load(write(tmp_path, '[edtrak__inv_2]\nfunction = "inv"\ndrive = 2\nwn = 0.75\nwp = 1.35\nfirst = 1\n'))


def test_buffer_first_stage_is_read(tmp_path):
    text = '[edtrak__buf_4]\nfunction = "buf"\ndrive = 4\nwn = 0.75\nwp = 1.35\nfirst = 1.5\n'
    assert drives.load(write(tmp_path, text))["edtrak__buf_4"].first == 1.5


A21OI = '[edtrak__a21oi_1]\nfunction = "a21oi"\ndrive = 1\nwn = 0.75\nwp = 1.35\n'


def test_stack_widths_are_read(tmp_path):
    table = drives.load(write(tmp_path, A21OI + "stack_wn = 0.85\nstack_wp = 1.7\n"))
    assert (table["edtrak__a21oi_1"].stack_wn, table["edtrak__a21oi_1"].stack_wp) == (0.85, 1.7)


def test_stack_width_without_a_stack_is_refused(tmp_path):
    with pytest.raises(DriveError, match="no series stack"):
        drives.load(write(tmp_path, '[edtrak__inv_1]\nfunction = "inv"\ndrive = 1\nwn = 0.75\nwp = 1.35\n'
                                    'stack_wn = 1.0\n'))


@pytest.mark.parametrize("value", ["0", "-0.5", '"wide"'])
def test_stack_width_that_is_not_positive_is_refused(tmp_path, value):
    with pytest.raises(DriveError, match="stack_wp must be a positive number"):
        drives.load(write(tmp_path, A21OI + f"stack_wp = {value}\n"))
