# ------------------------------------------------------------------------------
# test_margin.py    Margin extractor against known synthetic reads
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))

import synthetic  # noqa: E402
from baoread import margin  # noqa: E402

CHECKER = 0x5555
INVERSE = 0xAAAA


def flat(value_mv, count=2):
    return [[value_mv] * 16 for _ in range(count)]


# ------------------------------------------------------------------------------
# Known margins
# ------------------------------------------------------------------------------

def test_both_polarities_give_the_placed_margin():
    words = [CHECKER, INVERSE]
    path = synthetic.write("both_polarities", words, flat(212.0))
    result = margin.measure_file(path, synthetic.reads(words))
    assert result.margin_mv == pytest.approx(212.0, abs=0.5)
    assert result.bit_errors == 0
    assert result.bits_read == 32


def test_all_zeros_and_all_ones_words():
    words = [0x0000, 0xFFFF]
    margins = [[150.0] * 16, [90.0] * 16]
    path = synthetic.write("zeros_then_ones", words, margins)
    result = margin.measure_file(path, synthetic.reads(words))
    assert result.margin_mv == pytest.approx(90.0, abs=0.5)
    assert result.worst_read == 1


def test_negative_margin_is_kept_negative():
    words = [0x0000]
    margins = [[120.0] * 16]
    margins[0][7] = -40.0
    path = synthetic.write("negative_zero", words, margins)
    result = margin.measure_file(path, synthetic.reads(words))
    assert result.margin_mv == pytest.approx(-40.0, abs=0.5)
    assert result.worst_column == 7


# ------------------------------------------------------------------------------
# Worst case in both orders
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("order", [(180.0, 70.0), (70.0, 180.0)])
def test_worst_read_in_either_order(order):
    words = [CHECKER, CHECKER]
    margins = [[order[0]] * 16, [order[1]] * 16]
    path = synthetic.write(f"order_{int(order[0])}_{int(order[1])}", words, margins)
    assert margin.measure_file(path, synthetic.reads(words)).margin_mv == pytest.approx(70.0, abs=0.5)


@pytest.mark.parametrize("worst_column", [0, 15])
def test_worst_column_in_either_place(worst_column):
    words = [INVERSE]
    margins = [[160.0] * 16]
    margins[0][worst_column] = 61.0
    margins[0][15 - worst_column] = 95.0
    path = synthetic.write(f"column_{worst_column}", words, margins)
    result = margin.measure_file(path, synthetic.reads(words))
    assert result.margin_mv == pytest.approx(61.0, abs=0.5)
    assert result.worst_column == worst_column


# ------------------------------------------------------------------------------
# Tight cases: a factor of 2, a swapped edge, level or sign
# ------------------------------------------------------------------------------

def test_tight_margin_catches_scale_edge_and_sign():
    # A zero at 30 mV on a 1 V/ns ramp: the falling SAE edge, the full-supply
    # level or a swapped sign each read at least 50 mV away, and a factor of 2
    # reads 15 or 60 mV.
    words = [0x0000]
    path = synthetic.write("tight_zero", words, flat(30.0, 1))
    result = margin.measure_file(path, synthetic.reads(words))
    assert result.margin_mv == pytest.approx(30.0, abs=1.0)


def test_half_supply_follows_the_local_supply():
    # At 1.6 V the SAE ramp crosses 0.8 V exactly at the placed instant too;
    # a fixed 0.9 V level would read 12.5 ps late, 12.5 mV off on this slope.
    words = [0x0000]
    path = synthetic.write("low_supply", words, flat(40.0, 1), vdd=1.6)
    result = margin.measure_file(path, synthetic.reads(words))
    assert result.margin_mv == pytest.approx(40.0, abs=1.0)


def test_bit_error_is_counted():
    words = [CHECKER, INVERSE]
    path = synthetic.write("one_error", words, flat(100.0))
    waves = margin.load(path)
    waves["v(q3)"] = np.where(waves["time"] > 20e-9, 0.0, waves["v(q3)"])
    result = margin.measure(waves, synthetic.reads(words))
    assert result.bit_errors == 1


# ------------------------------------------------------------------------------
# Margin at the decision and by stored value
# ------------------------------------------------------------------------------

def test_kick_during_the_decision_sets_the_zeros_margin():
    # A zero 120 mV below VREF at SAE falls 100 mV more in the 0.1 ns to the
    # split while VREF is kicked down 180 mV: 40 mV at the decision. Twice the
    # kick, twice the delay or the full-supply split each read 60 mV or more
    # away.
    words = [0x0000]
    path = synthetic.write("kick_zero", words, flat(120.0, 1), split_s=0.1e-9, kick_mv=180.0)
    result = margin.measure_file(path, synthetic.reads(words))
    assert result.sense_mv.min() == pytest.approx(120.0, abs=1.0)
    assert result.split_mv.min() == pytest.approx(40.0, abs=1.0)
    assert result.margin_mv == pytest.approx(40.0, abs=1.0)


def test_kick_upwards_sets_the_ones_margin():
    # A one 150 mV above VREF droops 20 mV in 0.1 ns while VREF rises 100 mV
    words = [0xFFFF]
    path = synthetic.write("kick_one", words, flat(150.0, 1), split_s=0.1e-9, kick_mv=-100.0)
    result = margin.measure_file(path, synthetic.reads(words))
    assert result.split_mv.min() == pytest.approx(30.0, abs=1.0)
    assert result.margin_mv == pytest.approx(30.0, abs=1.0)


def test_kick_that_helps_leaves_the_sense_instant_worst():
    words = [0x0000]
    path = synthetic.write("kick_helps", words, flat(90.0, 1), split_s=0.1e-9, kick_mv=-50.0)
    result = margin.measure_file(path, synthetic.reads(words))
    assert result.split_mv.min() == pytest.approx(240.0, abs=1.0)
    assert result.margin_mv == pytest.approx(90.0, abs=1.0)


@pytest.mark.parametrize("ones_mv, zeros_mv", [(70.0, 55.0), (55.0, 70.0)])
def test_ones_and_zeros_sides_apart(ones_mv, zeros_mv):
    words = [0x00FF]
    margins = [[200.0] * 16]
    margins[0][3], margins[0][12] = ones_mv, zeros_mv
    path = synthetic.write(f"sides_{int(ones_mv)}_{int(zeros_mv)}", words, margins)
    result = margin.measure_file(path, synthetic.reads(words))
    assert result.side(True) == (pytest.approx(ones_mv, abs=0.5), 3)
    assert result.side(False) == (pytest.approx(zeros_mv, abs=0.5), 12)
    assert result.margin_mv == pytest.approx(min(ones_mv, zeros_mv), abs=0.5)
    lines = "\n".join(result.lines())
    assert "ones_worst_column = 3" in lines and "zeros_worst_column = 12" in lines


def test_word_of_zeros_has_no_ones_side():
    words = [0x0000]
    result = margin.measure_file(synthetic.write("zeros_only", words, flat(80.0, 1)), synthetic.reads(words))
    assert result.side(True) is None
    assert not any(line.startswith("ones_") for line in result.lines())


def test_extracted_latch_names_read_as_the_schematic():
    words = [0x0000]
    path = synthetic.write("extracted", words, flat(120.0, 1), split_s=0.1e-9, kick_mv=180.0, extracted=True)
    assert margin.measure_file(path, synthetic.reads(words)).margin_mv == pytest.approx(40.0, abs=1.0)


# ------------------------------------------------------------------------------
# Missing and garbled input
# ------------------------------------------------------------------------------

def test_missing_file_fails():
    with pytest.raises(margin.WaveformError, match="no such waveform file"):
        margin.measure_file(Path(synthetic.HERE) / "out" / "absent.txt", synthetic.reads([CHECKER]))


def test_truncated_file_fails():
    words = [CHECKER]
    path = synthetic.write("truncated", words, flat(100.0, 1), cut_last_row=True)
    with pytest.raises(margin.WaveformError, match="truncated"):
        margin.measure_file(path, synthetic.reads(words))


def test_file_that_ends_early_fails():
    words = [CHECKER, INVERSE]
    path = synthetic.write("ends_early", words, flat(100.0))
    text = path.read_text().splitlines()
    path.write_text("\n".join(text[: len(text) // 2]) + "\n")
    with pytest.raises(margin.WaveformError, match="before the last read"):
        margin.measure_file(path, synthetic.reads(words))


def test_missing_vector_fails():
    words = [CHECKER]
    path = synthetic.write("no_vref", words, flat(100.0, 1), drop="v(xdut.vref)")
    with pytest.raises(margin.WaveformError, match="no vector"):
        margin.measure_file(path, synthetic.reads(words))


def test_missing_latch_output_fails():
    words = [CHECKER]
    path = synthetic.write("no_outn", words, flat(100.0, 1), drop="v(xdut.xcolumn9.xsense.outn)")
    with pytest.raises(margin.WaveformError, match="no vector"):
        margin.measure_file(path, synthetic.reads(words))


def test_empty_file_fails():
    path = Path(synthetic.HERE) / "out" / "empty.txt"
    path.parent.mkdir(exist_ok=True)
    path.write_text("")
    with pytest.raises(margin.WaveformError):
        margin.measure_file(path, synthetic.reads([CHECKER]))


def test_read_without_sense_enable_fails():
    words = [CHECKER]
    path = synthetic.write("no_sae", words, flat(100.0, 1))
    waves = margin.load(path)
    waves["v(xdut.sae)"] = np.zeros_like(waves["time"])
    with pytest.raises(margin.WaveformError, match="SAE never crosses"):
        margin.measure(waves, synthetic.reads(words))


# ------------------------------------------------------------------------------
# Q held between reads
# ------------------------------------------------------------------------------

def hold_at(time_s, expected):
    return margin.Read(edge_s=time_s - 0.5e-9, expected=expected, sample_s=time_s)


def test_held_word_gives_no_error_and_the_wrong_word_every_bit():
    words = [CHECKER, INVERSE]
    waves = margin.load(synthetic.write("held", words, flat(100.0)))
    assert margin.hold_errors(waves, [hold_at(20.5e-9, CHECKER)]) == 0
    assert margin.hold_errors(waves, [hold_at(20.5e-9, INVERSE)]) == 16


def test_disturbed_q_between_reads_is_counted():
    words = [CHECKER, INVERSE]
    waves = margin.load(synthetic.write("disturbed", words, flat(100.0)))
    inside = (waves["time"] > 20.2e-9) & (waves["time"] < 20.8e-9)
    waves["v(q5)"] = np.where(inside, 1.8 - waves["v(q5)"], waves["v(q5)"])
    holds = [hold_at(15.5e-9, CHECKER), hold_at(20.5e-9, CHECKER)]
    assert margin.hold_errors(waves, holds) == 1


def test_hold_check_past_the_waveforms_fails():
    words = [CHECKER]
    waves = margin.load(synthetic.write("short_hold", words, flat(100.0, 1)))
    with pytest.raises(margin.WaveformError, match="before the last hold"):
        margin.hold_errors(waves, [hold_at(40.5e-9, CHECKER)])


def test_no_hold_checks_fails():
    waves = margin.load(synthetic.write("no_holds", [CHECKER], flat(100.0, 1)))
    with pytest.raises(margin.WaveformError, match="no hold checks"):
        margin.hold_errors(waves, [])
