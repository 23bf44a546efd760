#!/usr/bin/env python3
import os
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from chrono import logic_vectors                              # noqa: E402
from chrono.logic_vectors import VectorError                  # noqa: E402

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"

# The RTL and the kit-cell netlist that `make logic` synthesises from it, on the
# kit's functional Verilog models with zero delay.
VIEWS = {
    "rtl": sorted((ROOT / "rtl").glob("*.sv")),
    "netlist": [KIT / "primitives.v", KIT / "sky130_fd_sc_hd.v", ROOT / "build/logic/chrono_logic.v"],
}
BENCH = ROOT / "tests/logic_tb.sv"
RESET = ROOT / "tests/logic_reset_tb.sv"
RESET_SAMPLES = 30_000
SHOWN_MISMATCHES = 20


def simulate(run, name, top, sources, *plusargs):
    """Compile with Icarus and run, keeping the log in the run folder."""
    for source in sources:
        if not Path(source).is_file():
            raise VectorError(f"missing source {source}")
    image = run / f"{name}.vvp"
    log = run / f"{name}.log"
    compiled = subprocess.run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=", "-s", top, "-o", str(image)]
                              + [str(source) for source in sources], capture_output=True, text=True)
    if compiled.returncode:
        sys.stderr.write(compiled.stdout + compiled.stderr)
        raise VectorError(f"{name}: iverilog exited with {compiled.returncode}")
    result = subprocess.run(["vvp", "-n", str(image), *plusargs], capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode:
        raise VectorError(f"{name}: vvp exited with {result.returncode}, see {log}")
    return result.stdout


def bench(run, view, sources, vectors, frames):
    text = simulate(run, f"bench_{view}", "logic_tb", [BENCH, *sources], f"+vectors={vectors}")
    mismatches = [line for line in text.splitlines() if line.startswith("MISMATCH")]
    for line in mismatches[:SHOWN_MISMATCHES]:
        print(f"{view}: {line}")
    return logic_vectors.parse_summary(text, frames)


def reset_test(run, view, sources):
    text = simulate(run, f"reset_{view}", "logic_reset_tb", [RESET, *sources])
    return logic_vectors.parse_reset(text, RESET_SAMPLES)


def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    vectors = run / "logic_vectors.txt"
    frames = logic_vectors.write_vectors(vectors, logic_vectors.all_gates())

    figures = {"frames": frames}
    for view, sources in VIEWS.items():
        figures[f"failures_{view}"] = bench(run, view, sources, vectors, frames)
        figures[f"reset_unknowns_{view}"] = reset_test(run, view, sources)
    figures["failures"] = sum(figures[f"failures_{view}"] for view in VIEWS)
    figures["reset_unknowns"] = sum(figures[f"reset_unknowns_{view}"] for view in VIEWS)

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = round(usage.ru_utime + usage.ru_stime, 2)
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
