# ------------------------------------------------------------------------------
# test_model.py    Known answers of the read model
# ------------------------------------------------------------------------------

import json
import math
from pathlib import Path

import numpy as np
import pytest

from model import bench, read, records

CASES = Path(__file__).parent / "cases" / "model"


@pytest.fixture
def plain():
    """30 fF bitline, +20 mV at precharge off, -10 mV at the word line, 50 mV of latch kick by the split."""
    return read.load(CASES / "margin.json")


# ------------------------------------------------------------------------------
# Margin
# ------------------------------------------------------------------------------

def test_stored_one(plain):
    found = read.margins(plain, 7)
    assert found.rbl_one[0] == pytest.approx(1.810, abs=1e-6)
    assert found.rbl_one[1] == pytest.approx(1.760, abs=1e-6)
    assert found.ones_sense == pytest.approx(0.3425, abs=1e-6)
    assert found.ones_split == pytest.approx(0.3125, abs=1e-6)
    assert found.ones == pytest.approx(0.3125, abs=1e-6)


def test_input_channel_adds_to_bitline():
    # 3 fF of input channel once the latch has drawn its whole 1.5 fC: the
    # bitline holds 54 fC + 0.3 fC - 1.5 fC and the channel's 3 fF at the supply
    values = json.loads((CASES / "margin.json").read_text())
    thicker = read.from_dict(values | {"bitline_sensing_ff": 33.0})
    assert read.rbl_one(thicker, 1.3e-9) == pytest.approx(58.2 / 33, abs=1e-6)


def test_precharge_device_pulls_back_coupling():
    # 10 uS from the precharge device on 30 fF is a 3 ns time constant, so the
    # 20 mV coupled in at 0.1 ns and the -10 mV at 0.25 ns decay from there
    values = json.loads((CASES / "margin.json").read_text())
    leaky = read.from_dict(values | {"precharge_us": [10.0, 10.0]})
    expected = 1.8 + 0.020 * math.exp(-0.7 / 3) - 0.010 * math.exp(-0.55 / 3)
    assert read.rbl_one(leaky, 0.8e-9) == pytest.approx(expected, abs=1e-4)
    assert read.rbl_one(leaky, 0.8e-9) < read.rbl_one(read.from_dict(values), 0.8e-9) - 2e-3


def test_precharge_device_follows_preb():
    # PREB up by 0.2 ns: the 10 uS at a low gate no longer acts on the coupling
    values = json.loads((CASES / "margin.json").read_text())
    turned_off = read.from_dict(values | {"precharge_gate_v": [0.0, 0.9, 1.8], "precharge_us": [10.0, 0.0, 0.0],
                                          "preb_delay_ns": [0.0, 0.05, 0.2, 10.0], "preb_v": [0.0, 0.0, 1.8, 1.8]})
    assert read.rbl_one(turned_off, 0.8e-9) == pytest.approx(1.810, abs=2e-3)


def test_residual_of_the_read_before(plain):
    # The read before leaves VREF 5 mV high for the ones and 3 mV low for the
    # zeros: the ones lose 5 mV at both instants, the zeros 3 mV
    values = json.loads((CASES / "margin.json").read_text())
    residual = {key: 0.0 for key in values["kick_sense_mv"]} | {"ones_7": 5.0, "ones_15": 5.0,
                                                                 "zeros_7": -3.0, "zeros_15": -3.0}
    shifted = read.margins(read.from_dict(values | {"kick_residual_mv": residual}), 7)
    found = read.margins(plain, 7)
    assert shifted.ones_sense == pytest.approx(found.ones_sense - 0.005, abs=1e-9)
    assert shifted.ones_split == pytest.approx(found.ones_split - 0.005, abs=1e-9)
    assert shifted.zeros_sense == pytest.approx(found.zeros_sense - 0.003, abs=1e-9)


def test_profiles_of_unequal_length():
    values = json.loads((CASES / "margin.json").read_text())
    with pytest.raises(read.ParameterError, match="preb_delay_s and preb_v"):
        read.from_dict(values | {"preb_v": [1.8]})


def test_stored_zero(plain):
    found = read.margins(plain, 7)
    assert found.rbl_zero == pytest.approx((0.0, 0.0), abs=1e-9)
    assert found.zeros_sense == pytest.approx(1.4525, abs=1e-6)
    assert found.zeros_split == pytest.approx(1.4425, abs=1e-6)


def test_worst_side_and_code(plain):
    assert read.margins(plain, 7).worst == pytest.approx(0.3125, abs=1e-6)
    assert read.margins(plain, 15).worst == pytest.approx(1.760 - 1.7625 - (-0.015), abs=1e-6)


def test_weak_stack_still_discharges(plain):
    assert read.weakest_strength(plain) == pytest.approx(1 - 2.78 * 0.03, abs=2e-3)
    found = read.margins(plain, 7, strength=read.weakest_strength(plain))
    assert found.zeros == pytest.approx(1.4425, abs=1e-6)


def test_checkerboard_kick(plain):
    found = read.margins(plain, 7, pattern="checker")
    assert found.vref_one == pytest.approx((1.4625 - 0.002, 1.4625 - 0.018), abs=1e-9)
    assert found.vref_zero == pytest.approx((1.4625 - 0.002, 1.4625 - 0.016), abs=1e-9)


def test_code_step_settles(plain):
    tau = 4e3 * 0.75e-12
    assert read.settle_residual(plain, 8, 7, 2 * tau) == pytest.approx(-0.0375 * math.exp(-2), rel=1e-9)


# ------------------------------------------------------------------------------
# Window
# ------------------------------------------------------------------------------

def test_window_edges_inside_ladder():
    # RBL of a 0 stops at about 1.3 V and RBL of a 1 decides at 1.785 V, against
    # thresholds of 80 mV after a 0 and -40 mV after a 1
    parameters = read.load(CASES / "window.json")
    found, code = read.calibrate(parameters)
    assert found == (4, 13)
    assert code == 8


def test_window_picks_longest_run():
    ones = [True] * 16
    zeros = [True, True, False, False] + [True] * 6 + [False] + [True] * 5
    assert read.window(ones, zeros) == (4, 9)
    assert read.midpoint((4, 9)) == 6
    assert read.window([False] * 16, zeros) is None


# ------------------------------------------------------------------------------
# Error rate
# ------------------------------------------------------------------------------

def test_error_rate_of_known_margin():
    # 100 mV over 20 mV is 5 sigma: 2.8665e-7
    assert read.read_error_log10(0.100, 10.0, 0.0, 0.0, 0.020) == pytest.approx(math.log10(2.8665e-7), abs=1e-3)


def test_error_rate_counts_offset_and_both_sides():
    ones_only = read.read_error_log10(0.110, 10.0, 0.010, 0.0, 0.020)
    assert ones_only == pytest.approx(math.log10(2.8665e-7), abs=1e-3)
    both = read.read_error_log10(0.100, 0.100, 0.0, 0.0, 0.020)
    assert both == pytest.approx(math.log10(2 * 2.8665e-7), abs=1e-3)


def test_error_rate_far_tail():
    # 40 sigma: the series and the exact tail agree where both hold
    assert read.read_error_log10(0.800, 10.0, 0.0, 0.0, 0.020) == pytest.approx(-349.43, abs=0.02)
    assert read.log_normal_tail(25.0) == pytest.approx(math.log(3.0567e-138), abs=1e-3)
    assert read.log_normal_tail(25.0 - 1e-9) == pytest.approx(read.log_normal_tail(25.0), abs=1e-6)


# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------

def test_missing_file():
    with pytest.raises(read.ParameterError, match="no such parameter file"):
        read.load(CASES / "absent.json")


def test_truncated_file():
    with pytest.raises(read.ParameterError, match="not a parameter file"):
        read.load(CASES / "truncated.json")


def test_missing_parameter():
    with pytest.raises(read.ParameterError, match="bitline_ff"):
        read.load(CASES / "no_bitline.json")


def test_garbled_value():
    with pytest.raises(read.ParameterError, match="sense_ns"):
        read.load(CASES / "garbled_value.json")


# ------------------------------------------------------------------------------
# Port B
# ------------------------------------------------------------------------------

@pytest.fixture
def ports():
    """margin.json on port A. Port B couples 10 mV at precharge off and kicks VREFB by 8 mV for the ones."""
    return read.load_ports(CASES / "ports.json")


def test_port_b_has_own_bitline_and_kick(ports):
    found = read.margins(ports["b"], 7)
    assert found.rbl_one[0] == pytest.approx(1.800, abs=1e-6)
    assert found.ones_sense == pytest.approx(1.800 - 1.4625 - 0.008, abs=1e-6)
    assert found.ones_split == pytest.approx(0.3025, abs=1e-6)
    assert read.margins(ports["a"], 7).worst == pytest.approx(0.3125, abs=1e-6)


def test_port_b_shares_latch(ports):
    assert ports["b"].offset_after0_v == ports["a"].offset_after0_v
    assert ports["b"].noise_v == ports["a"].noise_v


def test_window_of_both_ports():
    # Port B's taps stand one code lower, so its window is (5, 14) against (4, 13)
    values = json.loads((CASES / "window.json").read_text())
    values["port_b"] = {name: values[name] for name in read.PORT_NAMES}
    values["port_b"]["tap_v"] = [level - 0.0375 for level in values["tap_v"]]
    port_a, port_b = read.from_dict(values), read.from_dict(values, "b")
    assert read.calibrate(port_b) == ((5, 14), 9)
    assert read.calibrate(port_a, port_b) == ((5, 13), 9)


def test_bench_takes_worse_port(ports):
    code, figures = bench.model_figures(ports)
    assert code == 7
    assert figures["model_margin_a_mv"] == pytest.approx(312.5, abs=1e-3)
    assert figures["model_margin_b_mv"] == pytest.approx(302.5, abs=1e-3)
    assert figures["model_margin_mv"] == pytest.approx(302.5, abs=1e-3)
    assert figures["kick_sense_a_mv"] == pytest.approx(10.0, abs=1e-6)
    assert figures["kick_sense_b_mv"] == pytest.approx(12.0, abs=1e-6)
    assert figures["kick_sense_mv"] == pytest.approx(12.0, abs=1e-6)
    assert figures["offset_after0_mv"] == pytest.approx(10.0, abs=1e-6)
    assert figures["offset_after1_mv"] == pytest.approx(-10.0, abs=1e-6)


def test_no_port_b_table():
    with pytest.raises(read.ParameterError, match="port_b"):
        read.load_ports(CASES / "margin.json")


def test_missing_port_b_parameter():
    with pytest.raises(read.ParameterError, match="port_b has no bitline_ff"):
        read.load_ports(CASES / "port_b_missing.json")


def test_garbled_port_b_value():
    with pytest.raises(read.ParameterError, match="port_b.sense_ns"):
        read.load_ports(CASES / "port_b_garbled.json")


def test_mismatch_sample_takes_worse_port(ports):
    nominal = {port: [read.margins(p, code) for code in range(read.CODES)] for port, p in ports.items()}
    found = records.sample(ports, nominal, np.random.default_rng(records.SAMPLE_SEED))
    assert found["code"] == read.midpoint(found["window"])
    assert found["ones_mv"] == pytest.approx(read.margins(ports["b"], found["code"]).ones * 1e3, abs=1e-6)
