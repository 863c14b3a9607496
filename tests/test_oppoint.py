# ==============================================================================
#  test_oppoint.py    Headroom classification and netlist walk
# ==============================================================================

import pytest

from posta import netlist, oppoint


def test_classify_saturated_nmos_and_pmos():
    assert oppoint.classify(0.30, 0.10, 1e-6) == ("saturated", pytest.approx(0.20))
    assert oppoint.classify(-0.30, -0.10, -1e-6) == ("saturated", pytest.approx(0.20))


def test_classify_low_margin_both_signs():
    region, margin = oppoint.classify(0.12, 0.10, 1e-6)
    assert region == "low" and margin == pytest.approx(0.02)
    region, margin = oppoint.classify(-0.10, -0.12, -1e-6)
    assert region == "low" and margin == pytest.approx(-0.02)


def test_classify_switch_and_off():
    assert oppoint.classify(0.001, 0.1, 1e-9)[0] == "switch"
    assert oppoint.classify(0.5, 0.1, 1e-14)[0] == "off"


def test_classify_listed_kind_first():
    region, _ = oppoint.classify(0.01, 0.05, 1e-6, "xdut.xclk.xna2.xmnb")
    assert region.startswith("logic")
    assert oppoint.classify(0.04, 0.05, 1e-6, "xdut.xlna.xota.xm1")[0] == "low"


def test_parse_reads_only_complete_lines():
    text = "\n".join([
        "OP spike m.xdut.xa.msky130_fd_pr__nfet_01v8 0.3 0.1 1e-06",
        "OP spike m.xdut.xb.msky130_fd_pr__pfet_01v8 -0.3 -0.1",
        "noise line",
    ])
    rows = oppoint.parse(text)
    assert rows == [("spike", "m.xdut.xa.msky130_fd_pr__nfet_01v8", 0.3, 0.1, 1e-06)]


def test_walk_finds_nested_devices(tmp_path):
    cell = tmp_path / "a.spice"
    cell.write_text(
        "* test\n"
        ".subckt leaf a b vss\n"
        "XM1 a b vss vss sky130_fd_pr__nfet_01v8 W=1 L=1\n"
        "XC1 a vss sky130_fd_pr__cap_mim_m3_1 W=5 L=5\n"
        ".ends\n"
        ".subckt top a b vss\n"
        "X1 a b vss leaf\n"
        "X2 a\n+ b vss leaf\n"
        ".ends\n")
    devices = netlist.transistors(netlist.read_subcircuits([cell]), "top", "xdut")
    assert [path for path, _ in devices] == [
        "m.xdut.x1.xm1.msky130_fd_pr__nfet_01v8", "m.xdut.x2.xm1.msky130_fd_pr__nfet_01v8"]


def test_walk_unknown_top_fails(tmp_path):
    cell = tmp_path / "a.spice"
    cell.write_text(".subckt leaf a\n.ends\n")
    with pytest.raises(KeyError):
        netlist.transistors(netlist.read_subcircuits([cell]), "top")


@pytest.mark.parametrize("order", [1, -1])
def test_smallest_margin_in_either_order(order):
    rows = [("spike", "a", "saturated", 0.20), ("field", "b", "saturated", 0.08),
            ("spike", "c", "switch", -0.3), ("field", "d", "off", -0.5)][::order]
    assert oppoint.smallest_margin(rows) == (0.08, "field", "b")


def test_smallest_margin_needs_a_held_device():
    with pytest.raises(ValueError):
        oppoint.smallest_margin([("spike", "c", "switch", 0.0)])
