# ------------------------------------------------------------------------------
# synthetic.py    Synthetic read waveforms with known margins
# ------------------------------------------------------------------------------
"""Writes wrdata-style waveform files for the margin extractor's tests.

Each read executes at a CLK edge. SAE ramps from 0 to VDD over 200 ps starting
2.0 ns after the edge, so it crosses half supply 2.1 ns after the edge. Each
RBL is placed so that it stands exactly at the wanted margin from VREF at that
instant while sloping steeply, so sensing at any other time or level reads a
different margin.

The latch outputs start to split at that crossing and differ by half supply
split_s later. VREF is kicked by kick_mv over the same interval and holds the
kick until SAE falls, so the margin at the decision is known too. With the
default split_s of zero both instants read the placed margin.
"""

from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
PERIOD = 10e-9
STEP = 5e-12
SAE_START = 2.0e-9
SAE_RAMP = 0.2e-9
VREF = 1.45
ZERO_SLOPE = 1.0e9   # V/s, a discharging RBL
ONE_SLOPE = 0.2e9    # V/s, droop of a held RBL


def waveforms(words, margins_mv, vdd=1.8, columns=16, split_s=0.0, kick_mv=0.0):
    """Time, RBL, Q, VREF, SAE, VDD and latch outputs for reads of words[i] with margins_mv[i][column]."""
    count = len(words)
    time = np.arange(0, (count + 1) * PERIOD + STEP / 2, STEP)
    sae = np.zeros_like(time)
    rbl = np.full((columns, time.size), vdd)
    q = np.zeros((columns, time.size))
    outp = np.full((columns, time.size), vdd)
    outn = np.full((columns, time.size), vdd)
    vref = np.full_like(time, VREF)
    supply = np.full_like(time, vdd)
    for index, word in enumerate(words):
        edge = (index + 1) * PERIOD
        inside = (time >= edge) & (time < edge + PERIOD)
        # SAE ramps up at SAE_START and down 5 ns later
        rising = np.clip((time - edge - SAE_START) / SAE_RAMP, 0, 1)
        falling = np.clip((time - edge - SAE_START - 5e-9) / SAE_RAMP, 0, 1)
        sae[inside] = (vdd * (rising - falling))[inside]
        crossing = edge + SAE_START + SAE_RAMP * 0.5
        released = edge + SAE_START + 5e-9
        deciding = inside & (time < released)
        # The falling output drops at half supply per split_s, one step per
        # sample when split_s is zero, so the split is never between samples
        # at an instant other than the one placed.
        share = np.clip((time - crossing) / (2 * split_s) if split_s else (time - crossing) / (2 * STEP) + 0.5, 0, 1)
        kick = kick_mv * 1e-3 * (np.clip((time - crossing) / split_s, 0, 1) if split_s else 0 * time)
        vref[deciding] = (VREF - kick)[deciding]
        for column in range(columns):
            bit = (word >> column) & 1
            margin = margins_mv[index][column] * 1e-3
            slope = ONE_SLOPE if bit else ZERO_SLOPE
            target = VREF + margin if bit else VREF - margin
            rbl[column, inside] = (target - slope * (time - crossing))[inside]
            q[column, time >= edge + 2.5e-9] = vdd * bit
            falling = outn if bit else outp
            falling[column, deciding] = (vdd * (1 - share))[deciding]
    return time, rbl, q, vref, sae, supply, outp, outn


def write(name, words, margins_mv, vdd=1.8, columns=16, cut_last_row=False, drop=None, split_s=0.0, kick_mv=0.0,
          extracted=False):
    """Writes one case into tests/cases/out/ and returns its path."""
    time, rbl, q, vref, sae, supply, outp, outn = waveforms(words, margins_mv, vdd, columns, split_s, kick_mv)
    latch = "xsense_" if extracted else "xsense."
    names = ["time"] + [f"v(xdut.xcolumn{c}.rbl)" for c in range(columns)] + [f"v(q{c})" for c in range(columns)]
    names += ["v(xdut.vref)", "v(xdut.sae)", "v(vddm)"]
    names += [f"v(xdut.xcolumn{c}.{latch}outp)" for c in range(columns)] + [f"v(xdut.xcolumn{c}.{latch}outn)" for c in range(columns)]
    data = np.column_stack([time, *rbl, *q, vref, sae, supply, *outp, *outn])
    if drop is not None:
        keep = [k for k, n in enumerate(names) if n != drop]
        names, data = [names[k] for k in keep], data[:, keep]
    folder = HERE / "out"
    folder.mkdir(exist_ok=True)
    path = folder / f"{name}.txt"
    lines = [" ".join(f"{n:<24s}" for n in names)]
    lines += [" ".join(f"{value: .8e}" for value in row) for row in data]
    if cut_last_row:
        lines[-1] = lines[-1][: len(lines[-1]) // 2]
    path.write_text("\n".join(lines) + "\n")
    return path


def reads(words):
    """The read schedule that matches waveforms(): Q compared 8 ns after each edge."""
    from baoread.margin import Read

    return [Read(edge_s=(index + 1) * PERIOD, expected=word, sample_s=(index + 1) * PERIOD + 8e-9)
            for index, word in enumerate(words)]
