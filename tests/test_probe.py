"""Missing-rule probe tests"""

import pytest

from edtrak import probe, router


@pytest.mark.parametrize("base, dropped, better", [
    ((1, 0, 0, 0, 2), (0, 0, 0, 0, 0), True),
    ((0, 0, 0, 0, 0), (1, 0, 0, 0, 2), False),   # the same pair in the other order
    ((0, 0, 0, 0, 5), (0, 0, 0, 0, 4), True),    # the last level alone
    ((0, 0, 0, 0, 4), (0, 0, 0, 0, 5), False),
    ((0, 1, 0, 0, 0), (0, 0, 0, 0, 9), True),    # an earlier level outweighs a later one
    ((1, 0, 0, 0, 2), (1, 0, 0, 0, 2), False),   # equal is no improvement
    (None, (0, 0, 0, 0, 0), False),
    ((0, 0, 0, 0, 0), None, False),
])
def test_strict_lexicographic_improvement(base, dropped, better):
    assert probe.improves(base, dropped) is better


def test_cost_follows_the_router_levels():
    result = router.Result("cell", True, levels={name: index for index, name in enumerate(router.LEVELS)})
    assert probe.cost(result) == (0, 1, 2, 3, 4)
    assert probe.cost(router.Result("cell", False)) is None


def test_missing_netlist_is_an_error(tmp_path):
    with pytest.raises(FileNotFoundError):
        probe.route_cell("edtrak__inv_1", tmp_path / "absent.cdl", ())
