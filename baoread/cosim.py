# ------------------------------------------------------------------------------
# cosim.py    Start-up FSM inside the macro transient
# ------------------------------------------------------------------------------
"""The start-up FSM runs in the ngspice transient through d_cosim, compiled
by Verilator (ngspice vlnggen). Its clock is the macro's CLK pin and it reads
the macro's Q pins, both through ADC bridges at half supply. Its outputs reach
the macro pins through DAC bridges and kit buffers, and the user port is
driven from the bench. The d_cosim output delay is set for each corner from a
short run of the pin drivers, so that the FSM's outputs move 0.2 ns after the
CLK edge at the macro pins."""

import re
import subprocess
from pathlib import Path

from . import run, stimulus

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "benches" / "cosim" / "baoread_cal_cosim.v", ROOT / "rtl" / "baoread_cal.sv"]

# FSM timing after reset is released between edges 0 and 1
RESET_RELEASE = stimulus.FIRST_EDGE + stimulus.PERIOD / 2
READY_EDGE = 55
FIRST_USER_CAPTURE = READY_EDGE + 1

# Bit order of the wrapper's vectors, least significant first
USER_PINS = ["a0", "a1", "a2", "a3", "en", "we"] + [f"d{bit}" for bit in range(stimulus.COLUMNS)] \
    + ["ba0", "ba1", "ba2", "ba3", "ben"]
FSM_INPUTS = {"pins_in": ["clkd", "rstd"] + [f"u{pin}d" for pin in USER_PINS],
              "q_in": [f"q{bit}d" for bit in range(stimulus.COLUMNS)],
              "bq_in": [f"bq{bit}d" for bit in range(stimulus.COLUMNS)]}
PORT_A_PINS = USER_PINS[:-5] + [f"ref{bit}" for bit in range(4)]
PORT_B_PINS = USER_PINS[-5:]
FSM_OUTPUTS = {"pins_out": PORT_A_PINS + ["ready", "calfail"], "port_b_out": PORT_B_PINS}
MACRO_PINS = PORT_A_PINS + PORT_B_PINS

# DAC edges, and the estimated pin loads of the delay run (the stacked input
# inverter of a latch, and CLK's 40 um of wire and first stage)
DAC_EDGE = 100e-12
PIN_LOAD = "4f"
CLK_LOAD = "25f"


# ngspice cuts trtol from 7 to 1 for the whole circuit once an XSPICE device is
# in it, which nearly doubles the time points of the macro. The bridges and
# d_cosim set their own breakpoints, so the macro keeps the time-step control of
# the other benches.
XSPICE_SETTINGS = ["set xtrtol=7"]


class CosimError(run.SimulationError):
    pass


def _ports(header, vectors):
    """Port names in the order the shim takes them, checked against the wrapper's vectors."""
    ports = re.findall(r"VL_DATA\(\w*,(\w+),(\d+),0\)", header.read_text())
    if sorted(name for name, _ in ports) != sorted(vectors) or \
            any(int(msb) + 1 != len(vectors[name]) for name, msb in ports):
        raise CosimError(f"{header} does not hold the wrapper's ports as built")
    return [name for name, _ in ports]


def build(place):
    """Compiles the FSM and its wrapper with Verilator into a d_cosim library in place.

    Returns the library and the orders in which the shim takes the input and
    the output vectors. Verilator groups ports by width before declaration
    order, and d_cosim numbers bits through them in that order.
    """
    library = place / "baoread_cal_cosim.so"
    done = subprocess.run(["ngspice", "vlnggen", "--", "--top-module", "baoread_cal_cosim", *map(str, SOURCES)],
                          cwd=place, capture_output=True, text=True)
    (place / "vlnggen.log").write_text(done.stdout + done.stderr)
    objects = place / "baoread_cal_cosim_obj_dir"
    headers = objects / "inputs.h", objects / "outputs.h"
    if done.returncode != 0 or not library.is_file() or not all(header.is_file() for header in headers):
        raise CosimError(f"vlnggen did not build {library.name}; see {place / 'vlnggen.log'}")
    return library, (_ports(headers[0], FSM_INPUTS), _ports(headers[1], FSM_OUTPUTS))


def driver_delays(place, vdd):
    """50 % delays of the kit buffers that drive a data pin and the CLK pin, from a 100 ps ramp."""
    half = vdd / 2
    deck = "\n".join([
        "baoread pin driver delays",
        f".include {run.environment('SIGNOFF_HEADER')}",
        f".include {run.environment('SIGNOFF_NETLIST')}",
        "vdrv vdrv 0 {vdd}",
        "vin in 0 pwl(0 0 1n 0 1.1n {vdd} 4n {vdd} 4.1n 0)",
        "xdata in 0 0 vdrv vdrv data sky130_fd_sc_hd__buf_2",
        f"cdata data 0 {PIN_LOAD}",
        "xclk in 0 0 vdrv vdrv clk sky130_fd_sc_hd__buf_4",
        f"cclk clk 0 {CLK_LOAD}",
        ".control",
        "set num_threads=1",
        "tran 2p 7n",
        *[f"meas tran {name}_{edge} trig v(in) val={half} {edge}=1 targ v({name}) val={half} {edge}=1"
          for name in ("data", "clk") for edge in ("rise", "fall")],
        "print data_rise data_fall clk_rise clk_fall",
        ".endc",
        ".end",
        ""])
    (place / "drivers.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "drivers.sp"], cwd=place, capture_output=True, text=True)
    (place / "drivers.log").write_text(done.stdout + done.stderr)
    values = {}
    for line in done.stdout.splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=" and words[0] in ("data_rise", "data_fall", "clk_rise", "clk_fall"):
            values[words[0]] = float(words[2])
    if done.returncode != 0 or len(values) != 4 or run.ERRORS.search(done.stdout + done.stderr):
        raise CosimError(f"the pin driver run failed; see {place / 'drivers.log'}")
    return values


def output_timing(delays):
    """The d_cosim delay and the lead of the user port.

    The delay puts the earlier edge of an FSM output at the pin 0.2 ns after
    CLK at the pin. The lead is how much earlier than at the macro pins the
    user port must move, because the FSM and a pin driver lie between it and
    the pins while CLK passes its own driver.
    """
    fastest = min(delays["data_rise"], delays["data_fall"])
    delay = max(stimulus.HOLD - DAC_EDGE / 2 - fastest, 1e-12)
    return delay, delay + DAC_EDGE / 2 + fastest - delays["clk_rise"]


# ------------------------------------------------------------------------------
# Deck text
# ------------------------------------------------------------------------------

def _vector(names):
    # d_cosim takes the most significant bit of each port first
    return " ".join(reversed(names))


def _user_sources(commands, lead):
    """The user port as seen by the FSM. Every pin moves lead earlier than it
    must at the macro, because the FSM and its pin driver lie between. The
    port idles until the command launched at READY."""
    stop = stimulus.stop_time(commands)
    lines = []
    for pin in USER_PINS:
        levels = [command.pins()[pin] for command in commands]
        points, value = stimulus.pin_points(levels, None, True, False, READY_EDGE + 1)
        points = [(max(time - lead, 0.0), level) for time, level in points] + [(stop, stimulus.level(value))]
        lines.append(f"vu{pin:<7s} u{pin} 0 {stimulus.pwl(points)}")
    return lines


def fsm_deck(title, user_commands, library, order, delay, lead, waveform_file, ripple=False):
    """The whole macro with the FSM between the user port and the macro pins."""
    vdd = "{vdd}"
    lines = [
        title,
        f".include {run.environment('SIGNOFF_HEADER')}",
        f".include {run.environment('SIGNOFF_NETLIST')}",
        f".include {ROOT / 'netlist' / 'baoread.sp'}",
        run.PATTERN_OPTIONS,
        "",
        stimulus.supply(ripple),
        "",
        "* clock through a kit buffer, reset, and the user port",
        f"vdrv      vdrv 0 {vdd}",
        f"vclk      clks 0 pulse(0 {vdd} {(stimulus.FIRST_EDGE - stimulus.EDGE_TIME / 2) * 1e9:.4f}n "
        f"{stimulus.EDGE_TIME * 1e9:g}n {stimulus.EDGE_TIME * 1e9:g}n "
        f"{(stimulus.PERIOD / 2 - stimulus.EDGE_TIME) * 1e9:.4f}n {stimulus.PERIOD * 1e9:g}n)",
        "xdrvclk   clks 0 0 vdrv vdrv clk sky130_fd_sc_hd__buf_4",
        f"vrst      rst 0 pwl(0 0 {RESET_RELEASE * 1e9:.4f}n 0 {(RESET_RELEASE + stimulus.EDGE_TIME) * 1e9:.4f}n {vdd})",
        *_user_sources(user_commands, lead),
        "",
        "* bridges into the FSM at half supply",
        ".model halfway adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p",
        "abclk     [clk rst] [clkd rstd] halfway",
        f"abuser    [{' '.join('u' + pin for pin in USER_PINS)}] [{' '.join(f'u{pin}d' for pin in USER_PINS)}] halfway",
        *[f"ab{output:<8s}[{' '.join(f'{output}{bit}' for bit in range(stimulus.COLUMNS))}] "
          f"[{' '.join(f'{output}{bit}d' for bit in range(stimulus.COLUMNS))}] halfway" for output in ("q", "bq")],
        "",
        "* start-up FSM",
        f".model calibration d_cosim simulation=\"{library}\" delay={delay:.4g}",
        f"acal      [{' '.join(_vector(FSM_INPUTS[port]) for port in order[0])}] "
        f"[{' '.join(_vector(['f' + name for name in FSM_OUTPUTS[port]]) for port in order[1])}] calibration",
        "",
        "* FSM outputs to the macro pins through kit buffers",
        f".model rails dac_bridge out_low=0 out_high={vdd} out_undef={{vdd/2}} t_rise={DAC_EDGE:.4g} t_fall={DAC_EDGE:.4g}",
        f"about     [{' '.join('f' + name for name in MACRO_PINS + ['ready', 'calfail'])}] "
        f"[{' '.join('g' + name for name in MACRO_PINS + ['ready', 'calfail'])}] rails",
        *[f"xdrv{pin:<6s} g{pin} 0 0 vdrv vdrv {pin} sky130_fd_sc_hd__buf_2" for pin in MACRO_PINS],
        "xdrvready gready 0 0 vdrv vdrv ready sky130_fd_sc_hd__buf_2",
        "xdrvfail  gcalfail 0 0 vdrv vdrv calfail sky130_fd_sc_hd__buf_2",
        "cready    ready 0 10f",
        "cfail     calfail 0 10f",
        "",
        stimulus.macro_instance(),
        "",
        stimulus.transient(user_commands, waveform_file, [f"v({pin})" for pin in MACRO_PINS] + ["v(ready)", "v(calfail)"],
                           settings=XSPICE_SETTINGS),
        ".end",
        ""]
    text = "\n".join(lines)
    return run.flatten_probes(text) if run.extracted_column(run.environment("SIGNOFF_NETLIST")) else text
