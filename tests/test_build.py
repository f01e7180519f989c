"""Library build tests"""

import pickle

import pytest

from edtrak import build, rules


def test_inverter_tap_and_fill_build(tmp_path):
    out, reports = tmp_path / "views", tmp_path / "reports"
    results = build.build(["edtrak__inv_1", "edtrak__tap_1", "edtrak__fill_1"], out, reports, gds=tmp_path / "gds",
                          work=tmp_path / "work")
    assert [result.closed for result in results] == [True]
    for name in ("edtrak__inv_1", "edtrak__tap_1", "edtrak__fill_1"):
        assert (out / "mag" / f"{name}.mag").is_file()
        assert (out / "lef" / f"{name}.lef").is_file()
    assert "SITE edtrak_hv" in (out / "lef" / "edtrak_hv.lef").read_text()
    report = (reports / "router.md").read_text()
    assert "| edtrak__inv_1 | closed |" in report

    # The list gives the routes of the cell and the count that they spent together
    assert "| clauses | routes | resource count |" in report
    assert results[0].routes == 1 and results[0].total_rlimit == results[0].rlimit > 0
    assert f"| {results[0].clauses} | 1 | {results[0].total_rlimit} |" in report


def test_garbled_rule_table_writes_nothing(tmp_path):
    table = tmp_path / "rules.toml"
    table.write_text(rules.TABLE.read_text().replace("[grid]", "[grid"))
    out = tmp_path / "views"
    with pytest.raises(rules.RuleError):
        build.build(["edtrak__inv_1"], out, tmp_path / "reports", table_path=table, work=tmp_path / "work")
    assert not out.exists()


def test_unknown_cell_is_refused(tmp_path):
    with pytest.raises(build.BuildError, match="not in the drive table"):
        build.build(["edtrak__nokit_1"], tmp_path / "views", tmp_path / "reports", work=tmp_path / "work")


def test_site_lef_has_the_template_numbers():
    text = build.site_lef(rules.load())
    assert "SIZE 0.480 BY 4.440 ;" in text
    assert "SYMMETRY Y ;" in text


def test_lef_off_the_template_is_refused(tmp_path):
    lef = tmp_path / "cell.lef"
    lef.write_text("MACRO cell\n  SIZE 1.440 BY 4.000 ;\n  SITE edtrak_hv ;\nEND cell\n")
    with pytest.raises(build.BuildError, match="off the template"):
        build.check_lef(rules.load(), lef)
    lef.write_text("MACRO cell\n  SIZE 1.440 BY 4.440 ;\n  SITE edtrak_hv ;\nEND cell\n")
    build.check_lef(rules.load(), lef)


# Routes kept from the last build
def test_route_digest_follows_the_netlist(tmp_path):
    cdl = tmp_path / "cell.cdl"
    cdl.write_text("* one\n")
    first = build.route_digest("edtrak__inv_1", cdl)
    cdl.write_text("* two\n")
    assert build.route_digest("edtrak__inv_1", cdl) != first
    assert build.route_digest("edtrak__inv_2", cdl) != build.route_digest("edtrak__inv_1", cdl)


def test_kept_route_needs_the_same_digest(tmp_path):
    build.keep_route(tmp_path, "edtrak__inv_1", "abc", "layout", "result")
    assert build.kept_route(tmp_path, "edtrak__inv_1", "abc") == ("layout", "result")
    assert build.kept_route(tmp_path, "edtrak__inv_1", "abd") is None
    assert not list(tmp_path.glob("*.tmp"))


@pytest.mark.parametrize("content", [b"", b"not a pickle", b"abc\nnot a pickle"])
def test_garbled_or_missing_kept_route_is_routed_again(tmp_path, content):
    assert build.kept_route(tmp_path, "edtrak__inv_1", "abc") is None
    (tmp_path / "edtrak__inv_1.pickle").write_bytes(content)
    assert build.kept_route(tmp_path, "edtrak__inv_1", "abc") is None
