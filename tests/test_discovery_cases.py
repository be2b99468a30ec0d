# ------------------------------------------------------------------------------
# test_discovery_cases.py    labelled pin maps recovered by the netlist pass
# ------------------------------------------------------------------------------

import tomllib

import pytest

from frivet import FrivetError, cli, corners, discover, pinmap
from conftest import CASES, require_ngspice

BUFFERS  = ("drv18", "drv33", "pair18")
VARIANTS = CASES / "discovery"

# Self-made cases that the pass does not recover yet, each standing on
# signoff/pending as a miss row. A test buffer never goes here.
MISSES = {
    "review-clamp_diodes_on_pad": "the kit diodes' internal series resistance turns "
                                  "round-off into 1.7 uA of 3-stated pad current at tt",
}


def variants():
    cases = []
    for folder in (VARIANTS, VARIANTS / "review"):
        for case in tomllib.loads((folder / "cases.toml").read_text())["case"]:
            name = case["name"] if folder == VARIANTS else f"review-{case['name']}"
            marks = []
            if name in MISSES:
                marks = [pytest.mark.xfail(strict=True, reason=MISSES[name])]
            cases.append(pytest.param(folder, case, id=name, marks=marks))
    return cases


def labelled(path):
    return pinmap.load(path)


# ---- Test buffers --------------------------------------------------------------

@pytest.mark.ngspice
@pytest.mark.parametrize("name", BUFFERS)
def test_test_buffer_recovered(tmp_path, name):
    require_ngspice()
    found = discover.find(CASES / f"{name}.spice", corners.load(), tmp_path)
    assert found.pinmap == labelled(CASES / f"{name}.pinmap.json")


# ---- Self-made variants --------------------------------------------------------

@pytest.mark.parametrize("folder", [VARIANTS, VARIANTS / "review"], ids=["own", "review"])
def test_every_variant_has_a_netlist_and_one_label(folder):
    for case in tomllib.loads((folder / "cases.toml").read_text())["case"]:
        assert (folder / case["netlist"]).is_file(), case["name"]
        assert ("pinmap" in case) != ("refused" in case), case["name"]
        if "pinmap" in case:
            labelled(folder / case["pinmap"])


@pytest.mark.ngspice
@pytest.mark.parametrize("folder, case", variants())
def test_variant(tmp_path, folder, case):
    require_ngspice()
    holds = {str(port): level for port, level in case.get("hold", {}).items()}
    if "refused" in case:
        with pytest.raises(FrivetError) as raised:
            discover.find(folder / case["netlist"], corners.load(), tmp_path, holds)
        for phrase in case["refused"]:
            assert phrase in str(raised.value)
        return
    found = discover.find(folder / case["netlist"], corners.load(), tmp_path, holds)
    assert found.pinmap == labelled(folder / case["pinmap"])


# ---- Command -------------------------------------------------------------------

@pytest.mark.ngspice
def test_pins_command_prints_map_and_truth_table(tmp_path, capsys):
    require_ngspice()
    written = tmp_path / "found.pinmap.json"
    status = cli.main(["pins", str(CASES / "drv18.spice"), "--out", str(tmp_path / "run"),
                       "--write", str(written)])
    printed = capsys.readouterr().out
    assert status == 0
    assert '"polarity": "non_inverting"' in printed
    assert "truth table of drv18" in printed and "drive_high" in printed
    assert labelled(written) == labelled(CASES / "drv18.pinmap.json")


@pytest.mark.parametrize("argv, message", [
    (["pins", "x.spice", "--hold", "6"], "give a port and a level"),
    (["pins", "x.spice", "--hold", "6=2"], "give a port and a level"),
    (["pins", "x.spice", "--hold", "6=1", "--hold", "6=0"], "given twice"),
    (["model", "x.spice", "--pinmap", "x.json", "--hold", "6=1"], "--pinmap replaces"),
])
def test_bad_command_lines_refused(argv, message, capsys):
    assert cli.main(argv) == 1
    assert message in capsys.readouterr().err


def test_missing_netlist_refused(tmp_path, capsys):
    assert cli.main(["pins", str(tmp_path / "absent.spice")]) == 1
    assert "cannot read the netlist" in capsys.readouterr().err
