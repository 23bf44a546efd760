import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("crossings", Path(__file__).resolve().parents[1] / "benches" / "crossings.py")
crossings = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(crossings)

RING = {"period_ns": 2.5, "lsb_ps": 312.5, "range_us": 1.2775, "period_error_pct": 0.3, "vref_error_mv": 2.0}
AQC = {"arm_ns": 1.0, "stop_delay_ns": 0.4, "stop_after_rec": 1, "in_quenched_v": 1.7, "trip_v": 0.55,
       "pd_leak_ua": 0.01}
SAMPLER = {"offset_mv": 1.0, "hyst_mv": 0.1, "decision_ps": 120.0, "tau_ps": 15.0, "kick_in_mv": 20.0}
CORNERS = {"slow_x": {"name": "slow_x", "process": "ss", "vdd": 1.62, "temp": -20, "res": "low", "cap": "low"},
           "fast_x": {"name": "fast_x", "process": "ff", "vdd": 1.98, "temp": 85}}


def write_run(root, corner, ring=RING, aqc=AQC, sampler=SAMPLER):
    for bench, values in (("ring", ring), ("aqc_tb", aqc), ("sampler_tb", sampler)):
        folder = root / "spec" / bench / corner
        folder.mkdir(parents=True)
        text = "".join(f"{name} = {value}\n" for name, value in values.items())
        if bench == "ring":
            (folder / "run.log").write_text("idle_ua = 1.0\n")
            (folder / "post.log").write_text(text)
        else:
            (folder / "run.log").write_text("Circuit: x\n" + text.replace(" = ", "          =  "))


def test_read_figures_known_values(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Circuit: ring\nperiod_ns = 2.5e+00\n  lsb_ps=312.5\nnoise line = text\n")
    assert crossings.read_figures(log) == {"period_ns": 2.5, "lsb_ps": 312.5}


def test_read_figures_missing_garbled_and_nan_fail(tmp_path):
    with pytest.raises(crossings.CrossingError):
        crossings.read_figures(tmp_path / "absent.log")
    garbled = tmp_path / "garbled.log"
    garbled.write_text("period_ns 2.5\nERROR: fatal error in ngspice\n")
    with pytest.raises(crossings.CrossingError):
        crossings.read_figures(garbled)
    nan = tmp_path / "nan.log"
    nan.write_text("period_ns = nan\n")
    with pytest.raises(crossings.CrossingError):
        crossings.read_figures(nan)


@pytest.mark.parametrize("period, verdict", [(2.5, "works"), (2.0, "misses the 3% period window"),
                                             (3.11, "misses the 3% period window"), (3.1, "works"),
                                             (1.25, "misses the 3% period window"),
                                             (5.0, "misses the 3% period window")])
def test_ring_window(period, verdict):
    ring = dict(RING, period_ns=period, lsb_ps=period * 125, range_us=period * 0.511)
    assert crossings.BLOCKS[2].verdict(ring) == verdict


def test_ring_vref_sign_does_not_matter():
    assert crossings.BLOCKS[2].verdict(dict(RING, vref_error_mv=-16)) == "misses VREF"
    assert crossings.BLOCKS[2].verdict(dict(RING, vref_error_mv=14)) == "works"


@pytest.mark.parametrize("bad", ["slow_x", "fast_x"])
def test_summary_names_the_failing_crossing_in_both_orders(tmp_path, bad):
    for name in CORNERS:
        write_run(tmp_path, name, aqc=dict(AQC, stop_after_rec=0) if name == bad else AQC)
    table = crossings.collect(tmp_path, CORNERS)
    text = crossings.render(table, CORNERS, {"command": "c", "run": "r", "commit": "abc"})
    summary = text.split("## Summary")[1]
    assert crossings.corner_label(CORNERS[bad]) in summary
    good = next(name for name in CORNERS if name != bad)
    assert crossings.corner_label(CORNERS[good]) not in summary


def test_collect_rejects_missing_figure_and_missing_run(tmp_path):
    write_run(tmp_path, "slow_x", sampler={k: v for k, v in SAMPLER.items() if k != "tau_ps"})
    with pytest.raises(crossings.CrossingError, match="tau_ps"):
        crossings.collect(tmp_path, {"slow_x": CORNERS["slow_x"]})
    with pytest.raises(crossings.CrossingError):
        crossings.collect(tmp_path, {"fast_x": CORNERS["fast_x"]})


def test_collect_rejects_a_ring_run_without_post_processing(tmp_path):
    write_run(tmp_path, "slow_x")
    (tmp_path / "spec" / "ring" / "slow_x" / "post.log").unlink()
    with pytest.raises(crossings.CrossingError):
        crossings.collect(tmp_path, {"slow_x": CORNERS["slow_x"]})


LIMITS = """
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "slow_rc"
process = "ss"
vdd = 1.62
temp = -20

[[spec]]
name = "lsb"
figure = "ring.lsb_ps"
max = 400
at = {vdd = [1.62, 1.98], temp = [-20, 85]}
"""


def write_ring(root, folder_name, period):
    folder = root / "spec" / "ring" / folder_name
    folder.mkdir(parents=True)
    (folder / "post.log").write_text(f"period_ns = {period}\nlsb_ps = {period * 125}\n")


def test_combinations_follow_the_lsb_rows_sweep_and_signoffs_folder_names():
    names = crossings.combinations(LIMITS)
    assert list(names) == ["tt_temp_-20_vdd_1.62", "tt_temp_-20_vdd_1.98", "tt_temp_85_vdd_1.62",
                           "tt_temp_85_vdd_1.98", "slow_rc_temp_-20_vdd_1.62", "slow_rc_temp_-20_vdd_1.98",
                           "slow_rc_temp_85_vdd_1.62", "slow_rc_temp_85_vdd_1.98"]
    assert names["slow_rc_temp_85_vdd_1.98"] == "slow_rc, 85 C, 1.98 V"


@pytest.mark.parametrize("period, verdict", [(2.5, "inside, 3% margin kept"), (1.99, "inside, under 3% margin"),
                                             (3.15, "inside, under 3% margin"), (1.95, "leaves the window"),
                                             (3.21, "leaves the window")])
def test_shift_verdict_on_the_extracted_period(period, verdict):
    assert crossings.shift_verdict(period) == verdict


def test_shift_rows_pair_the_same_folder_and_fail_on_a_missing_run(tmp_path):
    folders = {"tt_temp_-20_vdd_1.62": "tt, -20 C, 1.62 V"}
    write_ring(tmp_path / "sch", "tt_temp_-20_vdd_1.62", 2.0)
    write_ring(tmp_path / "ext", "tt_temp_-20_vdd_1.62", 2.5)
    assert crossings.shift_rows(tmp_path / "sch", tmp_path / "ext", folders) == [("tt, -20 C, 1.62 V", 2.0, 2.5)]
    with pytest.raises(crossings.CrossingError):
        crossings.shift_rows(tmp_path / "sch", tmp_path / "none", folders)


def test_render_gives_the_shift_and_names_an_extracted_period_out_of_the_window(tmp_path):
    for name in CORNERS:
        write_run(tmp_path, name)
    table = crossings.collect(tmp_path, CORNERS)
    shifts = (("Combinations", [("tt, -20 C, 1.62 V", 2.0, 2.5), ("slow, -20 C, 1.62 V", 3.0, 3.3)]),)
    text = crossings.render(table, CORNERS, {"command": "c", "run": "r", "commit": "abc"}, shifts)
    assert "| tt, -20 C, 1.62 V | 2 | 2.5 | +25.0% | inside, 3% margin kept |" in text
    summary = text.split("## Summary")[1]
    assert "slow, -20 C, 1.62 V" in summary and "tt, -20 C, 1.62 V" not in summary
