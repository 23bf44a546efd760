import importlib.util
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("model_bench", ROOT / "benches/model.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

FLAT = ".subckt fine_core EN STOP\nX1 xsample0_op xsample0_on VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n"
HIERARCHICAL = ".subckt fine_core EN STOP\nxsample0 N0 VREF STOPG F0 VDD VSS sampler\n.ends\n"


def test_inner_names_follow_a_flat_netlist():
    line = "let op = v(xcore.xsample0.op) + v(xcore.n0)"
    assert bench.inner_names(line, FLAT) == "let op = v(xcore.xsample0_op) + v(xcore.n0)"
    assert bench.inner_names(line, HIERARCHICAL) == line


def test_project_includes_are_inlined():
    text = "title\n.include $ROOT/benches/spad.spice\nR1 a 0 1\n"
    result = bench.inline(text)
    assert ".subckt spad" in result
    assert "$ROOT/benches/spad.spice" not in result
    assert result.endswith("R1 a 0 1\n")


def test_kit_cells_come_from_the_kit():
    cells = bench.kit_cells("xs0 clk d r 0 0 vdd vdd q sky130_fd_sc_hd__dfrtp_1")
    assert cells.startswith(".subckt sky130_fd_sc_hd__dfrtp_1")
    assert cells.rstrip().lower().endswith(".ends")
    assert bench.kit_cells("R1 a 0 1") == ""
    assert bench.kit_cells("* from sky130_fd_sc_hd__tt_025C_1v80\nR1 a 0 1") == ""
    with pytest.raises(bench.SimulationError, match="not in"):
        bench.kit_cells("x1 a b sky130_fd_sc_hd__nokit_1")


def test_kit_cells_in_the_netlist_are_not_added():
    deck = "xs0 clk d r 0 0 vdd vdd q sky130_fd_sc_hd__dfrtp_1\nx1 a vss vss vdd vdd y sky130_fd_sc_hd__inv_1"
    netlist = ".SUBCKT sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q\n.ends\n"
    cells = bench.kit_cells(deck, netlist)
    assert cells.startswith(".subckt sky130_fd_sc_hd__inv_1")
    assert "dfrtp_1" not in cells


def test_a_failed_analysis_fails(tmp_path):
    good = tmp_path / "good.sp"
    good.write_text("good\nV1 a 0 1\nR1 a 0 1k\n.control\nop\n.endc\n.end\n")
    bench.simulate(good, tmp_path)
    bad = tmp_path / "bad.sp"
    bad.write_text("bad\nV1 a 0 1\nR1 a 0 1k\n.control\nnoise v(a) v1 dec 5 1k 1meg\n.endc\n.end\n")
    with pytest.raises(bench.SimulationError, match="aborted"):
        bench.simulate(bad, tmp_path)


def test_the_model_takes_the_benches_kit_cells_from_the_netlist():
    # The model's block runs must see the same kit cells as bench bins, which
    # signoff supplies from their extracted layout.
    config = tomllib.loads((ROOT / "signoff" / "foyer_chrono.toml").read_text())
    cells = next(entry["cell"] for entry in config["bench"] if entry["name"] == "model")
    for deck in ("bins.sp", "trajectory.sp", "noise.sp"):
        text = (ROOT / "benches" / deck).read_text()
        assert bench.kit_cells(text, "".join(f".subckt {cell}\n" for cell in cells)) == "", deck


def test_every_kit_cell_is_simulated_from_its_layout():
    config = tomllib.loads((ROOT / "signoff" / "foyer_chrono.toml").read_text())
    library = config["library"]
    own = {cell["name"] for cell in config.get("cell", [])}
    listed = {name for name in library["cells"] if name.startswith("sky130_fd_sc_hd__") and name not in own}
    assert library["parasitics"] == "c" and library["schematic"] == ""

    texts = [(ROOT / "build" / "flow" / "chrono_logic.spice").read_text()]
    texts += [path.read_text() for path in sorted((ROOT / "benches").glob("*.sp"))]
    used = set().union(*(bench.kit_cell_names(text) for text in texts))
    assert used == listed
