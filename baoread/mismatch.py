# ------------------------------------------------------------------------------
# mismatch.py    Trim search and margin for one mismatch sample
# ------------------------------------------------------------------------------
"""Bisects both edges of the passing window of one mismatch sample, sets the
midpoint code and reports the read margin there.

Each probe is a short transient that writes the two calibration words and reads
them back at one code. Every probe of a run includes the same header, so it
draws the same mismatch. The ones word passes at every code below its edge and
the zeros word at every code above its edge, so each edge is found by
bisection, and one probe serves both searches.
"""

import sys

from . import calibrated, margin, run, stimulus


class Probes:
    def __init__(self):
        self.results, self.cpu = {}, 0.0

    def __call__(self, code):
        if code not in self.results:
            commands = stimulus.trim_probe(code)
            waves, cpu = run.simulate(f"probe{code:02d}", f"baoread trim probe at code {code}", commands, calibrated.HOLD_OFFSET)
            self.cpu += cpu
            reads, _ = stimulus.schedule(commands)
            ones = calibrated.word_at(waves, reads[0].sample_s) == 0xFFFF
            zeros = calibrated.word_at(waves, reads[1].sample_s) == 0x0000
            self.results[code] = (ones, zeros, margin.measure(waves, reads))
        return self.results[code]


def highest_passing(probe, which, low=0, high=15):
    """Highest code in [low, high] at which the word passes, or low - 1."""
    if not probe(low)[which]:
        return low - 1
    while low < high:
        middle = (low + high + 1) // 2
        if probe(middle)[which]:
            low = middle
        else:
            high = middle - 1
    return low


def lowest_passing(probe, which, low=0, high=15):
    """Lowest code in [low, high] at which the word passes, or high + 1."""
    if not probe(high)[which]:
        return high + 1
    while low < high:
        middle = (low + high) // 2
        if probe(middle)[which]:
            high = middle
        else:
            low = middle + 1
    return low


def main():
    probe = Probes()
    try:
        ones_edge = highest_passing(probe, 0)
        zeros_edge = lowest_passing(probe, 1)
        found = zeros_edge <= ones_edge
        code = (zeros_edge + ones_edge) // 2 if found else 8
        ones, zeros, result = probe(code)
    except (run.SimulationError, margin.WaveformError) as error:
        sys.exit(f"mismatch: {error}")
    print(f"window_low_code = {zeros_edge}")
    print(f"window_high_code = {ones_edge}")
    print(f"window_codes = {ones_edge - zeros_edge + 1 if found else 0}")
    print(f"chosen_code = {code}")
    print(f"read_margin_mv = {result.margin_mv:.2f}")
    print(f"bit_errors = {result.bit_errors}")
    print(f"probes = {len(probe.results)}")
    print(f"cpu_seconds = {probe.cpu:.0f}")


if __name__ == "__main__":
    main()
