#!/usr/bin/env python3
"""Types out cells/tusvel.sp, the analog top: 16 identical columns with their write drivers and output latches.

body() gives the same contents as lines that a bench can place at its own top level, where the extracted
column's flat nets are reachable (xcol0.xcell3_q).
"""

from pathlib import Path

BITS = 16
WORDS = 16
ROW_WIRE_FF = 12    # about 60 um across 16 columns at 0.2 fF/um
LINE_WIRE_FF = 12

CONTROL = ("rwle", "rwlh", "wwle", "pche", "dae", "qle", "wde")
SUPPLIES = ("vdd_array", "vdd_row", "vdd_write", "vdd_out", "vdd_line", "vss")
PORTS = ("clk", "mode", "ce", "we", *(f"a{n}" for n in range(4)), *(f"d{b}" for b in range(BITS)),
         *(f"q{b}" for b in range(BITS)), *CONTROL, *SUPPLIES)
INCLUDES = ("bitcell", "rdpath", "rdcol", "replica", "coltime", "wrdrv", "rowdec", "outlat", "linebuf")


def body(suffix="", ports=None, column="rdcol"):
    """Instances and wires of the macro. Ports map through ports; every inner net and instance takes suffix.

    column names the subcircuit placed in the 16 columns, which must have rdcol's ports.
    """
    ports = ports or {}

    def n(name):
        return ports.get(name, name) if name in PORTS else name + suffix

    def x(name):
        return name + suffix

    def nets(names):
        return " ".join(n(name) for name in names)

    rwl = [f"rwl{k}" for k in range(WORDS)]
    wwl = [f"wwl{k}" for k in range(WORDS)]
    lines = ["* CLOCK AND CONTROL LINES", "* Each controller output sees one gate; the line across the columns is driven here."]
    for net in ("clk", "rwlh", "dae", "qle", "pche", "wde"):
        lines.append(f"{x('xb' + net)} {n(net)} {n(net + 'l')} {n('vdd_line')} {n('vss')} linebuf")
    lines += [
        "",
        "* COLUMN TIMING",
        "* One driver for the precharge gates, accelerator enables and output latch lines of all 16 columns.",
        f"{x('xtime')} {nets(['gclk', 'pchel', 'dael', 'qlel', 'rwlhl', 'mode', 'rso', 'pg', 'dal', 'opn_n', 'stb'])}",
        f"+ {nets(['vdd_line', 'vss'])} coltime",
        "",
        "* REPLICA COLUMN",
        "* Times the fast-mode read-1 strobe.",
        f"{x('xrep')} {nets(['rrwl', 'pg', 'dal', 'rso', 'vdd_array', 'vss'])} replica",
        "",
        "* ROW DECODER",
        f"{x('xrow')} {nets(['a0', 'a1', 'a2', 'a3', 'ce', 'we', 'mode', 'clkl', 'rwle', 'rwlhl', 'wwle'])}",
        f"+ {nets(rwl)}",
        f"+ {nets(wwl)}",
        f"+ {nets(['wwld', 'gclk', 'wclk', 'rrwl', 'vdd_row', 'vss'])} rowdec",
        "",
        "* ROW AND LINE WIRES",
    ]
    for k in range(WORDS):
        lines.append(f"{x(f'xwrwl{k}')} {n(f'rwl{k}')} {n('vss')} cparasitic c={ROW_WIRE_FF}f")
        lines.append(f"{x(f'xwwwl{k}')} {n(f'wwl{k}')} {n('vss')} cparasitic c={ROW_WIRE_FF}f")
    lines.append(f"{x('xwrrwl')} {n('rrwl')} {n('vss')} cparasitic c={ROW_WIRE_FF}f")
    for net in ("gclk", "wclk", "rwlhl", "dael", "qlel", "pchel", "wdel", "pg", "dal", "opn_n", "stb"):
        lines.append(f"{x('xw' + net)} {n(net)} {n('vss')} cparasitic c={LINE_WIRE_FF}f")
    lines += ["", "* COLUMNS"]
    for b in range(BITS):
        lines += [
            f"{x(f'xcol{b}')} {nets([f'wbl{b}', f'wblb{b}'])}",
            f"+ {nets(wwl)}",
            f"+ {nets(rwl)}",
            f"+ {nets(['pg', 'dal', f'so{b}', 'vdd_array', 'vss'])} {column}",
            f"{x(f'xwd{b}')} {nets([f'd{b}', 'wclk', 'wdel', 'wwld', f'wbl{b}', f'wblb{b}', 'vdd_write', 'vss'])} wrdrv",
            f"{x(f'xol{b}')} {nets([f'so{b}', 'opn_n', 'stb', f'q{b}', 'vdd_out', 'vss'])} outlat",
        ]
    return lines


def netlist():
    lines = [
        "* Written by scripts/gen_tusvel.py; edit the script, not this file.",
        *(f".include {name}.sp" for name in INCLUDES),
        "",
        ".subckt tusvel " + " ".join(PORTS[:8]),
        "+ " + " ".join(PORTS[8:8 + BITS]),
        "+ " + " ".join(PORTS[8 + BITS:8 + 2 * BITS]),
        "+ " + " ".join(PORTS[8 + 2 * BITS:]),
        "",
        *body(),
        ".ends",
    ]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    Path(__file__).resolve().parent.parent.joinpath("cells", "tusvel.sp").write_text(netlist())
