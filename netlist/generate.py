#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# generate.py    Types out the regular Baoread netlists
# ------------------------------------------------------------------------------
"""Writes baoread_decoder.sp, baoread_column.sp and baoread.sp beside this script.

The bit cell, bitline periphery, sense amplifier, reference and control are
hand-written. The decoder, the column and the macro are regular, so they are
typed out here and committed together with this generator.
"""

from pathlib import Path

HERE = Path(__file__).resolve().parent
ROWS = 16
COLUMNS = 16
# Pitches of the drawn slice (layout/baoread_column.py)
COLUMN_PITCH_UM = 4.55
ROW_PITCH_UM = 3.605
SLICE_HEIGHT_UM = 129.85
WIRE_FF_PER_UM = 0.2
DIFFUSION_UM = 0.29

RWL = [f"RWL{row}" for row in range(ROWS)]
WWL = [f"WWL{row}" for row in range(ROWS)]
RWLB = [f"RWLB{row}" for row in range(ROWS)]


def banner(name, description):
    rule = "* " + "-" * 78
    return f"{rule}\n* {name:<22s}{description}\n{rule}\n"


def fet(name, kind, drain, gate, source, width, length=0.15):
    """One MOSFET card with junction areas and perimeters for a single finger."""
    bulk = "VDD" if kind == "p" else "VSS"
    area = width * DIFFUSION_UM
    perimeter = 2 * (width + DIFFUSION_UM)
    model = f"sky130_fd_pr__{kind}fet_01v8"
    return (f"x{name:<9s} {drain:<6s} {gate:<6s} {source:<6s} {bulk} {model} "
            f"w={width:g} l={length:g} ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}")


def inverter(name, output, input_, n_width, p_width):
    return [fet(f"{name}p", "p", output, input_, "VDD", p_width),
            fet(f"{name}n", "n", output, input_, "VSS", n_width)]


def nand(name, output, inputs, n_width, p_width):
    """Static NAND; the first input is the one nearest the output."""
    lines = [fet(f"{name}p{i}", "p", output, gate, "VDD", p_width) for i, gate in enumerate(inputs)]
    nodes = [output] + [f"{name}s{i}" for i in range(1, len(inputs))] + ["VSS"]
    lines += [fet(f"{name}n{i}", "n", nodes[i], gate, nodes[i + 1], n_width) for i, gate in enumerate(inputs)]
    return lines


def wire(name, node, length_um):
    return f"c{name:<9s} {node:<6s} VSS {length_um * WIRE_FF_PER_UM:.3g}f"


# ------------------------------------------------------------------------------
# Decoder
# ------------------------------------------------------------------------------

def predecode(prefix, address):
    """Address complements and two 2-to-4 predecoders; prefix names the port's nodes."""
    out = ["* address complements",
           "* Each true and complement line drives two predecoder gates."]
    for bit in range(4):
        out += inverter(f"{prefix}ai{bit}", f"{address}{bit}B", f"{address}{bit}", 0.42, 0.84)

    out.append("\n* predecoders")
    out.append("* A 1 um inverter drives eight row-gate inputs (about 25 fF) and 48 um of")
    out.append("* wire. The predecoders settle while CLK is low, so they are off the read path.")
    for group, (high, low) in (("l", (1, 0)), ("h", (3, 2))):
        for value in range(4):
            upper = f"{address}{high}" if value & 2 else f"{address}{high}B"
            lower = f"{address}{low}" if value & 1 else f"{address}{low}B"
            line = f"{prefix.upper()}P{group.upper()}{value}"
            out += nand(f"{prefix}p{group}{value}", f"{prefix.upper()}P{group.upper()}B{value}", [upper, lower], 0.84, 0.42)
            out += inverter(f"{prefix}pi{group}{value}", line, f"{prefix.upper()}P{group.upper()}B{value}", 1.0, 2.0)

    out.append("\n* predecode lines, 48 um each at 0.2 fF/um estimated")
    out += [wire(f"{prefix.upper()}P{group}{value}", f"{prefix.upper()}P{group}{value}", ROWS * ROW_PITCH_UM)
            for group in "LH" for value in range(4)]
    return out


def row_drivers(prefix, lines):
    """Row gates and word-line drivers: (kind, enable, word lines) for each set of lines."""
    out = ["\n* row gates and word-line drivers",
           "* The enable is the late input, so its nfet sits next to the output. The",
           "* driver carries 16 cell gates and 72 um of line (about 40 fF) and turns a",
           "* word line on in about 0.15 ns at ss."]
    for row in range(ROWS):
        high, low = divmod(row, 4)
        for kind, enable, line in lines:
            gate = f"{kind}g{row}"
            out += nand(gate, f"{kind.upper()}B{row}", [enable, f"{prefix.upper()}PH{high}", f"{prefix.upper()}PL{low}"], 1.26, 0.84)
            out += inverter(f"{kind}d{row}", line[row], f"{kind.upper()}B{row}", 1.5, 3.0)
    return out


def decoder():
    out = [banner("baoread_decoder.sp", "Row decoders and word-line drivers, both ports"),
           "* Typed out by generate.py beside this file; edit the generator, not this file.\n",
           ".subckt baoread_decoder A0 A1 A2 A3 RDEN WREN " + " ".join(RWL + WWL)
           + " BA0 BA1 BA2 BA3 RDENB " + " ".join(RWLB) + " VDD VSS\n",
           "* " + "-" * 78, "* Port A, read and write", "* " + "-" * 78 + "\n"]
    out += predecode("", "A")
    out += row_drivers("", (("r", "RDEN", RWL), ("w", "WREN", WWL)))
    out += ["", "* " + "-" * 78, "* Port B, read only", "* " + "-" * 78 + "\n"]
    out += predecode("b", "BA")
    out += row_drivers("b", (("rb", "RDENB", RWLB),))
    out.append("\n.ends baoread_decoder\n")
    return "\n".join(out)


# ------------------------------------------------------------------------------
# Column
# ------------------------------------------------------------------------------

def column():
    out = [banner("baoread_column.sp", "Sixteen cells, bitline periphery, two sense amplifiers"),
           "* Typed out by generate.py beside this file; edit the generator, not this file.\n",
           ".subckt baoread_column " + " ".join(RWL + WWL + RWLB) + " PREB WDE DL SAE VREF Q SAEB VREFB BQ VDD VSS\n",
           "* cells"]
    out += [f"xcell{row:<4d} {WWL[row]} WBL WBLB {RWL[row]} RBL {RWLB[row]} RBLB VDD VSS baoread_bitcell" for row in range(ROWS)]
    out += ["\n* periphery",
            "xbitline  RBL RBLB WBL WBLB PREB WDE DL VDD VSS baoread_bitline",
            "xsense    RBL VREF SAE Q VDD VSS baoread_senseamp",
            "xsenseb   RBLB VREFB SAEB BQ VDD VSS baoread_senseamp",
            "\n.ends baoread_column\n"]
    return "\n".join(out)


# ------------------------------------------------------------------------------
# Macro
# ------------------------------------------------------------------------------

def macro():
    a = [f"A{i}" for i in range(4)]
    d = [f"D{i}" for i in range(COLUMNS)]
    ref = [f"REF{i}" for i in range(4)]
    ba = [f"BA{i}" for i in range(4)]
    q = [f"Q{i}" for i in range(COLUMNS)]
    bq = [f"BQ{i}" for i in range(COLUMNS)]
    al = [f"AL{i}" for i in range(4)]
    dl = [f"DL{i}" for i in range(COLUMNS)]
    rl = [f"RL{i}" for i in range(4)]
    bal = [f"BAL{i}" for i in range(4)]
    width = COLUMNS * COLUMN_PITCH_UM
    out = [banner("baoread.sp", "Baoread 16 x 16 dual-read SRAM macro"),
           "* Typed out by generate.py beside this file; edit the generator, not this file.\n",
           ".subckt baoread CLK " + " ".join(a + ["EN", "WE"] + d + ref + ba + ["BEN"] + q + bq) + " VDD VSS\n",
           "* control, decoder and reference",
           "xcontrol  CLK " + " ".join(a + ["EN", "WE"] + d + ref + ba + ["BEN"] + al + dl + rl + bal)
           + " PREB RDEN WREN WDE SAE RDENB SAEB VDD VSS baoread_control",
           "xdecoder  " + " ".join(al) + " RDEN WREN " + " ".join(RWL + WWL) + " " + " ".join(bal)
           + " RDENB " + " ".join(RWLB) + " VDD VSS baoread_decoder",
           "xreference " + " ".join(rl) + " VREF VREFB VDD VSS baoread_reference",
           "xkick     SAE VREF VDD VSS baoread_kick_replica",
           "xkickb    SAEB VREFB VDD VSS baoread_kick_replica",
           "\n* columns"]
    for col in range(COLUMNS):
        out.append(f"xcolumn{col:<3d} " + " ".join(RWL + WWL + RWLB)
                   + f" PREB WDE {dl[col]} SAE VREF {q[col]} SAEB VREFB {bq[col]} VDD VSS baoread_column")
    out.append("\n* estimated wires at 0.2 fF/um")
    out.append("* The drawn slices carry the word lines and the periphery lines across the")
    out.append(f"* {width:g} um array, and the bitlines, so only the runs outside it are estimated.")
    out.append("* periphery lines, 20 um from the control to the array")
    out += [wire(line, line, 20) for line in ("PREB", "WDE", "SAE", "VREF")]
    out.append(f"* port B periphery lines, to the far side of the {SLICE_HEIGHT_UM:g} um slices where")
    out.append("* port B's periphery sits")
    out += [wire(line, line, 20 + SLICE_HEIGHT_UM) for line in ("SAEB", "VREFB")]
    out.append("* clock, 40 um from the pin to the control phases")
    out.append(wire("CLK", "CLK", 40))
    out.append("* enables and data, 50 um")
    out += [wire(line, line, 50) for line in ["RDEN", "WREN", "RDENB"] + dl]
    out.append("* addresses and code, 30 um")
    out += [wire(line, line, 30) for line in al + bal + rl]
    out.append("\n.ends baoread\n")
    return "\n".join(out)


def main():
    for name, text in (("baoread_decoder.sp", decoder()), ("baoread_column.sp", column()), ("baoread.sp", macro())):
        (HERE / name).write_text(text)


if __name__ == "__main__":
    main()
