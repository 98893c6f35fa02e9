#!/usr/bin/env python3
"""Types out cells/tusvel.sp, the analog top: 16 identical columns with their write drivers and output latches."""

from pathlib import Path

BITS = 16
WORDS = 16
ROW_WIRE_FF = 12    # about 60 um across 16 columns at 0.2 fF/um
LINE_WIRE_FF = 12

SUPPLIES = "vdd_array vdd_row vdd_write vdd_out vdd_line vss"


def netlist():
    data = " ".join(f"d{b}" for b in range(BITS))
    outputs = " ".join(f"q{b}" for b in range(BITS))
    rwl = " ".join(f"rwl{k}" for k in range(WORDS))
    wwl = " ".join(f"wwl{k}" for k in range(WORDS))
    lines = [
        "* Written by scripts/gen_tusvel.py; edit the script, not this file.",
        *(f".include {name}.sp" for name in ("bitcell", "rdpath", "rdcol", "wrdrv", "rowdec", "outlat", "linebuf")),
        "",
        ".subckt tusvel clk ce we a0 a1 a2 a3",
        f"+ {data}",
        f"+ {outputs}",
        f"+ rwle rwlh wwle pche dae qle wde {SUPPLIES}",
        "",
        "* CLOCK AND CONTROL LINES",
        "* Each controller output sees one gate; the line across the columns is driven here.",
    ]
    for net in ("clk", "rwlh", "dae", "qle", "pche", "wde"):
        lines.append(f"xb{net} {net} {net}l vdd_line vss linebuf")
    lines += [
        "",
        "* ROW DECODER",
        "xrow a0 a1 a2 a3 ce we clkl rwle rwlhl wwle",
        f"+ {rwl}",
        f"+ {wwl}",
        "+ wwld gclk wclk vdd_row vss rowdec",
        "",
        "* ROW AND LINE WIRES",
    ]
    for k in range(WORDS):
        lines.append(f"xwrwl{k} rwl{k} vss cparasitic c={ROW_WIRE_FF}f")
        lines.append(f"xwwwl{k} wwl{k} vss cparasitic c={ROW_WIRE_FF}f")
    for net in ("gclk", "wclk", "rwlhl", "dael", "qlel", "pchel", "wdel"):
        lines.append(f"xw{net} {net} vss cparasitic c={LINE_WIRE_FF}f")
    lines += ["", "* COLUMNS"]
    for b in range(BITS):
        lines += [
            f"xcol{b} wbl{b} wblb{b}",
            f"+ {wwl}",
            f"+ {rwl}",
            f"+ gclk pchel dael qlf{b} so{b} vdd_array vss rdcol",
            f"xwd{b} d{b} wclk wdel wwld wbl{b} wblb{b} vdd_write vss wrdrv",
            f"xol{b} so{b} gclk qlel rwlhl qlf{b} q{b} vdd_out vss outlat",
        ]
    lines.append(".ends")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    Path(__file__).resolve().parent.parent.joinpath("cells", "tusvel.sp").write_text(netlist())
