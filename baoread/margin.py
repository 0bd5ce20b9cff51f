# ------------------------------------------------------------------------------
# margin.py    Read margin and bit errors from bench waveforms
# ------------------------------------------------------------------------------
"""Read margin at the StrongARM inputs when SAE crosses half supply.

The margin of one read of one column is RBL - VREF for a stored 1 and
VREF - RBL for a stored 0, so it is positive when the latch input favours the
stored value. The reported margin is the worst over every read, column and
data value.
"""

import dataclasses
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
    q: str = "v(q{column})"
    vref: str = "v(xdut.vref)"
    sae: str = "v(xdut.sae)"
    vdd: str = "v(vddm)"
    period_s: float = 10e-9


@dataclasses.dataclass
class Result:
    margin_mv: float
    bit_errors: int
    bits_read: int
    worst_read: int
    worst_column: int
    margins_mv: np.ndarray

    def lines(self):
        return [f"read_margin_mv = {self.margin_mv:.2f}",
                f"bit_errors = {self.bit_errors}",
                f"bits_read = {self.bits_read}"]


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
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: a sample is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise WaveformError(f"{path}: time runs backwards")
    return {name: data[:, index] for index, name in enumerate(names)}


def _vector(waves, name):
    try:
        return waves[name.lower()]
    except KeyError:
        raise WaveformError(f"the waveforms hold no vector {name}") from None


# ------------------------------------------------------------------------------
# Margin
# ------------------------------------------------------------------------------

def sense_time(time, sae, vdd, start, stop):
    """First rising crossing of SAE through half of the local supply in [start, stop)."""
    level = sae - vdd / 2
    inside = np.nonzero((time >= start) & (time < stop))[0]
    if inside.size < 2:
        return None
    for k in inside[1:]:
        if level[k - 1] < 0 <= level[k]:
            fraction = -level[k - 1] / (level[k] - level[k - 1])
            return time[k - 1] + fraction * (time[k] - time[k - 1])
    return None


def _word_errors(time, vdd, q, read):
    """Bits of Q that differ from the expected word at the compare time, against half the local supply."""
    half = float(np.interp(read.sample_s, time, vdd)) / 2
    return sum(int((float(np.interp(read.sample_s, time, wave)) > half) != bool((read.expected >> column) & 1))
               for column, wave in enumerate(q))


def measure(waves, reads, signals=Signals(), columns=COLUMNS):
    """Worst signed read margin and bit errors over every read and column."""
    if not reads:
        raise WaveformError("no reads to measure")
    time = _vector(waves, "time")
    sae, vdd, vref = (_vector(waves, name) for name in (signals.sae, signals.vdd, signals.vref))
    rbl = [_vector(waves, signals.rbl.format(column=column)) for column in range(columns)]
    q = [_vector(waves, signals.q.format(column=column)) for column in range(columns)]
    last = max(max(read.sample_s, read.edge_s + signals.period_s) for read in reads)
    if time[-1] < last - 1e-15:
        raise WaveformError(f"the waveforms end at {time[-1]:.4g} s, before the last read closes at {last:.4g} s")

    margins = np.empty((len(reads), columns))
    errors = 0
    for index, read in enumerate(reads):
        when = sense_time(time, sae, vdd, read.edge_s, read.edge_s + signals.period_s)
        if when is None:
            raise WaveformError(f"SAE never crosses half supply in the read at {read.edge_s:.4g} s")
        at_sense = float(np.interp(when, time, vref))
        for column in range(columns):
            difference = float(np.interp(when, time, rbl[column])) - at_sense
            margins[index, column] = difference if (read.expected >> column) & 1 else -difference
        errors += _word_errors(time, vdd, q, read)

    worst = np.unravel_index(np.argmin(margins), margins.shape)
    return Result(margin_mv=float(margins[worst]) * 1e3, bit_errors=errors, bits_read=margins.size,
                  worst_read=int(worst[0]), worst_column=int(worst[1]), margins_mv=margins * 1e3)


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

