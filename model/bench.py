# ------------------------------------------------------------------------------
# bench.py    Model against transistors at the calibrated code
# ------------------------------------------------------------------------------
"""The model bench of the sign-off.

Runs the block simulations of the corner, writes their parameters to
parameters.json in the run folder, and computes from that file alone the
window, the calibrated code and the margins. A trim probe of the whole macro
at that code then gives the transistor margin at the same two instants.
"""

import json
import sys

from baoread import margin, run, stimulus
from . import blocks, read

PARAMETER_FILE = "parameters.json"

# A new code reaches the ladder while CLK is low and has about 16 ns before
# the next sense enable
CODE_STEP_WAIT = 16e-9


def model_figures(p):
    """Figures of the model at its calibrated code, as name: value."""
    found, code = read.calibrate(p)
    if found is None:
        raise read.ParameterError("the model finds no code at which both calibration words read")
    low, high = found
    at_code = read.margins(p, code)
    weakest = read.margins(p, code, strength=read.weakest_strength(p))
    sides = [read.kick(p, code, pattern, instant, side)
             for pattern, side in (("ones", "one"), ("zeros", "zero"), ("checker", "one"), ("checker", "zero"))
             for instant in ("sense", "split")]
    return code, {
        "model_code": code,
        "model_window_low_code": low,
        "model_window_high_code": high,
        "model_window_codes": high - low + 1,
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
        "offset_mean_mv": p.offset_mean_v * 1e3,
        "offset_sigma_mv": p.offset_sigma_v * 1e3,
        "offset_after0_mv": p.offset_after0_v * 1e3,
        "offset_after1_mv": p.offset_after1_v * 1e3,
        "noise_estimate_mv": p.noise_v * 1e3,
        "kick_mv": max(abs(value) for value in sides) * 1e3,
        "kick_ones_split_mv": read.kick(p, code, "ones", "split", "one") * 1e3,
        "kick_checker_split_mv": read.kick(p, code, "checker", "split", "one") * 1e3,
        "vref_source_kohm": p.source_ohm[code] / 1e3,
        "vref_pf": p.vref_f[code] * 1e12,
        "code_step_residual_mv": read.settle_residual(p, code, max(code - 1, 0), CODE_STEP_WAIT) * 1e3,
        "read_error_log10": read.read_error_log10(at_code.ones, at_code.zeros, p.offset_after0_v,
                                                  p.offset_after1_v, p.sigma_v),
    }


def main():
    try:
        folder = run.folder()
        corner = run.environment("SIGNOFF_CORNER")
        vdd = float(run.environment("SIGNOFF_VDD"))
        found = blocks.Blocks(run.environment("SIGNOFF_HEADER"), run.environment("SIGNOFF_NETLIST"), folder, vdd)
        table = blocks.measure(found, corner)
        (folder / PARAMETER_FILE).write_text(json.dumps(table, indent=1) + "\n")

        parameters = read.load(folder / PARAMETER_FILE)
        code, figures = model_figures(parameters)

        commands = stimulus.trim_probe(code)
        reads, _ = stimulus.schedule(commands)
        waves, macro_cpu = run.simulate("macro", f"baoread trim probe at the model's code {code}", commands)
        result = margin.measure(waves, reads)
    except (blocks.BlockError, blocks.netlists.NetlistError, read.ParameterError, run.SimulationError,
            margin.WaveformError) as error:
        sys.exit(f"model: {error}")

    ones, zeros = result.side(True), result.side(False)
    figures |= {
        "transistor_margin_mv": result.margin_mv,
        "transistor_ones_margin_mv": ones[0],
        "transistor_zeros_margin_mv": zeros[0],
        "transistor_ones_sense_mv": float(result.sense_mv[result.ones].min()),
        "transistor_ones_split_mv": float(result.split_mv[result.ones].min()),
        "transistor_bit_errors": result.bit_errors,
    }
    figures["margin_error_mv"] = abs(figures["model_margin_mv"] - figures["transistor_margin_mv"])
    figures["column_extracted"] = int(parameters.column == "extracted")
    figures["cpu_seconds"] = found.cpu + macro_cpu
    figures["block_cpu_seconds"] = found.cpu
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
