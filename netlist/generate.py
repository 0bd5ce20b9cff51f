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
COLUMN_PITCH_UM = 3.70
ROW_PITCH_UM = 3.26
WIRE_FF_PER_UM = 0.2
DIFFUSION_UM = 0.29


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

def decoder():
    rwl = [f"RWL{i}" for i in range(ROWS)]
    wwl = [f"WWL{i}" for i in range(ROWS)]
    out = [banner("baoread_decoder.sp", "Static 4-to-16 row decoder and word-line drivers"),
           "* Typed out by generate.py beside this file; edit the generator, not this file.\n",
           ".subckt baoread_decoder A0 A1 A2 A3 RDEN WREN " + " ".join(rwl + wwl) + " VDD VSS\n"]

    out.append("* address complements")
    out.append("* Each true and complement line drives two predecoder gates.")
    for bit in range(4):
        out += inverter(f"ai{bit}", f"A{bit}B", f"A{bit}", 0.42, 0.84)

    out.append("\n* predecoders")
    out.append("* A 1 um inverter drives eight row-gate inputs (about 25 fF) and 48 um of")
    out.append("* wire. The predecoders settle while CLK is low, so they are off the read path.")
    for group, (high, low) in (("l", (1, 0)), ("h", (3, 2))):
        for value in range(4):
            upper = f"A{high}" if value & 2 else f"A{high}B"
            lower = f"A{low}" if value & 1 else f"A{low}B"
            out += nand(f"p{group}{value}", f"P{group.upper()}B{value}", [upper, lower], 0.84, 0.42)
            out += inverter(f"pi{group}{value}", f"P{group.upper()}{value}", f"P{group.upper()}B{value}", 1.0, 2.0)

    out.append("\n* predecode lines, 48 um each at 0.2 fF/um estimated")
    out += [wire(f"P{group}{value}", f"P{group}{value}", ROWS * ROW_PITCH_UM) for group in "LH" for value in range(4)]

    out.append("\n* row gates and word-line drivers")
    out.append("* The enable is the late input, so its nfet sits next to the output. The")
    out.append("* driver carries 16 cell gates and 72 um of line (about 40 fF) and turns a")
    out.append("* word line on in about 0.15 ns at ss.")
    for row in range(ROWS):
        high, low = divmod(row, 4)
        for kind, enable, line in (("r", "RDEN", rwl[row]), ("w", "WREN", wwl[row])):
            gate = f"{kind}g{row}"
            out += nand(gate, f"{kind.upper()}B{row}", [enable, f"PH{high}", f"PL{low}"], 1.26, 0.84)
            out += inverter(f"{kind}d{row}", line, f"{kind.upper()}B{row}", 1.5, 3.0)
    out.append("\n.ends baoread_decoder\n")
    return "\n".join(out)


# ------------------------------------------------------------------------------
# Column
# ------------------------------------------------------------------------------

def column():
    rwl = [f"RWL{i}" for i in range(ROWS)]
    wwl = [f"WWL{i}" for i in range(ROWS)]
    out = [banner("baoread_column.sp", "Sixteen cells, bitline periphery and sense amplifier"),
           "* Typed out by generate.py beside this file; edit the generator, not this file.\n",
           ".subckt baoread_column " + " ".join(rwl + wwl) + " PREB WDE DL SAE VREF Q VDD VSS\n",
           "* cells"]
    out += [f"xcell{row:<4d} {wwl[row]} WBL WBLB {rwl[row]} RBL VDD VSS baoread_bitcell" for row in range(ROWS)]
    out += ["\n* periphery",
            "xbitline  RBL WBL WBLB PREB WDE DL VDD VSS baoread_bitline",
            "xsense    RBL VREF SAE Q VDD VSS baoread_senseamp",
            "\n.ends baoread_column\n"]
    return "\n".join(out)


# ------------------------------------------------------------------------------
# Macro
# ------------------------------------------------------------------------------

def macro():
    a = [f"A{i}" for i in range(4)]
    d = [f"D{i}" for i in range(COLUMNS)]
    ref = [f"REF{i}" for i in range(4)]
    q = [f"Q{i}" for i in range(COLUMNS)]
    al = [f"AL{i}" for i in range(4)]
    dl = [f"DL{i}" for i in range(COLUMNS)]
    rl = [f"RL{i}" for i in range(4)]
    rwl = [f"RWL{i}" for i in range(ROWS)]
    wwl = [f"WWL{i}" for i in range(ROWS)]
    width = COLUMNS * COLUMN_PITCH_UM
    out = [banner("baoread.sp", "Baoread 16 x 16 read-decoupled SRAM macro"),
           "* Typed out by generate.py beside this file; edit the generator, not this file.\n",
           ".subckt baoread CLK " + " ".join(a + ["EN", "WE"] + d + ref + q) + " VDD VSS\n",
           "* control, decoder and reference",
           "xcontrol  CLK " + " ".join(a + ["EN", "WE"] + d + ref + al + dl + rl) + " PREB RDEN WREN WDE SAE VDD VSS baoread_control",
           "xdecoder  " + " ".join(al) + " RDEN WREN " + " ".join(rwl + wwl) + " VDD VSS baoread_decoder",
           "xreference " + " ".join(rl) + " VREF VDD VSS baoread_reference",
           "xkick     SAE VREF VDD VSS baoread_kick_replica",
           "\n* columns"]
    for col in range(COLUMNS):
        out.append(f"xcolumn{col:<3d} " + " ".join(rwl + wwl) + f" PREB WDE {dl[col]} SAE VREF {q[col]} VDD VSS baoread_column")
    out.append("\n* estimated wires at 0.2 fF/um")
    out.append("* The drawn slices carry the word lines and the periphery lines across the")
    out.append(f"* {width:g} um array, and the bitlines, so only the runs outside it are estimated.")
    out.append("* periphery lines, 20 um from the control to the array")
    out += [wire(line, line, 20) for line in ("PREB", "WDE", "SAE", "VREF")]
    out.append("* clock, 40 um from the pin to the control phases")
    out.append(wire("CLK", "CLK", 40))
    out.append("* enables and data, 50 um")
    out += [wire(line, line, 50) for line in ["RDEN", "WREN"] + dl]
    out.append("* address and code, 30 um")
    out += [wire(line, line, 30) for line in al + rl]
    out.append("\n.ends baoread\n")
    return "\n".join(out)


def main():
    for name, text in (("baoread_decoder.sp", decoder()), ("baoread_column.sp", column()), ("baoread.sp", macro())):
        (HERE / name).write_text(text)


if __name__ == "__main__":
    main()
