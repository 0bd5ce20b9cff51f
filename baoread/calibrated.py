# ------------------------------------------------------------------------------
# calibrated.py    Start-up calibration and pattern in one transient
# ------------------------------------------------------------------------------
"""The calibrated and ripple benches.

One transient runs the start-up FSM from reset through READY and then the
checkerboard and its inverse at the user port, which the FSM passes to the
macro. The window is found again from Q at each compare of the sweep, and the
FSM's chosen code is read from the REF pins, so the bench checks the FSM's
choice as well as the reads after it. The user port moves at the setup and
hold limits at the macro pins, and the FSM's own outputs move 0.2 ns after
the CLK edge there.
"""

import argparse
import os
import sys

import numpy as np

from . import cosim, margin, run, stimulus

CODES = 16


def word_at(waves, sample_s, columns=stimulus.COLUMNS, prefix="v(q"):
    time, supply = waves["time"], waves["v(vddm)"]
    half = float(np.interp(sample_s, time, supply)) / 2
    return sum(int(float(np.interp(sample_s, time, waves[f"{prefix}{bit})"])) > half) << bit for bit in range(columns))


def calibration_word(address):
    return 0xFFFF if address == stimulus.ONES_WORD else 0


def passing_codes(waves, commands):
    """pass(k) for each code: both calibration words read back exactly on both ports."""
    passed = {}
    for cycle, command in enumerate(commands):
        sample = stimulus.edge(cycle + 1) + stimulus.SAMPLE_AFTER
        checks = []
        if command.enable and not command.write:
            checks.append(word_at(waves, sample) == calibration_word(command.address))
        if command.b_enable:
            checks.append(word_at(waves, sample, prefix="v(bq") == calibration_word(command.b_address))
        if checks:
            passed[command.ref] = passed.get(command.ref, True) and all(checks)
    return [passed[code] for code in sorted(passed)]


def window(passes):
    """Longest run of passing codes, lowest on a tie, as (low, high), or None."""
    best, start = None, None
    for code, good in enumerate(list(passes) + [False]):
        if good and start is None:
            start = code
        elif not good and start is not None:
            if best is None or code - start > best[1] - best[0] + 1:
                best = (start, code - 1)
            start = None
    return best


# ------------------------------------------------------------------------------
# Command streams
# ------------------------------------------------------------------------------

def calibration_commands():
    """What the FSM puts on the macro pins, by the edge that captures it, up to READY.

    The edge before the first write is still in reset.
    """
    commands = [stimulus.nop(0)] + stimulus.calibration(range(CODES))
    assert len(commands) == cosim.READY_EDGE - 1
    return commands


def user_commands(port_cases=True):
    """The user port: idle until READY, then the checkerboard and its inverse,
    and the cases of one port beside the other."""
    pattern = stimulus.pattern(0)[1:]
    if port_cases:
        pattern = pattern[:-2] + stimulus.port_cases(0)
    return [stimulus.nop(0)] * cosim.FIRST_USER_CAPTURE + pattern


# ------------------------------------------------------------------------------
# Pin timing
# ------------------------------------------------------------------------------

def _crossings(time, wave, level, rising_only=False):
    above = wave > level
    index = np.nonzero(~above[:-1] & above[1:] if rising_only else above[1:] != above[:-1])[0]
    fraction = (level[index] - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def pin_timing(waves, split_s):
    """Delays from the CLK pin's rising edge to each macro input crossing half supply.

    Returns the earliest and latest move of the FSM's own outputs before
    split_s, and the least hold and setup of every move after it.
    """
    time, half = waves["time"], waves["v(vddm)"] / 2
    edges = _crossings(time, waves["v(clk)"], half, rising_only=True)
    own, hold, setup = [], [], []
    for pin in cosim.MACRO_PINS:
        for moment in _crossings(time, waves[f"v({pin})"], half):
            before = edges[edges <= moment]
            after = edges[edges > moment]
            if not len(before):
                continue
            if moment < split_s:
                own.append(moment - before[-1])
            else:
                hold.append(moment - before[-1])
                if len(after):
                    setup.append(after[0] - moment)
    if not own or not hold or not setup:
        raise margin.WaveformError("the macro pins never moved in one of the two phases")
    return min(own), max(own), min(hold), min(setup)


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--ripple", action="store_true", help="100 mV square ripple on the supply through 2 Ohm")
    arguments = parser.parse_args()

    try:
        place = run.folder()
        vdd = float(run.environment("SIGNOFF_VDD"))
        begun = os.times()
        library, order = cosim.build(place)
        delay, lead = cosim.output_timing(cosim.driver_delays(place, vdd))

        # The port cases have rows of their own in the calibrated bench alone
        user = user_commands(port_cases=not arguments.ripple)
        macro = calibration_commands() + user[cosim.READY_EDGE - 1:]
        deck = cosim.fsm_deck("baoread start-up calibration and pattern through the FSM", user, library, order, delay, lead,
                              "calibrated.txt", arguments.ripple)
        (place / "calibrated.sp").write_text(deck)
        waves, cpu = run.simulate_deck(place, "calibrated")
        ended = os.times()

        passes = passing_codes(waves, calibration_commands())
        found = window(passes)
        low, high = found if found else (0, -1)

        time = waves["time"]
        ready_at = margin.sense_time(time, waves["v(ready)"], waves["v(vddm)"], 0.0, time[-1])
        if ready_at is None:
            raise margin.WaveformError("READY never rose")
        ready_edge = int(round((ready_at - stimulus.FIRST_EDGE) / stimulus.PERIOD - 0.5))
        if ready_edge != cosim.READY_EDGE:
            raise margin.WaveformError(f"READY rose after edge {ready_edge}, not {cosim.READY_EDGE}, so the pattern is out of step")
        settled = stimulus.edge(cosim.FIRST_USER_CAPTURE)
        chosen = word_at(waves, settled, 4, "v(ref")
        failed = int(float(np.interp(settled, time, waves["v(calfail)"])) > float(np.interp(settled, time, waves["v(vddm)"])) / 2)

        found = {}
        for port, signals in (("a", margin.PORT_A), ("b", margin.PORT_B)):
            reads, holds = stimulus.schedule(macro, port)
            reads = [read for read in reads if read.edge_s > settled]
            holds = [hold for hold in holds if hold.edge_s > reads[0].edge_s]
            found[port] = (margin.measure(waves, reads, signals), margin.hold_errors(waves, holds, signals))
        colliding = {stimulus.edge(cycle) for cycle in stimulus.collisions(macro)}
        collided = [read for read in stimulus.schedule(macro, "b")[0] if read.edge_s in colliding]
        collided = margin.measure(waves, collided, margin.PORT_B) if collided else None
        own_early, own_late, hold_min, setup_min = pin_timing(waves, stimulus.edge(cosim.READY_EDGE) + stimulus.PERIOD / 2)
    except (run.SimulationError, margin.WaveformError) as error:
        sys.exit(f"calibrated: {error}")

    midpoint = (low + high) // 2 if found else 7
    print(f"passing_mask = {sum(int(good) << k for k, good in enumerate(passes))}")
    print(f"window_low_code = {low}")
    print(f"window_high_code = {high}")
    print(f"window_codes = {high - low + 1 if found else 0}")
    print(f"chosen_code = {chosen}")
    print(f"fsm_code_errors = {int(chosen != midpoint)}")
    print(f"cal_fail = {failed}")
    print(f"ready_edge = {ready_edge}")
    print(f"code_clearance_codes = {min(chosen - low, high - chosen) if found else -1}")
    (port_a, held_a), (port_b, held_b) = found["a"], found["b"]
    print(*margin.both_ports(port_a, port_b, held_a, held_b), sep="\n")
    print(f"hold_errors = {held_a + held_b}")
    print(f"b_hold_errors = {held_b}")
    if collided is not None:
        print(f"read_during_write_errors = {collided.bit_errors}")
        print(f"read_during_write_bits = {collided.bits_read}")
    print(f"fsm_output_delay_min_ns = {own_early * 1e9:.3f}")
    print(f"fsm_output_delay_max_ns = {own_late * 1e9:.3f}")
    print(f"pin_hold_min_ns = {hold_min * 1e9:.3f}")
    print(f"pin_setup_min_ns = {setup_min * 1e9:.3f}")
    print(f"cosim_delay_ns = {delay * 1e9:.4f}")
    print(f"cpu_seconds = {run.children_cpu(begun, ended):.0f}")
    print(f"transient_cpu_seconds = {cpu:.0f}")


if __name__ == "__main__":
    main()
