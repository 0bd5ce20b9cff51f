# ------------------------------------------------------------------------------
# test_offset.py    Offset pooling against known amplifier offsets
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from baoread import offset  # noqa: E402

# Offsets of mean 3 mV and sample standard deviation sqrt(80/3) mV, with a
# hysteresis of 2 mV towards the held value
OFFSETS = [-3.0, 1.0, 5.0, 9.0]
HYSTERESIS = 2.0


def output(after_zero, after_one, bracket_errors=0, check_errors=0, count=None, band="0"):
    lines = [f"offset_after0_mv_amp{k} = {value:.4f}" for k, value in enumerate(after_zero)]
    lines += [f"offset_after1_mv_amp{k} = {value:.4f}" for k, value in enumerate(after_one)]
    lines += [f"amplifiers = {len(after_zero) if count is None else count}",
              f"bracket_errors = {bracket_errors}", f"check_errors = {check_errors}",
              f"band_reads = {band}", "wall_seconds = 12.5"]
    return "\n".join(lines) + "\n"


def known():
    return output([value + HYSTERESIS for value in OFFSETS], [value - HYSTERESIS for value in OFFSETS])


# ------------------------------------------------------------------------------
# Known offsets
# ------------------------------------------------------------------------------

def test_offsets_are_read_per_amplifier_and_history():
    after_zero, after_one = offset.sample_offsets(known())
    assert after_zero == pytest.approx([-1.0, 3.0, 7.0, 11.0])
    assert after_one == pytest.approx([-5.0, -1.0, 3.0, 7.0])


def test_mean_and_spread_of_known_offsets():
    result = offset.summary(*offset.sample_offsets(known()))
    assert result["amplifiers"] == 4
    assert result["offset_mean_mv"] == pytest.approx(3.0)
    assert result["offset_std_mv"] == pytest.approx(np.sqrt(80 / 3))
    assert result["offset_after0_mean_mv"] == pytest.approx(5.0)
    assert result["offset_after1_mean_mv"] == pytest.approx(1.0)


def test_hysteresis_sign_follows_the_held_value():
    result = offset.summary(*offset.sample_offsets(known()))
    assert result["hysteresis_mean_mv"] == pytest.approx(HYSTERESIS)
    assert result["hysteresis_std_mv"] == pytest.approx(0.0, abs=1e-9)
    swapped = offset.summary(*offset.sample_offsets(
        output([value - HYSTERESIS for value in OFFSETS], [value + HYSTERESIS for value in OFFSETS])))
    assert swapped["hysteresis_mean_mv"] == pytest.approx(-HYSTERESIS)


def test_negative_offsets_stay_negative():
    values = [-value for value in OFFSETS]
    result = offset.summary(*offset.sample_offsets(output(values, values)))
    assert result["offset_mean_mv"] == pytest.approx(-3.0)
    assert result["offset_std_mv"] == pytest.approx(np.sqrt(80 / 3))


def test_worst_amplifiers_in_both_orders():
    forward = offset.summary([1.0, 30.0, -2.0], [-40.0, 0.0, 5.0])
    backward = offset.summary([-2.0, 30.0, 1.0], [5.0, 0.0, -40.0])
    for result in (forward, backward):
        assert result["offset_after0_max_mv"] == pytest.approx(30.0)
        assert result["offset_after1_min_mv"] == pytest.approx(-40.0)


def test_samples_pool_into_one_spread():
    first = offset.sample_offsets(output([0.0, 2.0], [0.0, 2.0]))
    second = offset.sample_offsets(output([4.0, 6.0], [4.0, 6.0]))
    result = offset.summary(np.concatenate([first[0], second[0]]), np.concatenate([first[1], second[1]]))
    assert result["amplifiers"] == 4
    assert result["offset_mean_mv"] == pytest.approx(3.0)
    assert result["offset_std_mv"] == pytest.approx(np.sqrt(20 / 3))


# ------------------------------------------------------------------------------
# Missing and garbled input
# ------------------------------------------------------------------------------

def test_empty_output_fails():
    with pytest.raises(offset.OffsetError):
        offset.sample_offsets("")


def test_missing_amplifier_fails():
    text = "\n".join(line for line in known().splitlines() if not line.startswith("offset_after1_mv_amp2 "))
    with pytest.raises(offset.OffsetError, match="amp2"):
        offset.sample_offsets(text)


def test_garbled_offset_fails():
    text = known().replace("offset_after0_mv_amp1 = 3.0000", "offset_after0_mv_amp1 = 3.0.0")
    with pytest.raises(offset.OffsetError, match="garbled"):
        offset.sample_offsets(text)


def test_non_numeric_offset_fails():
    text = known().replace("offset_after0_mv_amp1 = 3.0000", "offset_after0_mv_amp1 = nan")
    with pytest.raises(offset.OffsetError, match="garbled"):
        offset.sample_offsets(text)


def test_truncated_output_fails():
    text = known()
    with pytest.raises(offset.OffsetError):
        offset.sample_offsets(text[: len(text) // 2])


def test_amplifier_beyond_the_count_fails():
    with pytest.raises(offset.OffsetError, match="beyond"):
        offset.sample_offsets(output(OFFSETS, OFFSETS, count=3))


def test_offset_outside_the_bracket_fails():
    with pytest.raises(offset.OffsetError, match="bracket_errors"):
        offset.sample_offsets(output(OFFSETS, OFFSETS, bracket_errors=1))


def test_failed_closing_check_fails():
    with pytest.raises(offset.OffsetError, match="check_errors"):
        offset.sample_offsets(output(OFFSETS, OFFSETS, check_errors=2))


def test_band_reads_are_counted_and_do_not_fail_the_sample():
    text = output(OFFSETS, OFFSETS, band="3")
    assert offset.band_reads(text) == 3
    assert offset.sample_offsets(text)[0] == pytest.approx(OFFSETS)


def test_missing_band_reads_fail():
    text = "\n".join(line for line in known().splitlines() if not line.startswith("band_reads"))
    with pytest.raises(offset.OffsetError, match="band_reads"):
        offset.band_reads(text)


def test_fractional_band_reads_fail():
    with pytest.raises(offset.OffsetError, match="garbled"):
        offset.band_reads(output(OFFSETS, OFFSETS, band="1.5"))


def test_one_amplifier_gives_no_spread():
    with pytest.raises(offset.OffsetError):
        offset.summary([1.0], [1.0])


def test_missing_sample_count_exits():
    with pytest.raises(SystemExit):
        offset.main(["benches/blocks/senseamp_offset.sp", "tt", "27", "1.80", "previous=0"])
