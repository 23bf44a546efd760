#!/usr/bin/env python3
import dataclasses
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from chrono import bins, characterise, model                  # noqa: E402
from chrono.waves import WaveError, load_wrdata                # noqa: E402

KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
FAILURES = re.compile(r"aborted|timestep too small|singular matrix|no such vector|cannot open|unknown subckt"
                      r"|could not find|fatal", re.IGNORECASE)


# The settings that signoff gives its own deck runs, so that a block run here
# matches bench bins.
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"


PER_CODE = 2000           # stops a code on the model's grid


class SimulationError(RuntimeError):
    pass


def kit_cell_names(text):
    """Names of the kit's standard cells that a netlist or deck instantiates, outside comments, in lower case."""
    lines = [line for line in text.splitlines() if not line.lstrip().startswith("*")]
    return {name.lower() for name in re.findall(r"\bsky130_fd_sc_hd__\w+", "\n".join(lines))}


def kit_cells(text, netlist=""):
    """Subcircuits of the kit's standard cells that a deck instantiates and the netlist does not define."""
    names = kit_cell_names(text)
    names -= {name.lower() for name in re.findall(r"^\.subckt\s+(\S+)", netlist, re.MULTILINE | re.IGNORECASE)}
    if not names:
        return ""
    library = KIT_CELLS.read_text()
    found = []
    for name in sorted(names):
        match = re.search(rf"^\.subckt {name}\b.*?^\.ends", library, re.MULTILINE | re.DOTALL | re.IGNORECASE)
        if not match:
            raise SimulationError(f"{name} is not in {KIT_CELLS}")
        found.append(match.group(0))
    return "\n".join(found) + "\n"


def inner_names(text, netlist):
    """Inner nets written as in the schematic (xcore.xsample0.op), as the extracted netlist names them."""
    def rename(match):
        flat = f"{match.group(2)}_{match.group(3)}"
        if re.search(rf"\b{flat}\b", netlist, re.IGNORECASE):
            return f"{match.group(1)}{flat}"
        return match.group(0)
    return re.sub(r"\b(xcore\.)(x\w+)\.(\w+)", rename, text)


def inline(text):
    """The text with every .include of a project file ($ROOT/...) replaced by that file."""
    def expand(match):
        return inline((ROOT / match.group(1)).read_text())
    return re.sub(r'^\s*\.include\s+"?\$ROOT/([^"\s]+)"?\s*$', expand, text, flags=re.MULTILINE | re.IGNORECASE)


def prepare(deck, folder, header, netlist_path):
    """The deck with the corner's models, the cells and the kit cells it uses, ready to run in folder."""
    title, body = deck.read_text().split("\n", 1)
    netlist = netlist_path.read_text()
    body = inner_names(inline(body).replace("$ROOT", str(ROOT)), netlist)
    (folder / ".spiceinit").write_text(SPICEINIT)
    cells = kit_cells(body, netlist)
    if cells:
        (folder / "kit_cells.spice").write_text(cells)
    includes = [f".include {header}", f".include {netlist_path}"] + ([".include kit_cells.spice"] if cells else [])
    path = folder / deck.name
    path.write_text("\n".join([title, *includes, body]))
    return path


def simulate(deck, folder):
    """Run one deck in batch mode; a non-zero exit or an aborted analysis fails."""
    log = folder / f"{deck.stem}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    failure = FAILURES.search(text)
    if result.returncode != 0 or failure:
        reason = failure.group(0) if failure else f"exit {result.returncode}"
        raise SimulationError(f"{deck.name}: {reason} (see {log})")


def characterise_channel(folder, vdd):
    """Block runs of bias and fine_core at this corner and sample, and the model's parameters."""
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])

    # FLIPS, APERTURES AND METASTABILITY
    simulate(prepare(ROOT / "benches/bins.sp", folder, header, netlist), folder)
    slew = float(np.mean(bins.measure(folder, vdd).slews))
    (folder / "noise_slew.spice").write_text(f".csparam slew={slew:.6e}\n")

    # PERIODS AFTER EN, AND NOISE
    simulate(prepare(ROOT / "benches/trajectory.sp", folder, header, netlist), folder)
    simulate(prepare(ROOT / "benches/noise.sp", folder, header, netlist), folder)
    return read_channel(folder, vdd)


def read_channel(folder, vdd):
    """The model's parameters from the block runs in folder."""
    flips = bins.measure(folder, vdd)
    waves = load_wrdata(folder / "trajectory.txt")
    first_rise, period_list, settled = characterise.trajectory(
        waves["time"], waves["v(xcore.n0)"], waves["v(vref)"], waves["v(en)"], vdd)

    slew = float(np.mean(flips.slews))
    operating = read_figures(folder / "noise_op.txt")
    stage = characterise.load_spectrum(folder / "noise_stage.txt")
    walk = characterise.walk_per_period(stage, slew)
    drift = characterise.period_error(characterise.load_spectrum(folder / "noise_nstarve.txt"),
                                      characterise.load_spectrum(folder / "noise_pstarve.txt"),
                                      operating["stage_in_ua"], operating["stage_ip_ua"], settled)

    channel = model.Channel(
        first_rise=first_rise,
        periods=period_list,
        settled=settled,
        flips=(flips.flips - flips.n0_rise) / flips.period,
        aperture0=flips.s0_aperture / flips.period,
        aperture4=(flips.n0_fall - flips.n0_rise + flips.s4_aperture) / flips.period,
        window=flips.window,
        jitter_walk=walk,
        jitter_period=drift,
    )
    resistors = characterise.resistor_noise(folder / "noise_vbn_shares.txt")
    return channel, flips, {"walk": walk, "period_error": drift, "slew": slew, "resistors": resistors}


def read_figures(path):
    figures = {}
    for line in path.read_text().splitlines():
        name, _, value = line.partition("=")
        try:
            figures[name.strip()] = float(value)
        except ValueError:
            raise WaveError(f"{path}: cannot read {line!r}") from None
    return figures


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    channel, flips, noise = characterise_channel(folder, vdd)

    # Jitter moves each stop at random and leaves the expected count of every
    # code as it is, so the code density is taken on the ring without it and
    # keeps the grid's exact counts. The jitter estimate is printed on its own.
    quiet = dataclasses.replace(channel, jitter_walk=0.0, jitter_period=0.0)
    density = model.code_density(quiet, per_code=PER_CODE, seed=int(os.environ.get("SIGNOFF_SEED") or 1))

    # Per code, for the datasheet's plot
    np.savetxt(folder / "linearity.txt",
               np.column_stack([np.arange(len(density.dnl)), density.histogram, density.dnl, density.inl[:-1]]),
               fmt=["%d", "%d", "%.6f", "%.6f"], header="code hits dnl_lsb inl_lsb (INL at the code's lower transition)")

    figures = {
        "dnl_lsb": density.dnl_lsb,
        "dnl_code": density.dnl_code,
        "inl_lsb": density.inl_lsb,
        "inl_code": density.inl_code,
        "gross_errors": density.gross_errors,
        "missed_ps": density.missed * channel.settled / 8 / PER_CODE * 1e12,
        "code0_start_ps": density.start * 1e12,
        "frames": density.frames,
        "period_ns": channel.settled * 1e9,
        "first_rise_ps": channel.first_rise * 1e12,
        "period_1_error_pct": (channel.periods[0] / channel.settled - 1) * 100,
    }
    widths = model.bin_widths(channel)
    figures.update({f"bin_{number}_ps": width * 1e12 for number, width in enumerate(widths)})
    figures["bin_error_pct"] = bins.bin_error_pct(widths, channel.settled)
    figures["undecided_runs"] = flips.undecided_runs
    figures["longest_decision_ps"] = flips.longest_decision * 1e12
    figures["window_ps"] = flips.window * 1e12
    figures["tau_ps"] = flips.tau * 1e12
    figures["aperture0_bins"] = channel.aperture0 * 8
    figures["aperture4_bins"] = channel.aperture4 * 8

    # Estimates from .noise, not from a noisy transient
    figures["bias_resistor_noise_uv"] = noise["resistors"] * 1e6
    figures["jitter_walk_estimate_ps"] = noise["walk"] * 1e12
    figures["period_error_estimate_ppm"] = noise["period_error"] / channel.settled * 1e6
    at_511 = np.hypot(np.sqrt(511) * noise["walk"], 511 * noise["period_error"])
    figures["jitter_estimate_ps_at_511"] = at_511 * 1e12
    figures["jitter_estimate_lsb_at_511"] = at_511 / (channel.settled / 8)
    figures["cpu_s"] = cpu_seconds()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
