# ------------------------------------------------------------------------------
# run.py    Macro transients for the command benches
# ------------------------------------------------------------------------------
"""Writes a deck around the macro, runs ngspice on it in the signoff run folder,
and hands back its waveforms. Any ngspice error ends the bench with an error."""

import os
import re
import subprocess
from pathlib import Path

from . import margin, stimulus

ROOT = Path(__file__).resolve().parents[1]
ERRORS = re.compile(r"(?im)^(error\b.*|.*\bfailed\b.*|.*singular matrix.*|.*timestep too small.*)$")

# Simulator options
# The pattern, calibrated, ripple and mismatch transients, which count bit
# errors and read margins of hundreds of mV, run at reltol 2e-3. That takes
# about a quarter off their CPU. Access, power and the model's own transient
# keep the default 1e-3.
OPTIONS = ".option bypass=1 klu"
PATTERN_OPTIONS = ".option bypass=1 klu reltol=2e-3"


class SimulationError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SimulationError(f"{name} is not set; run this bench through signoff")
    return value


def folder():
    return Path(environment("SIGNOFF_DIR"))


def extracted_column(netlist):
    """True when the column in the signoff netlist is the flat extraction of its layout."""
    text = Path(netlist).read_text(errors="replace").lower()
    body = re.search(r"(?ms)^\.subckt\s+baoread_column\b(.*?)^\.ends", text)
    if body is None:
        raise SimulationError(f"{netlist} holds no baoread_column")
    return re.search(r"(?m)^x\S*\s.*\bbaoread_senseamp\s*$", body[1]) is None


def flatten_probes(text):
    """xdut.xcolumn3.xsense.outp of the schematic is xdut.xcolumn3.xsense_outp once the column is extracted."""
    return re.sub(r"(xcolumn\d+\.)((?:x\w+\.)+)", lambda match: match[1] + match[2].replace(".", "_"), text)


def fine_steps(windows, step):
    """A source whose corners force a time point every step inside each window.

    The transient keeps its 1 ns largest step elsewhere, so a delay read inside
    a window costs only the points of that window.
    """
    points = []
    for start, stop in windows:
        count = int(round((stop - start) / step))
        points += [(start + k * step, k % 2) for k in range(count + 1)]
    if not points:
        return ""
    corners = " ".join(f"{time * 1e9:.4f}n {value}m" for time, value in points)
    return "\n".join(["* time points where delays are read", f"vfine fine 0 pwl(0 0 {corners})", "rfine fine 0 1meg"])


def deck(title, commands, waveform_file, ripple=False, offset=None, fine="", options=OPTIONS, fixed=(), run=True,
         preload=None, high=None, also_saved=()):
    """A transient of the macro under the given commands, on the signoff header and netlist.

    Inputs move at the setup and hold limits, or offset after each edge where
    an offset is given. Pins in fixed are DC sources, and without run the deck
    only loads the circuit for a session. Words in preload start in the array.
    CLK is high for half the period unless a high time is given.
    """
    text = "\n".join([
        title,
        f".include {environment('SIGNOFF_HEADER')}",
        f".include {environment('SIGNOFF_NETLIST')}",
        f".include {ROOT / 'netlist' / 'baoread.sp'}",
        options,
        "",
        stimulus.supply(ripple),
        "",
        stimulus.sources(commands, offset, timing_limits=offset is None, fixed=fixed, high=high),
        "",
        stimulus.macro_instance(),
        "",
        fine,
        "",
        stimulus.initial_words(preload) if preload else "",
        "",
        stimulus.transient(commands, waveform_file, also_saved, run=run),
        ".end",
        "",
    ])
    return flatten_probes(text) if extracted_column(environment("SIGNOFF_NETLIST")) else text


def simulate(name, title, commands, ripple=False, offset=None, fine="", options=OPTIONS, preload=None, high=None,
             also_saved=()):
    """Runs one transient and returns its waveforms and CPU seconds."""
    place = folder()
    (place / f"{name}.sp").write_text(deck(title, commands, f"{name}.txt", ripple, offset, fine, options,
                                           preload=preload, high=high, also_saved=also_saved))
    return simulate_deck(place, name)


def simulate_deck(place, name):
    """Runs name.sp in place, which writes name.txt, and returns its waveforms and CPU seconds."""
    code, output, cpu = ngspice(place, f"{name}.sp", f"{name}.log")
    found = ERRORS.findall(output)
    if code != 0 or found:
        raise SimulationError(f"ngspice failed on {name}.sp: {(found or ['exit code %d' % code])[0]}")
    return margin.load(place / f"{name}.txt"), cpu


def ngspice(place, deck, log):
    """Runs ngspice in batch mode on deck in place and writes what it printed
    to log. Returns its exit code, that text and its own CPU seconds.

    The CPU is taken from the one child's resource usage, so runs in other
    threads of the bench are not counted with it.
    """
    place = Path(place)
    with open(place / log, "w") as out, open(place / f"{log}.err", "w") as err:
        child = subprocess.Popen(["ngspice", "-b", deck], cwd=place, stdout=out, stderr=err)
        _, status, usage = os.wait4(child.pid, 0)
    child.returncode = os.waitstatus_to_exitcode(status)
    output = (place / log).read_text(errors="replace") + (place / f"{log}.err").read_text(errors="replace")
    (place / log).write_text(output)
    (place / f"{log}.err").unlink()
    return child.returncode, output, usage.ru_utime + usage.ru_stime


def children_cpu(begun, ended):
    """CPU seconds of the child processes that ended between two os.times() readings."""
    return (ended.children_user + ended.children_system) - (begun.children_user + begun.children_system)


class Session:
    """One ngspice process in pipe mode. The circuit is parsed once and keeps
    its mismatch sample while sources are altered between transients, which
    saves the half minute that the kit's binned models take to expand."""

    DONE = "baoread_session_done"

    def __init__(self, name, text, place, flatten=False):
        self.place, self.name, self.flatten = Path(place), name, flatten
        (self.place / f"{name}.sp").write_text(text)
        self.log = open(self.place / f"{name}.log", "w")
        self.begun = os.times()
        self.process = subprocess.Popen(["ngspice", "-p", f"{name}.sp"], cwd=self.place, text=True,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.send([])

    def send(self, lines):
        """Sends control lines and returns what ngspice printed for them."""
        text = "\n".join([*lines, f"echo {self.DONE}"]) + "\n"
        try:
            self.process.stdin.write(flatten_probes(text) if self.flatten else text)
            self.process.stdin.flush()
        except BrokenPipeError:
            raise SimulationError(f"ngspice of {self.name} has ended; see {self.name}.log") from None
        printed = []
        for line in self.process.stdout:
            if line.strip() == self.DONE:
                break
            printed.append(line)
        else:
            self.log.write("".join(printed))
            raise SimulationError(f"ngspice of {self.name} ended early; see {self.name}.log")
        text = "".join(printed)
        self.log.write(text)
        self.log.flush()
        if found := ERRORS.findall(text):
            raise SimulationError(f"ngspice failed in {self.name}: {found[0]}")
        return text

    def kill(self):
        """Ends ngspice at once, after an error."""
        self.process.kill()
        self.process.wait()
        for stream in (self.process.stdin, self.process.stdout, self.log):
            try:
                stream.close()
            except (BrokenPipeError, OSError):
                pass

    def close(self):
        """Ends ngspice and returns its CPU seconds."""
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except BrokenPipeError:
                pass
        rest = self.process.stdout.read()
        self.process.stdout.close()
        code = self.process.wait()
        self.log.write(rest)
        self.log.close()
        ended = os.times()
        if code != 0:
            raise SimulationError(f"ngspice of {self.name} exited with code {code}")
        return children_cpu(self.begun, ended)
