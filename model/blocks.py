# ------------------------------------------------------------------------------
# blocks.py    Block simulations that parameterise the read model
# ------------------------------------------------------------------------------
"""Fills the block decks under benches/model, runs each in its own folder and
turns its waveforms and printed values into model parameters.

Every block includes the corner header and the cell netlist that it is given,
so the parameters belong to that corner and to that netlist (the extracted
column under signoff). Nothing is read from an earlier run.
"""

import math
import re
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from baoread import margin, run, stimulus
from . import netlists

ROOT = Path(__file__).resolve().parents[1]
TEMPLATES = ROOT / "benches" / "model"
LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
ERRORS = re.compile(r"(?im)^(error\b.*|.*\bfailed\b.*|.*singular matrix.*|.*timestep too small.*|"
                    r".*no such command.*|.*undefined parameter.*|.*unable to open.*)$")

# The column block and the comparison both run the calibration words at the
# middle of the ladder
COLUMN_CODE = 7
LADDER_UNITS, BOTTOM_UNITS = 48, 32


class BlockError(Exception):
    pass


class Blocks:
    """One set of block runs: a corner header, a cell netlist and a folder."""

    def __init__(self, header, netlist, folder, vdd):
        self.header, self.netlist, self.folder = Path(header), Path(netlist), Path(folder)
        self.vdd = float(vdd)
        self.text = self.netlist.read_text(errors="replace")
        self.extracted = netlists.column_is_extracted(self.text)
        self.latch = netlists.latch(self.text)
        self.cpu = 0.0
        self.count = threading.Lock()

    # --------------------------------------------------------------------------
    # Running
    # --------------------------------------------------------------------------

    def deck(self, template, fields):
        text = (TEMPLATES / template).read_text()
        fields = {"HEADER": str(self.header), "NETLIST": str(self.netlist), "LATCH": self.latch} | fields
        for name, value in fields.items():
            text = text.replace(f"@{name}@", str(value))
        leftover = re.findall(r"@[A-Z]+@", text)
        if leftover:
            raise BlockError(f"{template}: no value for {', '.join(sorted(set(leftover)))}")
        return run.flatten_probes(text) if self.extracted else text

    def simulate(self, name, template, fields, header=None):
        """Runs one deck in folder/name and returns its output. Any ngspice error raises BlockError."""
        place = self.folder / name
        place.mkdir(parents=True, exist_ok=True)
        text = self.deck(template, fields)
        if header is not None:
            text = text.replace(f".include {self.header}", f".include {header}", 1)
        (place / "deck.sp").write_text(text)
        code, output, cpu = run.ngspice(place, "deck.sp", "run.log")
        with self.count:
            self.cpu += cpu
        found = ERRORS.findall(output)
        if code != 0 or found:
            raise BlockError(f"ngspice failed on {place / 'deck.sp'}: {(found or ['exit code %d' % code])[0]}")
        return output

    def waves(self, name, file):
        try:
            return margin.load(self.folder / name / file)
        except margin.WaveformError as error:
            raise BlockError(str(error)) from None


def printed(output, names):
    """The values printed as name = number, each one required and finite."""
    found = {}
    for line in output.splitlines():
        match = LINE.match(line)
        if match:
            found[match[1].lower()] = match[2]
    values = {}
    for name in names:
        if name not in found:
            raise BlockError(f"the block printed no {name}")
        try:
            values[name] = float(found[name])
        except ValueError:
            values[name] = math.nan
        if not math.isfinite(values[name]):
            raise BlockError(f"the block printed {name} = {found[name]}")
    return values


def crossing(time, values, level, start, stop, rising):
    """First crossing of level in [start, stop) in the given direction, interpolated, or None."""
    inside = np.nonzero((time >= start) & (time < stop))[0]
    for k in inside[1:]:
        before, after = values[k - 1] - level, values[k] - level
        if (before < 0 <= after) if rising else (before > 0 >= after):
            return float(time[k - 1] + before / (before - after) * (time[k] - time[k - 1]))
    return None


def required(value, what):
    if value is None:
        raise BlockError(f"no {what}")
    return value


def tap_fraction(code):
    return (BOTTOM_UNITS + code) / LADDER_UNITS


# ------------------------------------------------------------------------------
# Column slice
# ------------------------------------------------------------------------------

PROFILE_STEP = 10e-12
PROFILE_SPAN = 2.5e-9
PREB_SPAN = 4e-9

# Vectors of each port in the column block: sense enable, the word line of
# the ones word, its reference node, the floating bitline of column 0, its
# latch, its output and the hold on column 1 (port A) or 2 (port B)
PORTS = {
    "a": {"sae": "v(xdut.sae)", "wordline": "v(xdut.rwl0)", "vref": "v(xdut.vref)", "rbl": "v(xdut.xcolumn0.rbl)",
          "outp": "v(xdut.xcolumn0.xsense.outp)", "outn": "v(xdut.xcolumn0.xsense.outn)", "q": "v(q0)",
          "hold": "i(vhold)"},
    "b": {"sae": "v(xdut.saeb)", "wordline": "v(xdut.rwlb0)", "vref": "v(xdut.vrefb)", "rbl": "v(xdut.xcolumn0.rblb)",
          "outp": "v(xdut.xcolumn0.xsenseb.outp)", "outn": "v(xdut.xcolumn0.xsenseb.outn)", "q": "v(bq0)",
          "hold": "i(vholdb)"},
}


def _column_vectors():
    vectors = ["v(clk)", "v(vddm)", "v(xdut.preb)", "v(xdut.rwl15)", "v(xdut.rwlb15)"]
    vectors += [vector for nets in PORTS.values() for vector in nets.values()]
    return vectors + [f"v(xdut.xcolumn0.xcell{row}.q)" for row in range(1, 15)]


SLICE_COLUMNS = 3


def _slice_instance(kept=SLICE_COLUMNS):
    """The macro instance of the stimulus on the slice, with the output loads of the kept columns alone.

    The outputs of the absent columns are driven by nothing in the slice, so
    a load on them would be a node without a path to ground.
    """
    instance = stimulus.macro_instance()
    if not re.search(r"(?m) baoread$", instance):
        raise BlockError("the stimulus's macro instance does not end in the subcircuit baoread")
    lines = []
    for line in re.sub(r"(?m) baoread$", " model_slice", instance).split("\n"):
        load = re.match(r"(?i)^c(q|bq)(\d+)\s", line)
        if load is None or int(load[2]) < kept:
            lines.append(line)
    return "\n".join(lines)


def column(blocks, code=COLUMN_CODE):
    """Timing, precharged level and coupled charge of both ports' bitlines, read as in the macro's trim probe.

    Returns port A's figures, and port B's under port_b.
    """
    # An idle first cycle, in which the precharge coupling and the leakage are taken
    commands = [stimulus.nop(code)] + stimulus.trim_probe(code)
    vectors = _column_vectors()
    blocks.simulate("column", "column.sp", {
        "SLICE": netlists.slice_macro(blocks.text, SLICE_COLUMNS),
        "SUPPLY": stimulus.supply(),
        "SOURCES": stimulus.sources(commands, None, timing_limits=True),
        "INSTANCE": _slice_instance(),
        "SAVED": " ".join(vectors),
        "STOP": f"{stimulus.stop_time(commands) * 1e9:.4f}n",
    })
    waves = blocks.waves("column", "column.txt")
    found = _column_port(blocks, waves, commands, "a", code)
    found["port_b"] = _column_port(blocks, waves, commands, "b", code)
    return found


def _column_port(blocks, waves, commands, port, code):
    nets = PORTS[port]
    reads, _ = stimulus.schedule(commands, port)
    ones = [read for read in reads if read.expected == 0xFFFF]
    zeros = [read for read in reads if read.expected == 0]
    if len(ones) != 1 or len(zeros) != 1:
        raise BlockError(f"the trim probe does not read each calibration word once on port {port.upper()}")
    ones, zeros = ones[0], zeros[0]
    time, vdd = waves["time"], blocks.vdd
    half = vdd / 2

    def instants(read):
        start, stop = read.edge_s - 1e-9, read.edge_s + stimulus.PERIOD
        edge = required(crossing(time, waves["v(clk)"], half, start, stop, True), "CLK edge")
        sense = required(crossing(time, waves[nets["sae"]], half, edge, stop, True),
                         f"{nets['sae']} at half supply")
        split = required(crossing(time, np.abs(waves[nets["outp"]] - waves[nets["outn"]]), half, sense, stop, True),
                         f"latch split on port {port.upper()}")
        precharge = required(crossing(time, waves["v(xdut.preb)"], half, edge - 0.5e-9, stop, True), "PREB rise")
        return edge, precharge, sense, split

    edge, precharge, sense, split = instants(ones)
    wordline = required(crossing(time, waves[nets["wordline"]], half, edge, edge + stimulus.PERIOD, True),
                        f"{nets['wordline']} rise")
    wordline_full = required(crossing(time, waves[nets["wordline"]], 0.9 * vdd, wordline, edge + stimulus.PERIOD, True),
                             f"{nets['wordline']} at 90 %")
    sae_low = required(crossing(time, waves[nets["sae"]], 0.1 * vdd, edge, sense, True), f"{nets['sae']} at 10 %")
    sae_high = required(crossing(time, waves[nets["sae"]], 0.9 * vdd, sense, split + 2e-9, True),
                        f"{nets['sae']} at 90 %")

    # Charge into the held bitline, less its steady leakage, which is taken in
    # the first cycle, before any input moves
    current = waves[nets["hold"]]
    charge = np.concatenate([[0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)])
    quiet = (time >= 1e-9) & (time <= stimulus.edge(0) - 0.5e-9)
    if quiet.sum() < 2:
        raise BlockError("too few samples in the first cycle to take the bitline's leakage")
    leakage = float(np.polyfit(time[quiet], charge[quiet], 1)[0])

    def coupled(start, when):
        return (float(np.interp(when, time, charge)) - float(np.interp(start, time, charge))
                - leakage * (when - start))

    idle_edge = stimulus.edge(0)
    idle_precharge = required(crossing(time, waves["v(xdut.preb)"], half, idle_edge - 0.5e-9, idle_edge + 5e-9, True),
                              "PREB rise in the idle cycle")
    precharge_charge = coupled(idle_edge - 0.05e-9, idle_precharge + (sense - precharge))
    before_sense = coupled(edge - 0.05e-9, sense)
    delays = np.arange(0.0, PROFILE_SPAN + PROFILE_STEP / 2, PROFILE_STEP)
    kick = [coupled(sense, sense + delay) for delay in delays]

    # Charge into the held bitline from the edge to sense enable, and PREB over
    # the same read, as profiles against the time after the edge
    early = np.arange(0.0, sense - edge + PROFILE_STEP, PROFILE_STEP)
    coupling = [coupled(edge - 0.05e-9, edge + delay) for delay in early]
    gate = np.arange(0.0, PREB_SPAN + PROFILE_STEP / 2, PROFILE_STEP)

    zero_edge, _, zero_sense, zero_split = instants(zeros)
    rbl = waves[nets["rbl"]]
    return {
        "column_code": code,
        "precharge_ns": (precharge - edge) * 1e9,
        "wordline_ns": (wordline - edge) * 1e9,
        "wordline_full_ns": (wordline_full - edge) * 1e9,
        "sense_ns": (sense - edge) * 1e9,
        "split_ns": (split - edge) * 1e9,
        "zeros_sense_ns": (zero_sense - zero_edge) * 1e9,
        "zeros_split_ns": (zero_split - zero_edge) * 1e9,
        "sae_rise_ns": (sae_high - sae_low) * 1e9,
        "precharged_v": float(np.interp(edge, time, rbl)),
        "precharge_coupling_fc": precharge_charge * 1e15,
        "wordline_coupling_fc": (before_sense - precharge_charge) * 1e15,
        "kick_delay_ns": list(delays * 1e9),
        "kick_rbl_fc": [-value * 1e15 for value in kick],
        "coupling_delay_ns": list(early * 1e9),
        "coupling_rbl_fc": [value * 1e15 for value in coupling],
        "preb_delay_ns": list(gate * 1e9),
        "preb_v": list(np.interp(edge + gate, time, waves["v(xdut.preb)"])),
        "held_leakage_na": -leakage * 1e9,
        "check_rbl_one_sense_v": float(np.interp(sense, time, rbl)),
        "check_rbl_one_split_v": float(np.interp(split, time, rbl)),
        "check_vref_sense_v": float(np.interp(sense, time, waves[nets["vref"]])),
        "check_rbl_zero_sense_v": float(np.interp(zero_sense, time, rbl)),
        "other_cells_ones": sum(int(float(np.interp(edge, time, waves[f"v(xdut.xcolumn0.xcell{row}.q)"])) > half)
                                for row in range(1, 15)),
    }


# ------------------------------------------------------------------------------
# Bitline
# ------------------------------------------------------------------------------

def _points(output, name):
    """Pairs printed as name = level current, in order."""
    pairs = [line.split("=", 1)[1].split() for line in output.splitlines() if line.startswith(f"{name} =")]
    try:
        data = np.array([[float(word) for word in pair] for pair in pairs])
    except ValueError:
        raise BlockError(f"unreadable {name} lines") from None
    if data.ndim != 2 or data.shape[0] < 10 or data.shape[1] != 2 or not np.all(np.isfinite(data)):
        raise BlockError(f"too few {name} lines, or garbled ones")
    return data[:, 0], data[:, 1]


def bitline(blocks):
    """Capacitance of RBL and RBLB, the net current into each while it holds a 1, and the current of a read of a 0.

    Returns port A's figures, and port B's under port_b.
    """
    nodesets = []
    for column, selected, others in ((0, 1, 0), (1, 0, 1)):
        for row in range(16):
            stored = selected if row == 0 else others
            nodesets.append(f".nodeset v(xcolumn{column}.xcell{row}.q)={{{stored}*vdd}} "
                            f"v(xcolumn{column}.xcell{row}.qb)={{{1 - stored}*vdd}}")
    output = blocks.simulate("bitline", "bitline.sp", {"NODESETS": "\n".join(nodesets), "TAP": tap_fraction(COLUMN_CODE)})
    names = ["bitline_ff", "bitline_sensing_ff", "sensing_drain_v", "bitline_low_ff"]
    values = printed(output, ["cell_one_q", "cell_zero_q", "cell_other_q", "cell_other_zero_q", *names,
                              *(f"b_{name}" for name in names)])
    half = blocks.vdd / 2
    held = values["cell_one_q"] > half > values["cell_zero_q"] and values["cell_other_q"] < half < values["cell_other_zero_q"]
    if not held:
        raise BlockError("the bitline block's cells do not hold the data that their nodesets ask for")

    found = {}
    for port, prefix in (("a", ""), ("b", "b_")):
        if values[f"{prefix}sensing_drain_v"] > 0.2 * blocks.vdd:
            raise BlockError(f"the bitline block's port {port.upper()} latch did not decide for the 1 with its SAE high")

        # i(v) of a holding source is the current that the column pushes into it
        level_one, current_one = _points(output, f"{prefix}hold_point")
        level_zero, current_zero = _points(output, f"{prefix}read_point")

        # The hold curve carries the conductance with PREB high, so the
        # precharge device's own is what PREB adds to it
        gate, conductance = _points(output, f"{prefix}precharge_point")
        if np.any(np.diff(gate) <= 0) or abs(gate[-1] - blocks.vdd) > 1e-3:
            raise BlockError(f"the bitline block's port {port.upper()} precharge points do not rise to the supply")
        found[port] = {
            "bitline_ff": values[f"{prefix}bitline_ff"],
            "bitline_sensing_ff": values[f"{prefix}bitline_sensing_ff"],
            "bitline_low_ff": values[f"{prefix}bitline_low_ff"],
            "hold_level_v": list(level_one),
            "hold_current_ua": list(-current_one * 1e6),
            "read_level_v": list(level_zero),
            "read_current_ua": list(-current_zero * 1e6),
            "precharge_gate_v": list(gate),
            "precharge_us": list((conductance - conductance[-1]) * 1e6),
        }
    return found["a"] | {"port_b": found["b"]}


# ------------------------------------------------------------------------------
# Reference
# ------------------------------------------------------------------------------

KICK_CODES = (7, 15)
# One read every 10 ns as in the macro, so each read starts from what the last
# one left on VREF
SENSE_TIMES = (10e-9, 20e-9, 30e-9)
STOP = 37e-9
PATTERNS = ("ones", "zeros", "checker")
SENSE_HIGH = 5e-9
KICK_START, KICK_STOP = -0.5e-9, 2.5e-9

# Per port of the reference block: its nets, prefix and the pattern that it
# reads at each sense time. Port B reads the other calibration word.
REFERENCE_PORTS = {
    "a": {"vref": "vref", "sae": "sae", "latch": "xlatch", "prefix": "", "patterns": ("ones", "zeros", "checker")},
    "b": {"vref": "vrefb", "sae": "saeb", "latch": "xlatchb", "prefix": "b_", "patterns": ("zeros", "ones", "checker")},
}


def _latch_lines(bitline_f, nets):
    lines = []
    for index in range(16):
        points = ["0 {vdd}"]
        for when, pattern in zip(SENSE_TIMES, nets["patterns"]):
            if pattern == "zeros" or (pattern == "checker" and index % 2 == 0):
                points += [f"{(when - 0.8e-9) * 1e9:.2f}n {{vdd}}", f"{(when - 0.4e-9) * 1e9:.2f}n 0",
                           f"{(when + SENSE_HIGH + 0.2e-9) * 1e9:.2f}n 0", f"{(when + SENSE_HIGH + 0.5e-9) * 1e9:.2f}n {{vdd}}"]
        rbl, name = f"{nets['prefix']}rbl{index}", f"{nets['prefix']}{index}"
        lines += [f"vrbl{name:<8s} {rbl}s 0 pwl({' '.join(points)})",
                  f"rrbl{name:<8s} {rbl}s {rbl} 1k",
                  f"crbl{name:<8s} {rbl} 0 {bitline_f:.4g}",
                  f"{nets['latch']}{index:<4d} {rbl} {nets['vref']} {nets['sae']} {nets['prefix']}q{index} vdd 0 "
                  "model_latch",
                  f"cq{name:<10s} {nets['prefix']}q{index} 0 10f"]
    return "\n".join(lines)


def _sense_points(rise):
    points = []
    for when in SENSE_TIMES:
        points += [f"{(when - rise / 2) * 1e9:.4f}n 0", f"{(when + rise / 2) * 1e9:.4f}n {{vdd}}",
                   f"{(when + SENSE_HIGH - rise / 2) * 1e9:.4f}n {{vdd}}", f"{(when + SENSE_HIGH + rise / 2) * 1e9:.4f}n 0"]
    return " ".join(points)


def _reference_saved():
    return [f"v({nets[net]})" for nets in REFERENCE_PORTS.values() for net in ("vref", "sae")] + \
        [f"v({nets['latch']}{latch}.{side})" for nets in REFERENCE_PORTS.values() for latch in (0, 1)
         for side in ("outp", "outn")]


def reference(blocks, bitline_f, sae_rise):
    """Tap voltage, source resistance and capacitance at every code, and the kick of 16 latches at some, on both nodes.

    bitline_f and sae_rise map each port ("a", "b") to its bitline capacitance
    and SAE rise time. Returns VREF's figures, and VREFB's under port_b.
    """
    output = blocks.simulate("reference", "reference.sp", {
        "LATCHES": "\n".join(_latch_lines(bitline_f[port], nets) for port, nets in REFERENCE_PORTS.items()),
        "SAE": _sense_points(sae_rise["a"]),
        "SAEB": _sense_points(sae_rise["b"]),
        "KICKCODES": " ".join(map(str, KICK_CODES)),
        "STOP": f"{STOP * 1e9:g}n",
        "SAVED": " ".join(_reference_saved()),
    })
    waves = {code: blocks.waves("reference", f"kick{code}.txt") for code in KICK_CODES}
    found = {port: _reference_port(blocks, output, waves, nets) for port, nets in REFERENCE_PORTS.items()}
    return found["a"] | {"port_b": found["b"]}


def _reference_port(blocks, output, kicks, nets):
    prefix = nets["prefix"]
    codes, taps = _points(output, f"{prefix}tap_point")
    _, sources = _points(output, f"{prefix}source_point")
    _, capacitances = _points(output, f"{prefix}capacitance_point")
    if list(codes) != list(range(16)):
        raise BlockError(f"the reference block did not report every code of {nets['vref'].upper()}")
    if np.any(sources <= 0) or np.any(capacitances <= 0):
        raise BlockError(f"the reference block gave a source resistance or capacitance of {nets['vref'].upper()} "
                         "that is not positive")

    # The kick is read at the reference block's own sense and split instants,
    # so that a difference of SAE edge or latch speed against the macro moves
    # the instant and not the value. Latch 1 decides a 1 in every read but the
    # zeros, latch 0 a 0 in every read but the ones.
    half = blocks.vdd / 2
    delays = np.arange(KICK_START, KICK_STOP + PROFILE_STEP / 2, PROFILE_STEP)
    profiles, at_sense, at_split, splits, residual = {}, {}, {}, {}, {}
    for code in KICK_CODES:
        waves = kicks[code]
        time, vref = waves["time"], waves[f"v({nets['vref']})"]
        settled = float(np.interp(SENSE_TIMES[0] - 1.2e-9, time, vref))
        for when, pattern in zip(SENSE_TIMES, nets["patterns"]):
            sense = required(crossing(time, waves[f"v({nets['sae']})"], half, when - 1e-9, when + 2e-9, True),
                             f"{nets['sae'].upper()} in the {pattern} read at code {code}")
            base = float(np.interp(when - 1.2e-9, time, vref))
            residual[f"{pattern}_{code}"] = (base - settled) * 1e3
            profiles[f"{pattern}_{code}"] = list((np.interp(sense + delays, time, vref) - base) * 1e3)
            at_sense[f"{pattern}_{code}"] = (float(np.interp(sense, time, vref)) - base) * 1e3
            for latch, side in ((1, "one"), (0, "zero")):
                if (pattern, side) in (("ones", "zero"), ("zeros", "one")):
                    continue
                outp, outn = (waves[f"v({nets['latch']}{latch}.{end})"] for end in ("outp", "outn"))
                split = required(crossing(time, np.abs(outp - outn), half, sense, when + SENSE_HIGH, True),
                                 f"latch split on {nets['vref'].upper()} at code {code}")
                at_split[f"{pattern}_{side}_{code}"] = (float(np.interp(split, time, vref)) - base) * 1e3
                splits[f"{pattern}_{side}_{code}"] = (split - sense) * 1e9
    return {
        "tap_v": list(taps),
        "source_kohm": list(sources / 1e3),
        "vref_pf": list(capacitances * 1e12),
        "kick_codes": list(KICK_CODES),
        "kick_vref_delay_ns": list(delays * 1e9),
        "kick_vref_mv": profiles,
        "kick_sense_mv": at_sense,
        "kick_split_mv": at_split,
        "kick_residual_mv": residual,
        "split_after_sense_ns": splits,
    }


# ------------------------------------------------------------------------------
# Latch offset and read-stack spread under mismatch
# ------------------------------------------------------------------------------

LATCHES = 20
STACKS = 64
BRACKET = 0.1
HALVINGS = 8
NOMINAL_HALVINGS = 12
MISMATCH_SEED = 7


def mismatch_header(text, seed):
    """The corner header with the kit's mismatch switched on and a seed of our own.

    The signoff header carries MC_MM_SWITCH=0 and seed 1, the header of the
    records names the kit's library section; either is turned into its
    mismatch form, as the block runner does with the _mm section.
    """
    if re.search(r"(?im)^\.param\s+MC_MM_SWITCH\s*=\s*0\s*$", text):
        text = re.sub(r"(?im)^\.param\s+MC_MM_SWITCH\s*=\s*0\s*$", ".param MC_MM_SWITCH=1", text)
    elif re.search(r'(?im)^\.lib\s+"?\S+sky130\.lib\.spice"?\s+(tt|ss|ff|sf|fs)\s*$', text):
        text = re.sub(r'(?im)^(\.lib\s+"?\S+sky130\.lib\.spice"?\s+)(tt|ss|ff|sf|fs)\s*$', r"\1\2_mm", text)
    else:
        raise BlockError("the corner header neither switches mismatch off nor names a library section")
    if re.search(r"(?im)^\.option\s+seed\s*=\s*\d+", text):
        text = re.sub(r"(?im)^\.option\s+seed\s*=\s*\d+", f".option seed={seed}", text)
    else:
        text += f"\n.option seed={seed}\n"
    return text


def latch(blocks, bitline_f, seed=MISMATCH_SEED, count=LATCHES):
    """Offsets of one latch without mismatch after a 0 and after a 1, and the spread of count latches and of the
    read-stack current in one mismatch sample."""
    place = blocks.folder / "latch"
    place.mkdir(parents=True, exist_ok=True)
    # Mismatch for the sample only: a copy of the corner header with the kit's
    # mismatch switch on and a seed of our own
    header = place / "mismatch_header.spice"
    header.write_text(mismatch_header(blocks.header.read_text(), seed))
    offsets, currents = _offsets(blocks, "latch", bitline_f, count, STACKS, header)
    # Two latches, because the control block indexes its vectors and ngspice
    # turns a vector of one into a scalar
    nominal, _ = _offsets(blocks, "latch_nominal", bitline_f, 2, 0, halvings=NOMINAL_HALVINGS)
    nominal = nominal.mean(axis=1, keepdims=True)
    both = offsets.mean(axis=0)
    return {
        "latches": count,
        "mismatch_seed": seed,
        "offset_after0_mv": float(nominal[0, 0]),
        "offset_after1_mv": float(nominal[1, 0]),
        "sample_offset_after0_mv": float(offsets[0].mean()),
        "sample_offset_after1_mv": float(offsets[1].mean()),
        "offset_mean_mv": float(nominal.mean()),
        "offset_sigma_mv": float(both.std(ddof=1)),
        "hysteresis_mv": float(nominal[0, 0] - nominal[1, 0]) / 2,
        "stacks": STACKS,
        "read_current_sigma": float(currents.std(ddof=1) / currents.mean()),
    }


def _offsets(blocks, name, bitline_f, count, stacks, header=None, halvings=HALVINGS):
    """Offsets in mV of count latches, after a 0 (row 0) and after a 1 (row 1), and the currents of the stacks."""
    latches, alters, decisions, prints, saved = [], [], [], [], []
    for index in range(count):
        latches += [f"vrbl{index:<5d} rbls{index} previous dc {{@COMMON@*vdd}}",
                    f"rrbl{index:<5d} rbls{index} rbl{index} 1k",
                    f"crbl{index:<5d} rbl{index} 0 @BITLINE@",
                    f"vvref{index:<4d} vrefs{index} 0 dc {{@COMMON@*vdd}}",
                    f"rvref{index:<4d} vrefs{index} vref{index} 1k",
                    f"cvref{index:<4d} vref{index} 0 @BITLINE@",
                    f"xlatch{index:<3d} rbl{index} vref{index} sae q{index} vdd 0 model_latch",
                    f"cq{index:<7d} q{index} 0 10f"]
        alters += [f"    let level = common + trial[{index}]/2", f"    alter vrbl{index} dc = level",
                   f"    let level = common - trial[{index}]/2", f"    alter vvref{index} dc = level"]
        decisions.append(f"    let decision[{index}] = mean(v(q{index})*window)/mean(window) gt supply_value/2")
        prints += [f"  let value = offset[{index}]", f'  echo "offset_point = $previous {index} $&value"']
        saved.append(f"v(q{index})")
    lines, stack_prints = [], []
    for index in range(stacks):
        lines += [f"vstack{index:<4d} vdd rbls{index}x 0",
                  netlists.device(f"xstacktop{index}", "nfet", f"rbls{index}x", "vdd", f"rs{index}x", 0.84, 0.15),
                  netlists.device(f"xstackbot{index}", "nfet", f"rs{index}x", "vdd", "0", 0.84, 0.15)]
        stack_prints += [f"let current = i(vstack{index})", f'echo "stack_point = {index} $&current"']
        saved.append(f"i(vstack{index})")

    fields = {
        "LATCHES": "\n".join(latches), "ALTERS": "\n".join(alters), "DECISIONS": "\n".join(decisions),
        "OFFSETPRINT": "\n".join(prints), "STACKS": "\n".join(lines), "STACKPRINT": "\n".join(stack_prints),
        "QS": " ".join(saved), "COUNT": count, "BRACKET": BRACKET, "STEPS": halvings,
        "COMMON": f"{tap_fraction(COLUMN_CODE):.6f}", "BITLINE": f"{bitline_f:.4g}",
    }
    output = blocks.simulate(name, "latch.sp", fields, header=header)
    values = printed(output, ["bracket_errors"])
    if values["bracket_errors"] != 0:
        raise BlockError(f"{values['bracket_errors']:.0f} latch offsets lie outside +-{BRACKET * 1e3:.0f} mV")

    offsets = np.full((2, count), np.nan)
    for line in output.splitlines():
        if line.startswith("offset_point ="):
            previous, index, value = line.split("=", 1)[1].split()
            offsets[int(float(previous)), int(float(index))] = float(value)
    if not np.all(np.isfinite(offsets)):
        raise BlockError("the latch block did not report every offset")
    currents = np.abs(_points(output, "stack_point")[1]) if stacks else None
    return offsets, currents


# ------------------------------------------------------------------------------
# Latch noise
# ------------------------------------------------------------------------------

def noise(blocks, integration_s):
    """Input-referred noise of the latch while it integrates, from 1 kHz to 1/(2 T).

    ngspice has no periodic noise analysis, so the figure is an estimate: the
    small-signal noise of the latch held in its integration phase (tail on,
    reset devices on, cross-coupled NMOS held on, equal inputs at the
    column's tap), referred to the input and integrated over a band set by T,
    the time from the sense instant to the split. The devices that hold the
    bias add noise that a real decision does not see, so the estimate errs
    high.
    """
    band = 1 / (2 * integration_s)
    output = blocks.simulate("noise", "noise.sp", {"COMMON": f"{tap_fraction(COLUMN_CODE):.6f}", "BAND": f"{band:.4g}",
                                                    "LATCH": netlists.integrating_latch(blocks.text)})
    values = printed(output, ["balance_v", "drain_v", "gain", "input_noise_v"])
    # The drains may stand some tens of mV apart, because the two sides of
    # the drawn latch differ, but both must stay up and the pair must gain
    if abs(values["balance_v"]) > 0.1 * blocks.vdd or values["drain_v"] < 0.3 * blocks.vdd or values["gain"] < 1:
        raise BlockError(f"the noise block's latch is not balanced with gain (drains {values['balance_v']:.3f} V apart, "
                         f"gain {values['gain']:.3g})")
    return {"noise_mv": values["input_noise_v"] * 1e3, "noise_band_hz": band, "noise_gain": values["gain"]}


# ------------------------------------------------------------------------------
# All blocks of one corner
# ------------------------------------------------------------------------------

def measure(blocks, corner):
    """Runs every block and returns the parameter table, in the units it is stored in.

    Port B's own figures (column, bitline and its reference node) stand in the
    table port_b. The latch is the same cell on both ports, so its offsets and
    noise are stored once.
    """
    found = {"vdd": blocks.vdd, "corner": corner, "column": "extracted" if blocks.extracted else "schematic"}
    port_b = {}
    with ThreadPoolExecutor(max_workers=3) as pool:
        # column and bitline first, then the three blocks that take their loads and times
        for figures in [job.result() for job in (pool.submit(column, blocks), pool.submit(bitline, blocks))]:
            port_b |= figures.pop("port_b")
            found |= figures
        ports = {"a": found, "b": port_b}
        jobs = (pool.submit(reference, blocks, {port: table["bitline_ff"] * 1e-15 for port, table in ports.items()},
                            {port: table["sae_rise_ns"] * 1e-9 for port, table in ports.items()}),
                pool.submit(latch, blocks, found["bitline_ff"] * 1e-15),
                pool.submit(noise, blocks, (found["split_ns"] - found["sense_ns"]) * 1e-9))
        figures, latched, noisy = [job.result() for job in jobs]
    port_b |= figures.pop("port_b")
    found |= figures | latched | noisy
    found["port_b"] = port_b
    return found
