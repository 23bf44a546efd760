import importlib.util
import shutil
import subprocess
from pathlib import Path

import pytest

from chrono import decoder
from chrono.logic_vectors import (RING_START, Gate, VectorError, clock_events, expected_frame, gate_events,
                                  parse_reset, parse_summary, write_vectors)

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic_bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(logic_bench)

# A stop at 1000 ps in a gate whose EN falls 300 ps after the fourth CLK0 edge
RUNT = Gate("runt", 2500, 7800, 1000)


# EVENTS AND EXPECTED FRAMES
def test_gate_events_known_answer():
    events, next_start = gate_events(RUNT, 0)
    clocks = [(time, int(value)) for time, signal, value in events if signal == "clk"]
    assert clocks == [(300_350, 1), (301_600, 0), (302_850, 1), (304_100, 0), (305_350, 1),
                      (306_600, 0), (307_850, 1), (308_150, 0)]
    others = [event for event in events if event[1] != "clk"]
    assert others == [(0, "pd", "0"), (20_000, "stop", "0"), (20_000, "fine", "a"), (300_000, "en", "1"),
                      (301_350, "stop", "1"), (301_450, "fine", "5"), (308_150, "en", "0"),
                      (328_150, "frame", "110100000010001011 runt"), (528_150, "pd", "1")]
    assert next_start == 628_150


def test_expected_frame_decodes_to_its_stop():
    result = decoder.decode(expected_frame(RUNT))
    assert (result.hit, result.period, result.phase) == (True, 0, 3)


def test_stop_when_en_rises():
    early = decoder.decode(expected_frame(Gate("early", 2500, 404 * 2500 + 300, -RING_START - 1)))
    late = decoder.decode(expected_frame(Gate("late", 2500, 404 * 2500 + 300, -RING_START + 1)))
    assert not early.hit
    assert late.hit and late.before_range


def test_pd_inside_gate_reads_zeros():
    assert expected_frame(Gate("pd", 2500, 404 * 2500 + 300, 1000, pd_at=5000)) == [0] * 18


@pytest.mark.parametrize("period, en_fall", [(2500, 7500), (2500, 8750), (2501, 7800)])
def test_undecided_clock_edges_are_refused(period, en_fall):
    with pytest.raises(VectorError):
        clock_events(period, en_fall)


@pytest.mark.parametrize("stop", [2500, -RING_START, -290_000])
def test_stop_on_an_edge_or_before_rec_is_refused(stop):
    with pytest.raises(VectorError):
        gate_events(Gate("tie", 2500, 7800, stop), 0)


# SUMMARIES
def test_parse_summary():
    assert parse_summary("MISMATCH a\nSUMMARY frames 12 failures 3\n", 12) == 3
    assert parse_summary("SUMMARY frames 12 failures 0\n", 12) == 0


@pytest.mark.parametrize("text", ["SUMMARY frames 11 failures 0\n", "", "SUMMARY frames 12 failures x\n",
                                  "VECTOR ERROR bad line\nSUMMARY frames 12 failures 0\n",
                                  "SUMMARY frames 12 failures 0\nSUMMARY frames 12 failures 0\n"])
def test_parse_summary_refuses(text):
    with pytest.raises(VectorError):
        parse_summary(text, 12)


def test_parse_reset():
    assert parse_reset("RESET samples 40000 unknowns 7\n", 30_000) == 7
    for text in ("RESET samples 400 unknowns 0\n", "", "RESET samples 40000 unknowns\n"):
        with pytest.raises(VectorError):
            parse_reset(text, 30_000)


# THE TESTBENCHES IN ICARUS
SHORT = [RUNT, Gate("second", 2400, 421 * 2400 + 700, 100 * 2400 + 1300)]
RTL = logic_bench.VIEWS["rtl"]


def short_vectors(tmp_path):
    vectors = tmp_path / "vectors.txt"
    return vectors, write_vectors(vectors, SHORT)


def test_bench_passes_the_rtl(tmp_path):
    vectors, frames = short_vectors(tmp_path)
    assert logic_bench.bench(tmp_path, "rtl", RTL, vectors, frames) == 0


def test_bench_counts_a_wrong_frame(tmp_path, capsys):
    vectors, frames = short_vectors(tmp_path)
    text = vectors.read_text().replace("110100000010001011 runt", "110100000010001101 runt")
    vectors.write_text(text)
    assert logic_bench.bench(tmp_path, "rtl", RTL, vectors, frames) == 1
    assert "MISMATCH runt" in capsys.readouterr().out


@pytest.mark.parametrize("damage", ["drop_value", "unknown_signal", "backwards", "missing"])
def test_bench_refuses_bad_vectors(tmp_path, damage):
    vectors, frames = short_vectors(tmp_path)
    lines = vectors.read_text().splitlines()
    if damage == "drop_value":
        lines[5] = lines[5].rsplit(" ", 1)[0]
    elif damage == "unknown_signal":
        lines[5] = lines[5].replace("clk", "clk9")
    elif damage == "backwards":
        lines[5], lines[6] = lines[6], lines[5]
    vectors.write_text("\n".join(lines) + "\n")
    if damage == "missing":
        vectors.unlink()
    with pytest.raises(VectorError):
        logic_bench.bench(tmp_path, "rtl", RTL, vectors, frames)


# The runt gate counts two advances, on which both taps agree, and the second gate 102.
def test_bench_catches_the_lfsr_tap_fault(tmp_path, capsys):
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    patch = ROOT / "tests" / "faults" / "lfsr_tap.patch"
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=tmp_path, check=True)
    vectors, frames = short_vectors(tmp_path)
    sources = sorted((tmp_path / "rtl").glob("*.sv"))
    assert logic_bench.bench(tmp_path, "fault", sources, vectors, frames) == 1
    assert "MISMATCH second" in capsys.readouterr().out


def test_reset_test_passes_the_rtl(tmp_path):
    assert logic_bench.reset_test(tmp_path, "rtl", RTL) == 0


def test_reset_test_catches_a_register_without_reset(tmp_path):
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    shift = tmp_path / "rtl" / "frame_shift.sv"
    text = shift.read_text()
    reset = "if (reset) begin\n            shift <= '0;\n            first <= 1'b0;\n        end else if"
    assert reset in text
    shift.write_text(text.replace(reset, "if"))
    assert logic_bench.reset_test(tmp_path, "no_reset", sorted((tmp_path / "rtl").glob("*.sv"))) > 0
