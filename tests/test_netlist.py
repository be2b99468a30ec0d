# ------------------------------------------------------------------------------
# test_netlist.py    netlist reader and graph pass
# ------------------------------------------------------------------------------

import pytest

from frivet import FrivetError, discover, netlist
from conftest import CASES

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"


def write(tmp_path, body, name="buffer.spice"):
    path = tmp_path / name
    path.write_text(body)
    return path


def inverter(ports="1 2 3 4", extra=""):
    """A pad on both output devices, gated by input 4, rails 3 and 1."""
    return (f"* test buffer\n.subckt buf {ports}\n"
            f"X1 2 4 3 3 {PFET} w=4 l=0.15\n"
            f"X2 2 4 1 1 {NFET} w=2 l=0.15\n{extra}.ends buf\n")


# ---- Reader --------------------------------------------------------------------

def test_drv18_reads_into_a_graph():
    read = netlist.read(CASES / "drv18.spice")
    assert read.subckt == "drv18" and read.ports == ["1", "2", "3", "4", "5"]
    assert len(read.devices) == 12
    on_pad = sorted((item.name, terminal) for item, terminal in read.terminals("2"))
    assert on_pad == [("X1", "d"), ("X2", "d")]
    assert read.graph.number_of_edges() == 48


def test_continuation_comments_parameters_and_multiplier(tmp_path):
    body = ("* title comment\n"
            ".param wn = 1.5u/1u\n"
            ".subckt buf 1 2\n"
            "+ 3 4 params: k=2\n"
            "* a comment between cards\n"
            f"X1 2 4 3 3 {PFET} w={{wn*k*2}} l=0.15 m=3 $ inline comment\n"
            f"X2 2 4 1 1 {NFET}\n"
            "+ w = '2*k' l=150n nf=2 ; another comment\n"
            ".ends\n")
    read = netlist.read(write(tmp_path, body))
    assert read.ports == ["1", "2", "3", "4"]
    widths = {item.name: item.width for item in read.devices}
    assert widths == {"X1": pytest.approx(18.0), "X2": pytest.approx(4.0)}


def test_suffixes_read_as_spice_reads_them():
    assert netlist.number("2.5u") == pytest.approx(2.5e-6)
    assert netlist.number("3meg") == pytest.approx(3e6)
    assert netlist.number("1m") == pytest.approx(1e-3)
    assert netlist.number("10") == 10
    with pytest.raises(ValueError):
        netlist.number("w")


@pytest.mark.parametrize("body, message", [
    ("* only a comment\n", "no .subckt"),
    (inverter() + inverter(), "more than one .subckt"),
    (inverter(extra="C1 2 1 1p\n"), "is not a sky130_fd_pr transistor, diode or resistor"),
    (inverter(extra="X3 2 1 3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2\n"),
     "is not a sky130_fd_pr transistor, diode or resistor"),
    (inverter(extra=f"X3 2 4 1 {NFET} w=1 l=0.15\n"), "buffer.spice line 5:"),
    (inverter(extra=f"X3 2 4 1 1 {NFET} w= l=0.15\n"), "buffer.spice line 5:"),
    (inverter(extra=f"X3 2 4 1 1 {NFET} w={{2*}} l=0.15\n"), "buffer.spice line 5:"),
    (inverter(extra=f"X3 2 4 1 1 {NFET} w=nope l=0.15\n"), "buffer.spice line 5:"),
    (inverter(extra=f"X3 2 4 1 1 {NFET} w=1\n"), "needs w and l"),
    (inverter(extra=f"X3 2 4 1 1 {NFET} w=-1 l=0.15\n"), "not positive"),
    (inverter(extra=f"X1 2 4 1 1 {NFET} w=1 l=0.15\n"), "written twice"),
    (inverter(extra=".include other.spice\n"), "is not read"),
    (inverter().replace(".ends buf\n", ""), "no .ends"),
    (f"X0 1 2 3 3 {PFET} w=1 l=1\n" + inverter(), "outside the .subckt"),
    ("+ w=1\n" + inverter(), "continuation"),
])
def test_refused_with_file_and_line(tmp_path, body, message):
    with pytest.raises(FrivetError, match=message.replace(".", r"\.").replace("(", r"\(")):
        netlist.read(write(tmp_path, body))


def test_garbled_continuation_names_the_first_line_of_its_card(tmp_path):
    body = inverter(extra=f"X3 2 4 1 1 {NFET}\n+ w=1\n+ l=\n")
    with pytest.raises(FrivetError, match="buffer.spice line 5: parameter l has no value"):
        netlist.read(write(tmp_path, body))


def test_missing_file_refused(tmp_path):
    with pytest.raises(FrivetError, match="cannot read the netlist"):
        netlist.read(tmp_path / "absent.spice")


# ---- Rails ---------------------------------------------------------------------

def test_rails_from_the_bodies(tmp_path):
    read = netlist.read(write(tmp_path, inverter()))
    assert discover.rails(read) == ("3", "1")


def test_two_supply_candidates_refused(tmp_path):
    body = inverter(ports="1 2 3 4 5", extra=f"X3 6 4 5 5 {PFET} w=1 l=0.15\n")
    with pytest.raises(FrivetError, match="2 supply candidates"):
        discover.rails(netlist.read(write(tmp_path, body)))


def test_body_off_the_ports_refused(tmp_path):
    body = inverter().replace("X2 2 4 1 1", "X2 2 4 1 9")
    with pytest.raises(FrivetError, match="ground net 9 .* is not a port"):
        discover.rails(netlist.read(write(tmp_path, body)))


def test_one_body_net_for_both_kinds_refused(tmp_path):
    body = inverter().replace("X2 2 4 1 1", "X2 2 4 1 3")
    with pytest.raises(FrivetError, match="every pfet and every nfet body"):
        discover.rails(netlist.read(write(tmp_path, body)))


# ---- Pads ----------------------------------------------------------------------

def test_pad_on_a_source_terminal_is_found(tmp_path):
    body = inverter().replace("X1 2 4 3 3", "X1 3 4 2 3").replace("X2 2 4 1 1", "X2 1 4 2 1")
    found = discover.structure(netlist.read(write(tmp_path, body)))
    assert found.pads == ["2"] and found.inputs == ["4"]


def test_pad_without_an_nfet_refused(tmp_path):
    body = inverter().replace("X2 2 4 1 1", "X2 5 4 1 1")
    with pytest.raises(FrivetError, match="no pad.*port 2 \\(pfet diffusion\\)"):
        discover.structure(netlist.read(write(tmp_path, body)))


def test_port_on_a_gate_is_no_pad(tmp_path):
    extra = f"X3 5 2 1 1 {NFET} w=1 l=0.15\n"
    with pytest.raises(FrivetError, match="no pad"):
        discover.structure(netlist.read(write(tmp_path, inverter(extra=extra))))


def pair(extra=""):
    """Inverter legs on ports 2, 5 and 6, all gated by input 4."""
    return (f".subckt two 1 2 3 4 5 6\n"
            f"X1 2 4 3 3 {PFET} w=4 l=0.15\nX2 2 4 1 1 {NFET} w=2 l=0.15\n"
            f"X3 5 4 3 3 {PFET} w=8 l=0.15\nX4 5 4 1 1 {NFET} w=4 l=0.15\n"
            f"X5 6 4 3 3 {PFET} w=1 l=0.15\nX6 6 4 1 1 {NFET} w=1 l=0.15\n"
            f"{extra}.ends\n")


def test_pads_ranked_by_width_and_narrowed_by_clamps(tmp_path):
    clamps = ("X7 1 2 sky130_fd_pr__diode_pw2nd_05v5 area=1 perim=4\n"
              "X8 5 3 sky130_fd_pr__diode_pd2nw_05v5 area=1 perim=4\n")
    ranked, widths, clamped = discover.pads(netlist.read(write(tmp_path, pair(clamps))),
                                            "3", "1")
    assert ranked == ["5", "2"]
    assert widths == {"2": 6.0, "5": 12.0, "6": 2.0}
    assert clamped == {"2": True, "5": True, "6": False}
    with pytest.raises(FrivetError, match="3 pad candidates \\(5 \\(12 um\\), 2 \\(6 um\\), "
                       "6 \\(2 um\\)\\)"):
        discover.structure(netlist.read(write(tmp_path, pair())))


def test_port_on_diffusion_or_diodes_only_is_refused(tmp_path):
    clamps = ("X7 1 2 sky130_fd_pr__diode_pw2nd_05v5 area=1 perim=4\n"
              "X8 5 3 sky130_fd_pr__diode_pd2nw_05v5 area=1 perim=4\n")
    with pytest.raises(FrivetError, match="port 6 \\(nfet diffusion, pfet diffusion\\) "
                       "reaches no transistor gate"):
        discover.structure(netlist.read(write(tmp_path, pair(clamps))))
    diode = inverter(ports="1 2 3 4 5", extra="X3 1 5 sky130_fd_pr__diode_pw2nd_05v5 area=1 "
                     "perim=4\n")
    with pytest.raises(FrivetError, match="port 5 \\(diode\\) reaches no transistor gate"):
        discover.structure(netlist.read(write(tmp_path, diode)))


def test_pad_behind_a_series_resistor_is_found(tmp_path):
    body = inverter().replace("X1 2 4 3 3", "X1 7 4 3 3").replace("X2 2 4 1 1", "X2 7 4 1 1")
    body = body.replace(".ends", "X3 2 7 1 sky130_fd_pr__res_high_po w=0.35 l=2\n.ends")
    found = discover.structure(netlist.read(write(tmp_path, body)))
    assert found.pads == ["2"] and found.inputs == ["4"] and found.widths == {"2": 6.0}


def test_input_behind_a_series_resistor_reaches_its_gates(tmp_path):
    body = inverter(ports="1 2 3 5").replace(" 4 ", " 7 ")
    body = body.replace(".ends", "X3 5 7 1 sky130_fd_pr__res_high_po w=0.35 l=2\n.ends")
    found = discover.structure(netlist.read(write(tmp_path, body)))
    assert found.inputs == ["5"] and found.reached == ["5"]


def test_six_inputs_read_seven_refused(tmp_path):
    six = inverter(ports="1 2 3 4 5 6 7 8 9")
    assert len(discover.structure(netlist.read(write(tmp_path, six))).inputs) == 6
    seven = inverter(ports="1 2 3 4 5 6 7 8 9 10")
    with pytest.raises(FrivetError, match="7 inputs .* more than six inputs"):
        discover.structure(netlist.read(write(tmp_path, seven)))


def test_unconnected_input_is_not_reached(tmp_path):
    found = discover.structure(netlist.read(write(tmp_path, inverter(ports="1 2 3 4 5"))))
    assert found.inputs == ["4", "5"] and found.reached == ["4"]


def test_supply_class_from_the_output_stage_oxide(tmp_path):
    thick = inverter().replace(PFET, "sky130_fd_pr__pfet_g5v0d10v5").replace("l=0.15", "l=0.5")
    assert discover.structure(netlist.read(write(tmp_path, thick))).supply_class == 3.3
    thin = inverter(extra="X3 5 4 3 3 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5\n")
    assert discover.structure(netlist.read(write(tmp_path, thin))).supply_class == 1.8


def test_tied_gate_clamps_make_no_pad_and_set_no_class(tmp_path):
    clamps = ("X3 1 1 5 1 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5\n"
              "X4 3 3 5 3 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5\n")
    with pytest.raises(FrivetError, match="port 5 \\(nfet diffusion, pfet diffusion\\) "
                       "reaches no transistor gate"):
        discover.structure(netlist.read(write(tmp_path, inverter("1 2 3 4 5", clamps))))
    on_pad = clamps.replace(" 5 1 sky", " 2 1 sky").replace(" 5 3 sky", " 2 3 sky")
    found = discover.structure(netlist.read(write(tmp_path, inverter(extra=on_pad))))
    assert found.pads == ["2"] and found.supply_class == 1.8 and found.widths == {"2": 6.0}


def test_input_through_a_pass_gate_held_on_reaches_its_gates(tmp_path):
    gate = (f"X3 5 1 7 3 {PFET} w=1 l=0.15\n"
            f"X4 5 3 7 1 {NFET} w=1 l=0.15\n")
    body = inverter(ports="1 2 3 5", extra=gate).replace("X1 2 4", "X1 2 7").replace(
        "X2 2 4", "X2 2 7")
    found = discover.structure(netlist.read(write(tmp_path, body)))
    assert found.pads == ["2"] and found.inputs == ["5"] and found.reached == ["5"]


def test_pull_up_that_reaches_no_supply_makes_no_pad(tmp_path):
    body = inverter().replace("X1 2 4 3 3", "X1 2 4 6 3")
    with pytest.raises(FrivetError, match="no pad"):
        discover.structure(netlist.read(write(tmp_path, body)))
    stacked = inverter(extra=f"X3 6 4 3 3 {PFET} w=4 l=0.15\n").replace("X1 2 4 3 3",
                                                                          "X1 2 4 6 3")
    assert discover.structure(netlist.read(write(tmp_path, stacked))).pads == ["2"]


@pytest.mark.parametrize("name", ["0", "GND"])
def test_port_named_as_the_global_ground_refused_unless_it_is_ground(tmp_path, name):
    body = inverter(ports=f"1 2 3 4 {name}", extra=f"X3 6 {name} 1 1 {NFET} w=1 l=0.15\n")
    with pytest.raises(FrivetError, match=f"port {name} is the global ground"):
        discover.rails(netlist.read(write(tmp_path, body)))
    grounded = inverter(ports=f"{name} 2 3 4").replace(" 1 1 ", f" {name} {name} ")
    assert discover.rails(netlist.read(write(tmp_path, grounded))) == ("3", name)


def test_parameters_resolve_in_any_card_order(tmp_path):
    body = inverter().replace("w=4", "w={wp}") + ".param wp = '2*wn'\n.param wn = 3\n"
    read = netlist.read(write(tmp_path, body))
    assert {item.name: item.width for item in read.devices} == {"X1": 6.0, "X2": 2.0}
    with pytest.raises(FrivetError, match="buffer.spice line 6: parameter wp: unknown "
                       "parameter 'wq'"):
        netlist.read(write(tmp_path, body.replace("2*wn", "2*wq")))
