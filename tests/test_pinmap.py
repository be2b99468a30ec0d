# ------------------------------------------------------------------------------
# test_pinmap.py    pin map reading and its refusals
# ------------------------------------------------------------------------------

import json

import pytest

from frivet import FrivetError, pinmap
from conftest import CASES


def variant(tmp_path, change):
    table = json.loads((CASES / "drv18.pinmap.json").read_text())
    change(table)
    path = tmp_path / "map.json"
    path.write_text(json.dumps(table))
    return path


def test_drv18_map_reads():
    buffer = pinmap.load(CASES / "drv18.pinmap.json")
    assert buffer.pads == ["PAD"]
    assert sorted(buffer.inputs) == ["A", "OE"]
    assert buffer.levels("high_z")["OE"] == 0


@pytest.mark.parametrize("change", [
    lambda t: t["pins"].pop("VCC"),
    lambda t: t["pins"].update(PAD="99"),
    lambda t: t.update(enable_sense="sometimes"),
    lambda t: t["vectors"]["drive_high"].pop("OE"),
    lambda t: t["vectors"]["drive_low"].update(A=2),
    lambda t: t.pop("vectors"),
])
def test_malformed_map_fails(tmp_path, change):
    with pytest.raises(FrivetError):
        pinmap.load(variant(tmp_path, change))


def test_garbled_json_fails(tmp_path):
    path = tmp_path / "map.json"
    path.write_text('{"cell": "drv18", ')
    with pytest.raises(FrivetError):
        pinmap.load(path)


@pytest.mark.parametrize("change", [
    lambda t: t.update(dont_care=["A"]),
    lambda t: t.update(dont_care=["IN_9"]),
    lambda t: (t["ports"].append("6"), t["pins"].update(IN_6="6"),
               t["held"].update(IN_6=1), t.update(dont_care=["IN_6"])),
])
def test_bad_dont_care_fails(tmp_path, change):
    with pytest.raises(FrivetError, match="don't-care"):
        pinmap.load(variant(tmp_path, change))


def test_saved_map_reads_back_equal(tmp_path):
    def extra(table):
        table["ports"] += ["6", "7"]
        table["pins"].update(IN_6="6", IN_7="7")
        table["held"] = {"IN_6": 1}
        table["dont_care"] = ["IN_7"]

    buffer = pinmap.load(variant(tmp_path, extra))
    path = tmp_path / "saved.pinmap.json"
    pinmap.save(buffer, path)
    assert pinmap.load(path) == buffer
    assert '"drive_high": {"A": 1, "OE": 1}' in path.read_text()
    assert buffer.levels("drive_low") == {"A": 0, "OE": 1, "IN_6": 1, "IN_7": 0}
