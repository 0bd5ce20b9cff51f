# ------------------------------------------------------------------------------
# records.py    Mismatch and supply records of the read model
# ------------------------------------------------------------------------------
"""Records too long for the sign-off, made with the read model.

mismatch: 100 mismatch samples at tt drawn from the model's spreads with a
fixed seed, each with its own latch offsets and read-stack currents on both
ports, and the window, code and margins that its calibration would give.

supply: the read error rate at tt from 1.5 V to 1.98 V, with every block
simulated again at each supply and no macro transient. The worse port sets
the margin and the error rate.

Both run outside signoff, so they write their own corner header as the block
runner does, and take the column from the newest model run of signoff where
one exists (its extraction), or else from the schematic.
"""

import argparse
import json
import os
import sys
from pathlib import Path

import numpy as np

from . import blocks, netlists, read

ROOT = Path(__file__).resolve().parents[1]
FOLDER = ROOT / "build" / "model" / "records"
LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
SCHEMATICS = ["baoread_decoder", "baoread_reference", "baoread_control"]
COLUMN_FILES = ["baoread_column", "baoread_bitcell", "baoread_bitline", "baoread_senseamp"]
RUN_CELLS = "build/signoff/*/spec/model/tt_027C_1v80/cells.spice"

SAMPLES = 100
SAMPLE_SEED = 2024
SUPPLIES = (1.50, 1.56, 1.62, 1.68, 1.74, 1.80, 1.86, 1.92, 1.98)
COLUMNS = 16


# ------------------------------------------------------------------------------
# Set-up outside signoff
# ------------------------------------------------------------------------------

def header(folder, process, temp, vdd):
    """The corner header of the block runner: the kit's combined library and its resistor corner."""
    resistors = {"ss": "high", "sf": "high", "ff": "low", "fs": "low"}.get(process, "nom")
    text = "\n".join([f"* corner {process} {temp} C {vdd} V",
                      f'.lib "{LIBRARY / "sky130.lib.spice"}" {process}',
                      f'.include "{LIBRARY / "continuous" / f"parameters_res_{resistors}.spice"}"',
                      ".option seed=1", f".temp {temp}", f".param vdd={vdd}", ""])
    path = folder / "header.spice"
    path.write_text(text)
    return path


def netlist():
    """The cells, with the column extracted by the newest signoff model run, or else the schematic column.

    Returns the netlist text and a phrase that says which column it holds. A
    record takes it once, so that every run of the record has the same column.
    """
    runs = sorted(ROOT.glob(RUN_CELLS), key=lambda path: path.stat().st_mtime)
    parts = [(ROOT / "netlist" / f"{name}.sp").read_text() for name in SCHEMATICS]
    source = None
    for run in reversed(runs):
        text = run.read_text(errors="replace")
        if netlists.column_is_extracted(text):
            ports, body = netlists.subcircuit(text, "baoread_column")
            parts.append("\n".join([f".subckt baoread_column {' '.join(ports)}", *body, ".ends baoread_column"]))
            source = f"the extracted column of {run.relative_to(ROOT)}"
            break
    if source is None:
        parts += [(ROOT / "netlist" / f"{name}.sp").read_text() for name in COLUMN_FILES]
        source = "the schematic column (no signoff model run with an extracted column was found)"
    parts.append(f".include {CELLS}")
    return "\n".join(parts) + "\n", source


def prepare(name, process, temp, vdd, cells):
    folder = FOLDER / name
    folder.mkdir(parents=True, exist_ok=True)
    # The kit's start-up settings, as signoff gives them
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    os.environ["SPICE_USERINIT_DIR"] = str(folder)
    (folder / "cells.spice").write_text(cells)
    return blocks.Blocks(header(folder, process, temp, vdd), folder / "cells.spice", folder, vdd)


def parameters(found, corner):
    """Parameters of both ports, as port: Parameters."""
    table = blocks.measure(found, corner)
    (found.folder / "parameters.json").write_text(json.dumps(table, indent=1) + "\n")
    return read.load_ports(found.folder / "parameters.json")


# ------------------------------------------------------------------------------
# Mismatch
# ------------------------------------------------------------------------------

def sample(ports, nominal, generator):
    """Window, code and margins of one sample: offsets per latch, read-stack strength per cell read, on each port.

    The zeros word is read through the weakest of its 16 drawn stacks in every
    column, which bounds the zeros side from below. A code passes when both
    words read on both ports, and the margins are those of the worse port.
    """
    ones_pass, zeros_pass, drawn = [True] * read.CODES, [True] * read.CODES, {}
    for port, p in ports.items():
        hysteresis = (p.offset_after0_v - p.offset_after1_v) / 2
        offsets = generator.normal(p.offset_mean_v, p.offset_sigma_v, COLUMNS)
        strengths = generator.normal(1.0, p.read_current_sigma, COLUMNS)
        weakest = float(strengths.min())
        weak = [read.margins(p, code, strength=weakest) for code in range(read.CODES)]
        for code in range(read.CODES):
            ones_pass[code] &= bool(np.all(nominal[port][code].ones_decision > offsets + hysteresis))
            zeros_pass[code] &= bool(np.all(weak[code].zeros_decision > -(offsets - hysteresis)))
        drawn[port] = (offsets, hysteresis, weakest, weak)
    window = read.window(ones_pass, zeros_pass)
    if window is None:
        return None
    code = read.midpoint(window)
    results = []
    for port, (offsets, hysteresis, weakest, weak) in drawn.items():
        ones, zeros = nominal[port][code], weak[code]
        decision = min(float(np.min(ones.ones_decision - offsets - hysteresis)),
                       float(np.min(zeros.zeros_decision + offsets - hysteresis)))
        results.append({"margin_mv": min(ones.ones, zeros.zeros) * 1e3, "ones_mv": ones.ones * 1e3,
                        "zeros_mv": zeros.zeros * 1e3, "decision_mv": decision * 1e3,
                        "worst_offset_mv": float(offsets.max() + hysteresis) * 1e3, "weakest_stack": weakest})
    worse = min(results, key=lambda result: result["margin_mv"])
    return {"window": window, "code": code, **worse,
            "decision_mv": min(result["decision_mv"] for result in results),
            "worst_offset_mv": max(result["worst_offset_mv"] for result in results)}


def mismatch(output):
    cells, source = netlist()
    found = prepare("mismatch", "tt", 27, 1.80, cells)
    lines = [f"# Written by make model-mismatch (python3 -m model.records mismatch). Figures from the read model, "
             f"with parameters from block simulations at tt, 27 C, 1.80 V of {source}."]
    try:
        ports = parameters(found, "tt_027C_1v80")
    except (blocks.BlockError, netlists.NetlistError, read.ParameterError) as error:
        output.write_text("\n".join(lines + [f"run failed: {error}", ""]))
        return 1
    p = ports["a"]

    generator = np.random.default_rng(SAMPLE_SEED)
    lines += [f"# {SAMPLES} samples, seed {SAMPLE_SEED}. Each draws a latch offset for each of the 16 columns from "
              f"mean {p.offset_mean_v * 1e3:.2f} mV and sigma {p.offset_sigma_v * 1e3:.2f} mV (hysteresis "
              f"{(p.offset_after0_v - p.offset_after1_v) / 2 * 1e3:.2f} mV), and a read-stack strength for each "
              f"column's cell of the zeros word from sigma {p.read_current_sigma * 100:.2f} %, of which the weakest "
              "reads the zeros word in every column, once for each port. The ladder has no mismatch in the model.",
              "# The margin is the specification's (RBL - VREF at the latch input, worse instant and side); the "
              "decision margin subtracts each latch's threshold and is the least over the 16 columns.",
              f"{'sample':>6s} {'low':>4s} {'high':>5s} {'code':>5s} {'margin_mv':>10s} {'ones_mv':>8s} "
              f"{'zeros_mv':>9s} {'decision_mv':>12s} {'worst_offset_mv':>16s}"]
    nominal = {port: [read.margins(q, code) for code in range(read.CODES)] for port, q in ports.items()}
    results = []
    for index in range(SAMPLES):
        result = sample(ports, nominal, generator)
        results.append(result)
        if result is None:
            lines.append(f"{index + 1:>6d}   no window")
            continue
        low, high = result["window"]
        lines.append(f"{index + 1:>6d} {low:>4d} {high:>5d} {result['code']:>5d} {result['margin_mv']:>10.1f} "
                     f"{result['ones_mv']:>8.1f} {result['zeros_mv']:>9.1f} {result['decision_mv']:>12.1f} "
                     f"{result['worst_offset_mv']:>16.1f}")
    good = [result for result in results if result is not None]
    widths = [result["window"][1] - result["window"][0] + 1 for result in good]
    lines += ["",
              f"samples_without_window = {SAMPLES - len(good)}",
              f"window_codes_min = {min(widths) if widths else 0}",
              f"window_codes_max = {max(widths) if widths else 0}",
              f"samples_window_below_5 = {sum(width < 5 for width in widths)}",
              f"margin_mv_min = {min(result['margin_mv'] for result in good):.1f}" if good else "margin_mv_min = nan",
              f"decision_margin_mv_min = {min(result['decision_mv'] for result in good):.1f}" if good else "decision_margin_mv_min = nan",
              f"codes_chosen = {' '.join(str(code) for code in sorted({result['code'] for result in good}))}",
              f"block_cpu_seconds = {found.cpu:.0f}", ""]
    output.write_text("\n".join(lines))
    return 0


# ------------------------------------------------------------------------------
# Supply
# ------------------------------------------------------------------------------

def supply(output):
    cells, source = netlist()
    rows, failures, cpu = [], 0, 0.0
    for vdd in SUPPLIES:
        found = prepare(f"supply_{vdd:.2f}", "tt", 27, vdd, cells)
        try:
            ports = parameters(found, f"tt_027C_{vdd:.2f}V")
            window, code = read.calibrate(*ports.values())
            if window is None:
                rows.append(f"{vdd:>5.2f}   no window")
                failures += 1
                continue
            p = min(ports.values(), key=lambda q: read.margins(q, code).worst)
            at_code = read.margins(p, code)
            error = read.read_error_log10(at_code.ones, at_code.zeros, p.offset_after0_v, p.offset_after1_v, p.sigma_v)
            rows.append(f"{vdd:>5.2f} {window[0]:>4d} {window[1]:>5d} {code:>5d} {at_code.worst * 1e3:>10.1f} "
                        f"{at_code.ones * 1e3:>8.1f} {at_code.zeros * 1e3:>9.1f} {p.offset_mean_v * 1e3:>10.2f} "
                        f"{p.offset_sigma_v * 1e3:>9.2f} {p.noise_v * 1e3:>9.3f} {error:>12.1f}")
        except (blocks.BlockError, netlists.NetlistError, read.ParameterError) as error:
            rows.append(f"{vdd:>5.2f}   run failed: {error}")
            failures += 1
        cpu += found.cpu
    lines = [f"# Written by make model-supply (python3 -m model.records supply). Figures from the read model, "
             f"with parameters from block simulations at tt, 27 C, at each supply, of {source}.",
             "# The error rate is of one read of a random column at the calibrated code, from the margin over the "
             "latch offset spread and the noise, which is an estimate from .noise (ngspice has no periodic noise "
             "analysis). No macro transient is run.",
             f"{'vdd':>5s} {'low':>4s} {'high':>5s} {'code':>5s} {'margin_mv':>10s} {'ones_mv':>8s} {'zeros_mv':>9s} "
             f"{'offset_mv':>10s} {'sigma_mv':>9s} {'noise_mv':>9s} {'log10_error':>12s}",
             *rows, "", f"failed_supplies = {failures}", f"block_cpu_seconds = {cpu:.0f}", ""]
    output.write_text("\n".join(lines))
    return 1 if failures else 0


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("record", choices=["mismatch", "supply"])
    parser.add_argument("output", type=Path)
    arguments = parser.parse_args()
    sys.exit({"mismatch": mismatch, "supply": supply}[arguments.record](arguments.output))


if __name__ == "__main__":
    main()
