#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# decks.py    Types out the macro power deck
# ------------------------------------------------------------------------------
"""Writes benches/power.sp and benches/power_both.sp.

The deck is plain ngspice, but its pin stimulus is long and regular, so it is
typed out here from the same command sequence as the other benches. Run
`python3 -m baoread.decks` after a change. The benches that measure margins
probe the latch outputs inside the column, whose names depend on whether the
slice is extracted, so they write their decks at run time (baoread/run.py).
"""

from pathlib import Path

from . import macro, stimulus

ROOT = Path(__file__).resolve().parents[1]


def banner(name, description):
    rule = "* " + "-" * 78
    return f"{rule}\n* {name:<22s}{description}\n{rule}"


def deck(title, name, description, commands, offset, waveform_file, also_saved=(), measures=()):
    parts = [title, banner(name, description),
             "* Typed out by baoread/decks.py; edit the generator, not this file.",
             "",
             ".include ../netlist/baoread.sp",
             ".option bypass=1 klu",
             "",
             stimulus.supply(),
             "",
             stimulus.sources(commands, offset),
             "",
             stimulus.macro_instance(),
             ""]
    parts += [stimulus.transient(commands, waveform_file, also_saved, measures, latches=False), ".end", ""]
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
    for name, title, description, port_b in (
            ("power", "baoread average power, alternating read and write", "Average power at 100 MHz", False),
            ("power_both", "baoread average power, alternating read and write, port B reading",
             "Average power, both ports reading", True)):
        power = stimulus.alternating(macro.PIN_CODE, port_b=port_b)
        (ROOT / "benches" / f"{name}.sp").write_text(deck(
            title, f"{name}.sp", description, power, macro.LATE_INPUTS, f"{name}.txt", ["i(vvdd)"], power_measures(power)))


if __name__ == "__main__":
    main()
