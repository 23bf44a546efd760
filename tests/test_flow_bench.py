import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RESULTS = Path("build/flow/results/sky130hd/chrono_logic/base")
CLOCK_PIN_RISE_FF = {  # rise capacitance of CLK in the typical library
    "sky130_fd_sc_hd__dfrtp_1": 1.871,
    "sky130_fd_sc_hd__dlclkp_1": 4.301,
}


def run_bench(project, tmp_path):
    signoff_dir = tmp_path / "signoff"
    signoff_dir.mkdir()
    environment = dict(os.environ, SIGNOFF_DIR=str(signoff_dir))
    return subprocess.run(["tclsh", "flow/report.tcl"], cwd=project, env=environment,
                          capture_output=True, text=True, timeout=300)


def figures(result):
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        name, equals, number = line.partition(" = ")
        assert equals, line
        values[name] = float(number)
    return values


def project_copy(tmp_path, spef=True):
    project = tmp_path / "project"
    (project / RESULTS).mkdir(parents=True)
    (project / "flow").symlink_to(ROOT / "flow")
    shutil.copy(ROOT / RESULTS / "6_final.odb", project / RESULTS)
    if spef:
        shutil.copy(ROOT / RESULTS / "6_final.spef", project / RESULTS)
    return project


def spef_nets(path):
    text = path.read_text()
    assert "*C_UNIT 1 PF" in text
    names = {index: name.replace("\\", "") for index, name in re.findall(r"^(\*\d+) (\S+)$", text, re.M)}
    nets = {}
    for index, total, body in re.findall(r"^\*D_NET (\*\d+) (\S+)\n(.*?)^\*END", text, re.M | re.S):
        cells = re.findall(r"^\*I \S+ I \*D (\S+)$", body, re.M)
        nets[names[index]] = (float(total) * 1e3, cells)
    return nets


@pytest.fixture(scope="module")
def routed(tmp_path_factory):
    return figures(run_bench(ROOT, tmp_path_factory.mktemp("routed")))


def test_worst_of_both_libraries(routed):
    for name in ("setup_slack", "hold_slack"):
        assert routed[f"{name}_ns"] == min(routed[f"{name}_slow_ns"], routed[f"{name}_fast_ns"])
    latencies = [routed[f"{clock}_latency_{library}_ps"] for clock in ("clk0", "clk4") for library in ("slow", "fast")]
    assert routed["clock_latency_ps"] == max(latencies)


def test_wire_capacitance_matches_extraction(routed):
    nets = spef_nets(ROOT / RESULTS / "6_final.spef")
    assert routed["clk0_wire_ff"] == pytest.approx(nets["clk0"][0], rel=0.01)
    assert routed["clk4_wire_ff"] == pytest.approx(nets["clk4"][0], rel=0.01)
    assert routed["gated_clock_wire_ff"] == pytest.approx(nets["counter.clk"][0], rel=0.01)


def test_clock_load_leaves_out_the_synchroniser_pin():
    nets = spef_nets(ROOT / RESULTS / "6_final.spef")
    text = (ROOT / "build/flow/clock_load.spice").read_text()
    loads = dict(re.findall(r"(clk[04]_load)=(\S+)", text))
    assert set(loads) == {"clk0_load", "clk4_load"}
    for net in ("clk0", "clk4"):
        wire, cells = nets[net]
        expected = wire + sum(CLOCK_PIN_RISE_FF[cell] for cell in cells) - CLOCK_PIN_RISE_FF["sky130_fd_sc_hd__dfrtp_1"]
        assert float(loads[f"{net}_load"]) * 1e15 == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("sink, net, s0_latency_over_limit", [
    ("sync0.captured*", "clk0", True),
    ("counter.state*3*", "counter.clk", False),
])
def test_planted_clock_buffer(tmp_path, sink, net, s0_latency_over_limit):
    project = project_copy(tmp_path)
    database = project / RESULTS / "6_final.odb"
    script = tmp_path / "plant.tcl"
    script.write_text(f"""
read_db {database}
set block [ord::get_db_block]
set buffer [odb::dbInst_create $block [[ord::get_db] findMaster sky130_fd_sc_hd__clkbuf_1] planted]
set net [odb::dbNet_create $block planted_clock]
foreach inst [$block getInsts] {{
    if {{[string match {{{sink}}} [$inst getName]]}} {{ set sink $inst }}
}}
set clock_pin [$sink findITerm CLK]
$clock_pin disconnect
$clock_pin connect $net
[$buffer findITerm A] connect [$block findNet {net}]
[$buffer findITerm X] connect $net
write_db {database}
""")
    subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)],
                   check=True, capture_output=True, timeout=120)
    planted = figures(run_bench(project, tmp_path))
    assert planted["clock_buffers"] == 1
    assert (planted["clk0_latency_slow_ps"] > 25) == s0_latency_over_limit
    assert planted["clk4_latency_slow_ps"] < 25


def test_missing_parasitics_fail(tmp_path):
    assert run_bench(project_copy(tmp_path, spef=False), tmp_path).returncode != 0


def test_garbled_parasitics_fail(tmp_path):
    project = project_copy(tmp_path)
    spef = project / RESULTS / "6_final.spef"
    spef.write_text(spef.read_text()[:3000])
    assert run_bench(project, tmp_path).returncode != 0
