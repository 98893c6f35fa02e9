#!/usr/bin/env python3
"""Types out the periphery block benches tb_rowdec, tb_wrdrv, tb_outlat and tb_coltime, each run at {vdd} and {vdd_le}."""

from pathlib import Path

BENCHES = Path(__file__).resolve().parent.parent / "benches"
SUPPLIES = (("f", "vdd"), ("le", "vdd_le"))
HEADER = "* Written by scripts/gen_block_benches.py; edit the script, not this file."


def pwl(edges, supply, start=0):
    """A PWL from 0 or {supply}, with a 50 ps step at each (time in ns, level) edge."""
    level_of = lambda level: f"{{{supply}}}" if level else "0"
    points, level = [f"0 {level_of(start)}"], start
    for time, new in edges:
        points += [f"{time}n {level_of(level)}", f"{time + 0.05:.2f}n {level_of(new)}"]
        level = new
    return "pwl(" + " ".join(points) + ")"


def drivers(signals, suffix, supply, strong=()):
    """A PWL source and a kit buffer for each signal, (start level, edges) by name; strong ones get buf_2."""
    lines = []
    for name, (start, edges) in signals.items():
        buffer = "sg13g2_buf_2" if name in strong else "sg13g2_buf_1"
        lines.append(f"v{name}_{suffix} {name}_src_{suffix} 0 {pwl(edges, supply, start)}")
        lines.append(f"xbuf_{name}_{suffix} {name}_{suffix} {name}_src_{suffix} vdd_{suffix} 0 {buffer}")
    return lines


def nested(function, names):
    """max or min of several measures, written as pairs."""
    if len(names) == 1:
        return names[0]
    return f"{function}({names[0]}, {nested(function, names[1:])})"


def clock(cycles):
    edges = []
    for k in range(cycles):
        edges += [(5 + 10 * k, 1), (10 + 10 * k, 0)]
    return edges


def rowdec():
    # Address, CE and WE change 1 ns before each rise; the rise at 35 ns is a low-energy read's second.
    sequence = [(-1, 5, 1, 0), (14, 10, 1, 1), (24, 15, 1, 0), (34, 0, 1, 1), (54, 3, 0, 0), (64, 3, 1, 0), (74, 6, 1, 0)]

    def wave(function):
        edges, level, start = [], 0, 0
        for time, word, ce, we in sequence:
            value = function(word, ce, we)
            if time < 0:
                start = level = value
            elif value != level:
                edges.append((time, value))
                level = value
        return start, edges

    rwlh = [(25.3, 1), (35.3, 0), (75.3, 1), (85.3, 0)]
    wordlines = [f"rwl{row}" for row in range(16)] + [f"wwl{row}" for row in range(16)]
    lines = ["Row decoder: reads, writes and clock gates at both supplies", HEADER, ".include ../cells/rowdec.sp", ""]
    for suffix, supply in SUPPLIES:
        lines.append(f"* {supply.upper()} STIMULUS")
        lines.append(f"vsup_{suffix} vdd_{suffix} 0 {{{supply}}}")
        signals = {f"a{bit}": wave(lambda word, ce, we, bit=bit: (word >> bit) & 1) for bit in range(4)}
        signals["ce"] = wave(lambda word, ce, we: ce)
        signals["we"] = wave(lambda word, ce, we: we)
        signals.update(clk=(0, clock(9)), rwlh=(0, rwlh), rwle=(1, []), wwle=(1, []))
        lines += drivers(signals, suffix, supply, strong=("clk",))
        lines += ["", f"* {supply.upper()} DECODER AND LOADS"]
        ports = ["a0", "a1", "a2", "a3", "ce", "we", "clk", "rwle", "rwlh", "wwle", *wordlines, "wwld", "gclk", "wclk"]
        lines.append(f"vdut_{suffix} vdut_{suffix} 0 {{{supply}}}")
        lines.append(f"xdut_{suffix} " + " ".join(f"{port}_{suffix}" for port in ports) + f" vdut_{suffix} 0 rowdec")
        lines.append("* Each line carries one gate as wide as its 16 read or 32 write access devices.")
        for row in range(16):
            lines.append(f"xgr{row}_{suffix} 0 rwl{row}_{suffix} 0 0 sg13_lv_nmos w=4.8u l=0.13u")
            lines.append(f"xcr{row}_{suffix} rwl{row}_{suffix} 0 cparasitic c=12f")
        for row in range(16):
            lines.append(f"xgw{row}_{suffix} 0 wwl{row}_{suffix} 0 0 sg13_lv_nmos w=6.4u l=0.13u")
            lines.append(f"xcw{row}_{suffix} wwl{row}_{suffix} 0 cparasitic c=12f")
        lines.append(f"xgwd_{suffix} 0 wwld_{suffix} 0 0 sg13_lv_nmos w=6.4u l=0.13u")
        lines.append(f"xcwd_{suffix} wwld_{suffix} 0 cparasitic c=12f")
        lines.append(f"xcg_{suffix} gclk_{suffix} 0 cparasitic c=47f   ; 32 column clock inputs and wire")
        lines.append(f"xcwc_{suffix} wclk_{suffix} 0 cparasitic c=63f   ; 16 write drivers at 3 fF and wire")
        lines.append("")
    checks = [(8, "rwl5"), (18, "wwl10"), (28, "rwl15"), (33, "rwl15"), (38, "rwl15"), (43, None), (48, "wwl0"),
              (58, None), (68, "rwl3"), (78, "rwl6"), (83, "rwl6"), (88, "rwl6"), (93, None)]
    lines += ["* MEASURES", ".tran 10p 95n"]
    saved = [f"v({net}_{suffix})" for suffix in ("f", "le") for net in wordlines + ["clk", "wwld", "gclk", "wclk", "count"]]
    lines.append(".save i(vdut_f) i(vdut_le) " + " ".join(saved))
    for suffix, supply in SUPPLIES:
        half = f"{{{supply}/2}}"
        lines.append(f"* {supply.upper()}")
        lines.append(f".meas tran clk_rwl_{suffix} trig v(clk_{suffix}) val={half} rise=1 targ v(rwl5_{suffix}) val={half} rise=1")
        lines.append(f".meas tran clk_rwl_lemode_{suffix} trig v(clk_{suffix}) val={half} rise=3 targ v(rwl15_{suffix}) val={half} rise=1")
        lines.append(f".meas tran clk_wwl_{suffix} trig v(clk_{suffix}) val={half} rise=2 targ v(wwl10_{suffix}) val={half} rise=1")
        lines.append(f".meas tran clk_gclk_{suffix} trig v(clk_{suffix}) val={half} rise=1 targ v(gclk_{suffix}) val={half} rise=1")
        lines.append(f".meas tran clk_wclk_{suffix} trig v(clk_{suffix}) val={half} rise=2 targ v(wclk_{suffix}) val={half} rise=1")
        lines.append(f".meas tran rwl_fall_{suffix} trig v(clk_{suffix}) val={half} fall=1 targ v(rwl5_{suffix}) val={half} fall=1")
        lines.append(f".meas tran wwl_wwld_{suffix} trig v(wwl10_{suffix}) val={half} fall=1 targ v(wwld_{suffix}) val={half} fall=1")
        # The hold window opens 4 ns after the launch, since RWL needs 2.2 ns to reach 90% at ss, -40 C, 0.855 V.
        lines.append(f".meas tran le_hold_{suffix} min v(rwl15_{suffix}) from=29n to=39.5n")
        for k, (time, line) in enumerate(checks):
            if line:
                lines.append(f".meas tran on{k}_{suffix} find v({line}_{suffix}) at={time}n")
        lines.append(f".meas tran gclk_off_{suffix} max v(gclk_{suffix}) from=55n to=60n")
        lines.append(f".meas tran wclk_off_{suffix} max v(wclk_{suffix}) from=5n to=10n")
        for name in ("clk_rwl", "clk_rwl_lemode", "clk_wwl", "clk_gclk", "clk_wclk"):
            lines.append(f".meas tran {name}_{supply}_ns param='{name}_{suffix}*1e9'")
        lines.append(f".meas tran clkfall_rwl_{supply}_ns param='rwl_fall_{suffix}*1e9'")
        lines.append(f".meas tran wwl_to_wwld_{supply}_ns param='wwl_wwld_{suffix}*1e9'")
        lines.append(f".meas tran charge_{suffix} integ i(vdut_{suffix}) from=74n to=94n")
        lines.append(f".meas tran e_lemode_read_{supply}_pj param='-charge_{suffix}*{supply}*1e12'")
        terms = [f"(on{k}_{suffix} < 0.9*{supply})" for k, (time, line) in enumerate(checks) if line]
        terms += [f"(le_hold_{suffix} < 0.9*{supply})", f"(gclk_off_{suffix} > 0.1*{supply})", f"(wclk_off_{suffix} > 0.1*{supply})"]
        lines.append(f".meas tran decode_errors_{supply} param='" + " + ".join(terms) + "'")
    lines += ["", "* WORDLINE OVERLAP", "* Counts lines above a tenth of the supply at every time point, so a glitch counts too."]
    for suffix, supply in SUPPLIES:
        count = " + ".join(f"(v({net}_{suffix}) > {supply}/10 ? 1 : 0)" for net in wordlines)
        lines.append(f"bcount_{suffix} count_{suffix} 0 v={count}")
        lines.append(f".meas tran lines_high_max_{supply} max v(count_{suffix}) from=1n to=95n")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def wrdrv():
    waves = [("clk", [(5, 1), (10, 0), (15, 1), (20, 0), (25, 1), (30, 0)]),
             ("wwld", [(5.3, 1), (10.4, 0), (15.3, 1), (20.4, 0), (25.3, 1), (30.4, 0)]),
             ("wde", [(5.3, 1), (35.3, 0)]),
             ("d", [(6, 1), (16, 0), (26, 1)]),
             ("wwl", [(5.1, 1), (10.1, 0), (15.1, 1), (20.1, 0), (25.1, 1), (30.1, 0)])]
    lines = ["Write driver with one column of cells at both supplies", HEADER,
             ".include ../cells/wrdrv.sp", ".include ../cells/bitcell.sp", ""]
    for suffix, supply in SUPPLIES:
        lines.append(f"* {supply.upper()} STIMULUS")
        lines.append(f"vsup_{suffix} vdd_{suffix} 0 {{{supply}}}")
        lines += drivers({name: (0, edges) for name, edges in waves}, suffix, supply, strong=("wwl",))
        lines += ["", f"* {supply.upper()} DRIVER AND COLUMN"]
        lines.append(f"xdut_{suffix} d_{suffix} clk_{suffix} wde_{suffix} wwld_{suffix} wbl_{suffix} wblb_{suffix} vdd_{suffix} 0 wrdrv")
        lines.append(f"xcell0_{suffix} wbl_{suffix} wblb_{suffix} vdd_{suffix} wwl_{suffix} 0 0 vdd_{suffix} 0 bitcell")
        for k in range(1, 16):
            lines.append(f"xcell{k}_{suffix} wbl_{suffix} wblb_{suffix} vdd_{suffix} 0 0 0 vdd_{suffix} 0 bitcell")
        lines.append(f"xwbl_{suffix} wbl_{suffix} 0 cparasitic c=10f")
        lines.append(f"xwblb_{suffix} wblb_{suffix} 0 cparasitic c=10f")
        lines.append(f"xwwl_{suffix} wwl_{suffix} 0 cparasitic c=20f")
        lines.append("")
    lines += ["* MEASURES", ".tran 5p 40n"]
    saved = [f"v({net}_{suffix})" for suffix in ("f", "le") for net in ("clk", "wwl", "wwld", "wbl", "wblb")]
    saved = saved[:5] + ["v(xcell0_f.q)"] + saved[5:] + ["v(xcell0_le.q)"]
    lines.append(".save " + " ".join(saved))
    for suffix, supply in SUPPLIES:
        half = f"{{{supply}/2}}"
        lines.append(f"* {supply.upper()}")
        lines.append(f".meas tran write1_{suffix} trig v(wwl_{suffix}) val={half} rise=2 targ v(xcell0_{suffix}.q) val={half} rise=1 td=14n")
        lines.append(f".meas tran write0_{suffix} trig v(wwl_{suffix}) val={half} rise=3 targ v(xcell0_{suffix}.q) val={half} fall=1 td=24n")
        lines.append(f".meas tran release_{suffix} trig v(wwld_{suffix}) val={half} fall=3 targ v(wbl_{suffix}) val={half} rise=1 td=29n")
        lines.append(f".meas tran wwl_release_{suffix} trig v(wwl_{suffix}) val={half} fall=3 targ v(wbl_{suffix}) val={half} rise=1 td=29n")
        lines.append(f".meas tran idle_wbl_{suffix} min v(wbl_{suffix}) from=32n to=40n")
        lines.append(f".meas tran idle_wblb_{suffix} min v(wblb_{suffix}) from=30.5n to=40n")
        lines.append(f".meas tran cell1_{suffix} find v(xcell0_{suffix}.q) at=24n")
        lines.append(f".meas tran cell0_{suffix} find v(xcell0_{suffix}.q) at=34n")
        lines.append(f".meas tran write1_{supply}_ns param='write1_{suffix}*1e9'")
        lines.append(f".meas tran write0_{supply}_ns param='write0_{suffix}*1e9'")
        lines.append(f".meas tran wwld_release_{supply}_ns param='release_{suffix}*1e9'")
        lines.append(f".meas tran wwl_release_{supply}_ns param='wwl_release_{suffix}*1e9'")
        lines.append(f".meas tran write_errors_{supply} param='(cell1_{suffix} < 0.9*{supply}) + (cell0_{suffix} > 0.1*{supply}) + "
                     f"(idle_wbl_{suffix} < 0.9*{supply}) + (idle_wblb_{suffix} < 0.9*{supply})'")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def outlat():
    waves = [("clk", clock(5)),
             ("qle", [(5.3, 1), (10.3, 0), (15.3, 1), (20.3, 0), (25.3, 1), (40.3, 0)]),
             ("rwlh", [(25.3, 1), (35.3, 0)]),
             ("so", [(6.5, 1), (11, 0), (22, 1), (23, 0), (32, 1), (41, 0)])]
    lines = ["Output latch capture and hold at both supplies", HEADER, ".include ../cells/outlat.sp", ""]
    for suffix, supply in SUPPLIES:
        lines.append(f"* {'FAST' if suffix == 'f' else 'LOW-ENERGY'} SUPPLY")
        lines.append(f"vsup_{suffix} vdd_{suffix} 0 {{{supply}}}")
        lines += drivers({name: (0, edges) for name, edges in waves}, suffix, supply)
        lines.append(f"vdut_{suffix} vdut_{suffix} 0 {{{supply}}}")
        lines.append(f"xdut_{suffix} so_{suffix} clk_{suffix} qle_{suffix} rwlh_{suffix} qlf_{suffix} q_{suffix} vdut_{suffix} 0 outlat")
        lines.append(f"xcol_{suffix} qlf_{suffix} 0 cparasitic c=5f   ; rdpath gates and column wire")
        lines.append(f"xnext_{suffix} q_next_{suffix} q_{suffix} vdd_{suffix} 0 sg13g2_buf_1")
        lines.append(f"xwire_{suffix} q_{suffix} 0 cparasitic c=10f")
        lines.append("")
    lines += ["* MEASURES", ".tran 5p 45n",
              ".save i(vdut_f) i(vdut_le) v(so_f) v(q_f) v(clk_f) v(qlf_f) v(so_le) v(q_le) v(clk_le) v(qlf_le)"]
    for suffix, supply in SUPPLIES:
        half = f"{{{supply}/2}}"
        lines.append(f"* {supply.upper()}")
        lines.append(f".meas tran so_q_{suffix} trig v(so_{suffix}) val={half} rise=1 targ v(q_{suffix}) val={half} fall=1")
        lines.append(f".meas tran so_q_lemode_{suffix} trig v(so_{suffix}) val={half} rise=3 targ v(q_{suffix}) val={half} fall=2")
        lines.append(f".meas tran gclk_qlf_{suffix} trig v(clk_{suffix}) val={half} fall=1 targ v(qlf_{suffix}) val={half} fall=1")
        lines.append(f".meas tran held0_{suffix} find v(q_{suffix}) at=12n")
        lines.append(f".meas tran held1_{suffix} find v(q_{suffix}) at=23n")
        lines.append(f".meas tran held0_lemode_{suffix} find v(q_{suffix}) at=43n")
        lines.append(f".meas tran so_q_{supply}_ns param='so_q_{suffix}*1e9'")
        lines.append(f".meas tran so_q_lemode_{supply}_ns param='so_q_lemode_{suffix}*1e9'")
        lines.append(f".meas tran gclk_qlf_{supply}_ns param='gclk_qlf_{suffix}*1e9'")
        lines.append(f".meas tran charge_{suffix} integ i(vdut_{suffix}) from=24n to=44n")
        lines.append(f".meas tran e_lemode_read_q_fall_{supply}_fj param='-charge_{suffix}*{supply}*1e15'")
        lines.append(f".meas tran charge1_{suffix} integ i(vdut_{suffix}) from=14n to=24n")
        lines.append(f".meas tran e_read_q_rise_{supply}_fj param='-charge1_{suffix}*{supply}*1e15'")
        lines.append(f".meas tran hold_errors_{supply} param='(held0_{suffix} > {supply}/2) + (held1_{suffix} < {supply}/2) + "
                     f"(held0_lemode_{suffix} > {supply}/2)'")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def coltime():
    # A fast read, a low-energy read, a write, then DAE alone and QLF alone, which only test the AND.
    waves = [("clk", clock(6)),
             ("pche", [(1, 1)]),
             ("dae", [(5.3, 1), (10.3, 0), (15.3, 1), (30.3, 0), (45.3, 1), (50.3, 0)]),
             ("qlf", [(5.5, 1), (10.2, 0), (15.5, 1), (30.2, 0), (55.5, 1), (60.2, 0)])]
    # The precharge must be off before RWL rises, so PG gets the CLK-to-RWL stage of the access budget.
    budget = {"vdd": 0.7, "vdd_le": 2.0}
    pg_high = (8, 18, 22.5, 28, 38, 48, 58)
    pg_low = (12.5, 33, 42.5, 52.5, 63)
    dal_high = (8, 18, 22.5, 28)
    dal_low = (12.5, 33, 38, 48, 58, 63)
    lines = ["Column timing driver: precharge gate and accelerator enable at both supplies", HEADER,
             ".include ../cells/coltime.sp", ""]
    for suffix, supply in SUPPLIES:
        lines.append(f"* {supply.upper()} STIMULUS")
        lines.append(f"vsup_{suffix} vdd_{suffix} 0 {{{supply}}}")
        lines += drivers({name: (0, edges) for name, edges in waves}, suffix, supply, strong=("clk",))
        lines += ["", f"* {supply.upper()} DRIVER AND LOADS"]
        lines.append(f"xdut_{suffix} clk_{suffix} pche_{suffix} dae_{suffix} qlf_{suffix} pg_{suffix} dal_{suffix} vdd_{suffix} 0 coltime")
        for column in range(16):
            lines.append(f"xgp{column}_{suffix} vdd_{suffix} pg_{suffix} vdd_{suffix} vdd_{suffix} sg13_lv_pmos w=0.8u l=0.13u")
            lines.append(f"xgd{column}_{suffix} 0 dal_{suffix} 0 0 sg13_lv_nmos w=0.3u l=0.13u")
        lines.append(f"xwpg_{suffix} pg_{suffix} 0 cparasitic c=12f")
        lines.append(f"xwdal_{suffix} dal_{suffix} 0 cparasitic c=12f")
        lines.append("")
    lines += ["* MEASURES", ".tran 5p 65n",
              ".save " + " ".join(f"v({net}_{suffix})" for suffix in ("f", "le") for net in ("clk", "qlf", "pg", "dal"))]
    for suffix, supply in SUPPLIES:
        half = f"{{{supply}/2}}"
        lines.append(f"* {supply.upper()}")
        # PG rises with CLK's first, second, fourth, fifth and sixth rise; the third finds it still high.
        for k, edge in enumerate((1, 2, 4, 5, 6), 1):
            lines.append(f".meas tran pg_rise{k}_{suffix} trig v(clk_{suffix}) val={half} rise={edge} "
                         f"targ v(pg_{suffix}) val={half} rise={k}")
        for k, (qlf_edge, pg_edge) in enumerate(((1, 1), (2, 2), (3, 5)), 1):
            lines.append(f".meas tran pg_gap{k}_{suffix} trig v(qlf_{suffix}) val={half} fall={qlf_edge} "
                         f"targ v(pg_{suffix}) val={half} fall={pg_edge}")
        checks = [("pgh", "pg", time) for time in pg_high] + [("pgl", "pg", time) for time in pg_low]
        checks += [("dalh", "dal", time) for time in dal_high] + [("dall", "dal", time) for time in dal_low]
        for k, (label, net, time) in enumerate(checks):
            lines.append(f".meas tran {label}{k}_{suffix} find v({net}_{suffix}) at={time}n")
        rises = [f"pg_rise{k}_{suffix}" for k in range(1, 6)]
        gaps = [f"pg_gap{k}_{suffix}" for k in range(1, 4)]
        lines.append(f".meas tran clk_pg_{supply}_ns param='1e9*{nested('max', rises)}'")
        lines.append(f".meas tran qlf_pg_gap_{supply}_ns param='1e9*{nested('min', gaps)}'")
        pg_terms = [f"(pg_rise{k}_{suffix} > {budget[supply]}e-9)" for k in range(1, 6)]
        pg_terms += [f"(pg_gap{k}_{suffix} <= 0)" for k in range(1, 4)]
        dal_terms = []
        for k, (label, net, time) in enumerate(checks):
            term = f"({label}{k}_{suffix} < 0.9*{supply})" if label.endswith("h") else f"({label}{k}_{suffix} > 0.1*{supply})"
            (pg_terms if net == "pg" else dal_terms).append(term)
        lines.append(f".meas tran pg_errors_{supply} param='" + " + ".join(pg_terms) + "'")
        lines.append(f".meas tran dal_errors_{supply} param='" + " + ".join(dal_terms) + "'")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def main():
    for name, text in (("tb_rowdec", rowdec()), ("tb_wrdrv", wrdrv()), ("tb_outlat", outlat()),
                         ("tb_coltime", coltime())):
        (BENCHES / f"{name}.sp").write_text(text)


if __name__ == "__main__":
    main()
