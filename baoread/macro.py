# ------------------------------------------------------------------------------
# macro.py    Pattern and access benches on the macro
# ------------------------------------------------------------------------------
"""The pattern and access benches with the reference code on pins.

Each writes a transient of the macro through run.py, which probes the latch
outputs under their schematic or extracted names, and measures it. The
pattern moves its inputs at the setup and hold limits. The access bench moves
them 1.0 ns after each edge, away from the CLK edge that it times.

With BAOREAD_CLOCK_HIGH set (seconds), the pattern runs with that CLK high
time and the port cases after the checkerboard, for make clock-times.
"""

import os
import sys

import numpy as np

from . import margin, run, stimulus

# The code that the calibration chooses at every corner
PIN_CODE = 7
LATE_INPUTS = 1.0e-9


def ports(waves, commands):
    """Margins and hold errors of both ports over a command sequence."""
    found = {}
    for port, signals in (("a", margin.PORT_A), ("b", margin.PORT_B)):
        reads, holds = stimulus.schedule(commands, port)
        found[port] = (margin.measure(waves, reads, signals), margin.hold_errors(waves, holds, signals), len(holds))
    return found


def clock_high():
    """The CLK high time asked for through BAOREAD_CLOCK_HIGH, or None for half the period."""
    value = os.environ.get("BAOREAD_CLOCK_HIGH")
    if not value:
        return None
    try:
        return stimulus.clock_high(float(value))
    except ValueError as error:
        raise SystemExit(f"pattern: BAOREAD_CLOCK_HIGH = {value}: {error}") from None


def pattern():
    commands = stimulus.pattern(PIN_CODE)
    title = "baoread checkerboard pattern with the reference code on pins"
    high, cells = clock_high(), ()
    if high is not None:
        commands = commands[:-2] + stimulus.port_cases(PIN_CODE)
        title += f", port cases, CLK high {high * 1e9:g} ns"
        cells = [cell(word, column) for word in TIMED_WORDS for column in range(stimulus.COLUMNS)]
    waves, cpu = run.simulate("pattern", title, commands, options=run.PATTERN_OPTIONS, high=high, also_saved=cells)
    (a, held_a, holds_a), (b, held_b, holds_b) = ports(waves, commands).values()
    if high is not None:
        flips, missed = write_flips(waves, commands)
        print(f"clock_high_ns = {high * 1e9:.2f}")
        print(f"clock_low_ns = {(stimulus.PERIOD - high) * 1e9:.2f}")
        if flips:
            print(f"write_flip_ns = {max(flips) * 1e9:.3f}")
        print(f"write_misses = {missed}")
    print(*margin.both_ports(a, b, held_a, held_b), sep="\n")
    print(f"hold_errors = {held_a + held_b}")
    print(f"b_hold_errors = {held_b}")
    print(f"bits_held = {(holds_a + holds_b) * stimulus.COLUMNS}")
    print(f"cpu_seconds = {cpu:.0f}")


# ------------------------------------------------------------------------------
# Write timing
# ------------------------------------------------------------------------------

# Words whose cells are saved and timed under a CLK high time: both
# checkerboard phases, and the word that port B reads while port A writes it
TIMED_WORDS = (0, 1, stimulus.COLLISION_WORD)


def cell(word, column):
    return f"v(xdut.xcolumn{column}.xcell{word}.q)"


def write_flips(waves, commands, words=TIMED_WORDS):
    """Delays from the CLK pin to each timed cell's flip at half supply, over the
    writes that change it, and the count of cells that never flip in their cycle.

    A word's first write is not timed, because its cells start from the
    operating point.
    """
    time, clock, supply = waves["time"], waves["v(clk)"], waves["v(vddm)"]
    memory, flips, missed = {}, [], 0
    for cycle, command in enumerate(commands):
        if not (command.enable and command.write):
            continue
        old, memory[command.address] = memory.get(command.address), command.data
        if command.address not in words or old is None:
            continue
        begin = stimulus.edge(cycle)
        half = float(np.interp(begin, time, supply)) / 2
        start = crossing(time, clock, half, begin - 1e-9, True)
        if start is None:
            raise margin.WaveformError(f"no CLK edge near {begin:.4g} s")
        for column in range(stimulus.COLUMNS):
            rising = bool((command.data >> column) & 1)
            if rising == bool((old >> column) & 1):
                continue
            flip = crossing(time, waves[cell(command.address, column)], half, start, rising)
            if flip is None or flip > begin + stimulus.PERIOD:
                missed += 1
            else:
                flips.append(flip - start)
    return flips, missed


def crossing(time, values, level, start, rising):
    """First crossing of level after start in the given direction, interpolated."""
    after = np.nonzero(time >= start)[0]
    for k in after[1:]:
        before, now = values[k - 1] < level, values[k] < level
        if before != now and now != rising:
            fraction = (level - values[k - 1]) / (values[k] - values[k - 1])
            return time[k - 1] + fraction * (time[k] - time[k - 1])
    return None


def delays(waves, reads, output):
    """CLK-to-output delays, pin to pin at half supply, over the reads where every bit toggles."""
    time, clock, supply = waves["time"], waves["v(clk)"], waves["v(vddm)"]
    found = []
    for previous, current in zip(reads, reads[1:]):
        half = float(np.interp(current.edge_s, time, supply)) / 2
        start = crossing(time, clock, half, current.edge_s - 1e-9, True)
        if start is None:
            raise margin.WaveformError(f"no CLK edge near {current.edge_s:.4g} s")
        for column in range(stimulus.COLUMNS):
            rising = bool((current.expected >> column) & 1)
            if rising == bool((previous.expected >> column) & 1):
                raise margin.WaveformError(f"the access sequence must toggle every {output.upper()}")
            stop = crossing(time, waves[f"v({output}{column})"], half, start, rising)
            if stop is None or stop > current.edge_s + stimulus.PERIOD:
                raise margin.WaveformError(f"{output.upper()}{column} never reaches its new value after the read at "
                                           f"{current.edge_s:.4g} s")
            found.append(stop - start)
    return found


# Largest time step from each timed edge until the outputs have settled.
# make access-step runs the bench at this step and at half of it.
ACCESS_STEP = 20e-12
ACCESS_WINDOW = (-0.2e-9, 4.0e-9)


def access():
    """Worst CLK-to-Q and CLK-to-BQ delays over reads where every output toggles."""
    commands = stimulus.access_sequence(PIN_CODE)
    step = float(os.environ.get("BAOREAD_ACCESS_STEP", ACCESS_STEP))
    timed = stimulus.schedule(commands)[0][1:]
    fine = run.fine_steps([(read.edge_s + ACCESS_WINDOW[0], read.edge_s + ACCESS_WINDOW[1]) for read in timed], step)
    waves, cpu = run.simulate("access", "baoread read access from CLK to Q and BQ", commands, offset=LATE_INPUTS, fine=fine)
    found = ports(waves, commands)
    port_a = delays(waves, stimulus.schedule(commands, "a")[0], "q")
    port_b = delays(waves, stimulus.schedule(commands, "b")[0], "bq")
    print(f"time_step_ps = {step * 1e12:.1f}")
    print(f"read_access_ns = {max(port_a) * 1e9:.4f}")
    print(f"read_access_best_ns = {min(port_a) * 1e9:.4f}")
    print(f"b_read_access_ns = {max(port_b) * 1e9:.4f}")
    print(f"b_read_access_best_ns = {min(port_b) * 1e9:.4f}")
    print(*margin.both_ports(found["a"][0], found["b"][0]), sep="\n")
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
