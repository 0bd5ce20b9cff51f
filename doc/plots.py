#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plots.py    Datasheet curves from a sign-off run
# ------------------------------------------------------------------------------
"""Draws the datasheet's curves from the run folders of `signoff run
signoff/baoread.toml` (build/signoff/baoread/spec): the read margin against
the reference code at each corner, from the calibration sweep of the FSM
transient with the model's prediction beside it, and one read at the slow
corner. Run `python3 doc/plots.py` after a whole sign-off run."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from baoread import calibrated, cosim, margin, stimulus  # noqa: E402
from model import read  # noqa: E402

CORNERS = ["tt_027C_1v80", "ss_n40C_1v62", "sf_n40C_1v62", "ff_085C_1v98", "fs_085C_1v98"]
COLOURS = dict(zip(CORNERS, ["black", "tab:blue", "tab:cyan", "tab:red", "tab:orange"]))


PORTS = {"a": margin.PORT_A, "b": margin.PORT_B}


def sweep_margins(waves, port):
    """Ones-side margin of one port at each code of the calibration sweep."""
    commands = calibrated.calibration_commands()
    reads, _ = stimulus.schedule(commands, port)
    ones = {}
    for one in reads:
        if one.expected != 0xFFFF:
            continue
        cycle = int(round((one.edge_s - stimulus.FIRST_EDGE) / stimulus.PERIOD))
        ones[commands[cycle].ref] = margin.measure(waves, [one], PORTS[port]).margin_mv
    codes = sorted(ones)
    return codes, [ones[code] for code in codes]


def model_margins(folder, port):
    """The model's ones-side margin of one port in mV at each code, from the parameters that its bench left."""
    path = folder / "parameters.json"
    if not path.is_file():
        return None
    parameters = read.load(path, port)
    return [read.margins(parameters, code).ones * 1e3 for code in range(16)]


def margin_figure(spec, target):
    figure, axis = plt.subplots(figsize=(6.4, 4.0), dpi=110)
    for corner in CORNERS:
        waves = margin.load(spec / "calibrated" / corner / "calibrated.txt")
        for port, marker, line in (("a", "o", "-"), ("b", "s", "--")):
            codes, ones = sweep_margins(waves, port)
            axis.plot(codes, ones, marker, color=COLOURS[corner], markersize=4, fillstyle="full" if port == "a" else "none",
                      label=f"{corner} port {port.upper()}")
            predicted = model_margins(spec / "model" / corner, port)
            if predicted:
                axis.plot(range(16), predicted, line, color=COLOURS[corner], linewidth=1)
    axis.axhline(100, color="grey", linestyle=":", linewidth=0.8)
    axis.set_xlabel("reference code")
    axis.set_ylabel("ones-side read margin (mV)")
    axis.set_title("Read margin against code (points: extracted slice, lines: model)")
    axis.set_xticks(range(16))
    axis.grid(alpha=0.3)
    axis.legend(fontsize=6, ncol=2)
    figure.tight_layout()
    figure.savefig(target)


def read_figure(spec, target, corner="ss_n40C_1v62"):
    waves = margin.load(spec / "calibrated" / corner / "calibrated.txt")
    reads, _ = stimulus.schedule(calibrated.calibration_commands() + calibrated.user_commands()[cosim.READY_EDGE - 1:])
    read = next(read for read in reads if read.edge_s > stimulus.edge(cosim.FIRST_USER_CAPTURE) and read.expected == 0x5555)
    time = waves["time"]
    window = (time >= read.edge_s - 1e-9) & (time <= read.edge_s + 6e-9)
    offset = (time[window] - read.edge_s) * 1e9
    figure, axis = plt.subplots(figsize=(6.4, 4.0), dpi=110)
    traces = [("v(clk)", "CLK", "grey"), ("v(xdut.sae)", "SAE", "tab:purple"), ("v(xdut.vref)", "VREF", "tab:green"),
              ("v(xdut.xcolumn0.rbl)", "RBL, stored 1", "tab:blue"), ("v(xdut.xcolumn1.rbl)", "RBL, stored 0", "tab:red"),
              ("v(q0)", "Q0 (1)", "tab:cyan"), ("v(q1)", "Q1 (0)", "tab:orange")]
    for name, label, colour in traces:
        axis.plot(offset, waves[name][window], color=colour, label=label, linewidth=1)
    axis.set_xlabel("time after the CLK edge (ns)")
    axis.set_ylabel("V")
    axis.set_title(f"Read of 0x5555 at {corner}, extracted slice")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, loc="lower right")
    figure.tight_layout()
    figure.savefig(target)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--spec", default=str(ROOT / "build" / "signoff" / "baoread" / "spec"))
    parser.add_argument("--out", default=str(ROOT / "doc" / "figures"))
    arguments = parser.parse_args()
    spec, out = Path(arguments.spec), Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    margin_figure(spec, out / "margin_code.png")
    read_figure(spec, out / "read_ss.png")


if __name__ == "__main__":
    main()
