# ------------------------------------------------------------------------------
# macro.py    Pattern and access benches on the macro
# ------------------------------------------------------------------------------
"""The pattern and access benches with the reference code on pins.

Each writes a transient of the macro through run.py, which probes the latch
outputs under their schematic or extracted names, and measures it. The
pattern moves its inputs at the setup and hold limits. The access bench moves
them 1.0 ns after each edge, away from the CLK edge that it times.
"""

import sys

import numpy as np

from . import margin, run, stimulus

# The code that the calibration chooses at every corner
PIN_CODE = 7
LATE_INPUTS = 1.0e-9


def pattern():
    commands = stimulus.pattern(PIN_CODE)
    reads, holds = stimulus.schedule(commands)
    waves, cpu = run.simulate("pattern", "baoread checkerboard pattern with the reference code on pins", commands)
    result = margin.measure(waves, reads)
    held = margin.hold_errors(waves, holds)
    print(*result.lines(held), sep="\n")
    print(f"hold_errors = {held}")
    print(f"bits_held = {len(holds) * stimulus.COLUMNS}")
    print(f"cpu_seconds = {cpu:.0f}")


def crossing(time, values, level, start, rising):
    """First crossing of level after start in the given direction, interpolated."""
    after = np.nonzero(time >= start)[0]
    for k in after[1:]:
        before, now = values[k - 1] < level, values[k] < level
        if before != now and now != rising:
            fraction = (level - values[k - 1]) / (values[k] - values[k - 1])
            return time[k - 1] + fraction * (time[k] - time[k - 1])
    return None


def access():
    """Worst CLK-to-Q delay, pin to pin at half supply, over the reads where every Q toggles."""
    commands = stimulus.access_sequence(PIN_CODE)
    reads, _ = stimulus.schedule(commands)
    waves, cpu = run.simulate("access", "baoread read access from CLK to Q", commands, offset=LATE_INPUTS)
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
    print(f"cpu_seconds = {cpu:.0f}")


def main():
    benches = {"pattern": pattern, "access": access}
    if len(sys.argv) != 2 or sys.argv[1] not in benches:
        raise SystemExit(f"usage: python3 -m baoread.macro {{{','.join(benches)}}}")
    try:
        benches[sys.argv[1]]()
    except (run.SimulationError, margin.WaveformError) as error:
        raise SystemExit(f"{sys.argv[1]}: {error}") from None


if __name__ == "__main__":
    main()
