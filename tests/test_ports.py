# ------------------------------------------------------------------------------
# test_ports.py    Port B schedule, both-port figures and fine time steps
# ------------------------------------------------------------------------------

import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from baoread import margin, mismatch, run, stimulus  # noqa: E402


# ------------------------------------------------------------------------------
# Read schedule of each port
# ------------------------------------------------------------------------------

def test_port_b_read_of_the_word_being_written_expects_the_old_word():
    commands = [stimulus.nop(0), stimulus.write(5, 0x00FF, 0), stimulus.write(5, 0xFF00, 0, 5),
                stimulus.read(5, 0, 5), stimulus.nop(0)]
    reads, _ = stimulus.schedule(commands, "b")
    assert [hex(read.expected) for read in reads] == ["0xff", "0xff00"]
    assert [read.edge_s for read in reads] == [stimulus.edge(2), stimulus.edge(3)]
    assert stimulus.collisions(commands) == [2]


def test_each_port_keeps_its_own_reads_and_holds():
    commands = [stimulus.nop(0), stimulus.write(1, 0x1234, 0), stimulus.write(2, 0x4321, 0),
                stimulus.read(1, 0, 2), stimulus.write(3, 0xAAAA, 0), stimulus.nop(0, 1),
                stimulus.read(2, 0), stimulus.nop(0)]
    a_reads, a_holds = stimulus.schedule(commands, "a")
    b_reads, b_holds = stimulus.schedule(commands, "b")
    assert [read.expected for read in a_reads] == [0x1234, 0x4321]
    assert [read.expected for read in b_reads] == [0x4321, 0x1234]
    # Q holds 0x1234 at the edges of the write and of the port B read between the port A reads
    assert [(hold.edge_s, hold.expected) for hold in a_holds] == [(stimulus.edge(5), 0x1234), (stimulus.edge(6), 0x1234)]
    # BQ holds 0x4321 through the port A write, and 0x1234 through the last port A read
    assert [(hold.edge_s, hold.expected) for hold in b_holds] == [(stimulus.edge(5), 0x4321), (stimulus.edge(7), 0x1234)]


def test_an_unknown_port_fails():
    with pytest.raises(ValueError):
        stimulus.schedule(stimulus.pattern(7), "c")


def test_the_pattern_reads_every_word_in_both_polarities_on_both_ports():
    commands = stimulus.pattern(7)
    for port in ("a", "b"):
        reads, _ = stimulus.schedule(commands, port)
        assert len(reads) == 2 * stimulus.WORDS
        for column in range(stimulus.COLUMNS):
            assert {(read.expected >> column) & 1 for read in reads} == {0, 1}
    a_reads, b_reads = (stimulus.schedule(commands, port)[0] for port in ("a", "b"))
    assert all(a.expected != b.expected for a, b in zip(a_reads, b_reads))


def test_the_port_cases_collide_twice_with_both_data_polarities():
    commands = stimulus.pattern(7)[:-2] + stimulus.port_cases(7)
    collided = stimulus.collisions(commands)
    reads = {read.edge_s: read.expected for read in stimulus.schedule(commands, "b")[0]}
    assert [reads[stimulus.edge(cycle)] for cycle in collided] == list(stimulus.COLLISION_DATA)


def test_worst_data_puts_a_lone_value_in_every_column():
    memory = stimulus.worst_data_fill()
    for command in stimulus.trim_probe(7):
        if command.enable and command.write:
            memory[command.address] = command.data
    assert len(memory) == stimulus.WORDS
    for column in range(stimulus.COLUMNS):
        bits = [(memory[word] >> column) & 1 for word in range(stimulus.WORDS)]
        assert sorted(bits) in ([0] * 15 + [1], [0] + [1] * 15)


def test_the_initial_words_set_both_nodes_of_every_cell():
    lines = stimulus.initial_words({3: 0x0001}).splitlines()[1:]
    assert len(lines) == stimulus.COLUMNS
    assert lines[0] == ".ic v(xdut.xcolumn0.xcell3.q)={vdd} v(xdut.xcolumn0.xcell3.qb)=0"
    assert lines[1] == ".ic v(xdut.xcolumn1.xcell3.q)=0 v(xdut.xcolumn1.xcell3.qb)={vdd}"


# ------------------------------------------------------------------------------
# Worst of two ports
# ------------------------------------------------------------------------------

def result(margin_mv, errors=0, bits=32, ones_mv=None):
    ones = np.array([[True, False]])
    margins = np.array([[margin_mv if ones_mv is None else ones_mv, margin_mv]])
    return margin.Result(margin_mv=margin_mv, bit_errors=errors, bits_read=bits, worst_read=0, worst_column=0,
                         margins_mv=margins, sense_mv=margins, split_mv=margins, ones=ones)


def figures(lines):
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


@pytest.mark.parametrize("a_mv, b_mv", [(212.0, 187.5), (187.5, 212.0)])
def test_both_ports_report_the_worse_margin_and_the_sum_of_errors(a_mv, b_mv):
    found = figures(margin.both_ports(result(a_mv, 1, 32), result(b_mv, 2, 16), held_a=3, held_b=4))
    assert found["read_margin_mv"] == pytest.approx(187.5)
    assert found["bit_errors"] == 10
    assert found["bits_read"] == 48
    assert found["a_read_margin_mv"] == pytest.approx(a_mv)
    assert found["b_read_margin_mv"] == pytest.approx(b_mv)
    assert found["b_bit_errors"] == 6


@pytest.mark.parametrize("a_ones, b_ones", [(150.0, 90.0), (90.0, 150.0)])
def test_probe_sides_take_the_worse_port(a_ones, b_ones):
    both = mismatch.Ports(result(300.0, ones_mv=a_ones), result(300.0, ones_mv=b_ones))
    assert both.side(True)[0] == pytest.approx(90.0)
    assert both.side(False)[0] == pytest.approx(300.0)


# ------------------------------------------------------------------------------
# Fine time steps of the access bench
# ------------------------------------------------------------------------------

def corners(text):
    found = re.search(r"pwl\((.*)\)", text)
    assert found, "no PWL source"
    words = found[1].split()
    return [float(word.rstrip("n")) * 1e-9 for word in words[2::2]]


def test_fine_steps_put_a_corner_every_step_in_each_window_only():
    times = corners(run.fine_steps([(10e-9, 11e-9), (30e-9, 30.5e-9)], 20e-12))
    assert len(times) == 51 + 26
    steps = np.diff(times)
    assert np.allclose(steps[:50], 20e-12, atol=1e-15)
    assert np.allclose(steps[51:], 20e-12, atol=1e-15)
    assert steps[50] == pytest.approx(19e-9)


def test_fine_steps_halve_with_the_step():
    assert len(corners(run.fine_steps([(10e-9, 11e-9)], 10e-12))) == 101


def test_no_window_gives_no_source():
    assert run.fine_steps([], 20e-12) == ""
