#!/usr/bin/env python3
"""Types out the periphery block benches tb_rowdec, tb_wrdrv, tb_outlat, tb_coltime, tb_replica and tb_handover."""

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
        signals.update(clk=(0, clock(9)), rwlh=(0, rwlh), rwle=(1, []), wwle=(1, []), mode=(int(suffix == "le"), []))
        lines += drivers(signals, suffix, supply, strong=("clk",))
        lines += ["", f"* {supply.upper()} DECODER AND LOADS"]
        ports = ["a0", "a1", "a2", "a3", "ce", "we", "mode", "clk", "rwle", "rwlh", "wwle", *wordlines, "wwld", "gclk",
                 "wclk", "rrwl"]
        lines.append(f"vdut_{suffix} vdut_{suffix} 0 {{{supply}}}")
        lines.append(f"xdut_{suffix} " + " ".join(f"{port}_{suffix}" for port in ports) + f" vdut_{suffix} 0 rowdec")
        lines.append("* Each line carries one gate as wide as its 16 read or 32 write access devices.")
        for row in range(16):
            lines.append(f"xgr{row}_{suffix} 0 rwl{row}_{suffix} 0 0 sg13_lv_nmos w=4.8u l=0.13u")
            lines.append(f"xcr{row}_{suffix} rwl{row}_{suffix} 0 cparasitic c=12f")
        for row in range(16):
            lines.append(f"xgw{row}_{suffix} 0 wwl{row}_{suffix} 0 0 sg13_lv_nmos w=6.4u l=0.13u")
            lines.append(f"xcw{row}_{suffix} wwl{row}_{suffix} 0 cparasitic c=12f")
        lines.append(f"xgrr_{suffix} 0 rrwl_{suffix} 0 0 sg13_lv_nmos w=5.1u l=0.13u   ; the replica's 17 read ports")
        lines.append(f"xcrr_{suffix} rrwl_{suffix} 0 cparasitic c=12f")
        lines.append(f"xgwd_{suffix} 0 wwld_{suffix} 0 0 sg13_lv_nmos w=6.4u l=0.13u")
        lines.append(f"xcwd_{suffix} wwld_{suffix} 0 cparasitic c=12f")
        lines.append(f"xcg_{suffix} gclk_{suffix} 0 cparasitic c=47f   ; 32 column clock inputs and wire")
        lines.append(f"xcwc_{suffix} wclk_{suffix} 0 cparasitic c=63f   ; 16 write drivers at 3 fF and wire")
        lines.append("")
    checks = [(8, "rwl5"), (18, "wwl10"), (28, "rwl15"), (33, "rwl15"), (38, "rwl15"), (43, None), (48, "wwl0"),
              (58, None), (68, "rwl3"), (78, "rwl6"), (83, "rwl6"), (88, "rwl6"), (93, None)]
    # The replica wordline at vdd, where the row decoder is in fast mode (RWLH still holds rows here).
    replica = [(8, 1), (18, 0), (28, 1), (58, 0), (68, 1), (78, 1)]
    lines += ["* MEASURES", ".tran 10p 95n"]
    saved = [f"v({net}_{suffix})" for suffix in ("f", "le")
             for net in wordlines + ["clk", "wwld", "gclk", "wclk", "rrwl", "count"]]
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
        # The replica wordline follows the fast-mode reads and stays low in low-energy mode.
        if suffix == "f":
            lines.append(f".meas tran rwl_rrwl_{suffix} trig v(rwl5_{suffix}) val={half} rise=1 "
                         f"targ v(rrwl_{suffix}) val={half} rise=1")
            lines.append(f".meas tran rwl_to_rrwl_{supply}_ns param='rwl_rrwl_{suffix}*1e9'")
            for k, (time, level) in enumerate(replica):
                lines.append(f".meas tran rr{k}_{suffix} find v(rrwl_{suffix}) at={time}n")
        else:
            lines.append(f".meas tran rr_max_{suffix} max v(rrwl_{suffix}) from=1n to=95n")
        terms = [f"(on{k}_{suffix} < 0.9*{supply})" for k, (time, line) in enumerate(checks) if line]
        if suffix == "f":
            terms += [f"(rr{k}_{suffix} {'<' if level else '>'} {0.9 if level else 0.1}*{supply})"
                      for k, (time, level) in enumerate(replica)]
        else:
            terms.append(f"(rr_max_{suffix} > 0.1*{supply})")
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
    # Reads with a window (OPN open) and a strobe each: read-1 after nothing, read-0, read-0 again, read-1,
    # a read-0 that is late for its strobe, a fast-mode read-0 whose strobe closes the window, and a write
    # cycle in which SO moves with both lines shut.
    windows = [(5.3, 10.3), (15.3, 20.3), (25.3, 30.3), (35.3, 40.3), (45.3, 50.3), (55.3, 57.5)]
    strobes = [(10.4, 11.0), (20.4, 21.0), (30.4, 31.0), (40.4, 41.0), (50.4, 51.0), (57.5, 61.0)]
    opn_n = [edge for start, stop in windows for edge in ((start, 0), (stop, 1))]
    stb = [edge for start, stop in strobes for edge in ((start, 1), (stop, 0))]
    so = [(16.5, 1), (22, 0), (26.5, 1), (32, 0), (50.7, 1), (52, 0), (56.5, 1), (62, 0), (66, 1), (68, 0)]
    waves = [("opn_n", (1, opn_n)), ("stb", (0, stb)), ("so", (0, so))]
    # (time in ns, expected Q) after each read and inside the write cycle
    held = [(14, 1), (24, 0), (34, 0), (44, 1), (54, 1), (64, 0), (67, 0), (69, 0)]
    # (from, to, level) spans in which Q must not move: two reads that keep it, and the write cycle
    steady = [(18.5, 40, 0), (44, 56, 1), (58, 70, 0)]
    lines = ["Output latch: read-0 through the window, read-1 at the strobe, at both supplies", HEADER,
             ".include ../cells/outlat.sp", ""]
    for suffix, supply in SUPPLIES:
        lines.append(f"* {'FAST' if suffix == 'f' else 'LOW-ENERGY'} SUPPLY")
        lines.append(f"vsup_{suffix} vdd_{suffix} 0 {{{supply}}}")
        lines += drivers(dict(waves), suffix, supply, strong=("opn_n", "stb"))
        lines.append(f"vdut_{suffix} vdut_{suffix} 0 {{{supply}}}")
        lines.append(f"xdut_{suffix} so_{suffix} opn_n_{suffix} stb_{suffix} q_{suffix} vdut_{suffix} 0 outlat")
        lines.append(f"xwopn_{suffix} opn_n_{suffix} 0 cparasitic c=35f   ; 16 latches and the line")
        lines.append(f"xwstb_{suffix} stb_{suffix} 0 cparasitic c=25f")
        lines.append(f"xnext_{suffix} q_next_{suffix} q_{suffix} vdd_{suffix} 0 sg13g2_buf_1")
        lines.append(f"xwire_{suffix} q_{suffix} 0 cparasitic c=10f")
        lines.append("")
    lines += ["* MEASURES", ".tran 5p 70n",
              ".save i(vdut_f) i(vdut_le) " + " ".join(f"v({net}_{suffix})" for suffix in ("f", "le")
                                                       for net in ("so", "q", "opn_n", "stb"))]
    for suffix, supply in SUPPLIES:
        half = f"{{{supply}/2}}"
        lines.append(f"* {supply.upper()}")
        lines.append(f".meas tran so_q_{suffix} trig v(so_{suffix}) val={half} rise=1 targ v(q_{suffix}) val={half} fall=1 td=15n")
        lines.append(f".meas tran stb_q_{suffix} trig v(stb_{suffix}) val={half} rise=4 targ v(q_{suffix}) val={half} rise=1 td=35n")
        lines.append(f".meas tran fast_so_q_{suffix} trig v(so_{suffix}) val={half} rise=4 targ v(q_{suffix}) val={half} fall=1 td=55n")
        for k, (time, value) in enumerate(held):
            lines.append(f".meas tran held{k}_{suffix} find v(q_{suffix}) at={time}n")
        for k, (start, stop, level) in enumerate(steady):
            lines.append(f".meas tran steady{k}_{suffix} {'min' if level else 'max'} v(q_{suffix}) from={start}n to={stop}n")
        lines.append(f".meas tran so_q_{supply}_ns param='so_q_{suffix}*1e9'")
        lines.append(f".meas tran stb_q_{supply}_ns param='stb_q_{suffix}*1e9'")
        lines.append(f".meas tran fast_so_q_{supply}_ns param='fast_so_q_{suffix}*1e9'")
        lines.append(f".meas tran charge0_{suffix} integ i(vdut_{suffix}) from=25n to=35n")
        lines.append(f".meas tran e_read0_after0_{supply}_fj param='-charge0_{suffix}*{supply}*1e15'")
        lines.append(f".meas tran charge1_{suffix} integ i(vdut_{suffix}) from=35n to=45n")
        lines.append(f".meas tran e_read1_after0_{supply}_fj param='-charge1_{suffix}*{supply}*1e15'")
        terms = [f"(held{k}_{suffix} {'<' if value else '>'} {supply}/2)" for k, (time, value) in enumerate(held)]
        terms += [f"(steady{k}_{suffix} {'< 0.9' if level else '> 0.1'}*{supply})" for k, (start, stop, level) in enumerate(steady)]
        lines.append(f".meas tran hold_errors_{supply} param='" + " + ".join(terms) + "'")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def coltime():
    # Fast mode at {vdd}: a read whose replica fires, a write, a read whose replica never fires, a read whose
    # QLE falls ahead of GCLK, and DAE alone. Low-energy mode at {vdd_le}: a read with a stray replica
    # output, a read whose RWLH falls ahead of its second rising edge, and a write.
    fast = {"clk": (0, clock(6)), "pche": (0, [(1, 1)]), "mode": (0, []),
            "dae": (0, [(5.3, 1), (10.3, 0), (25.3, 1), (30.3, 0), (35.3, 1), (40.3, 0), (45.3, 1), (50.3, 0)]),
            "qle": (0, [(5.3, 1), (10.3, 0), (25.3, 1), (30.3, 0), (35.3, 1), (39.8, 0)]),
            "rwlh": (0, []),
            "rso": (0, [(7, 1), (12, 0)])}
    low = {"clk": (0, clock(6)), "pche": (0, [(1, 1)]), "mode": (1, []),
           "dae": (0, [(5.3, 1), (20.3, 0), (25.3, 1), (40.3, 0)]),
           "qle": (0, [(5.3, 1), (20.3, 0), (25.3, 1), (40.3, 0)]),
           "rwlh": (0, [(5.3, 1), (15.3, 0), (25.3, 1), (34.8, 0)]),
           "rso": (0, [(8, 1), (23, 0)])}
    stimulus = {"f": fast, "le": low}
    # The precharge must be off before RWL rises, so PG gets the CLK-to-RWL stage of the access budget.
    budget = {"vdd": 0.7, "vdd_le": 2.0}
    rises = {"f": (1, 2, 3, 4, 5, 6), "le": (1, 3, 5)}
    # (time in ns, net, expected level)
    checks = {
        "f": [(6.5, "opn_n", 0), (8.5, "opn_n", 1), (8.5, "stb", 1), (8.5, "pg", 1), (8.5, "dal", 1),
              (13, "stb", 0), (13, "pg", 0), (13, "dal", 0), (13, "opn_n", 1),
              (18, "stb", 0), (18, "opn_n", 1), (18, "pg", 1), (18, "dal", 0), (23, "pg", 0),
              (28, "opn_n", 0), (28, "stb", 0), (28, "pg", 1), (33, "stb", 0), (33, "pg", 0), (33, "opn_n", 1),
              (48, "dal", 0), (48, "opn_n", 1), (48, "stb", 0), (53, "pg", 0)],
        "le": [(9, "stb", 0), (9, "opn_n", 0), (12.5, "pg", 1), (12.5, "opn_n", 0), (12.5, "stb", 0),
               (18, "stb", 0), (18, "opn_n", 0), (23.5, "pg", 0), (23.5, "stb", 0), (23.5, "opn_n", 1),
               (32.5, "pg", 1), (38, "opn_n", 0), (43.5, "pg", 0), (43.5, "stb", 0), (48, "pg", 1), (48, "stb", 0),
               (48, "opn_n", 1), (53, "pg", 0)],
    }
    # Reads as (CLK fall that ends the evaluation, whether the strobe starts at that fall)
    reads = {"f": [(10, False), (30, True), (40, True)], "le": [(20, True), (40, True)]}
    lines = ["Column timing driver: precharge gate, accelerator enable, open and strobe lines at both supplies", HEADER,
             ".include ../cells/coltime.sp", ""]
    for suffix, supply in SUPPLIES:
        lines.append(f"* {supply.upper()} STIMULUS")
        lines.append(f"vsup_{suffix} vdd_{suffix} 0 {{{supply}}}")
        lines += drivers(stimulus[suffix], suffix, supply, strong=("clk",))
        lines += ["", f"* {supply.upper()} DRIVER AND LOADS"]
        ports = ["clk", "pche", "dae", "qle", "rwlh", "mode", "rso", "pg", "dal", "opn_n", "stb"]
        lines.append(f"xdut_{suffix} " + " ".join(f"{port}_{suffix}" for port in ports) + f" vdd_{suffix} 0 coltime")
        for column in range(17):
            lines.append(f"xgp{column}_{suffix} vdd_{suffix} pg_{suffix} vdd_{suffix} vdd_{suffix} sg13_lv_pmos w=0.8u l=0.13u")
            lines.append(f"xgd{column}_{suffix} 0 dal_{suffix} 0 0 sg13_lv_nmos w=0.3u l=0.13u")
        for column in range(16):
            lines.append(f"xgo{column}_{suffix} vdd_{suffix} opn_n_{suffix} vdd_{suffix} vdd_{suffix} sg13_lv_pmos w=1.0u l=0.13u")
            lines.append(f"xgs{column}_{suffix} 0 stb_{suffix} 0 0 sg13_lv_nmos w=0.6u l=0.13u")
        for net in ("pg", "dal", "opn_n", "stb"):
            lines.append(f"xw{net}_{suffix} {net}_{suffix} 0 cparasitic c=12f")
        lines.append("")
    lines += ["* MEASURES", ".tran 5p 65n",
              ".save " + " ".join(f"v({net}_{suffix})" for suffix in ("f", "le")
                                  for net in ("clk", "qle", "rwlh", "rso", "pg", "dal", "opn_n", "stb"))]
    for suffix, supply in SUPPLIES:
        half = f"{{{supply}/2}}"
        lines.append(f"* {supply.upper()}")
        for k, edge in enumerate(rises[suffix], 1):
            lines.append(f".meas tran pg_rise{k}_{suffix} trig v(clk_{suffix}) val={half} rise={edge} "
                         f"targ v(pg_{suffix}) val={half} rise={k}")
        for k, (end, from_fall) in enumerate(reads[suffix], 1):
            after = f"td={end - 4}n"
            lines.append(f".meas tran stb_off{k}_{suffix} when v(stb_{suffix})={half} fall=1 {after}")
            lines.append(f".meas tran opn_off{k}_{suffix} when v(opn_n_{suffix})={half} rise=1 {after}")
            lines.append(f".meas tran pg_off{k}_{suffix} when v(pg_{suffix})={half} fall=1 {after}")
            if from_fall:
                lines.append(f".meas tran stb_on{k}_{suffix} when v(stb_{suffix})={half} rise=1 {after}")
                lines.append(f".meas tran clk_stb{k}_{suffix} trig v(clk_{suffix}) val={half} fall=1 td={end - 1}n "
                             f"targ v(stb_{suffix}) val={half} rise=1 {after}")
                lines.append(f".meas tran stb_width{k}_{suffix} param='stb_off{k}_{suffix} - stb_on{k}_{suffix}'")
        if suffix == "f":
            lines.append(f".meas tran rso_stb_{suffix} trig v(rso_{suffix}) val={half} rise=1 "
                         f"targ v(stb_{suffix}) val={half} rise=1")
            lines.append(f".meas tran rso_stb_{supply}_ns param='rso_stb_{suffix}*1e9'")
        else:
            # RWLH falls ahead of the second rising edge: no strobe before the evaluation's end.
            lines.append(f".meas tran stb_race_{suffix} max v(stb_{suffix}) from=33n to=40n")
        for k, (time, net, level) in enumerate(checks[suffix]):
            lines.append(f".meas tran {net}{k}_{suffix} find v({net}_{suffix}) at={time}n")
        numbered = list(enumerate(reads[suffix], 1))
        pg_rises = [f"pg_rise{k}_{suffix}" for k in range(1, len(rises[suffix]) + 1)]
        strobed = [k for k, (end, from_fall) in numbered if from_fall]
        gaps = [f"(pg_off{k}_{suffix} - stb_off{k}_{suffix})" for k, read in numbered]
        gaps += [f"(pg_off{k}_{suffix} - opn_off{k}_{suffix})" for k, read in numbered]
        lines.append(f".meas tran clk_pg_{supply}_ns param='1e9*{nested('max', pg_rises)}'")
        lines.append(f".meas tran clkfall_stb_{supply}_ns param='1e9*{nested('max', [f'clk_stb{k}_{suffix}' for k in strobed])}'")
        lines.append(f".meas tran stb_width_{supply}_ns param='1e9*{nested('min', [f'stb_width{k}_{suffix}' for k in strobed])}'")
        lines.append(f".meas tran stb_pg_gap_{supply}_ns param='1e9*{nested('min', gaps)}'")
        terms = [f"(pg_rise{k}_{suffix} > {budget[supply]}e-9)" for k in range(1, len(rises[suffix]) + 1)]
        terms += [f"({gap} <= 0)" for gap in gaps]
        for k, (time, net, level) in enumerate(checks[suffix]):
            terms.append(f"({net}{k}_{suffix} < 0.9*{supply})" if level else f"({net}{k}_{suffix} > 0.1*{supply})")
        if suffix == "le":
            terms.append(f"(stb_race_{suffix} > 0.1*{supply})")
        lines.append(f".meas tran timing_errors_{supply} param='" + " + ".join(terms) + "'")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def columns(suffix, supply, power, zeros, wordlines):
    """Two columns on the timing lines with their output latches and Q loads, column 0 holding 0 in the rows
    of zeros and column 1 holding 1 everywhere. Returns the lines and the .ic terms of their cells and latches."""
    n = lambda net: f"{net}_{suffix}"
    lines, ics = [], []
    for bit in range(2):
        lines.append(f"xcol{bit}_{suffix} {power} {power} " + " ".join(map(n, wordlines))
                     + f" {n('pg')} {n('dal')} {n(f'so{bit}')} {power} 0 rdcol")
        lines.append(f"xol{bit}_{suffix} {n(f'so{bit}')} {n('opn_n')} {n('stb')} {n(f'q{bit}')} {power} 0 outlat")
        lines.append(f"xql{bit}_{suffix} {n(f'ql{bit}')} {n(f'q{bit}')} vdd_{suffix} 0 sg13g2_buf_1")
        lines.append(f"xcq{bit}_{suffix} {n(f'q{bit}')} 0 cparasitic c=10f")
        for row in range(16):
            one = bit == 1 or row not in zeros
            ics += [f"v(xcol{bit}_{suffix}.xcell{row}.q)={{{supply}}}" if one else f"v(xcol{bit}_{suffix}.xcell{row}.q)=0",
                    f"v(xcol{bit}_{suffix}.xcell{row}.qb)=0" if one else f"v(xcol{bit}_{suffix}.xcell{row}.qb)={{{supply}}}"]
        ics.append(f"v(xol{bit}_{suffix}.mem)={{{supply}}}" if bit else f"v(xol{bit}_{suffix}.mem)=0")
    return lines, ics


def replica():
    # Row 5 read every cycle by two columns, one holding 0 and one holding 1, with the row decoder, the
    # replica column, the column timing driver and two output latches. Fast mode at {vdd}, low-energy mode
    # at {vdd_le}, where the replica must stay idle.
    word = 5
    fast = {"clk": (0, clock(3)), "qle": (0, [(t + 0.3, level) for t, level in clock(3)]), "rwlh": (0, []), "mode": (0, [])}
    low_clock = clock(4)
    low = {"clk": (0, low_clock), "qle": (0, [(5.3, 1), (20.3, 0), (25.3, 1), (40.3, 0)]),
           "rwlh": (0, [(5.3, 1), (15.3, 0), (25.3, 1), (35.3, 0)]), "mode": (1, [])}
    stimulus = {"f": fast, "le": low}
    rwl = [f"rwl{row}" for row in range(16)]
    wwl = [f"wwl{row}" for row in range(16)]
    lines = ["Replica column and read-1 strobe: two read columns, row decoder, column timing and output latches",
             HEADER, *(f".include ../cells/{name}.sp" for name in ("bitcell", "rdpath", "rdcol", "replica", "coltime",
                                                                   "rowdec", "outlat")), ""]
    ics = []
    for suffix, supply in SUPPLIES:
        lines.append(f"* {supply.upper()} STIMULUS")
        lines.append(f"vsup_{suffix} vdd_{suffix} 0 {{{supply}}}")
        signals = {f"a{bit}": (word >> bit & 1, []) for bit in range(4)}
        signals.update(ce=(1, []), we=(0, []), rwle=(1, []), wwle=(1, []), pche=(1, []))
        signals.update(stimulus[suffix])
        signals["dae"] = signals["qle"]
        lines += drivers(signals, suffix, supply, strong=("clk",))
        n = lambda net: f"{net}_{suffix}"
        lines += ["", f"* {supply.upper()} ROW DECODER, TIMING AND REPLICA"]
        ports = ["a0", "a1", "a2", "a3", "ce", "we", "mode", "clk", "rwle", "rwlh", "wwle", *rwl, *wwl, "wwld", "gclk",
                 "wclk", "rrwl"]
        lines.append(f"xrow_{suffix} " + " ".join(map(n, ports)) + f" vdd_{suffix} 0 rowdec")
        ports = ["gclk", "pche", "dae", "qle", "rwlh", "mode", "rso", "pg", "dal", "opn_n", "stb"]
        lines.append(f"xtime_{suffix} " + " ".join(map(n, ports)) + f" vdd_{suffix} 0 coltime")
        lines.append(f"xrep_{suffix} {n('rrwl')} {n('pg')} {n('dal')} {n('rso')} vdd_{suffix} 0 replica")
        lines += ["", f"* {supply.upper()} COLUMNS AND LATCHES"]
        placed, states = columns(suffix, supply, f"vdd_{suffix}", (word,), wwl + rwl)
        lines += placed
        ics += states
        lines += ["", f"* {supply.upper()} LOADS OF THE OTHER 14 COLUMNS AND THE WIRES"]
        lines.append(f"xgrow_{suffix} 0 {n(f'rwl{word}')} 0 0 sg13_lv_nmos w=4.2u l=0.13u")
        lines.append(f"xgpg_{suffix} vdd_{suffix} {n('pg')} vdd_{suffix} vdd_{suffix} sg13_lv_pmos w=11.2u l=0.13u")
        lines.append(f"xgdal_{suffix} 0 {n('dal')} 0 0 sg13_lv_nmos w=4.2u l=0.13u")
        lines.append(f"xgopn_{suffix} vdd_{suffix} {n('opn_n')} vdd_{suffix} vdd_{suffix} sg13_lv_pmos w=14.0u l=0.13u")
        lines.append(f"xgstb_{suffix} 0 {n('stb')} 0 0 sg13_lv_nmos w=8.4u l=0.13u")
        for net in (*rwl, "rrwl", "gclk", "pg", "dal", "opn_n", "stb"):
            lines.append(f"xw{net}_{suffix} {n(net)} 0 cparasitic c=12f")
        lines.append("")
    lines += ["* POWER-UP STATE", *(".ic " + " ".join(ics[k:k + 6]) for k in range(0, len(ics), 6)), ""]
    lines += ["* MEASURES",
              "* The default solver finds no operating point at ss, -40 C; KLU does.",
              ".options klu", ".tran 5p 50n",
              ".save " + " ".join(f"v({net}_{suffix})" for suffix in ("f", "le")
                                  for net in ("clk", f"rwl{word}", "rrwl", "rso", "so0", "stb", "opn_n", "q0", "q1"))]
    for suffix, supply in SUPPLIES:
        half = f"{{{supply}/2}}"
        lines.append(f"* {supply.upper()}")
        lines.append(f".meas tran rwl_so_{suffix} trig v(rwl{word}_{suffix}) val={half} rise=1 targ v(so0_{suffix}) val={half} rise=1")
        lines.append(f".meas tran clk_q0_{suffix} trig v(clk_{suffix}) val={half} rise=1 targ v(q0_{suffix}) val={half} fall=1")
        lines.append(f".meas tran clk_q1_{suffix} trig v(clk_{suffix}) val={half} rise=1 targ v(q1_{suffix}) val={half} rise=1")
        lines.append(f".meas tran rwl_so_{supply}_ns param='rwl_so_{suffix}*1e9'")
        lines.append(f".meas tran clk_q0_{supply}_ns param='clk_q0_{suffix}*1e9'")
        lines.append(f".meas tran clk_q1_{supply}_ns param='clk_q1_{suffix}*1e9'")
        # Q0 falls once and Q1 rises once; the later reads of the same row leave them there.
        lines.append(f".meas tran q0_max_{suffix} max v(q0_{suffix}) from={12 if suffix == 'f' else 16}n to=50n")
        lines.append(f".meas tran q1_min_{suffix} min v(q1_{suffix}) from={12 if suffix == 'f' else 24}n to=50n")
        terms = [f"(q0_max_{suffix} > 0.1*{supply})", f"(q1_min_{suffix} < 0.9*{supply})"]
        if suffix == "f":
            lines.append(f".meas tran rrwl_stb_{suffix} trig v(rrwl_{suffix}) val={half} rise=1 targ v(stb_{suffix}) val={half} rise=1")
            lines.append(f".meas tran rwl_stb_{suffix} trig v(rwl{word}_{suffix}) val={half} rise=1 targ v(stb_{suffix}) val={half} rise=1")
            lines.append(f".meas tran stb_q_{suffix} trig v(stb_{suffix}) val={half} rise=1 targ v(q1_{suffix}) val={half} rise=1")
            lines.append(f".meas tran rrwl_stb_{supply}_ns param='rrwl_stb_{suffix}*1e9'")
            lines.append(f".meas tran rwl_stb_{supply}_ns param='rwl_stb_{suffix}*1e9'")
            lines.append(f".meas tran stb_q_{supply}_ns param='stb_q_{suffix}*1e9'")
            lines.append(f".meas tran strobe_over_read0 param='rwl_stb_{suffix}/rwl_so_{suffix}'")
            # The strobe must come from the replica, well before CLK falls.
            terms.append(f"(rwl_stb_{suffix} > 4e-9)")
        else:
            lines.append(f".meas tran rso_max_{suffix} max v(rso_{suffix}) from=1n to=50n")
            lines.append(f".meas tran stb_early_{suffix} max v(stb_{suffix}) from=1n to=20n")
            terms += [f"(rso_max_{suffix} > 0.1*{supply})", f"(stb_early_{suffix} > 0.1*{supply})"]
        lines.append(f".meas tran strobe_errors_{supply} param='" + " + ".join(terms) + "'")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def handover():
    # Two low-energy reads at 100 MHz (row 5, then row 10), launched at 5 and 25 ns, in two copies of the
    # row decoder, column timing, replica, line buffers and two columns with their output latches. In the
    # early copy RWLH comes from a kit flip-flop, in the late copy from a slow controller.
    words = (5, 10)
    launches = (5, 25)
    supply = "vdd_le"
    rwl = [f"rwl{row}" for row in range(16)]
    wwl = [f"wwl{row}" for row in range(16)]
    address = {f"a{bit}": (words[0] >> bit & 1, [(launches[1] - 2, words[1] >> bit & 1)] if (words[0] ^ words[1]) >> bit & 1 else [])
               for bit in range(4)}
    common = {**address, "ce": (1, []), "we": (0, []), "rwle": (1, []), "wwle": (1, []), "pche": (1, []), "mode": (1, []),
              "clk": (0, clock(5)),
              "dae": (0, [(5.3, 1), (20.3, 0), (25.3, 1), (40.3, 0)]),
              "qle": (0, [(5.3, 1), (20.3, 0), (25.3, 1), (40.3, 0)])}
    # D of the RWLH flip-flop, set up 2 ns ahead of each rise, and its reset
    early = {"d": (0, [(3, 1), (13, 0), (23, 1), (33, 0)]), "reset_b": (0, [(1, 1)])}
    late = {"rwlh": (0, [(7, 1), (17, 0), (27, 1), (37, 0)])}
    copies = (("e", early), ("l", late))
    lines = ["Low-energy hand-over from RWLH to the delayed clock at the second rising edge, RWLH early and late", HEADER,
             *(f".include ../cells/{name}.sp" for name in ("bitcell", "rdpath", "rdcol", "replica", "coltime", "rowdec",
                                                            "outlat", "linebuf")), ""]
    ics = []
    for suffix, own in copies:
        n = lambda net: f"{net}_{suffix}"
        lines.append(f"* {'EARLY' if suffix == 'e' else 'LATE'} STIMULUS")
        lines.append(f"vsup_{suffix} vdd_{suffix} 0 {{{supply}}}")
        lines += drivers({**common, **own}, suffix, supply, strong=("clk", "rwlh"))
        if suffix == "e":
            lines += ["* RWLH falls at the earliest time the controller allows. Synthesis maps every register of the",
                      "* controller to sg13g2_dfrbpq_1, the fastest of the kit's four flip-flops with reset at light",
                      "* load, and RWLH is one of them. Here it is clocked straight from CLK with no clock tree, its",
                      "* only load is the controller's output buffer, and D is set up 2 ns ahead, so its clock-to-Q is",
                      "* the kit's own at the corner. The line buffer inside the macro follows."]
            lines.append(f"xff_{suffix} {n('rwlh_q')} {n('clk')} {n('d')} {n('reset_b')} vdd_{suffix} 0 sg13g2_dfrbpq_1")
            lines.append(f"xcbrwlh_{suffix} {n('rwlh')} {n('rwlh_q')} vdd_{suffix} 0 sg13g2_buf_2")
        else:
            lines += ["* A slow controller: RWLH through the same output buffer, 2 ns after each rise."]
        lines += ["", f"* {'EARLY' if suffix == 'e' else 'LATE'} MACRO"]
        lines.append(f"vmacro_{suffix} macro_{suffix} 0 {{{supply}}}")
        for pin in ("clk", "rwlh", "dae", "qle", "pche"):
            lines.append(f"xb{pin}_{suffix} {n(pin)} {n(pin + 'l')} macro_{suffix} 0 linebuf")
        ports = ["gclk", "pchel", "dael", "qlel", "rwlhl", "mode", "rso", "pg", "dal", "opn_n", "stb"]
        lines.append(f"xtime_{suffix} " + " ".join(map(n, ports)) + f" macro_{suffix} 0 coltime")
        lines.append(f"xrep_{suffix} {n('rrwl')} {n('pg')} {n('dal')} {n('rso')} macro_{suffix} 0 replica")
        ports = ["a0", "a1", "a2", "a3", "ce", "we", "mode", "clkl", "rwle", "rwlhl", "wwle", *rwl, *wwl, "wwld", "gclk",
                 "wclk", "rrwl"]
        lines.append(f"xrow_{suffix} " + " ".join(map(n, ports)) + f" macro_{suffix} 0 rowdec")
        placed, states = columns(suffix, supply, f"macro_{suffix}", words, wwl + rwl)
        lines += placed
        ics += states
        lines += ["", f"* {'EARLY' if suffix == 'e' else 'LATE'} LOADS OF THE OTHER 14 COLUMNS AND THE WIRES"]
        for row in range(16):
            lines.append(f"xgr{row}_{suffix} 0 {n(f'rwl{row}')} 0 0 sg13_lv_nmos w=4.2u l=0.13u")
        lines.append(f"xgpg_{suffix} macro_{suffix} {n('pg')} macro_{suffix} macro_{suffix} sg13_lv_pmos w=11.2u l=0.13u")
        lines.append(f"xgdal_{suffix} 0 {n('dal')} 0 0 sg13_lv_nmos w=4.2u l=0.13u")
        lines.append(f"xgopn_{suffix} macro_{suffix} {n('opn_n')} macro_{suffix} macro_{suffix} sg13_lv_pmos w=14.0u l=0.13u")
        lines.append(f"xgstb_{suffix} 0 {n('stb')} 0 0 sg13_lv_nmos w=8.4u l=0.13u")
        for net in (*rwl, *wwl, "rrwl", "gclk", "wclk", "rwlhl", "dael", "qlel", "pchel", "pg", "dal", "opn_n", "stb"):
            lines.append(f"xw{net}_{suffix} {n(net)} 0 cparasitic c=12f")
        lines.append("")
    lines += ["* POWER-UP STATE", *(".ic " + " ".join(ics[k:k + 6]) for k in range(0, len(ics), 6)), ""]
    held = [f"rwl{word}" for word in words]
    lines += ["* MEASURES",
              "* The default solver finds no operating point at ss, -40 C; KLU does.",
              ".options klu", ".tran 5p 50n",
              ".save " + " ".join(f"v({net}_{suffix})" for suffix, own in copies
                                  for net in ("clk", "rwlh", "rwlhl", *held, "pg", "stb", "opn_n", "q0", "q1"))
              + " " + " ".join(f"v(xrow_{suffix}.clkd)" for suffix, own in copies)]
    half = f"{{{supply}/2}}"
    for suffix, own in copies:
        name = "early" if suffix == "e" else "late"
        lines.append(f"* {name.upper()}")
        for k, (launch, row) in enumerate(zip(launches, held)):
            # From the second rise to the second fall of the bench's clock
            start, stop = launch + 10, launch + 15
            lines.append(f".meas tran rwl_min{k}_{suffix} min v({row}_{suffix}) from={start}n to={stop}n")
            lines.append(f".meas tran pg_min{k}_{suffix} min v(pg_{suffix}) from={start}n to={stop}n")
            lines.append(f".meas tran stb_max{k}_{suffix} max v(stb_{suffix}) from={start}n to={stop}n")
            # Positive when RWLH's line falls ahead of the delayed clock's rise
            lines.append(f".meas tran clkd_rise{k}_{suffix} when v(xrow_{suffix}.clkd)={half} rise={2 * k + 2}")
            lines.append(f".meas tran rwlh_fall{k}_{suffix} when v(rwlhl_{suffix})={half} fall={k + 1}")
            lines.append(f".meas tran lead{k}_{suffix} param='clkd_rise{k}_{suffix} - rwlh_fall{k}_{suffix}'")
            lines.append(f".meas tran q0_{k}_{suffix} find v(q0_{suffix}) at={launch + 20}n")
            lines.append(f".meas tran q1_{k}_{suffix} find v(q1_{suffix}) at={launch + 20}n")
        lines.append(f".meas tran rwl_min_{name}_pct param='100*min(rwl_min0_{suffix}, rwl_min1_{suffix})/{supply}'")
        lines.append(f".meas tran pg_min_{name}_pct param='100*min(pg_min0_{suffix}, pg_min1_{suffix})/{supply}'")
        lines.append(f".meas tran stb_max_{name}_pct param='100*max(stb_max0_{suffix}, stb_max1_{suffix})/{supply}'")
        lines.append(f".meas tran rwlh_lead_{name}_ns param='1e9*max(lead0_{suffix}, lead1_{suffix})'")
    lines.append(".meas tran rwl_min_pct param='min(rwl_min_early_pct, rwl_min_late_pct)'")
    lines.append(".meas tran pg_min_pct param='min(pg_min_early_pct, pg_min_late_pct)'")
    # Both reads of both copies give Q0 = 0 and Q1 = 1 by the next launch, and the late copy's RWLH must
    # really fall after the delayed clock.
    terms = [f"(q0_{k}_{suffix} > 0.1*{supply}) + (q1_{k}_{suffix} < 0.9*{supply})"
             for suffix, own in copies for k in range(len(launches))]
    terms.append("(rwlh_lead_late_ns >= 0)")
    lines.append(".meas tran handover_errors param='" + " + ".join(terms) + "'")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def main():
    for name, text in (("tb_rowdec", rowdec()), ("tb_wrdrv", wrdrv()), ("tb_outlat", outlat()),
                       ("tb_coltime", coltime()), ("tb_replica", replica()),
                       ("tb_handover", handover())):
        (BENCHES / f"{name}.sp").write_text(text)


if __name__ == "__main__":
    main()
