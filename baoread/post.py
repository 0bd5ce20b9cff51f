# ------------------------------------------------------------------------------
# post.py    Figures from the waveforms of the macro decks
# ------------------------------------------------------------------------------
"""Run after a deck, in the project root, with SIGNOFF_DIR set to its run folder."""

import os
import sys
from pathlib import Path

import numpy as np

from . import decks, margin, stimulus


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("post: SIGNOFF_DIR is not set")
    return Path(folder)


def pattern(folder, name="pattern"):
    commands = stimulus.pattern(decks.PIN_CODE)
    reads, holds = stimulus.schedule(commands)
    waves = margin.load(folder / f"{name}.txt")
    result = margin.measure(waves, reads)
    held = margin.hold_errors(waves, holds)
    print(f"read_margin_mv = {result.margin_mv:.2f}")
    print(f"bit_errors = {result.bit_errors + held}")
    print(f"bits_read = {result.bits_read}")
    print(f"hold_errors = {held}")
    print(f"bits_held = {len(holds) * stimulus.COLUMNS}")


def crossing(time, values, level, start, rising):
    """First crossing of level after start in the given direction, interpolated."""
    after = np.nonzero(time >= start)[0]
    for k in after[1:]:
        before, now = values[k - 1] < level, values[k] < level
        if before != now and now != rising:
            fraction = (level - values[k - 1]) / (values[k] - values[k - 1])
            return time[k - 1] + fraction * (time[k] - time[k - 1])
    return None


def access(folder):
    """Worst CLK-to-Q delay, pin to pin at half supply, over the reads where every Q toggles."""
    commands = stimulus.access_sequence(decks.PIN_CODE)
    reads, _ = stimulus.schedule(commands)
    waves = margin.load(folder / "access.txt")
    result = margin.measure(waves, reads)
    time, clock, supply = waves["time"], waves["v(clk)"], waves["v(vddm)"]
    delays = []
    for previous, current in zip(reads, reads[1:]):
        half = float(np.interp(current.edge_s, time, supply)) / 2
        start = crossing(time, clock, half, current.edge_s - 1e-9, True)
        if start is None:
            raise margin.WaveformError(f"no CLK edge near {current.edge_s:.4g} s")
        for column in range(stimulus.COLUMNS):
            rising = bool((current.expected >> column) & 1)
            if rising == bool((previous.expected >> column) & 1):
                raise margin.WaveformError("the access sequence must toggle every Q")
            stop = crossing(time, waves[f"v(q{column})"], half, start, rising)
            if stop is None or stop > current.edge_s + stimulus.PERIOD:
                raise margin.WaveformError(f"Q{column} never reaches its new value after the read at {current.edge_s:.4g} s")
            delays.append(stop - start)
    print(f"read_access_ns = {max(delays) * 1e9:.4f}")
    print(f"read_access_best_ns = {min(delays) * 1e9:.4f}")
    print(*result.lines(), sep="\n")


def main():
    benches = {"pattern": pattern, "setup": lambda folder: pattern(folder, "setup"), "access": access}
    if len(sys.argv) != 2 or sys.argv[1] not in benches:
        raise SystemExit(f"usage: python3 -m baoread.post {{{','.join(benches)}}}")
    try:
        benches[sys.argv[1]](run_folder())
    except margin.WaveformError as error:
        raise SystemExit(f"post: {error}") from None


if __name__ == "__main__":
    main()
