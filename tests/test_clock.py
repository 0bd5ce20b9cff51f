# ------------------------------------------------------------------------------
# test_clock.py    CLK high time of the pin stimulus
# ------------------------------------------------------------------------------

import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from baoread import macro, stimulus  # noqa: E402

COMMANDS = stimulus.pattern(7)


def clock_pulse(text):
    """Delay, rise, fall, width and period of the CLK source, in ns."""
    line = next(line for line in text.splitlines() if line.startswith("vclk "))
    return [float(value) for value in re.findall(r"([\d.]+)n", line)]


# ------------------------------------------------------------------------------
# Pulse
# ------------------------------------------------------------------------------

def test_the_default_clock_is_the_half_period_pulse():
    text = stimulus.sources(COMMANDS, timing_limits=True)
    assert "vclk      clks 0 pulse(0 {vdd} 9.9500n 0.1n 0.1n 4.9000n 10n)" in text.splitlines()
    assert stimulus.sources(COMMANDS, timing_limits=True, high=stimulus.PERIOD / 2) == text


@pytest.mark.parametrize("high_ns", [3.0, 3.5, 6.5, 7.5])
def test_a_high_time_sets_both_phases_and_leaves_the_inputs(high_ns):
    default = stimulus.sources(COMMANDS, timing_limits=True)
    text = stimulus.sources(COMMANDS, timing_limits=True, high=high_ns * 1e-9)
    delay, rise, fall, width, period = clock_pulse(text)
    assert delay + rise / 2 == pytest.approx(stimulus.FIRST_EDGE * 1e9)
    assert rise / 2 + width + fall / 2 == pytest.approx(high_ns)
    assert period - (rise / 2 + width + fall / 2) == pytest.approx(10 - high_ns)
    inputs = [line for line in text.splitlines() if not line.startswith("vclk ")]
    assert inputs == [line for line in default.splitlines() if not line.startswith("vclk ")]


@pytest.mark.parametrize("high", [10e-9, 12e-9, 9.9e-9, 0.1e-9, 0.05e-9, 0.0, -1e-9])
def test_a_high_time_without_room_for_both_edges_is_refused(high):
    with pytest.raises(ValueError):
        stimulus.sources(COMMANDS, timing_limits=True, high=high)


# ------------------------------------------------------------------------------
# Write timing
# ------------------------------------------------------------------------------

def test_write_flips_are_timed_from_the_clk_pin_and_misses_counted():
    commands = [stimulus.nop(7), stimulus.write(0, 0x0000, 7), stimulus.write(0, 0x0003, 7), stimulus.nop(7)]
    time = np.arange(0, stimulus.stop_time(commands), 10e-12)
    waves = {"time": time, "v(vddm)": np.full_like(time, 1.8)}
    waves["v(clk)"] = np.where((time - stimulus.FIRST_EDGE) % stimulus.PERIOD < 5e-9, 1.8, 0.0)
    for column in range(stimulus.COLUMNS):
        waves[macro.cell(0, column)] = np.zeros_like(time)
    # column 0 flips 3.2 ns after the write edge, column 1 never
    waves[macro.cell(0, 0)][time >= stimulus.edge(2) + 3.2e-9] = 1.8
    flips, missed = macro.write_flips(waves, commands, words=(0,))
    assert missed == 1
    assert len(flips) == 1 and flips[0] == pytest.approx(3.2e-9, abs=20e-12)
