#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# decks.py    Types out the macro bench decks
# ------------------------------------------------------------------------------
"""Writes benches/pattern.sp, setup.sp, access.sp and power.sp.

The decks are plain ngspice, but their pin stimulus is long and regular, so it
is typed out here from the same command sequences that the post-processing
checks against. Run `python3 -m baoread.decks` after a change.
"""

from pathlib import Path

from . import stimulus

ROOT = Path(__file__).resolve().parents[1]

# Reference code on pins for the uncalibrated benches: the middle of the window
# that the typical corner gives.
PIN_CODE = 6

# Inputs change this long after the CLK edge at the pins.
LATE_INPUTS = 1.0e-9

# The setup deck launches inputs this long after an edge, so they arrive 1.0 ns
# before the edge that captures them.
EARLY_INPUTS = stimulus.PERIOD - 1.0e-9


def banner(name, description):
    rule = "* " + "-" * 78
    return f"{rule}\n* {name:<22s}{description}\n{rule}"


def deck(title, name, description, commands, offset, waveform_file, also_saved=(), measures=()):
    parts = [title, banner(name, description),
             "* Typed out by baoread/decks.py; edit the generator, not this file.",
             "",
             ".include ../netlist/baoread.sp",
             ".option bypass=1",
             "",
             stimulus.supply(),
             "",
             stimulus.sources(commands, offset),
             "",
             stimulus.macro_instance(),
             ""]
    parts += [stimulus.transient(commands, waveform_file, also_saved, measures), ".end", ""]
    return "\n".join(parts)


def power_measures(commands):
    """Average supply power over whole read and write cycles, from the macro's own supply pin."""
    start, stop = stimulus.edge(2), stimulus.edge(len(commands) - 1)
    window = f"from={start * 1e9:.4f}n to={stop * 1e9:.4f}n"
    return [f"meas tran supply_current avg i(vvdd) {window}",
            f"meas tran supply_voltage avg v(vddm) {window}",
            "let average_power_mw = -supply_current*supply_voltage*1e3",
            "print average_power_mw"]


def main():
    benches = ROOT / "benches"
    pattern = stimulus.pattern(PIN_CODE)
    (benches / "pattern.sp").write_text(deck(
        "baoread checkerboard pattern with the reference code on pins", "pattern.sp",
        "Checkerboard and inverse over all words", pattern, LATE_INPUTS, "pattern.txt"))

    (benches / "setup.sp").write_text(deck(
        "baoread checkerboard pattern with inputs 1.0 ns before the edge", "setup.sp",
        "Pattern at the setup limit", pattern, EARLY_INPUTS, "setup.txt"))

    access = stimulus.access_sequence(PIN_CODE)
    (benches / "access.sp").write_text(deck(
        "baoread read access from CLK to Q", "access.sp", "Read access with every Q toggling",
        access, LATE_INPUTS, "access.txt"))

    power = stimulus.alternating(PIN_CODE)
    (benches / "power.sp").write_text(deck(
        "baoread average power, alternating read and write", "power.sp", "Average power at 100 MHz",
        power, LATE_INPUTS, "power.txt", ["i(vvdd)"], power_measures(power)))


if __name__ == "__main__":
    main()
