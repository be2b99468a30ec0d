# ------------------------------------------------------------------------------
# bounds.py    the specification's bound of each compared figure
# ------------------------------------------------------------------------------

from frivet import FrivetError

# One set for every buffer. A timing ratio is abs(dt) / max(0.05 t, 2 ps), so
# its bound of 1 holds a crossing within 5 % or 2 ps. The locked [[spec]] rows
# carry the same values (tests/test_bounds.py).
BY_PREFIX = {
    "timing_ratio_":    1.0,
    "dc_error_mv_":     15.0,
}
BY_NAME = {
    "solver_error_mv":  1.0,
    "fixture_error_mv": 2.0,
}


def bound(figure):
    """Bound of a figure named as frivet compare prints it."""
    if figure in BY_NAME:
        return BY_NAME[figure]
    for prefix, value in BY_PREFIX.items():
        if figure.startswith(prefix) and len(figure) > len(prefix):
            return value
    raise FrivetError(f"the specification gives no bound for the figure {figure!r}")
