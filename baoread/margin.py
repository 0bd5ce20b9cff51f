# ------------------------------------------------------------------------------
# margin.py    Read margin and bit errors from bench waveforms
# ------------------------------------------------------------------------------
"""Read margin at the StrongARM inputs, at sense enable and at the decision.

The margin of one read of one column is RBL - VREF for a stored 1 and
VREF - RBL for a stored 0, so it is positive when the latch input favours the
stored value. It is taken twice: when SAE crosses half supply, and when that
column's latch outputs have split by half supply, because the kick of 16
latches on VREF peaks during the decision. The reported margin is the worse
of the two, over every read, column and data value.
"""

import dataclasses
import re
from pathlib import Path

import numpy as np

COLUMNS = 16


class WaveformError(Exception):
    """The waveform file is missing, garbled, or does not cover the reads."""


@dataclasses.dataclass(frozen=True)
class Read:
    """One read: the CLK edge that executes it, the word expected, and when Q is compared."""

    edge_s: float
    expected: int
    sample_s: float


@dataclasses.dataclass(frozen=True)
class Signals:
    """Names of the saved vectors, with {column} where the column number goes."""

    rbl: str = "v(xdut.xcolumn{column}.rbl)"
    outp: str = "v(xdut.xcolumn{column}.xsense.outp)"
    outn: str = "v(xdut.xcolumn{column}.xsense.outn)"
    q: str = "v(q{column})"
    vref: str = "v(xdut.vref)"
    sae: str = "v(xdut.sae)"
    vdd: str = "v(vddm)"
    period_s: float = 10e-9


PORT_A = Signals()
PORT_B = Signals(rbl="v(xdut.xcolumn{column}.rblb)", outp="v(xdut.xcolumn{column}.xsenseb.outp)",
                 outn="v(xdut.xcolumn{column}.xsenseb.outn)", q="v(bq{column})", vref="v(xdut.vrefb)",
                 sae="v(xdut.saeb)")


@dataclasses.dataclass
class Result:
    """Margins in mV, one row a read and one column a bit, at both instants."""

    margin_mv: float
    bit_errors: int
    bits_read: int
    worst_read: int
    worst_column: int
    margins_mv: np.ndarray
    sense_mv: np.ndarray
    split_mv: np.ndarray
    ones: np.ndarray

    def side(self, stored):
        """Worst margin and its column over the bits that stored this value, or None."""
        if not np.any(self.ones == stored):
            return None
        masked = np.where(self.ones == stored, self.margins_mv, np.inf)
        read, column = np.unravel_index(np.argmin(masked), masked.shape)
        return float(masked[read, column]), int(column)

    def lines(self, held=0):
        """Figures for the bench log, with bits disturbed between reads counted as errors."""
        lines = [f"read_margin_mv = {self.margin_mv:.2f}",
                 f"read_margin_sense_mv = {self.sense_mv.min():.2f}",
                 f"read_margin_split_mv = {self.split_mv.min():.2f}"]
        for name, stored in (("ones", True), ("zeros", False)):
            found = self.side(stored)
            if found is not None:
                lines += [f"{name}_margin_mv = {found[0]:.2f}", f"{name}_worst_column = {found[1]}"]
        return lines + [f"bit_errors = {self.bit_errors + held}", f"bits_read = {self.bits_read}"]


# ------------------------------------------------------------------------------
# Waveform file
# ------------------------------------------------------------------------------

def load(path):
    """Reads an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such waveform file")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 3:
        raise WaveformError(f"{path}: fewer than two samples")
    names = [name.lower() for name in lines[0]]
    if names[0] != "time" or len(set(names)) != len(names):
        raise WaveformError(f"{path}: the header is not a time column followed by distinct vectors")
    try:
        rows = [[float(word) for word in line] for line in lines[1:]]
    except ValueError as error:
        raise WaveformError(f"{path}: unreadable sample ({error})") from None
    if any(len(row) != len(names) for row in rows):
        raise WaveformError(f"{path}: a row has other than {len(names)} columns, so the file is truncated or garbled")
    names = [schematic_name(name) for name in names]
    if len(set(names)) != len(names):
        raise WaveformError(f"{path}: two vectors have the same schematic name")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: a sample is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise WaveformError(f"{path}: time runs backwards")
    return {name: data[:, index] for index, name in enumerate(names)}


def schematic_name(name):
    """v(xdut.xcolumn3.xsense_outp) of an extracted column is v(xdut.xcolumn3.xsense.outp) of the schematic."""
    return re.sub(r"(xcolumn\d+\.)((?:x[a-z0-9]+_)+)", lambda match: match[1] + match[2].replace("_", "."), name)


def _vector(waves, name):
    try:
        return waves[name.lower()]
    except KeyError:
        raise WaveformError(f"the waveforms hold no vector {name}") from None


# ------------------------------------------------------------------------------
# Margin
# ------------------------------------------------------------------------------

def _first_rise(time, level, start, stop):
    """First crossing of level from below zero to zero or above in [start, stop), interpolated."""
    inside = np.nonzero((time >= start) & (time < stop))[0]
    for k in inside[1:]:
        if level[k - 1] < 0 <= level[k]:
            fraction = -level[k - 1] / (level[k] - level[k - 1])
            return time[k - 1] + fraction * (time[k] - time[k - 1])
    return None


def sense_time(time, sae, vdd, start, stop):
    """First rising crossing of SAE through half of the local supply in [start, stop)."""
    return _first_rise(time, sae - vdd / 2, start, stop)


def split_time(time, outp, outn, vdd, start, stop):
    """First instant in [start, stop) at which the latch outputs differ by half the local supply."""
    level = np.abs(outp - outn) - vdd / 2
    if float(np.interp(start, time, level)) >= 0:
        return start
    return _first_rise(time, level, start, stop)


def _word_errors(time, vdd, q, read):
    """Bits of Q that differ from the expected word at the compare time, against half the local supply."""
    half = float(np.interp(read.sample_s, time, vdd)) / 2
    return sum(int((float(np.interp(read.sample_s, time, wave)) > half) != bool((read.expected >> column) & 1))
               for column, wave in enumerate(q))


def measure(waves, reads, signals=Signals(), columns=COLUMNS):
    """Worst signed read margin and bit errors over every read and column, at both instants.

    A latch that has not split by the end of the read's cycle has made no
    decision, so its margin is taken at the end of the cycle and the bit is
    judged at Q as any other.
    """
    if not reads:
        raise WaveformError("no reads to measure")
    time = _vector(waves, "time")
    sae, vdd, vref = (_vector(waves, name) for name in (signals.sae, signals.vdd, signals.vref))
    rbl = [_vector(waves, signals.rbl.format(column=column)) for column in range(columns)]
    outp = [_vector(waves, signals.outp.format(column=column)) for column in range(columns)]
    outn = [_vector(waves, signals.outn.format(column=column)) for column in range(columns)]
    q = [_vector(waves, signals.q.format(column=column)) for column in range(columns)]
    last = max(max(read.sample_s, read.edge_s + signals.period_s) for read in reads)
    if time[-1] < last - 1e-15:
        raise WaveformError(f"the waveforms end at {time[-1]:.4g} s, before the last read closes at {last:.4g} s")

    def signed(when, column, stored):
        difference = float(np.interp(when, time, rbl[column])) - float(np.interp(when, time, vref))
        return difference if stored else -difference

    sense, split = np.empty((len(reads), columns)), np.empty((len(reads), columns))
    ones = np.zeros((len(reads), columns), dtype=bool)
    errors = 0
    for index, read in enumerate(reads):
        end = read.edge_s + signals.period_s
        when = sense_time(time, sae, vdd, read.edge_s, end)
        if when is None:
            raise WaveformError(f"SAE never crosses half supply in the read at {read.edge_s:.4g} s")
        for column in range(columns):
            ones[index, column] = bool((read.expected >> column) & 1)
            decided = split_time(time, outp[column], outn[column], vdd, when, end)
            sense[index, column] = signed(when, column, ones[index, column])
            split[index, column] = signed(end if decided is None else decided, column, ones[index, column])
        errors += _word_errors(time, vdd, q, read)

    margins = np.minimum(sense, split)
    worst = np.unravel_index(np.argmin(margins), margins.shape)
    return Result(margin_mv=float(margins[worst]) * 1e3, bit_errors=errors, bits_read=margins.size,
                  worst_read=int(worst[0]), worst_column=int(worst[1]), margins_mv=margins * 1e3,
                  sense_mv=sense * 1e3, split_mv=split * 1e3, ones=ones)


def hold_errors(waves, holds, signals=Signals(), columns=COLUMNS):
    """Bits of Q that differ from the last word read, at each edge where Q must hold."""
    if not holds:
        raise WaveformError("no hold checks to make")
    time = _vector(waves, "time")
    vdd = _vector(waves, signals.vdd)
    q = [_vector(waves, signals.q.format(column=column)) for column in range(columns)]
    last = max(hold.sample_s for hold in holds)
    if time[-1] < last - 1e-15:
        raise WaveformError(f"the waveforms end at {time[-1]:.4g} s, before the last hold check at {last:.4g} s")
    return sum(_word_errors(time, vdd, q, hold) for hold in holds)


def measure_file(path, reads, signals=Signals(), columns=COLUMNS):
    return measure(load(path), reads, signals, columns)


def both_ports(a, b, held_a=0, held_b=0):
    """Figures of both ports: the worst margin and the sum of errors and bits
    over both, then port B's own figures under a b_ prefix."""
    lines = [f"read_margin_mv = {min(a.margin_mv, b.margin_mv):.2f}",
             f"bit_errors = {a.bit_errors + held_a + b.bit_errors + held_b}",
             f"bits_read = {a.bits_read + b.bits_read}"]
    lines += [f"a_{line}" for line in a.lines(held_a)]
    lines += [f"b_{line}" for line in b.lines(held_b)]
    return lines

