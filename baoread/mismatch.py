# ------------------------------------------------------------------------------
# mismatch.py    Trim search and margin for one mismatch sample
# ------------------------------------------------------------------------------
"""Finds both edges of the passing window of one mismatch sample, sets the
midpoint code and reports the read margin there.

Each probe is a short transient that writes the two calibration words and reads
them back at one code. All probes of a run are transients of one ngspice
session with REF altered between them, so they share one mismatch draw. The
ones word passes at every code below its edge and the zeros word at every
code above its edge. Both end codes are probed first, because a window that
spans the ladder then needs one probe more, at its midpoint. An edge inside
the ladder is searched from the margin of the nearest passing probe, one code
step (VDD/48) per step of margin.

Both ports read both words in every probe, and a word passes only when both
read it exactly.

The decision margin is the distance from the chosen tap to the nearest tap at
which a calibration word fails, in mV of nominal tap voltage. Unlike the margin
at the latch input it includes the latch offset. Where no tap fails on a side,
that side counts from one step beyond the ladder, so the figure is then a
lower bound and says so.
"""

import os
import sys

from . import calibrated, margin, run, stimulus

LOWEST, HIGHEST = 0, 15
LADDER_UNITS, BOTTOM_UNITS = 48, 32
REF_PINS = [f"ref{bit}" for bit in range(4)]


class Ports:
    """Margins of both ports of one probe, taken together."""

    def __init__(self, a, b):
        self.a, self.b = a, b

    def side(self, stored):
        found = [side for side in (self.a.side(stored), self.b.side(stored)) if side is not None]
        return min(found) if found else None

    def lines(self):
        return margin.both_ports(self.a, self.b)


class Probes:
    """Trim probes of one sample, run in one ngspice session with REF altered between them."""

    def __init__(self, vdd):
        self.results, self.cpu, self.vdd, self.session = {}, 0.0, vdd, None

    def __call__(self, code):
        if code not in self.results:
            commands = stimulus.trim_probe(code)
            if self.session is None:
                text = run.deck("baoread trim probes", commands, None, options=run.PATTERN_OPTIONS, fixed=REF_PINS, run=False)
                self.session = run.Session("probes", text, run.folder(),
                                           run.extracted_column(run.environment("SIGNOFF_NETLIST")))
            name = f"probe{code:02d}"
            levels = commands[0].pins()
            self.session.send([*(f"alter v{pin} dc = {self.vdd * levels[pin]:g}" for pin in REF_PINS),
                               *stimulus.analysis(commands, f"{name}.txt"), "destroy all"])
            waves = margin.load(run.folder() / f"{name}.txt")
            good = {0xFFFF: True, 0x0000: True}
            found = []
            for port, signals, prefix in (("a", margin.PORT_A, "v(q"), ("b", margin.PORT_B, "v(bq")):
                reads, _ = stimulus.schedule(commands, port)
                for read in reads:
                    good[read.expected] &= calibrated.word_at(waves, read.sample_s, prefix=prefix) == read.expected
                found.append(margin.measure(waves, reads, signals))
            self.results[code] = (good[0xFFFF], good[0x0000], Ports(*found))
        return self.results[code]

    def close(self):
        if self.session is not None:
            self.cpu += self.session.close()
            self.session = None


def _edge(probe, which, passing, failing, step_mv):
    """Last passing code walking from passing towards failing, both already probed.

    Each guess steps from the passing code nearest the edge by as many codes as
    its margin on that side holds. The latch offset is not in that margin, so a
    guess can overshoot, and the next guess then lands one code nearer.
    """
    direction = 1 if failing > passing else -1
    while abs(failing - passing) > 1:
        _, _, result = probe(passing)
        found = result.side(which == 0)
        steps = int(found[0] // step_mv) if found and found[0] > 0 else 1
        guess = passing + direction * min(max(steps, 1), abs(failing - passing) - 1)
        if probe(guess)[which]:
            passing = guess
        else:
            failing = guess
    return passing


def highest_passing(probe, which, step_mv, low=LOWEST, high=HIGHEST):
    """Highest code in [low, high] at which the word passes, or low - 1."""
    if probe(high)[which]:
        return high
    if not probe(low)[which]:
        return low - 1
    return _edge(probe, which, low, high, step_mv)


def lowest_passing(probe, which, step_mv, low=LOWEST, high=HIGHEST):
    """Lowest code in [low, high] at which the word passes, or high + 1."""
    if probe(low)[which]:
        return low
    if not probe(high)[which]:
        return high + 1
    return _edge(probe, which, high, low, step_mv)


def tap_volts(code, vdd):
    return (BOTTOM_UNITS + code) * vdd / LADDER_UNITS


def decision_margin(code, zeros_edge, ones_edge, vdd):
    """mV from the chosen tap to the nearest failing tap, and whether that is only a bound."""
    above, below = ones_edge + 1, zeros_edge - 1
    bounded = above > HIGHEST and below < LOWEST
    distance = min(tap_volts(above, vdd) - tap_volts(code, vdd), tap_volts(code, vdd) - tap_volts(below, vdd))
    return distance * 1e3, bounded


def main():
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if vdd != vdd:
        sys.exit("mismatch: SIGNOFF_VDD is not set; run this bench through signoff")
    probe = Probes(vdd)
    step_mv = vdd / LADDER_UNITS * 1e3
    try:
        ones_edge = highest_passing(probe, 0, step_mv)
        zeros_edge = lowest_passing(probe, 1, step_mv)
        if zeros_edge > ones_edge:
            sys.exit(f"mismatch: no passing window (zeros word passes from code {zeros_edge}, "
                     f"ones word up to code {ones_edge})")
        code = (zeros_edge + ones_edge) // 2
        ones, zeros, result = probe(code)
        probe.close()
    except (run.SimulationError, margin.WaveformError) as error:
        sys.exit(f"mismatch: {error}")
    finally:
        if probe.session is not None:
            probe.session.kill()

    decision_mv, bounded = decision_margin(code, zeros_edge, ones_edge, vdd)
    print(f"window_low_code = {zeros_edge}")
    print(f"window_high_code = {ones_edge}")
    print(f"window_codes = {ones_edge - zeros_edge + 1}")
    print(f"chosen_code = {code}")
    print(*result.lines(), sep="\n")
    print(f"decision_margin_mv = {decision_mv:.2f}")
    print(f"decision_margin_is_bound = {int(bounded)}")
    print(f"probes = {len(probe.results)}")
    print(f"cpu_seconds = {probe.cpu:.0f}")


if __name__ == "__main__":
    main()
