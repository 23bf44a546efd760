#!/usr/bin/env python3
import math
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "benches" / "crossings.toml"
LIMITS = ROOT / "signoff" / "foyer_chrono.limits.toml"
# Run folders under the run root that `make crossings` fills
CROSSINGS_RUN = "crossings"                 # aqc, sampler and ring at the crossings, fine_core extracted
CROSSINGS_SCHEMATIC = "crossings_schematic"  # ring at the crossings, fine_core as schematic
RING_EXTRACTED = "ring_extracted"            # ring at the lsb row's corners and ends, extracted
RING_SCHEMATIC = "ring_schematic"            # the same, fine_core as schematic
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")

# Period window that keeps 3% on the specification's lsb and range limits
PERIOD_MIN_NS = 1.0e3 / 511 * 1.03
PERIOD_MAX_NS = 3.2 * 0.97
# Period window of the specification's lsb and range limits themselves
WINDOW_MIN_NS = 1.0e3 / 511
WINDOW_MAX_NS = 3.2


class CrossingError(ValueError):
    pass


@dataclass
class Block:
    bench: str
    title: str
    figures: tuple
    rule: str

    def verdict(self, values):
        if self.bench == "ring":
            if not PERIOD_MIN_NS <= values["period_ns"] <= PERIOD_MAX_NS:
                return "misses the 3% period window"
            if values["lsb_ps"] > 400 or values["range_us"] < 1.0:
                return "misses lsb or range"
            if abs(values["vref_error_mv"]) > 15:
                return "misses VREF"
        if self.bench == "aqc_tb" and values["stop_after_rec"] != 1:
            return "STOP not released by REC"
        return "works"


BLOCKS = (
    Block("aqc_tb", "aqc (bench aqc_tb)",
          ("arm_ns", "stop_delay_ns", "stop_after_rec", "in_quenched_v", "trip_v", "pd_leak_ua"),
          "REC releases STOP in both frames (stop_after_rec = 1)"),
    Block("sampler_tb", "sampler (bench sampler_tb)",
          ("offset_mv", "hyst_mv", "decision_ps", "tau_ps", "kick_in_mv"),
          "every figure comes out of its search or measurement"),
    Block("ring", "bias and ring (bench ring)",
          ("period_ns", "lsb_ps", "range_us", "period_error_pct", "vref_error_mv"),
          f"the period lies between {PERIOD_MIN_NS:.3f} and {PERIOD_MAX_NS:.3f} ns (3% margin on lsb and range) "
          "and VREF is within 15 mV of VDD/2 at EN"),
)


def read_figures(*logs):
    """Every `name = number` line of the given logs; a log that is missing or has none fails."""
    figures = {}
    for log in logs:
        if not log.is_file():
            raise CrossingError(f"{log}: missing")
        found = 0
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE.match(line)
            if not match:
                continue
            try:
                value = float(match.group(2))
            except ValueError:
                continue
            if not math.isfinite(value):
                raise CrossingError(f"{log}: {match.group(1)} = {match.group(2)}")
            figures[match.group(1).lower()] = value
            found += 1
        if not found:
            raise CrossingError(f"{log}: no figures")
    return figures


def run_folder(run, bench, corner):
    folders = sorted((run / "spec" / bench).glob(f"{corner}*"))
    folders = [folder for folder in folders if folder.name == corner or folder.name.startswith(corner + "_")]
    if len(folders) != 1:
        raise CrossingError(f"{run}: expected one run of {bench} at {corner}, found {len(folders)}")
    return folders[0]


def collect(run, corners):
    table = {}
    for block in BLOCKS:
        for corner in corners:
            folder = run_folder(run, block.bench, corner)
            logs = [folder / "run.log"]
            if (folder / "post.log").exists() or block.bench == "ring":
                logs.append(folder / "post.log")
            values = read_figures(*logs)
            missing = [name for name in block.figures if name not in values]
            if missing:
                raise CrossingError(f"{folder}: no {', '.join(missing)}")
            table[block.bench, corner] = {name: values[name] for name in block.figures}
    return table


def ring_period(run, folder_name):
    """Settled period of one ring run, read from its post-processing log."""
    values = read_figures(run_folder(run, "ring", folder_name) / "post.log")
    if "period_ns" not in values:
        raise CrossingError(f"{folder}: no period_ns")
    return values["period_ns"]


def combinations(limits_text):
    """The lsb row's runs: every corner of the lock at both ends of its `at` sweep, as signoff names them."""
    limits = tomllib.loads(limits_text)
    row = next(spec for spec in limits["spec"] if spec["name"] == "lsb")
    names = {}
    for corner in limits["corner"]:
        for temp in row["at"]["temp"]:
            for vdd in row["at"]["vdd"]:
                label = f"{corner['name']}, {temp} C, {vdd} V"
                names[f"{corner['name']}_temp_{temp}_vdd_{vdd}"] = label
    return names


def shift_rows(schematic_run, extracted_run, folders):
    """(label, schematic period, extracted period) for each run folder name; a missing run fails."""
    return [(label, ring_period(schematic_run, name), ring_period(extracted_run, name))
            for name, label in folders.items()]


def shift_verdict(extracted_ns):
    if not WINDOW_MIN_NS <= extracted_ns <= WINDOW_MAX_NS:
        return "leaves the window"
    if not PERIOD_MIN_NS <= extracted_ns <= PERIOD_MAX_NS:
        return "inside, under 3% margin"
    return "inside, 3% margin kept"


def render_shift(title, rows):
    lines = [f"### {title}", "",
             "| Where | schematic period_ns | extracted period_ns | shift | extracted |",
             "|---|---|---|---|---|"]
    for label, schematic, extracted in rows:
        shift = 100 * (extracted / schematic - 1)
        lines.append(f"| {label} | {schematic:.4g} | {extracted:.4g} | {shift:+.1f}% | {shift_verdict(extracted)} |")
    return lines + [""]


def corner_label(corner):
    passives = f"res and cap {corner['res']}" if "res" in corner else "typical passives"
    return f"{corner['process']}, {corner['temp']} C, {corner['vdd']} V, {passives}"


def failures(table, corners, shifts):
    """(title, where) of each block run that fails, and of each extracted period out of the window."""
    failing_blocks = [(block.title, corner_label(corners[name])) for block in BLOCKS for name in corners
                      if block.verdict(table[block.bench, name]) != "works"]
    leaving = [("The extracted ring", label) for _, rows in shifts for label, _, extracted in rows
               if shift_verdict(extracted) == "leaves the window"]
    return failing_blocks, leaving


def render(table, corners, source, shifts=()):
    lines = [
        "# Crossings",
        "",
        f"This file is generated by `make crossings` ({source['command']}) from the runs in "
        f"{source['run']}, and was written on commit {source['commit']}. The ring runs on the extracted "
        "fine_core biased by the schematic of bias, and once more on fine_core's schematic for the period comparison; "
        "aqc and the sampler bench run on their schematics.",
        "",
        "Each block's shortest bench runs once at the crossings that the sign-off corners leave out: "
        "the transistor corners against the opposite passive corner, typical transistors with both "
        "passive corners, and ss hot and ff cold at both supply ends.",
        "",
    ]
    for block in BLOCKS:
        lines += [f"## {block.title}", "", f"A crossing passes when {block.rule}.", ""]
        lines.append("| Crossing | " + " | ".join(block.figures) + " | Result |")
        lines.append("|---" * (len(block.figures) + 2) + "|")
        for name, corner in corners.items():
            values = table[block.bench, name]
            cells = [f"{values[figure]:.4g}" for figure in block.figures]
            lines.append(f"| {corner_label(corner)} | " + " | ".join(cells) + f" | {block.verdict(values)} |")
        lines.append("")
    if shifts:
        lines += ["## Ring period, schematic against extracted (bench ring)", "",
                  "The same bench runs fine_core once from its schematic (`signoff sim --schematic`, no wire "
                  "estimates) and once extracted (capacitance only), with the schematic of bias, at the lsb "
                  "row's corners and ends and at the crossings. The shift is the extracted period against the "
                  f"schematic one; the extracted period must stay in the window of {WINDOW_MIN_NS:.3f} to "
                  f"{WINDOW_MAX_NS:.1f} ns that the lsb and range limits set, and the 3% margin is "
                  f"{PERIOD_MIN_NS:.3f} to {PERIOD_MAX_NS:.3f} ns.", ""]
        for title, rows in shifts:
            lines += render_shift(title, rows)
    failing_blocks, leaving = failures(table, corners, shifts)
    lines += ["## Summary", ""]
    if failing_blocks or leaving:
        lines += [f"- {title} fails at {where}." for title, where in failing_blocks + leaving]
    else:
        lines.append("Every block works at every crossing, and the extracted ring stays in its window everywhere.")
    return "\n".join(lines) + "\n"


def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return head + (" with uncommitted changes" if dirty else "")


def main(arguments):
    if len(arguments) != 2:
        sys.exit("usage: crossings.py RUN_ROOT OUTPUT")
    root, output = Path(arguments[0]), Path(arguments[1])
    corners = {corner["name"]: corner for corner in tomllib.loads(CONFIG.read_text())["corner"]}
    try:
        table = collect(root / CROSSINGS_RUN, corners)
        crossing_folders = {name: corner_label(corner) for name, corner in corners.items()}
        shifts = (
            ("The lsb row's corners at both supply and temperature ends",
             shift_rows(root / RING_SCHEMATIC, root / RING_EXTRACTED, combinations(LIMITS.read_text()))),
            ("The crossings",
             shift_rows(root / CROSSINGS_SCHEMATIC, root / CROSSINGS_RUN, crossing_folders)),
        )
    except CrossingError as error:
        sys.exit(f"crossings: {error}")
    source = {"command": f"python3 benches/crossings.py {arguments[0]} {arguments[1]}",
              "run": ", ".join(str(root / name) for name in
                               (CROSSINGS_RUN, CROSSINGS_SCHEMATIC, RING_EXTRACTED, RING_SCHEMATIC)),
              "commit": commit()}
    output.write_text(render(table, corners, source, shifts))
    failing_blocks, leaving = failures(table, corners, shifts)
    print(f"crossings: {len(corners)} crossings, {len(failing_blocks)} failing block runs, "
          f"{len(leaving)} extracted periods out of the window, written to {output}")


if __name__ == "__main__":
    main(sys.argv[1:])
