# ------------------------------------------------------------------------------
# calibrated.py    Calibration transient, then the pattern at its code
# ------------------------------------------------------------------------------
"""The calibrated and ripple benches.

The calibration transient follows the start-up schedule: the two calibration
words, then for each code a REF launch and reads of both words, each compared
two edges after its launch. The window is the longest run of passing codes
(the lowest on a tie) and the code is its midpoint, rounded down. A second
transient writes and reads the checkerboard and its inverse at that code.
Every input but REF changes at the hold limit after each CLK edge and settles
at the setup limit before the next, so both limits are held in every run.
"""

import argparse
import sys

import numpy as np

from . import margin, run, stimulus

ALL_CODES = list(range(16))


def word_at(waves, sample_s, columns=stimulus.COLUMNS):
    time, supply = waves["time"], waves["v(vddm)"]
    half = float(np.interp(sample_s, time, supply)) / 2
    return sum(int(float(np.interp(sample_s, time, waves[f"v(q{bit})"])) > half) << bit for bit in range(columns))


def passing_codes(waves, commands):
    """pass(k) for each code: both calibration words read back exactly."""
    passed = {}
    for cycle, command in enumerate(commands):
        if command.enable and not command.write:
            good = word_at(waves, stimulus.edge(cycle + 1) + stimulus.SAMPLE_AFTER) == (0xFFFF if command.address == stimulus.ONES_WORD else 0)
            passed[command.ref] = passed.get(command.ref, True) and good
    return [passed[code] for code in sorted(passed)]


def window(passes):
    """Longest run of passing codes, lowest on a tie, as (low, high), or None."""
    best, start = None, None
    for code, good in enumerate(list(passes) + [False]):
        if good and start is None:
            start = code
        elif not good and start is not None:
            if best is None or code - start > best[1] - best[0] + 1:
                best = (start, code - 1)
            start = None
    return best


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--ripple", action="store_true", help="100 mV square ripple on the supply through 2 Ohm")
    arguments = parser.parse_args()

    try:
        commands = stimulus.calibration(ALL_CODES)
        waves, cpu_calibration = run.simulate("calibration", "baoread calibration sweep", commands, arguments.ripple)
        passes = passing_codes(waves, commands)
        found = window(passes)
        low, high = found if found else (0, -1)
        code = (low + high) // 2 if found else stimulus.WORDS // 2

        pattern = stimulus.pattern(code)
        reads, holds = stimulus.schedule(pattern)
        waves, cpu_pattern = run.simulate("pattern", "baoread pattern at the calibrated code", pattern, arguments.ripple)
        result = margin.measure(waves, reads)
        held = margin.hold_errors(waves, holds)
    except (run.SimulationError, margin.WaveformError) as error:
        sys.exit(f"calibrated: {error}")

    print(f"passing_mask = {sum(int(good) << k for k, good in enumerate(passes))}")
    print(f"window_low_code = {low}")
    print(f"window_high_code = {high}")
    print(f"window_codes = {high - low + 1 if found else 0}")
    print(f"chosen_code = {code}")
    print(f"code_clearance_codes = {min(code - low, high - code) if found else -1}")
    print(*result.lines(held), sep="\n")
    print(f"hold_errors = {held}")
    print(f"cpu_seconds = {cpu_calibration + cpu_pattern:.0f}")


if __name__ == "__main__":
    main()
