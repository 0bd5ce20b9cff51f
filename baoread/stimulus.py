# ------------------------------------------------------------------------------
# stimulus.py    Command sequences and pin stimulus for the macro
# ------------------------------------------------------------------------------
"""Cycle-by-cycle commands, the ngspice text that drives them onto the pins,
and the read schedule that the margin extractor checks.

Command c stands on the pins from edge c - 1 (plus the input offset) to edge c
(plus the offset), is captured at edge c and executes in cycle c. Its read data
is compared 0.5 ns after edge c + 1, which is where a flip-flop clocked on that
edge would take it.
"""

import dataclasses

from .margin import Read

PERIOD = 10e-9
FIRST_EDGE = 10e-9
EDGE_TIME = 100e-12
SAMPLE_AFTER = 0.5e-9
WORDS = 16
COLUMNS = 16

CHECKER = [0x5555 if word % 2 == 0 else 0xAAAA for word in range(WORDS)]
INVERSE = [~value & 0xFFFF for value in CHECKER]
ONES_WORD, ZEROS_WORD = 0, WORDS - 1


@dataclasses.dataclass(frozen=True)
class Command:
    enable: int = 0
    write: int = 0
    address: int = 0
    data: int = 0
    ref: int = 0

    def pins(self):
        values = {f"a{bit}": (self.address >> bit) & 1 for bit in range(4)}
        values |= {"en": self.enable, "we": self.write}
        values |= {f"d{bit}": (self.data >> bit) & 1 for bit in range(COLUMNS)}
        values |= {f"ref{bit}": (self.ref >> bit) & 1 for bit in range(4)}
        return values


def nop(ref):
    return Command(ref=ref)


def write(address, data, ref):
    return Command(1, 1, address, data, ref)


def read(address, ref):
    return Command(1, 0, address, 0, ref)


def edge(cycle):
    return FIRST_EDGE + cycle * PERIOD


# ------------------------------------------------------------------------------
# Sequences
# ------------------------------------------------------------------------------

def pattern(ref):
    """Checkerboard and its inverse, written back to back and read over all 16 words."""
    commands = [nop(ref)]
    for words in (CHECKER, INVERSE):
        commands += [write(address, words[address], ref) for address in range(WORDS)]
        commands += [read(address, ref) for address in range(WORDS)]
    return commands + [nop(ref), nop(ref)]


def calibration(codes=range(16)):
    """The start-up schedule: two calibration words, then per code a REF launch and two reads."""
    commands = [nop(0), write(ONES_WORD, 0xFFFF, 0), write(ZEROS_WORD, 0x0000, 0)]
    for code in codes:
        commands += [nop(code), read(ONES_WORD, code), read(ZEROS_WORD, code)]
    return commands + [nop(codes[-1]), nop(codes[-1])]


def trim_probe(code):
    """One probe of a trim search: calibration words written and read back at one code."""
    return [nop(code), write(ONES_WORD, 0xFFFF, code), write(ZEROS_WORD, 0x0000, code),
            read(ONES_WORD, code), read(ZEROS_WORD, code), nop(code)]


def alternating(ref, cycles=10):
    """Reads and writes in turn, with data and address moving every write."""
    commands = [nop(ref), write(0, CHECKER[0], ref)]
    for cycle in range(cycles):
        address = (cycle + 1) % WORDS
        commands.append(read(cycle % WORDS, ref) if cycle % 2 else write(address, CHECKER[address] ^ 0xFFFF * (cycle % 4 == 0), ref))
    return commands + [nop(ref)]


# ------------------------------------------------------------------------------
# Schedule
# ------------------------------------------------------------------------------

def schedule(commands):
    """The reads with their expected words, and the edges at which Q must still hold.

    Memory contents are tracked through the writes. Between a read's compare and
    the execution of the next read, Q is checked at every edge, because a write
    cycle must never disturb it.
    """
    memory, reads, holds, last = {}, [], [], None
    for cycle, command in enumerate(commands):
        if last is not None and cycle > last[0] + 1:
            holds.append(Read(edge(cycle), last[1], edge(cycle) + SAMPLE_AFTER))
        if not command.enable:
            continue
        if command.write:
            memory[command.address] = command.data
        elif command.address in memory:
            expected = memory[command.address]
            if cycle + 1 >= len(commands):
                raise ValueError("a read needs one more cycle after it for its compare")
            reads.append(Read(edge(cycle), expected, edge(cycle + 1) + SAMPLE_AFTER))
            last = (cycle, expected)
    return reads, holds


def stop_time(commands):
    return edge(len(commands) - 1) + SAMPLE_AFTER + 0.5e-9


# ------------------------------------------------------------------------------
# ngspice text
# ------------------------------------------------------------------------------

PIN_ORDER = ["a0", "a1", "a2", "a3", "en", "we"] + [f"d{bit}" for bit in range(COLUMNS)] + [f"ref{bit}" for bit in range(4)]


def pwl(points):
    return "pwl(" + " ".join(f"{time * 1e9:.4f}n {level}" for time, level in points) + ")"


# Setup and hold at the pins. Under timing_limits every input but REF holds its
# value for HOLD after the edge that captures it, takes the complement until
# SETUP before the next edge, and only then the next command's value. The
# start-up FSM holds REF steady, so REF moves only between commands.
SETUP = 1.0e-9
HOLD = 0.2e-9
STEADY_PINS = {f"ref{bit}" for bit in range(4)}


def level(bit):
    return "{vdd}" if bit else "0"


def pin_points(levels, offset, timing_limits, steady, first_limited=1):
    """Breakpoints of one pin: (time, level) pairs with EDGE_TIME ramps.

    Under timing_limits the pin holds its level, without the complement,
    before cycle first_limited.
    """
    points, value = [(0.0, level(levels[0]))], levels[0]

    def move(time, new):
        nonlocal value
        if new != value:
            points.extend([(time - EDGE_TIME / 2, level(value)), (time + EDGE_TIME / 2, level(new))])
            value = new

    for cycle in range(1, len(levels)):
        if timing_limits and not steady and cycle >= first_limited:
            move(edge(cycle - 1) + HOLD, 1 - levels[cycle - 1])
            move(edge(cycle) - SETUP, levels[cycle])
        else:
            move(edge(cycle - 1) + (HOLD if timing_limits else offset), levels[cycle])
    if timing_limits and not steady:
        move(edge(len(levels) - 1) + HOLD, 1 - levels[-1])
    return points, value


def sources(commands, offset=None, timing_limits=False):
    """PWL sources behind kit buffers for CLK and every input pin.

    Inputs change offset after each edge, or, under timing_limits, at the
    setup and hold limits with the complement in between (REF at the hold
    limit alone).
    """
    offset = HOLD if timing_limits else offset
    stop = stop_time(commands)
    lines = ["* clock and inputs through kit buffers on their own supply",
             "vdrv      vdrv 0 {vdd}",
             f"vclk      clks 0 pulse(0 {{vdd}} {(FIRST_EDGE - EDGE_TIME / 2) * 1e9:.4f}n {EDGE_TIME * 1e9:g}n "
             f"{EDGE_TIME * 1e9:g}n {(PERIOD / 2 - EDGE_TIME) * 1e9:.4f}n {PERIOD * 1e9:g}n)",
             "xdrvclk   clks 0 0 vdrv vdrv clk sky130_fd_sc_hd__buf_4"]
    for pin in PIN_ORDER:
        levels = [command.pins()[pin] for command in commands]
        points, value = pin_points(levels, offset, timing_limits, pin in STEADY_PINS)
        points.append((stop, level(value)))
        lines.append(f"v{pin:<8s} {pin}s 0 {pwl(points)}")
        lines.append(f"xdrv{pin:<5s} {pin}s 0 0 vdrv vdrv {pin} sky130_fd_sc_hd__buf_2")
    return "\n".join(lines)


def macro_instance():
    pins = ["clk", "a0", "a1", "a2", "a3", "en", "we"] + [f"d{bit}" for bit in range(COLUMNS)]
    pins += [f"ref{bit}" for bit in range(4)] + [f"q{bit}" for bit in range(COLUMNS)]
    lines = ["* macro and its loads", "xdut " + " ".join(pins) + " vddm 0 baoread"]
    lines += [f"cq{bit:<3d} q{bit} 0 10f" for bit in range(COLUMNS)]
    return "\n".join(lines)


def supply(ripple=False):
    if not ripple:
        return "* macro supply\nvvdd vddm 0 {vdd}"
    # 100 mV peak to peak at 37 MHz with 1 ns edges, fed through 2 Ohm
    period = 1 / 37e6
    high = period / 2 - 1e-9
    return ("* macro supply with square ripple through 2 Ohm\n"
            f"vvdd vsupply 0 pulse({{vdd-0.05}} {{vdd+0.05}} 0 1n 1n {high * 1e9:.4f}n {period * 1e9:.4f}n)\n"
            "rsupply vsupply vddm 2")


def saved(latches=True):
    """Vectors for the margin extractor. The latch outputs are inside the
    column, so a plain deck on the extracted slice leaves them out."""
    names = ["v(clk)", "v(vddm)", "v(xdut.vref)", "v(xdut.sae)"]
    names += [f"v(q{bit})" for bit in range(COLUMNS)]
    names += [f"v(xdut.xcolumn{bit}.rbl)" for bit in range(COLUMNS)]
    if latches:
        names += [f"v(xdut.xcolumn{bit}.xsense.{side})" for side in ("outp", "outn") for bit in range(COLUMNS)]
    return names


def transient(commands, waveform_file, also_saved=(), measures=(), latches=True, settings=()):
    names = " ".join(saved(latches))
    return "\n".join([
        f".save {' '.join([names, *also_saved])}",
        "",
        ".control",
        "set num_threads=1",
        *settings,
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 100p {stop_time(commands) * 1e9:.4f}n 0 1n",
        *measures,
        f"wrdata {waveform_file} {' '.join([names, *also_saved])}",
        ".endc",
    ])


def access_sequence(ref):
    """Two words of opposite data read in turn, so every Q toggles at every read after the first."""
    return [nop(ref), write(0, CHECKER[0], ref), write(1, CHECKER[1], ref),
            read(0, ref), read(1, ref), read(0, ref), nop(ref), nop(ref)]
