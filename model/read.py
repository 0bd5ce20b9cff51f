# ------------------------------------------------------------------------------
# read.py    Read margin, window and error rate of the macro
# ------------------------------------------------------------------------------
"""The equations of the read model. Nothing here simulates: every quantity is
a parameter from the block simulations of one corner (model/blocks.py) or is
computed from them.

The two read ports have the same equations and each its own parameters
(column timing, bitline and reference node). The latch is the same cell on
both, so its offsets and noise are shared, and a code is calibrated when both
words read on both ports.

Times are seconds after the CLK edge at the macro pin that executes the read.
Charges coupled into a bitline are positive when they would raise it. The
margin of a read is RBL - VREF for a stored 1 and VREF - RBL for a stored 0,
taken when SAE crosses half supply (sense) and when the latch outputs have
split by half supply (split), as the margin extractor of the transistor
benches takes it. The latch offset is the RBL - VREF at which a latch turns
from 0 to 1, so a positive offset favours a 0.
"""

import dataclasses
import json
import math
from pathlib import Path

import numpy as np

from baoread.calibrated import window as longest_run

CODES = 16
LADDER_UNITS, BOTTOM_UNITS = 48, 32
OTHER_STACKS = 15
STACKS = 256
PATTERNS = ("ones", "zeros", "checker")
TIME_STEP = 5e-12


class ParameterError(Exception):
    """The parameter file is missing, garbled or incomplete."""


@dataclasses.dataclass(frozen=True)
class Parameters:
    """Everything the model takes from the block simulations of one corner."""

    vdd: float
    corner: str
    column: str

    # column slice, driven like the macro
    column_code: int
    precharge_s: float
    wordline_s: float
    wordline_full_s: float
    sense_s: float
    split_s: float
    zeros_sense_s: float
    zeros_split_s: float
    precharged_v: float
    precharge_coupling_c: float
    coupling_delay_s: tuple
    coupling_rbl_c: tuple
    preb_delay_s: tuple
    preb_v: tuple
    kick_delay_s: tuple
    kick_rbl_c: tuple

    # bitline
    bitline_f: float
    bitline_sensing_f: float
    bitline_low_f: float
    hold_level_v: tuple
    hold_current_a: tuple
    read_level_v: tuple
    read_current_a: tuple
    precharge_gate_v: tuple
    precharge_siemens: tuple

    # reference with the kick replica and 16 latches
    tap_v: tuple
    source_ohm: tuple
    vref_f: tuple
    kick_codes: tuple
    kick_sense_v: dict
    kick_split_v: dict
    kick_residual_v: dict
    split_after_sense_s: dict

    # latch and read-stack mismatch, latch noise
    offset_after0_v: float
    offset_after1_v: float
    offset_sigma_v: float
    noise_v: float
    noise_band_hz: float
    read_current_sigma: float

    @property
    def offset_mean_v(self):
        return (self.offset_after0_v + self.offset_after1_v) / 2

    @property
    def sigma_v(self):
        """Spread of the decision threshold of a random latch: offset and noise."""
        return math.hypot(self.offset_sigma_v, self.noise_v)


# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------

_SCALED = {  # stored name: (field, scale to SI)
    "precharge_ns": ("precharge_s", 1e-9), "wordline_ns": ("wordline_s", 1e-9), "sense_ns": ("sense_s", 1e-9),
    "split_ns": ("split_s", 1e-9), "zeros_sense_ns": ("zeros_sense_s", 1e-9), "zeros_split_ns": ("zeros_split_s", 1e-9),
    "precharge_coupling_fc": ("precharge_coupling_c", 1e-15), "coupling_delay_ns": ("coupling_delay_s", 1e-9),
    "coupling_rbl_fc": ("coupling_rbl_c", 1e-15), "preb_delay_ns": ("preb_delay_s", 1e-9),
    "precharge_us": ("precharge_siemens", 1e-6),
    "kick_delay_ns": ("kick_delay_s", 1e-9), "kick_rbl_fc": ("kick_rbl_c", 1e-15), "bitline_ff": ("bitline_f", 1e-15),
    "bitline_sensing_ff": ("bitline_sensing_f", 1e-15),
    "bitline_low_ff": ("bitline_low_f", 1e-15), "wordline_full_ns": ("wordline_full_s", 1e-9),
    "hold_current_ua": ("hold_current_a", 1e-6), "read_current_ua": ("read_current_a", 1e-6),
    "source_kohm": ("source_ohm", 1e3), "vref_pf": ("vref_f", 1e-12), "kick_sense_mv": ("kick_sense_v", 1e-3),
    "kick_split_mv": ("kick_split_v", 1e-3), "kick_residual_mv": ("kick_residual_v", 1e-3),
    "split_after_sense_ns": ("split_after_sense_s", 1e-9),
    "offset_after0_mv": ("offset_after0_v", 1e-3), "offset_after1_mv": ("offset_after1_v", 1e-3),
    "offset_sigma_mv": ("offset_sigma_v", 1e-3), "noise_mv": ("noise_v", 1e-3),
}


def _finite(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParameterError(f"parameter {name} is not a finite number: {value!r}")
    return value


def _convert(name, value, scale):
    if isinstance(value, list):
        if not value:
            raise ParameterError(f"parameter {name} is an empty list")
        return tuple(_finite(name, item) * scale for item in value)
    if isinstance(value, dict):
        if not value:
            raise ParameterError(f"parameter {name} is empty")
        return {str(key): _finite(name, item) * scale for key, item in value.items()}
    return _finite(name, value) * scale


# Stored names that each port has of its own; port B's stand in the table port_b
PORTS = ("a", "b")
PORT_B = "port_b"
PORT_NAMES = (
    "column_code", "precharge_ns", "wordline_ns", "wordline_full_ns", "sense_ns", "split_ns", "zeros_sense_ns",
    "zeros_split_ns", "precharged_v", "precharge_coupling_fc", "coupling_delay_ns", "coupling_rbl_fc", "preb_delay_ns",
    "preb_v", "kick_delay_ns", "kick_rbl_fc", "bitline_ff", "bitline_sensing_ff", "bitline_low_ff", "hold_level_v",
    "hold_current_ua", "read_level_v", "read_current_ua", "precharge_gate_v", "precharge_us", "tap_v", "source_kohm",
    "vref_pf", "kick_codes", "kick_sense_mv", "kick_split_mv", "kick_residual_mv", "split_after_sense_ns",
)


def _port_values(values, port):
    """The stored table of one port: the shared entries with the port's own."""
    if port == "a":
        return values, {}
    if port != "b":
        raise ParameterError(f"no port {port}")
    own = values.get(PORT_B)
    if not isinstance(own, dict):
        raise ParameterError(f"the parameter file has no table {PORT_B}")
    missing = [name for name in PORT_NAMES if name not in own]
    if missing:
        raise ParameterError(f"the parameter file's {PORT_B} has no {missing[0]}")
    return values | {name: own[name] for name in PORT_NAMES}, {name: f"{PORT_B}.{name}" for name in PORT_NAMES}


def from_dict(values, port="a"):
    """Parameters of one port from the stored form (engineering units).

    Any missing or garbled entry raises ParameterError, port B's too.
    """
    if not isinstance(values, dict):
        raise ParameterError("the parameter file does not hold a table of parameters")
    values, labels = _port_values(values, port)
    targets = {field for field, _ in _SCALED.values()}
    stored = {f.name: (f.name, 1.0) for f in dataclasses.fields(Parameters) if f.name not in targets} | _SCALED
    fields = {}
    for name, (field, scale) in stored.items():
        if name not in values:
            raise ParameterError(f"the parameter file has no {name}")
        value = values[name]
        name = labels.get(name, name)
        if field in ("corner", "column"):
            if not isinstance(value, str):
                raise ParameterError(f"parameter {name} is not text")
            fields[field] = value
        else:
            fields[field] = _convert(name, value, scale)
    parameters = Parameters(**fields)
    for name in ("tap_v", "source_ohm", "vref_f"):
        if len(getattr(parameters, name)) != CODES:
            raise ParameterError(f"parameter {name} has {len(getattr(parameters, name))} entries, not {CODES}")
    for times, values in (("kick_delay_s", "kick_rbl_c"), ("coupling_delay_s", "coupling_rbl_c"),
                          ("preb_delay_s", "preb_v"), ("precharge_gate_v", "precharge_siemens")):
        if len(getattr(parameters, times)) != len(getattr(parameters, values)):
            raise ParameterError(f"the profiles {times} and {values} differ in length")
    if len(parameters.hold_level_v) != len(parameters.hold_current_a) or len(parameters.read_level_v) != len(parameters.read_current_a):
        raise ParameterError("a current curve and its levels differ in length")
    if parameters.bitline_f <= 0 or parameters.vdd <= 0 or parameters.noise_band_hz <= 0:
        raise ParameterError("bitline capacitance, supply and noise band must be positive")
    return parameters


def _read(path):
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"{path}: no such parameter file")
    try:
        return json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ParameterError(f"{path}: not a parameter file ({error})") from None


def load(path, port="a"):
    return from_dict(_read(path), port)


def load_ports(path):
    """Parameters of both ports, as port: Parameters."""
    values = _read(path)
    return {port: from_dict(values, port) for port in PORTS}


# ------------------------------------------------------------------------------
# Bitline of a stored 1
# ------------------------------------------------------------------------------

def hold_current(p, level):
    """Current drawn from a floating bitline that holds a 1: the 15 unselected
    read stacks with their worst data (each stores a 0, so its lower device is
    on and the upper one sees the whole bitline) and the selected stack, less
    what the keeper gives back."""
    return float(np.interp(level, p.hold_level_v, p.hold_current_a))


def precharge_current(p, when, level):
    """Current that the precharge device gives a bitline while PREB rises after the edge."""
    gate = float(np.interp(when, p.preb_delay_s, p.preb_v))
    return float(np.interp(gate, p.precharge_gate_v, p.precharge_siemens)) * (p.vdd - level)


def coupled_before_sense(p, when):
    """Charge coupled into a held bitline from the edge on, up to sense enable."""
    return float(np.interp(min(when, p.sense_s), p.coupling_delay_s, p.coupling_rbl_c))


def rbl_one(p, when):
    """RBL of a stored 1 at an instant after the CLK edge.

    It starts from the precharged level and takes the charge that a held
    bitline takes in the same read up to sense enable (PREB, RWL and the other
    port's bitline coupling in), and then the charge that its own latch draws
    from sense enable on, all on the bitline capacitance, while the keeper and
    the leakage of the other stacks act on it. PREB rises slowly, so the
    precharge device still conducts for most of a nanosecond after the edge
    and pulls back much of what is coupled in early.

    The latch's draw was measured on a bitline held at the supply. As the
    channel of its input device forms, the device adds its gate capacitance
    to the bitline (up to the capacitance measured with SAE high), and on a
    floating bitline that has fallen it draws that much less charge.
    """
    level, now, charge = p.precharged_v, 0.0, coupled_before_sense(p, 0.0)
    final = max(p.kick_rbl_c) if max(p.kick_rbl_c) > 0 else 1.0
    steps = int(math.ceil(when / TIME_STEP))
    for _ in range(steps):
        later = min(when, now + TIME_STEP)
        charge -= hold_current(p, level) * (later - now)
        charge += precharge_current(p, now, level) * (later - now)
        charge += coupled_before_sense(p, later) - coupled_before_sense(p, now)
        drawn = float(np.interp(later - p.sense_s, p.kick_delay_s, p.kick_rbl_c, left=0.0))
        channel = (p.bitline_sensing_f - p.bitline_f) * min(1.0, max(0.0, drawn / final))
        level = (p.bitline_f * p.precharged_v + charge - drawn + channel * p.vdd) / (p.bitline_f + channel)
        now = later
    return level


# ------------------------------------------------------------------------------
# Bitline of a stored 0
# ------------------------------------------------------------------------------

def read_current(p, level, strength=1.0):
    """Current of the selected read stack (with the keeper and the other stacks) at a bitline level."""
    return strength * float(np.interp(level, p.read_level_v, p.read_current_a))


def bitline_capacitance(p, level):
    """Capacitance of the bitline of a 0, from the low end of its fall to the precharged level."""
    low = 0.05 * p.vdd
    return float(np.interp(level, [low, p.vdd], [p.bitline_low_f, p.bitline_f]))


def rbl_zero(p, when, strength=1.0):
    """RBL of a stored 0: the precharge coupling, then the read-stack current
    into the bitline capacitance. The stack comes on as RWL rises, taken as a
    current growing in proportion from RWL at half supply to RWL at 90 %."""
    level, now = p.precharged_v, 0.0
    rise = max(p.wordline_full_s - p.wordline_s, TIME_STEP)
    steps = int(math.ceil(when / TIME_STEP))
    for _ in range(steps):
        later = min(when, now + TIME_STEP)
        if now < p.precharge_s <= later:
            level += p.precharge_coupling_c / p.bitline_f
        if later > p.wordline_s:
            on = min(1.0, (later - p.wordline_s) / rise)
            drawn = on * read_current(p, level, strength) * (later - max(now, p.wordline_s))
            level = max(level - drawn / bitline_capacitance(p, level), 0.0)
        now = later
    return level


def weakest_strength(p, stacks=STACKS):
    """Strength of the weakest of the read stacks, at the median of its distribution."""
    quantile = 1 - 0.5 ** (1 / stacks)
    return max(0.0, 1 - normal_quantile_above(quantile) * p.read_current_sigma)


# ------------------------------------------------------------------------------
# Reference
# ------------------------------------------------------------------------------

def tap(p, code):
    """VREF settled at a code: the ladder tap as loaded by its switch and the latch inputs."""
    return p.tap_v[code]


def ideal_tap(vdd, code):
    return (BOTTOM_UNITS + code) * vdd / LADDER_UNITS


def settle_residual(p, code, previous, wait):
    """What is left of a code step after wait, on the source resistance and decoupling of the new code."""
    tau = p.source_ohm[code] * p.vref_f[code]
    return (tap(p, previous) - tap(p, code)) * math.exp(-wait / tau)


def _by_code(p, table, key, code):
    """A kick figure of the reference block, interpolated in code between the measured codes."""
    codes = sorted(int(code) for code in p.kick_codes)
    values = [table[key.format(code=measured)] for measured in codes]
    return float(np.interp(code, codes, values))


def kick(p, code, pattern, instant, side):
    """VREF kick at an instant of a read of a stored value, for a data pattern.

    The kick is what the 16 latches draw from VREF at sense enable, less what
    the kick replica gives back, on the decoupling and the source resistance.
    It is taken from the reference block at its own sense and split instants,
    for the calibration words (16 latches alike) and the checkerboard (mixed).
    """
    if pattern not in PATTERNS:
        raise ValueError(f"unknown data pattern {pattern}")
    if instant == "sense":
        return _by_code(p, p.kick_sense_v, pattern + "_{code}", code)
    return _by_code(p, p.kick_split_v, pattern + "_" + side + "_{code}", code)


def residual(p, code, pattern):
    """What the read before leaves on VREF when a read of a pattern starts.

    Reads come every 10 ns and VREF recovers from a kick with a time constant
    of 10 ns to 15 ns, so a read starts from where the last one left it. The
    reference block reads the patterns in the order of the trim probe.
    """
    if pattern not in PATTERNS:
        raise ValueError(f"unknown data pattern {pattern}")
    return _by_code(p, p.kick_residual_v, pattern + "_{code}", code)


def vref(p, code, pattern, instant, side, step=None, wait=None):
    level = tap(p, code) + residual(p, code, pattern) + kick(p, code, pattern, instant, side)
    if step is not None:
        level += settle_residual(p, code, step, wait)
    return level


# ------------------------------------------------------------------------------
# Margin
# ------------------------------------------------------------------------------

def split_instant(p, difference):
    """Split instant of a read whose latch sees a given input difference at sense.

    The latch regenerates from the difference it has built up, so the delay
    from sense to split grows with the log of the inverse difference. The
    slope comes from the reference block's splits at the lowest and highest
    measured codes, the instant at the column's own code from the column block.
    """
    codes = sorted(int(code) for code in p.kick_codes)
    base = _column_difference(p)
    if len(codes) < 2 or difference <= 0:
        return p.split_s if difference > 0 else math.inf
    low, high = codes[0], codes[-1]
    delay_low = p.split_after_sense_s[f"ones_one_{low}"]
    delay_high = p.split_after_sense_s[f"ones_one_{high}"]
    spread = math.log((p.vdd - tap(p, low)) / (p.vdd - tap(p, high)))
    slope = (delay_high - delay_low) / spread if spread > 0 else 0.0
    return p.split_s + slope * math.log(base / difference)


def _column_difference(p):
    return rbl_one(p, p.sense_s) - vref(p, int(p.column_code), "ones", "sense", "one")


@dataclasses.dataclass(frozen=True)
class Margins:
    """Signed margins in volts of one code and data pattern at both instants."""

    ones_sense: float
    ones_split: float
    zeros_sense: float
    zeros_split: float
    rbl_one: tuple
    rbl_zero: tuple
    vref_one: tuple
    vref_zero: tuple

    @property
    def ones(self):
        return min(self.ones_sense, self.ones_split)

    @property
    def zeros(self):
        return min(self.zeros_sense, self.zeros_split)

    @property
    def worst(self):
        return min(self.ones, self.zeros)

    @property
    def ones_decision(self):
        return (self.ones_sense + self.ones_split) / 2

    @property
    def zeros_decision(self):
        return (self.zeros_sense + self.zeros_split) / 2


def margins(p, code, pattern="ones", strength=1.0):
    """Margins of a read of a 1 and of a 0 at a code.

    The calibration words are read with all 16 latches alike, so the 1 sees the
    kick of the ones pattern and the 0 that of the zeros pattern. In the
    checkerboard both see the mixed kick.
    """
    one_pattern = "ones" if pattern in ("ones", "zeros") else "checker"
    zero_pattern = "zeros" if pattern in ("ones", "zeros") else "checker"
    vref_one_sense = vref(p, code, one_pattern, "sense", "one")
    rbl_one_sense = rbl_one(p, p.sense_s)
    split = split_instant(p, rbl_one_sense - vref_one_sense)
    if not math.isfinite(split):
        split = p.sense_s + max(p.kick_delay_s)
    vref_one_split = vref(p, code, one_pattern, "split", "one")
    rbl_one_split = rbl_one(p, split)
    vref_zero_sense = vref(p, code, zero_pattern, "sense", "zero")
    vref_zero_split = vref(p, code, zero_pattern, "split", "zero")
    rbl_zero_sense = rbl_zero(p, p.zeros_sense_s, strength)
    rbl_zero_split = rbl_zero(p, p.zeros_split_s, strength)
    return Margins(ones_sense=rbl_one_sense - vref_one_sense, ones_split=rbl_one_split - vref_one_split,
                   zeros_sense=vref_zero_sense - rbl_zero_sense, zeros_split=vref_zero_split - rbl_zero_split,
                   rbl_one=(rbl_one_sense, rbl_one_split), rbl_zero=(rbl_zero_sense, rbl_zero_split),
                   vref_one=(vref_one_sense, vref_one_split), vref_zero=(vref_zero_sense, vref_zero_split))


# ------------------------------------------------------------------------------
# Window and calibrated code
# ------------------------------------------------------------------------------

def passes(p, code, offset_after0=None, offset_after1=None):
    """(ones word reads, zeros word reads) at a code.

    In the calibration sweep the ones word is read after the zeros word of the
    last code, so its latch holds a 0 and its threshold is the offset after a
    0, and the zeros word follows the ones word. The latch integrates its input
    difference from the sense instant until it splits, and its own kick pulls
    RBL down meanwhile, so a word reads when the mean of its margins at the two
    instants clears that threshold.
    """
    after0 = p.offset_after0_v if offset_after0 is None else offset_after0
    after1 = p.offset_after1_v if offset_after1 is None else offset_after1
    found = margins(p, code)
    return found.ones_decision > after0, found.zeros_decision > -after1


def window(ones_pass, zeros_pass):
    """Longest run of codes where both words read (lowest on a tie) as (low, high), or None.

    The ones edge is the highest code where the ones word still reads, the
    zeros edge the lowest where the zeros word reads.
    """
    return longest_run([ones and zeros for ones, zeros in zip(ones_pass, zeros_pass)])


def midpoint(found):
    low, high = found
    return (low + high) // 2


def calibrate(*ports):
    """Window and chosen code of the start-up calibration over the given ports, or None when no code passes.

    A code passes when both words read on every port, as the start-up FSM
    compares Q and BQ.
    """
    if not ports:
        raise ValueError("no port to calibrate")
    results = [[passes(p, code) for code in range(CODES)] for p in ports]
    ones = [all(result[code][0] for result in results) for code in range(CODES)]
    zeros = [all(result[code][1] for result in results) for code in range(CODES)]
    found = window(ones, zeros)
    return found, (midpoint(found) if found else None)


# ------------------------------------------------------------------------------
# Error rate
# ------------------------------------------------------------------------------

def log_normal_tail(z):
    """Natural log of the probability that a standard normal variable exceeds z.

    Far out in the tail erfc underflows, so the asymptotic series takes over.
    """
    if z < 25:
        return math.log(0.5 * math.erfc(z / math.sqrt(2)))
    series = 1 - 1 / z**2 + 3 / z**4 - 15 / z**6
    return -z * z / 2 - math.log(z * math.sqrt(2 * math.pi)) + math.log(series)


def normal_quantile_above(probability):
    """The z that a standard normal variable exceeds with the given probability."""
    if not 0 < probability < 1:
        raise ValueError("a tail probability lies between 0 and 1")
    low, high = -40.0, 40.0
    for _ in range(200):
        middle = (low + high) / 2
        if log_normal_tail(middle) > math.log(probability):
            low = middle
        else:
            high = middle
    return (low + high) / 2


def read_error_log10(ones_margin, zeros_margin, offset_after0, offset_after1, sigma):
    """log10 of the probability that one read of a random column fails.

    A 1 fails when the latch threshold (offset after a 0, spread by offset
    mismatch and noise) lies above its margin, a 0 when the threshold after a 1
    lies below minus its margin.
    """
    if sigma <= 0:
        raise ValueError("the threshold spread must be positive")
    ones = log_normal_tail((ones_margin - offset_after0) / sigma)
    zeros = log_normal_tail((zeros_margin + offset_after1) / sigma)
    return float(np.logaddexp(ones, zeros) / math.log(10))
