# ------------------------------------------------------------------------------
# offset.py    Sense amplifier offset pooled over mismatch samples
# ------------------------------------------------------------------------------
"""Pools the sense amplifier offsets of several mismatch samples, each run by
the block runner in its own run folder. The bench bisects every amplifier with
its SR latch holding 0 and again holding 1. The offset is the mean of the two
and the hysteresis half their difference, so a positive hysteresis favours the
value held from the last read.
"""

import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
RUNNER = ROOT / "benches" / "blocks" / "run_block.sh"
LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
AMPLIFIER = re.compile(r"^offset_after([01])_mv_amp(\d+)$")


class OffsetError(Exception):
    pass


def figures(text):
    """Every name = value line of a run's output, values as printed."""
    return {match[1]: match[2] for match in map(LINE.match, text.splitlines()) if match}


def number(values, name):
    if name not in values:
        raise OffsetError(f"no {name} in the run's output")
    try:
        value = float(values[name])
    except ValueError:
        value = float("nan")
    if not np.isfinite(value):
        raise OffsetError(f"garbled figure: {name} = {values[name]}")
    return value


def sample_offsets(text):
    """Offsets after a 0 and after a 1, in mV, one of each for every amplifier of one sample."""
    values = figures(text)
    count = number(values, "amplifiers")
    if count != int(count) or count < 1:
        raise OffsetError(f"garbled figure: amplifiers = {values['amplifiers']}")
    for name in ("bracket_errors", "check_errors"):
        if number(values, name) != 0:
            raise OffsetError(f"{name} = {values[name]}")

    after = np.zeros((2, int(count)))
    for previous in (0, 1):
        for amplifier in range(int(count)):
            after[previous, amplifier] = number(values, f"offset_after{previous}_mv_amp{amplifier}")
    extra = [name for name in values if (match := AMPLIFIER.match(name)) and int(match[2]) >= count]
    if extra:
        raise OffsetError(f"{extra[0]} is beyond the {int(count)} amplifiers")
    return after[0], after[1]


def band_reads(text):
    """Reads 0.5 mV from a bisected offset that went the other way, in one sample."""
    values = figures(text)
    count = number(values, "band_reads")
    if count != int(count) or count < 0:
        raise OffsetError(f"garbled figure: band_reads = {values['band_reads']}")
    return int(count)


def summary(after_zero, after_one):
    """Mean and sample standard deviation of the pooled offsets, in mV."""
    after_zero, after_one = np.asarray(after_zero, float), np.asarray(after_one, float)
    if after_zero.shape != after_one.shape or after_zero.size < 2:
        raise OffsetError("at least two amplifiers with both offsets are needed")
    offset = (after_zero + after_one) / 2
    hysteresis = (after_zero - after_one) / 2
    result = {"amplifiers": after_zero.size}
    for name, values in (("offset", offset), ("hysteresis", hysteresis),
                         ("offset_after0", after_zero), ("offset_after1", after_one)):
        result[f"{name}_mean_mv"] = float(np.mean(values))
        result[f"{name}_std_mv"] = float(np.std(values, ddof=1))
    result["offset_after0_max_mv"] = float(np.max(after_zero))
    result["offset_after1_min_mv"] = float(np.min(after_one))
    return result


def run_sample(deck, corner, seed, pairs):
    command = [str(RUNNER), deck, *corner, f"seed={seed}", *pairs]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise OffsetError(f"seed {seed}: block run failed\n{result.stdout}{result.stderr}")
    return result.stdout


def main(arguments):
    if len(arguments) < 5:
        sys.exit("usage: python3 -m baoread.offset DECK PROCESS TEMP VDD seeds=N [NAME=VALUE ...]")
    deck, corner, pairs = arguments[0], arguments[1:4], arguments[4:]
    seeds = [pair for pair in pairs if pair.startswith("seeds=")]
    pairs = [pair for pair in pairs if not pair.startswith("seeds=")]
    if len(seeds) != 1 or not seeds[0][6:].isdigit() or int(seeds[0][6:]) < 1:
        sys.exit("offset: give the sample count once, as seeds=N")

    after_zero, after_one, wall, band = [], [], 0.0, 0
    try:
        for seed in range(1, int(seeds[0][6:]) + 1):
            output = run_sample(deck, corner, seed, pairs)
            zero, one = sample_offsets(output)
            after_zero.append(zero)
            after_one.append(one)
            wall += number(figures(output), "wall_seconds")
            band += band_reads(output)
            print(f"sample_seed{seed}_offset_mean_mv = {np.mean((zero + one) / 2):.2f}")
        result = summary(np.concatenate(after_zero), np.concatenate(after_one))
    except OffsetError as error:
        sys.exit(f"offset: {error}")

    print(f"samples = {len(after_zero)}")
    print(f"band_reads = {band}")
    for name, value in result.items():
        print(f"{name} = {value:.2f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"wall_seconds = {wall:.1f}")


if __name__ == "__main__":
    main(sys.argv[1:])
