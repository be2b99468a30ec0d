# ------------------------------------------------------------------------------
# test_bounds.py    the product's bounds against the locked rows
# ------------------------------------------------------------------------------

import tomllib

import pytest

from frivet import FrivetError, bounds
from conftest import ROOT

LIMITS = sorted((ROOT / "signoff").glob("frivet*.limits.toml"))


def locked_rows():
    rows = []
    for path in LIMITS:
        for row in tomllib.loads(path.read_text()).get("spec", []):
            rows.append((path.name, row))
    return rows


def test_every_locked_row_has_the_product_bound():
    checked = 0
    for name, row in locked_rows():
        figure = row["figure"].partition(".")[2]
        if figure.startswith(("timing_ratio_", "dc_error_mv_")) or figure in bounds.BY_NAME:
            assert bounds.bound(figure) == float(row["max"]), (name, row["name"])
            checked += 1
    # drv18, drv33 and pair18 rows of all four kinds
    assert checked >= 20


@pytest.mark.parametrize("figure, value", [
    ("timing_ratio_series_r", 1.0), ("timing_ratio_differential", 1.0),
    ("dc_error_mv_pull_rail", 15.0), ("solver_error_mv", 1.0), ("fixture_error_mv", 2.0)])
def test_bound_by_figure(figure, value):
    assert bounds.bound(figure) == value


@pytest.mark.parametrize("figure", ["timing_ratio_", "dc_error_mv", "fixture_error", "", "x"])
def test_unknown_figure_fails(figure):
    with pytest.raises(FrivetError, match="no bound"):
        bounds.bound(figure)
