# ------------------------------------------------------------------------------
# stimulus.py    Command sequences and pin stimulus for the macro
# ------------------------------------------------------------------------------
"""Cycle-by-cycle commands, the ngspice text that drives them onto the pins,
and the read schedule that the margin extractor checks.

Command c stands on the pins from edge c - 1 (plus the input offset) to edge c
(plus the offset), is captured at edge c and executes in cycle c. Its read data
is compared 0.5 ns after edge c + 1, which is where a flip-flop clocked on that
edge would take it. Port B reads in the same cycles as port A, and a port B
read of the word that port A writes in the same cycle returns the old word.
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
    b_enable: int = 0
    b_address: int = 0

    def pins(self):
        values = {f"a{bit}": (self.address >> bit) & 1 for bit in range(4)}
        values |= {"en": self.enable, "we": self.write}
        values |= {f"d{bit}": (self.data >> bit) & 1 for bit in range(COLUMNS)}
        values |= {f"ref{bit}": (self.ref >> bit) & 1 for bit in range(4)}
        values |= {f"ba{bit}": (self.b_address >> bit) & 1 for bit in range(4)}
        values |= {"ben": self.b_enable}
        return values


def _port_b(b_read):
    return {} if b_read is None else {"b_enable": 1, "b_address": b_read}


def nop(ref, b_read=None):
    return Command(ref=ref, **_port_b(b_read))


def write(address, data, ref, b_read=None):
    return Command(1, 1, address, data, ref, **_port_b(b_read))


def read(address, ref, b_read=None):
    return Command(1, 0, address, 0, ref, **_port_b(b_read))


def edge(cycle):
    return FIRST_EDGE + cycle * PERIOD


# ------------------------------------------------------------------------------
# Sequences
# ------------------------------------------------------------------------------

def pattern(ref):
    """Checkerboard and its inverse, written back to back and read over all 16 words.

    Port B reads the next word in every read cycle, whose data is the
    inverse, so both ports read every word in both polarities.
    """
    commands = [nop(ref)]
    for words in (CHECKER, INVERSE):
        commands += [write(address, words[address], ref) for address in range(WORDS)]
        commands += [read(address, ref, (address + 1) % WORDS) for address in range(WORDS)]
    return commands + [nop(ref), nop(ref)]


# Row written by port A while port B reads it
COLLISION_WORD = 5
COLLISION_DATA = (0x00FF, 0xFF00)


def port_cases(ref):
    """Port B reads beside port A writes and reads, and reads of a word being written.

    Port A writes one word while port B reads another, then writes 0xFF00
    over 0x00FF and the inverse while port B reads that word, which must
    return the old word. Q must hold through the port B reads and writes
    between port A reads, and BQ through the port A read and write between
    the last two port B reads.
    """
    word, other = COLLISION_WORD, COLLISION_WORD + 1
    low, high = COLLISION_DATA
    return [write(word, low, ref, other),
            write(word, high, ref, word),
            read(word, ref),
            write(word, low, ref, word),
            read(word, ref),
            write(other, CHECKER[word], ref),
            nop(ref, word),
            nop(ref)]


def collisions(commands):
    """Cycles in which port B reads the word that port A writes."""
    return [cycle for cycle, command in enumerate(commands)
            if command.b_enable and command.enable and command.write and command.b_address == command.address]


def calibration(codes=range(16)):
    """The start-up schedule: two calibration words, then per code a REF launch and two reads.

    Port A reads the ones word while port B reads the zeros word, then the two swap.
    """
    commands = [nop(0), write(ONES_WORD, 0xFFFF, 0), write(ZEROS_WORD, 0x0000, 0)]
    for code in codes:
        commands += [nop(code), read(ONES_WORD, code, ZEROS_WORD), read(ZEROS_WORD, code, ONES_WORD)]
    return commands + [nop(codes[-1]), nop(codes[-1])]


def trim_probe(code):
    """One probe of a trim search: calibration words written and read back at one code on both ports.

    The input latches are open while CLK is low, so REF has reached the ladder
    from the operating point on and the first write needs no idle cycle
    ahead of it.
    """
    return [write(ONES_WORD, 0xFFFF, code), write(ZEROS_WORD, 0x0000, code),
            read(ONES_WORD, code, ZEROS_WORD), read(ZEROS_WORD, code, ONES_WORD), nop(code)]


# Worst data: the other 14 words hold 0 in the low byte and 1 in the high byte,
# so a 1 in a low column is read beside 15 zeros and a 0 in a high column
# beside 15 ones.
WORST_FILL = 0xFF00


def worst_data_fill():
    """The other 14 words of a worst-data probe, loaded as the array's initial state."""
    return {address: WORST_FILL for address in range(WORDS) if address not in (ONES_WORD, ZEROS_WORD)}


def initial_words(words):
    """.ic lines that start the given words in the array, so no cycle writes them."""
    lines = ["* array contents at the start"]
    for address, data in sorted(words.items()):
        for column in range(COLUMNS):
            bit = (data >> column) & 1
            cell = f"xdut.xcolumn{column}.xcell{address}"
            lines.append(f".ic v({cell}.q)={level(bit)} v({cell}.qb)={level(1 - bit)}")
    return "\n".join(lines)


def alternating(ref, cycles=10, port_b=False):
    """Reads and writes in turn, with data and address moving every write.
    With port_b, port B reads another word in every read cycle."""
    commands = [nop(ref), write(0, CHECKER[0], ref)]
    for cycle in range(cycles):
        address = (cycle + 1) % WORDS
        commands.append(read(cycle % WORDS, ref, (cycle + 2) % WORDS if port_b else None) if cycle % 2
                        else write(address, CHECKER[address] ^ 0xFFFF * (cycle % 4 == 0), ref))
    return commands + [nop(ref)]


# ------------------------------------------------------------------------------
# Schedule
# ------------------------------------------------------------------------------

def schedule(commands, port="a"):
    """The reads of one port with their expected words, and the edges at which
    that port's output must still hold.

    Memory contents are tracked through the writes, and a read takes the word
    as it was before a write in the same cycle. Between a read's compare and
    the execution of the next read on the same port, its output is checked at
    every edge, because a write or a read on the other port must never
    disturb it.
    """
    if port not in ("a", "b"):
        raise ValueError(f"no port {port}")
    memory, reads, holds, last = {}, [], [], None
    for cycle, command in enumerate(commands):
        if last is not None and cycle > last[0] + 1:
            holds.append(Read(edge(cycle), last[1], edge(cycle) + SAMPLE_AFTER))
        if port == "a":
            reading, address = command.enable and not command.write, command.address
        else:
            reading, address = command.b_enable, command.b_address
        if reading and address in memory:
            expected = memory[address]
            if cycle + 1 >= len(commands):
                raise ValueError("a read needs one more cycle after it for its compare")
            reads.append(Read(edge(cycle), expected, edge(cycle + 1) + SAMPLE_AFTER))
            last = (cycle, expected)
        if command.enable and command.write:
            memory[command.address] = command.data
    return reads, holds


def stop_time(commands):
    return edge(len(commands) - 1) + SAMPLE_AFTER + 0.5e-9


# ------------------------------------------------------------------------------
# ngspice text
# ------------------------------------------------------------------------------

PIN_ORDER = ["a0", "a1", "a2", "a3", "en", "we"] + [f"d{bit}" for bit in range(COLUMNS)] + [f"ref{bit}" for bit in range(4)] \
    + ["ba0", "ba1", "ba2", "ba3", "ben"]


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


def clock_high(high=None):
    """CLK high time from mid-swing to mid-swing, half the period unless given.

    Both phases must be longer than one edge, or the pulse would lose its top
    or its bottom.
    """
    high = PERIOD / 2 if high is None else high
    if min(round(high, 15), round(PERIOD - high, 15)) <= EDGE_TIME:
        raise ValueError(f"CLK high time {high * 1e9:g} ns leaves no room for the {EDGE_TIME * 1e9:g} ns edges "
                         f"in the {PERIOD * 1e9:g} ns period")
    return high


def sources(commands, offset=None, timing_limits=False, fixed=(), high=None):
    """PWL sources behind kit buffers for CLK and every input pin.

    Inputs change offset after each edge, or, under timing_limits, at the
    setup and hold limits with the complement in between (REF at the hold
    limit alone). Both limits are taken from the rising edge, whatever the
    CLK high time. Pins in fixed hold their first level as DC sources, which
    a session may alter between transients.
    """
    offset = HOLD if timing_limits else offset
    high = clock_high(high)
    stop = stop_time(commands)
    lines = ["* clock and inputs through kit buffers on their own supply",
             "vdrv      vdrv 0 {vdd}",
             f"vclk      clks 0 pulse(0 {{vdd}} {(FIRST_EDGE - EDGE_TIME / 2) * 1e9:.4f}n {EDGE_TIME * 1e9:g}n "
             f"{EDGE_TIME * 1e9:g}n {(high - EDGE_TIME) * 1e9:.4f}n {PERIOD * 1e9:g}n)",
             "xdrvclk   clks 0 0 vdrv vdrv clk sky130_fd_sc_hd__buf_4"]
    for pin in PIN_ORDER:
        levels = [command.pins()[pin] for command in commands]
        if pin in fixed:
            if len(set(levels)) > 1:
                raise ValueError(f"pin {pin} changes, so it can't be a DC source")
            lines.append(f"v{pin:<8s} {pin}s 0 dc {level(levels[0])}")
            lines.append(f"xdrv{pin:<5s} {pin}s 0 0 vdrv vdrv {pin} sky130_fd_sc_hd__buf_2")
            continue
        points, value = pin_points(levels, offset, timing_limits, pin in STEADY_PINS)
        points.append((stop, level(value)))
        lines.append(f"v{pin:<8s} {pin}s 0 {pwl(points)}")
        lines.append(f"xdrv{pin:<5s} {pin}s 0 0 vdrv vdrv {pin} sky130_fd_sc_hd__buf_2")
    return "\n".join(lines)


def macro_instance():
    pins = ["clk", "a0", "a1", "a2", "a3", "en", "we"] + [f"d{bit}" for bit in range(COLUMNS)]
    pins += [f"ref{bit}" for bit in range(4)] + ["ba0", "ba1", "ba2", "ba3", "ben"]
    pins += [f"q{bit}" for bit in range(COLUMNS)] + [f"bq{bit}" for bit in range(COLUMNS)]
    lines = ["* macro and its loads", "xdut " + " ".join(pins) + " vddm 0 baoread"]
    lines += [f"c{output}{bit:<3d} {output}{bit} 0 10f" for output in ("q", "bq") for bit in range(COLUMNS)]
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
    names = ["v(clk)", "v(vddm)", "v(xdut.vref)", "v(xdut.sae)", "v(xdut.vrefb)", "v(xdut.saeb)"]
    names += [f"v({output}{bit})" for output in ("q", "bq") for bit in range(COLUMNS)]
    names += [f"v(xdut.xcolumn{bit}.{line})" for line in ("rbl", "rblb") for bit in range(COLUMNS)]
    if latches:
        names += [f"v(xdut.xcolumn{bit}.{sense}.{side})" for sense in ("xsense", "xsenseb") for side in ("outp", "outn")
                  for bit in range(COLUMNS)]
    return names


def analysis(commands, waveform_file, also_saved=(), measures=(), latches=True):
    """The transient, its measures and its waveform file, as control lines."""
    return [f"tran 100p {stop_time(commands) * 1e9:.4f}n 0 1n",
            *measures,
            f"wrdata {waveform_file} {' '.join([*saved(latches), *also_saved])}"]


def transient(commands, waveform_file, also_saved=(), measures=(), latches=True, settings=(), run=True):
    """The save list and control block. Without run the block only sets up, and
    the analysis lines are sent later to an open session."""
    return "\n".join([
        f".save {' '.join([*saved(latches), *also_saved])}",
        "",
        ".control",
        "set num_threads=1",
        *settings,
        "set wr_singlescale",
        "set wr_vecnames",
        *(analysis(commands, waveform_file, also_saved, measures, latches) if run else []),
        ".endc",
    ])


def access_sequence(ref):
    """Two words of opposite data read in turn on both ports, so every Q and BQ
    toggles at every read after the first."""
    return [nop(ref), write(0, CHECKER[0], ref), write(1, CHECKER[1], ref),
            read(0, ref, 1), read(1, ref, 0), read(0, ref, 1), nop(ref), nop(ref)]
