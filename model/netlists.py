# ------------------------------------------------------------------------------
# netlists.py    Latch, slice and loads cut from the signoff netlist
# ------------------------------------------------------------------------------
"""Pieces of the cells that the block decks need and that the netlist does not
hold as subcircuits of their own.

The drawn column is one flat extraction, so its StrongARM latch is cut out of
it: every device with a terminal on a net of the latch, and every capacitor of
those nets. A capacitor to a net outside the latch goes to VSS, because those
nets (data line, write bitlines, cells) stand still while the latch works.
"""

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
COLUMNS = 16
LATCH_PORTS = ("RBL", "VREF", "SAE", "Q", "VDD", "VSS")


class NetlistError(Exception):
    pass


def subcircuit(text, name):
    """(port names, body lines) of one subcircuit, continuation lines joined."""
    text = re.sub(r"\n\+", " ", text)
    found = re.search(rf"(?ims)^\.subckt\s+{name}\s+([^\n]*)\n(.*?)^\.ends", text)
    if found is None:
        raise NetlistError(f"the netlist holds no subcircuit {name}")
    return found[1].split(), [line for line in found[2].split("\n") if line.strip() and not line.startswith("*")]


def column_is_extracted(text):
    _, body = subcircuit(text, "baoread_column")
    return not any(re.search(r"\bbaoread_senseamp\s*$", line, re.I) for line in body if line.lower().startswith("x"))


# ------------------------------------------------------------------------------
# Latch
# ------------------------------------------------------------------------------

def latch(text):
    """The sense amplifier of the column as subcircuit model_latch RBL VREF SAE Q VDD VSS.

    Its inner nets keep the names of the schematic (outp, outn, dp, dn, tail),
    whether it comes from the schematic or from the extraction.
    """
    if not column_is_extracted(text):
        ports, body = subcircuit(text, "baoread_senseamp")
        if [port.upper() for port in ports] != list(LATCH_PORTS):
            raise NetlistError(f"baoread_senseamp has ports {' '.join(ports)}, not {' '.join(LATCH_PORTS)}")
        return "\n".join([f".subckt model_latch {' '.join(LATCH_PORTS)}", *body, ".ends model_latch"])

    ports, body = subcircuit(text, "baoread_column")
    outer = {port.lower(): port.upper() for port in ports if port.upper() in ("VREF", "SAE", "Q", "VDD", "VSS")}
    outer["rbl"] = "RBL"

    def inner(net):
        return net.lower().startswith("xsense_")

    def rename(net):
        if inner(net):
            return net[len("xsense_"):].lower()
        return outer.get(net.lower())

    # The bitline's own capacitance stays with the bitline, so RBL keeps only
    # its coupling to the latch, VREF and SAE.
    devices, capacitors = [], []
    for line in body:
        words = line.split()
        if words[0][0] in "xX" and len(words) > 5:
            nets = words[1:5]
            if any(inner(net) for net in nets):
                if any(rename(net) is None for net in nets):
                    raise NetlistError(f"a latch device reaches a net outside the latch: {line}")
                devices.append(" ".join([words[0], *map(rename, nets), *words[5:]]))
        elif words[0][0] in "cC":
            ends = [rename(net) for net in words[1:3]]
            if ends == [None, None]:
                continue
            if "RBL" in ends and not any(inner(net) for net in words[1:3]) and not {"VREF", "SAE"} & set(ends):
                continue
            ends = [end or "VSS" for end in ends]
            if not set(ends) <= {"VDD", "VSS"}:
                capacitors.append(" ".join([words[0], *ends, *words[3:]]))
    if len(devices) < 20:
        raise NetlistError(f"only {len(devices)} latch devices found in the extracted column (nets xsense_*)")
    return "\n".join([f".subckt model_latch {' '.join(LATCH_PORTS)}", *devices, *capacitors, ".ends model_latch"])


def integrating_latch(text):
    """The latch as model_latch_integrating RBL VREF SAE RESET HOLD Q VDD VSS, held in its integration phase.

    Its reset devices get a gate of their own (RESET), and so do the
    cross-coupled NMOS (HOLD), which breaks the regenerative loop. With SAE
    high, RESET low and HOLD high the tail draws current through the input
    pair, whose drains sit a threshold below the outputs, and the outputs
    are held up: the latch between sense enable and regeneration.
    """
    lines = latch(text).split("\n")
    body = []
    for line in lines[1:-1]:
        words = line.split()
        if words[0][0] in "xX" and len(words) > 5:
            gate, ends = words[2].lower(), {words[1].lower(), words[3].lower()}
            if "pfet" in words[5] and gate == "sae":
                words[2] = "RESET"
            elif "nfet" in words[5] and gate in ("outp", "outn") and ends & {"dp", "dn"}:
                words[2] = "HOLD"
            line = " ".join(words)
        body.append(line)
    if not any(" RESET " in line for line in body) or sum(" HOLD " in line for line in body) < 2:
        raise NetlistError("the latch has no PMOS reset devices on SAE or no cross-coupled NMOS on dp and dn")
    return "\n".join([".subckt model_latch_integrating RBL VREF SAE RESET HOLD Q VDD VSS", *body,
                      ".ends model_latch_integrating"])


# ------------------------------------------------------------------------------
# Slice of the macro
# ------------------------------------------------------------------------------

def port_capacitance(text, nets):
    """Extracted capacitance on each named port of the column, in farads."""
    _, body = subcircuit(text, "baoread_column")
    totals = dict.fromkeys(nets, 0.0)
    lower = {net.lower(): net for net in nets}
    for line in body:
        words = line.split()
        if words[0][0] in "cC":
            for end in words[1:3]:
                if end.lower() in lower:
                    totals[lower[end.lower()]] += _value(words[3])
    return totals


def _value(word):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}
    found = re.fullmatch(r"([-+0-9.eE]+)([fpnu]?)\w*", word)
    if found is None:
        raise NetlistError(f"unreadable capacitance {word}")
    return float(found[1]) * scale.get(found[2].lower(), 1.0)


def device(name, kind, drain, gate, source, width, length):
    """One MOSFET line with junctions of a plain single-finger layout."""
    area = width * 0.29
    perimeter = 2 * width + 0.58
    bulk = "VDD" if kind == "pfet" else "VSS"
    return (f"{name:<12s} {drain} {gate} {source} {bulk} sky130_fd_pr__{kind}_01v8 w={width:g} l={length:g} "
            f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}")


def slice_macro(text, kept=2):
    """The macro with its first kept columns, and the gate and wire loads of the others on the shared lines.

    The loads are gates of the sizes that the absent columns hang on each line,
    merged into one wide device a line, and the extracted wire of each line.
    VREF and VREFB get no load of the absent latches and no kick replica, so
    the kick on each in this block is that of the kept latches alone.
    """
    macro = (ROOT / "netlist" / "baoread.sp").read_text()
    lines = []
    for line in macro.split("\n"):
        if re.match(r"(?i)^xcolumn(\d+)\s", line) and int(re.match(r"(?i)^xcolumn(\d+)", line)[1]) >= kept:
            continue
        if re.match(r"(?i)^xkickb?\s", line):
            continue
        lines.append(line)
    body = "\n".join(lines)
    body = re.sub(r"(?im)^\.subckt\s+baoread\s", ".subckt model_slice ", body)
    body = re.sub(r"(?im)^\.ends\s+baoread\s*$", ".ends model_slice", body)

    absent = COLUMNS - kept
    word_lines = [f"{line}{row}" for line in ("RWL", "WWL", "RWLB") for row in range(16)]
    wires = port_capacitance(text, word_lines + ["PREB", "WDE", "SAE", "SAEB"]) if column_is_extracted(text) else {}
    loads = [f"* gates and wires of the {absent} absent columns"]
    for row in range(16):
        for line in ("RWL", "WWL", "RWLB"):
            loads.append(device(f"xload{line.lower()}{row}", "nfet", "VSS", f"{line}{row}", "VSS",
                                round(0.84 * absent, 2), 0.15))
    # Each column hangs two precharge devices on PREB, one for each read bitline
    loads.append(device("xloadpreb", "pfet", "VDD", "PREB", "VDD", 2.0 * absent, 0.15))
    for sense in ("SAE", "SAEB"):
        loads.append(device(f"xload{sense.lower()}n", "nfet", "VSS", sense, "VSS", round(0.55 * absent, 2), 0.5))
        loads.append(device(f"xload{sense.lower()}p", "pfet", "VDD", sense, "VDD", round(2.52 * absent, 2), 0.15))
    loads.append(device("xloadwden", "nfet", "VSS", "WDE", "VSS", 4.0 * absent, 0.15))
    loads.append(device("xloadwdep", "pfet", "VDD", "WDE", "VDD", 2.0 * absent, 0.15))
    for column in range(kept, COLUMNS):
        loads.append(device(f"xloaddln{column}", "nfet", "VSS", f"DL{column}", "VSS", 2.42, 0.15))
        loads.append(device(f"xloaddlp{column}", "pfet", "VDD", f"DL{column}", "VDD", 1.84, 0.15))
    for net, farads in wires.items():
        if farads > 0:
            loads.append(f"cload{net.lower():<8s} {net} VSS {farads * absent:.4e}")
    return body.replace(".ends model_slice", "\n".join(loads) + "\n.ends model_slice")
