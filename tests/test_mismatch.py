# ------------------------------------------------------------------------------
# test_mismatch.py    Trim search edges and decision margin
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from baoread import mismatch  # noqa: E402


STEP_MV = 37.5


class Margins:
    """Margins at the latch input of one probe, in codes of margin on each side."""

    def __init__(self, ones_codes, zeros_codes):
        self.ones_codes, self.zeros_codes = ones_codes, zeros_codes

    def side(self, stored):
        return ((self.ones_codes if stored else self.zeros_codes) * STEP_MV, 0)


class Window:
    """A sample whose ones word passes up to ones_edge and zeros word from zeros_edge.

    The margin at the latch input leaves out the latch offset, so it shows
    offset_codes more than the edge really leaves.
    """

    def __init__(self, zeros_edge, ones_edge, offset_codes=0.5):
        self.zeros_edge, self.ones_edge, self.offset, self.probed = zeros_edge, ones_edge, offset_codes, []

    def __call__(self, code):
        self.probed.append(code)
        margins = Margins(self.ones_edge + 1 - code + self.offset, code - self.zeros_edge + 1 + self.offset)
        return (code <= self.ones_edge, code >= self.zeros_edge, margins)


def edges(window):
    return mismatch.lowest_passing(window, 1, STEP_MV), mismatch.highest_passing(window, 0, STEP_MV)


def test_full_ladder_needs_only_the_end_codes():
    window = Window(0, 15)
    assert edges(window) == (0, 15)
    assert sorted(set(window.probed)) == [0, 15]


@pytest.mark.parametrize("zeros_edge, ones_edge", [(3, 11), (11, 12), (0, 9), (6, 15), (15, 15), (0, 0)])
def test_edges_are_found_anywhere(zeros_edge, ones_edge):
    assert edges(Window(zeros_edge, ones_edge)) == (zeros_edge, ones_edge)


@pytest.mark.parametrize("offset_codes", [0.0, 0.5, 2.0, 5.0])
def test_guided_search_finds_the_edge_whatever_the_offset(offset_codes):
    assert edges(Window(4, 12, offset_codes)) == (4, 12)


def test_small_offset_needs_few_probes():
    # 15 and 0 bound the ones edge, one guess from the margin at 0 lands on it
    window = Window(0, 13, 0.5)
    assert edges(window) == (0, 13)
    assert sorted(set(window.probed)) == [0, 13, 14, 15]


def test_no_passing_code_on_either_side():
    window = Window(16, -1)
    assert edges(window) == (16, -1)


def test_decision_margin_takes_the_nearer_failing_tap():
    # 1.8 V ladder: one step is 37.5 mV. Code 7 in a window of 3 to 11 fails
    # at 2 (5 steps below) and at 12 (5 steps above).
    assert mismatch.decision_margin(7, 3, 11, 1.8) == (pytest.approx(187.5), False)
    # A failing tap at 9 above code 7 is nearer than the ladder end below
    assert mismatch.decision_margin(7, 0, 8, 1.8) == (pytest.approx(75.0), False)
    assert mismatch.decision_margin(8, 7, 15, 1.8) == (pytest.approx(75.0), False)


def test_decision_margin_over_the_whole_ladder_is_a_bound():
    assert mismatch.decision_margin(7, 0, 15, 1.62) == (pytest.approx(8 * 33.75), True)
