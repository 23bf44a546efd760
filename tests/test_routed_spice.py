import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))

import routed_spice                                           # noqa: E402

CASES = ROOT / "tests" / "cases" / "routed"


def convert(folder, out):
    routed_spice.main(folder / "small.v", folder / "small.spef", folder / "kit.spice",
                      folder / "interface.spice", "small", out)
    return out.read_text().splitlines()


def capacitors(lines):
    return {tuple(line.split()[1:3]): float(line.split()[3]) for line in lines if line.startswith("C")}


def test_cells_in_kit_order_with_the_interface_port_order(tmp_path):
    lines = convert(CASES, tmp_path / "small.spice")
    assert ".subckt small BUS1 BUS0 A Y VDD VSS" in lines
    assert "X1 w_mid BUS1 VSS VSS VDD VDD w_inner_net_0_ kit_nand" in lines


def test_each_coupling_once_and_none_inside_a_net(tmp_path):
    caps = capacitors(convert(CASES, tmp_path / "small.spice"))
    assert caps[("w_mid", "VSS")] == pytest.approx(2e-15)
    assert caps[("w_inner_net_0_", "w_mid")] == pytest.approx(0.2e-15)
    assert caps[("A", "BUS1")] == pytest.approx(0.1e-15)
    assert len(caps) == 5


@pytest.mark.parametrize("name, old, new, message", [
    ("small.v", " wire mid;", " wire mid;\n assign y = a;", "assign"),
    ("small.spef", "2 *1:2 *5:A 0.0002", "2 *1:2 *9:Z 0.0002", "belongs to no net"),
    ("interface.spice", "A Y VDD", "A Z VDD", "do not match"),
])
def test_a_broken_input_fails(tmp_path, name, old, new, message):
    shutil.copytree(CASES, tmp_path / "case")
    path = tmp_path / "case" / name
    assert old in path.read_text()
    path.write_text(path.read_text().replace(old, new))
    with pytest.raises(SystemExit, match=message):
        convert(tmp_path / "case", tmp_path / "small.spice")


def test_the_routed_clock_wire_matches_the_flow():
    # OpenSTA's wire capacitance of each clock net, from the same SPEF
    figures = (ROOT / "build" / "flow" / "typical.figures").read_text().split()
    figures = dict(zip(figures[::2], map(float, figures[1::2])))
    caps = capacitors((ROOT / "build" / "flow" / "chrono_logic.spice").read_text().splitlines())
    for net, name in (("CLK0", "clk0_wire_ff"), ("CLK4", "clk4_wire_ff"), ("w_counter_clk", "gated_clock_wire_ff")):
        total = sum(value for pair, value in caps.items() if net in pair)
        assert total * 1e15 == pytest.approx(figures[name], rel=1e-3)
