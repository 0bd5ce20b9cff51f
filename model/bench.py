# ------------------------------------------------------------------------------
# bench.py    Model against transistors at the calibrated code
# ------------------------------------------------------------------------------
"""The model bench of the sign-off.

Runs the block simulations of the corner, writes their parameters to
parameters.json in the run folder, and computes from that file alone the
window, the calibrated code and the margins of both ports. A worst-data probe
of the whole macro at that code then gives the transistor margins of both
ports at the same two instants. It writes and reads the two calibration words,
and the other 14 words start in the array as the worst-data fill.

With --blocks-only the bench stops before the probe and prints the model's
figures alone.
"""

import json
import sys

from baoread import margin, run, stimulus
from . import blocks, read

PARAMETER_FILE = "parameters.json"

# A new code reaches the ladder while CLK is low and has about 16 ns before
# the next sense enable
CODE_STEP_WAIT = 16e-9

SIGNALS = {"a": margin.PORT_A, "b": margin.PORT_B}

# The ones margin is compared at both sampling instants, on each port
INSTANTS = ("sense", "split")
UNITS = ("mv", "v", "kohm", "pf")


KICK_SIDES = (("ones", "one"), ("zeros", "zero"), ("checker", "one"), ("checker", "zero"))


def kicks(p, code):
    return [read.kick(p, code, pattern, instant, side) for pattern, side in KICK_SIDES for instant in ("sense", "split")]


def port_figures(p, code):
    """Figures of one port's model at a code, as name: value.

    The kick budget holds at every code that the calibration sweeps, so
    kick_any_code_mv is the largest kick over the codes that the reference
    block measured, whatever the calibrated code.
    """
    at_code = read.margins(p, code)
    weakest = read.margins(p, code, strength=read.weakest_strength(p))
    sides = kicks(p, code)
    return at_code, {
        "model_margin_mv": at_code.worst * 1e3,
        "model_ones_margin_mv": at_code.ones * 1e3,
        "model_zeros_margin_mv": at_code.zeros * 1e3,
        "model_ones_sense_mv": at_code.ones_sense * 1e3,
        "model_ones_split_mv": at_code.ones_split * 1e3,
        "model_rbl_one_sense_v": at_code.rbl_one[0],
        "model_rbl_one_split_v": at_code.rbl_one[1],
        "model_rbl_zero_sense_mv": at_code.rbl_zero[0] * 1e3,
        "model_zeros_margin_weakest_mv": weakest.zeros * 1e3,
        "model_rbl_zero_weakest_mv": max(weakest.rbl_zero) * 1e3,
        "kick_mv": max(abs(value) for value in sides) * 1e3,
        "kick_any_code_mv": max(abs(value) for measured in p.kick_codes for value in kicks(p, int(measured))) * 1e3,
        "kick_sense_mv": max(abs(read.kick(p, code, pattern, "sense", "one")) for pattern in read.PATTERNS) * 1e3,
        "kick_ones_split_mv": read.kick(p, code, "ones", "split", "one") * 1e3,
        "kick_checker_split_mv": read.kick(p, code, "checker", "split", "one") * 1e3,
        "vref_source_kohm": p.source_ohm[code] / 1e3,
        "vref_pf": p.vref_f[code] * 1e12,
        "code_step_residual_mv": read.settle_residual(p, code, max(code - 1, 0), CODE_STEP_WAIT) * 1e3,
    }


def model_figures(ports):
    """Figures of the model at its calibrated code, as name: value.

    Each port's figures carry its letter (model_margin_b_mv). The plain names
    hold the figures of the port with the lesser margin, but the kicks are the
    largest over both reference nodes.
    """
    found, code = read.calibrate(*ports.values())
    if found is None:
        raise read.ParameterError("the model finds no code at which both calibration words read on both ports")
    low, high = found
    own = {port: port_figures(p, code) for port, p in ports.items()}
    worse = min(own, key=lambda port: own[port][0].worst)
    figures = {
        "model_code": code,
        "model_window_low_code": low,
        "model_window_high_code": high,
        "model_window_codes": high - low + 1,
    }
    figures |= own[worse][1]
    for name in ("kick_mv", "kick_any_code_mv", "kick_sense_mv"):
        figures[name] = max(own[port][1][name] for port in ports)
    for port in ports:
        figures |= {port_name(name, port): value for name, value in own[port][1].items()}

    p = ports[worse]
    at_code = own[worse][0]
    figures |= {
        "offset_mean_mv": p.offset_mean_v * 1e3,
        "offset_sigma_mv": p.offset_sigma_v * 1e3,
        "offset_after0_mv": p.offset_after0_v * 1e3,
        "offset_after1_mv": p.offset_after1_v * 1e3,
        "noise_estimate_mv": p.noise_v * 1e3,
        "read_error_log10": read.read_error_log10(at_code.ones, at_code.zeros, p.offset_after0_v, p.offset_after1_v,
                                                  p.sigma_v),
    }
    return code, figures


def port_name(name, port):
    """model_margin_mv of port B is model_margin_b_mv, transistor_bit_errors is transistor_bit_errors_b."""
    stem, unit = name.rsplit("_", 1)
    return f"{stem}_{port}_{unit}" if unit in UNITS else f"{name}_{port}"


def main():
    blocks_only = sys.argv[1:] == ["--blocks-only"]
    if sys.argv[1:] and not blocks_only:
        sys.exit(f"model: unknown arguments {' '.join(sys.argv[1:])}")
    try:
        folder = run.folder()
        corner = run.environment("SIGNOFF_CORNER")
        vdd = float(run.environment("SIGNOFF_VDD"))
        found = blocks.Blocks(run.environment("SIGNOFF_HEADER"), run.environment("SIGNOFF_NETLIST"), folder, vdd)
        table = blocks.measure(found, corner)
        (folder / PARAMETER_FILE).write_text(json.dumps(table, indent=1) + "\n")

        ports = read.load_ports(folder / PARAMETER_FILE)
        code, figures = model_figures(ports)
        if blocks_only:
            figures |= {"cpu_seconds": found.cpu, "block_cpu_seconds": found.cpu}
            show(figures)
            return

        commands = stimulus.trim_probe(code)
        waves, macro_cpu = run.simulate("macro", f"baoread worst-data probe at the model's code {code}", commands,
                                        preload=stimulus.worst_data_fill())
        results = {port: margin.measure(waves, stimulus.schedule(commands, port)[0], signals)
                   for port, signals in SIGNALS.items()}
    except (blocks.BlockError, blocks.netlists.NetlistError, read.ParameterError, run.SimulationError,
            margin.WaveformError, ValueError) as error:
        sys.exit(f"model: {error}")

    for port, result in results.items():
        ones, zeros = result.side(True), result.side(False)
        if ones is None or zeros is None:
            sys.exit(f"model: the worst-data probe reads no 1 or no 0 on port {port.upper()}")
        figures |= {
            port_name("transistor_margin_mv", port): result.margin_mv,
            port_name("transistor_ones_margin_mv", port): ones[0],
            port_name("transistor_zeros_margin_mv", port): zeros[0],
            port_name("transistor_ones_sense_mv", port): float(result.sense_mv[result.ones].min()),
            port_name("transistor_ones_split_mv", port): float(result.split_mv[result.ones].min()),
            port_name("transistor_bit_errors", port): result.bit_errors,
        }
        figures[port_name("margin_error_mv", port)] = abs(figures[port_name("model_margin_mv", port)]
                                                          - result.margin_mv)
        for instant in INSTANTS:
            figures[port_name(f"{instant}_error_mv", port)] = abs(figures[port_name(f"model_ones_{instant}_mv", port)]
                                                                  - figures[port_name(f"transistor_ones_{instant}_mv", port)])
    worst = min(results.values(), key=lambda result: result.margin_mv)
    figures |= {
        "transistor_margin_mv": worst.margin_mv,
        "transistor_ones_margin_mv": min(result.side(True)[0] for result in results.values()),
        "transistor_zeros_margin_mv": min(result.side(False)[0] for result in results.values()),
        "transistor_bit_errors": sum(result.bit_errors for result in results.values()),
        "worst_data_margin_mv": worst.margin_mv,
    }
    figures["margin_error_mv"] = abs(figures["model_margin_mv"] - figures["transistor_margin_mv"])
    for instant in INSTANTS:
        figures[f"{instant}_error_mv"] = max(figures[port_name(f"{instant}_error_mv", port)] for port in results)
    figures["column_extracted"] = int(ports["a"].column == "extracted")
    figures["cpu_seconds"] = found.cpu + macro_cpu
    figures["block_cpu_seconds"] = found.cpu
    show(figures)


def show(figures):
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
