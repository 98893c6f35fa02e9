#!/usr/bin/env python3
"""Types out cells/rowdec.sp: input latches, 2+2 predecode, timing lines, 32 wordline drivers, WWLD and clock gates."""

from pathlib import Path

NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"
OUTPUT = Path(__file__).resolve().parent.parent / "cells" / "rowdec.sp"


def netlist():
    lines = ["* Written by scripts/gen_rowdec.py; edit the script, not this file."]

    def mos(name, drain, gate, source, kind, width, comment=None):
        bulk = "vdd" if kind == PMOS else "vss"
        line = f"x{name} {drain} {gate} {source} {bulk} {kind} w={width}u l=0.13u"
        lines.append(line + (f"   ; {comment}" if comment else ""))

    def section(title, *notes):
        lines.extend(["", f"* {title}", *(f"* {note}" for note in notes)])

    rwl = " ".join(f"rwl{row}" for row in range(16))
    wwl = " ".join(f"wwl{row}" for row in range(16))
    lines.append(f".subckt rowdec a0 a1 a2 a3 ce we mode clk rwle rwlh wwle {rwl} {wwl} wwld gclk wclk rrwl vdd vss")

    # DELAYED CLOCK
    lines.append("* DELAYED CLOCK")
    lines.append("* Timing lines and WWLD run four stages behind CLK, and the clock gates do not. So the precharge")
    lines.append("* is off before a row rises, and the output latches close before it falls. The input latches")
    lines.append("* close on CLK itself and reopen only after the delayed clock has fallen.")
    chain = [("clk", "clk_d1", 0.3, 0.15), ("clk_d1", "clk_d2", 0.3, 0.15), ("clk_d2", "clk_d3", 0.6, 0.3),
             ("clk_d3", "clkd", 1.0, 0.5)]
    for number, (source, sink, pwidth, nwidth) in enumerate(chain, start=1):
        mos(f"mpcd{number}", sink, source, "vdd", PMOS, pwidth)
        mos(f"mncd{number}", sink, source, "vss", NMOS, nwidth)

    # LATCH ENABLE
    section("LATCH ENABLE",
            "Open only while CLK, the delayed clock and RWLH are all low. The undelayed CLK closes the latches,",
            "which keeps the hold time short; the delayed clock keeps them shut until the row has fallen.")
    mos("mpen0", "en_q", "clk", "vdd", PMOS, 0.6, "three in series: the opening edge has half a cycle")
    mos("mpen1", "en_p", "clkd", "en_q", PMOS, 0.6)
    mos("mpen2", "en", "rwlh", "en_p", PMOS, 0.6)
    mos("mnen0", "en", "clk", "vss", NMOS, 0.3, "the closing edge sets the hold time")
    mos("mnen1", "en", "clkd", "vss", NMOS, 0.15)
    mos("mnen2", "en", "rwlh", "vss", NMOS, 0.15)
    mos("mpenb", "enb", "en", "vdd", PMOS, 0.3)
    mos("mnenb", "enb", "en", "vss", NMOS, 0.15)

    # INPUT LATCHES
    for pin in ("a0", "a1", "a2", "a3", "ce", "we"):
        section(f"{pin.upper()} LATCH")
        mos(f"mp{pin}i1", f"{pin}_pi", pin, "vdd", PMOS, 0.3)
        mos(f"mp{pin}i2", f"{pin}_x", "enb", f"{pin}_pi", PMOS, 0.3)
        mos(f"mn{pin}i2", f"{pin}_x", "en", f"{pin}_ni", NMOS, 0.15)
        mos(f"mn{pin}i1", f"{pin}_ni", pin, "vss", NMOS, 0.15)
        mos(f"mp{pin}f1", f"{pin}_pf", f"{pin}_t", "vdd", PMOS, 0.15)
        mos(f"mp{pin}f2", f"{pin}_x", "en", f"{pin}_pf", PMOS, 0.15)
        mos(f"mn{pin}f2", f"{pin}_x", "enb", f"{pin}_nf", NMOS, 0.15)
        mos(f"mn{pin}f1", f"{pin}_nf", f"{pin}_t", "vss", NMOS, 0.15)
        mos(f"mp{pin}t", f"{pin}_t", f"{pin}_x", "vdd", PMOS, 0.3)
        mos(f"mn{pin}t", f"{pin}_t", f"{pin}_x", "vss", NMOS, 0.15)
        mos(f"mp{pin}c", f"{pin}_c", f"{pin}_t", "vdd", PMOS, 0.3)
        mos(f"mn{pin}c", f"{pin}_c", f"{pin}_t", "vss", NMOS, 0.15)

    # PREDECODE
    section("PREDECODE A1:A0")
    for low in range(4):
        bit0 = "a0_t" if low & 1 else "a0_c"
        bit1 = "a1_t" if low & 2 else "a1_c"
        mos(f"mppa{low}a", f"sela{low}_n", bit0, "vdd", PMOS, 0.3)
        mos(f"mppa{low}b", f"sela{low}_n", bit1, "vdd", PMOS, 0.3)
        mos(f"mnpa{low}a", f"sela{low}_n", bit0, f"pa{low}_s", NMOS, 0.45)
        mos(f"mnpa{low}b", f"pa{low}_s", bit1, "vss", NMOS, 0.45)
    section("PREDECODE A3:A2 WITH CE")
    for high in range(4):
        bit2 = "a2_t" if high & 1 else "a2_c"
        bit3 = "a3_t" if high & 2 else "a3_c"
        for k, gate in enumerate((bit2, bit3, "ce_t")):
            mos(f"mppb{high}{k}", f"selb{high}_n", gate, "vdd", PMOS, 0.3)
        mos(f"mnpb{high}0", f"selb{high}_n", bit2, f"pb{high}_s1", NMOS, 0.45)
        mos(f"mnpb{high}1", f"pb{high}_s1", bit3, f"pb{high}_s2", NMOS, 0.45)
        mos(f"mnpb{high}2", f"pb{high}_s2", "ce_t", "vss", NMOS, 0.45)
        mos(f"mprs{high}a", f"rs{high}_p", f"selb{high}_n", "vdd", PMOS, 0.6)
        mos(f"mprs{high}b", f"rsel{high}", "we_t", f"rs{high}_p", PMOS, 0.6)
        mos(f"mnrs{high}a", f"rsel{high}", f"selb{high}_n", "vss", NMOS, 0.15)
        mos(f"mnrs{high}b", f"rsel{high}", "we_t", "vss", NMOS, 0.15)
        mos(f"mpws{high}a", f"ws{high}_p", f"selb{high}_n", "vdd", PMOS, 0.6)
        mos(f"mpws{high}b", f"wsel{high}", "we_c", f"ws{high}_p", PMOS, 0.6)
        mos(f"mnws{high}a", f"wsel{high}", f"selb{high}_n", "vss", NMOS, 0.15)
        mos(f"mnws{high}b", f"wsel{high}", "we_c", "vss", NMOS, 0.15)

    # TIMING LINES
    section("READ TIMING LINES")
    for high in range(4):
        mos(f"mnrt{high}a", f"rtime{high}_n", "clkd", f"rt{high}_n1", NMOS, 0.8)
        mos(f"mnrt{high}b", f"rt{high}_n1", "rwle", f"rt{high}_n2", NMOS, 0.8)
        mos(f"mnrt{high}c", f"rtime{high}_n", "rwlh", f"rt{high}_n2", NMOS, 0.4)
        mos(f"mnrt{high}d", f"rt{high}_n2", f"rsel{high}", "vss", NMOS, 0.8)
        mos(f"mprt{high}a", f"rt{high}_p1", "clkd", "vdd", PMOS, 0.8)
        mos(f"mprt{high}b", f"rt{high}_p1", "rwle", "vdd", PMOS, 0.8)
        mos(f"mprt{high}c", f"rtime{high}_n", "rwlh", f"rt{high}_p1", PMOS, 0.8)
        mos(f"mprt{high}d", f"rtime{high}_n", f"rsel{high}", "vdd", PMOS, 0.3)
        mos(f"mprd{high}", f"rtime{high}", f"rtime{high}_n", "vdd", PMOS, 1.0,
            "one selected row plus four driver sources" if high == 0 else None)
        mos(f"mnrd{high}", f"rtime{high}", f"rtime{high}_n", "vss", NMOS, 0.4)
    section("WRITE TIMING LINES")
    for high in range(4):
        mos(f"mnwt{high}a", f"wtime{high}_n", "clkd", f"wt{high}_n1", NMOS, 0.8)
        mos(f"mnwt{high}b", f"wt{high}_n1", "wwle", f"wt{high}_n2", NMOS, 0.8)
        mos(f"mnwt{high}c", f"wt{high}_n2", f"wsel{high}", "vss", NMOS, 0.8)
        mos(f"mpwt{high}a", f"wtime{high}_n", "clkd", "vdd", PMOS, 0.6)
        mos(f"mpwt{high}b", f"wtime{high}_n", "wwle", "vdd", PMOS, 0.3)
        mos(f"mpwt{high}c", f"wtime{high}_n", f"wsel{high}", "vdd", PMOS, 0.3)
        mos(f"mpwd{high}", f"wtime{high}", f"wtime{high}_n", "vdd", PMOS, 1.0)
        mos(f"mnwd{high}", f"wtime{high}", f"wtime{high}_n", "vss", NMOS, 0.4)

    # WORDLINE DRIVERS
    section("READ WORDLINES", "Each driver PMOS sources from its timing line, so it sees no drain bias in standby.")
    for row in range(16):
        low, high = row & 3, row >> 2
        mos(f"mpr{row}", f"rwl{row}", f"sela{low}_n", f"rtime{high}", PMOS, 1.5)
        mos(f"mnr{row}a", f"rwl{row}", f"sela{low}_n", "vss", NMOS, 0.3)
        mos(f"mnr{row}b", f"rwl{row}", f"rtime{high}_n", "vss", NMOS, 1.0)
    section("WRITE WORDLINES")
    for row in range(16):
        low, high = row & 3, row >> 2
        mos(f"mpw{row}", f"wwl{row}", f"sela{low}_n", f"wtime{high}", PMOS, 1.5)
        mos(f"mnw{row}a", f"wwl{row}", f"sela{low}_n", "vss", NMOS, 0.3)
        mos(f"mnw{row}b", f"wwl{row}", f"wtime{high}_n", "vss", NMOS, 1.0)

    # REPLICA WORDLINE
    section("REPLICA READ WORDLINE",
            "Rises with any read row in fast mode, through the stages and the load of a row, and starts the",
            "replica column that times the read-1 strobe.")
    mos("mprr1", "rrsel", "ce_c", "rr_p1", PMOS, 0.6, "any read in fast mode: not (ce_c or we_t or mode)")
    mos("mprr2", "rr_p1", "we_t", "rr_p2", PMOS, 0.6)
    mos("mprr3", "rr_p2", "mode", "vdd", PMOS, 0.6)
    mos("mnrr1", "rrsel", "ce_c", "vss", NMOS, 0.15)
    mos("mnrr2", "rrsel", "we_t", "vss", NMOS, 0.15)
    mos("mnrr3", "rrsel", "mode", "vss", NMOS, 0.15)
    mos("mnrxa", "rrtime_n", "clkd", "rrt_n1", NMOS, 0.8)
    mos("mnrxb", "rrt_n1", "rwle", "rrt_n2", NMOS, 0.8)
    mos("mnrxd", "rrt_n2", "rrsel", "vss", NMOS, 0.8)
    mos("mprxa", "rrtime_n", "clkd", "vdd", PMOS, 0.8)
    mos("mprxb", "rrtime_n", "rwle", "vdd", PMOS, 0.8)
    mos("mprxd", "rrtime_n", "rrsel", "vdd", PMOS, 0.3)
    mos("mprxo", "rrtime", "rrtime_n", "vdd", PMOS, 1.0)
    mos("mnrxo", "rrtime", "rrtime_n", "vss", NMOS, 0.4)
    mos("mprxw", "rrwl", "vss", "rrtime", PMOS, 1.5, "always on, as a selected row's driver")
    mos("mnrxw", "rrwl", "rrtime_n", "vss", NMOS, 1.0)

    # WRITE ENABLE AND DUMMY WORDLINE
    section("WRITE ENABLE")
    mos("mpwe1", "wen_n", "ce_t", "vdd", PMOS, 0.3)
    mos("mpwe2", "wen_n", "we_t", "vdd", PMOS, 0.3)
    mos("mnwe1", "wen_n", "ce_t", "we_s", NMOS, 0.3)
    mos("mnwe2", "we_s", "we_t", "vss", NMOS, 0.3)
    mos("mpwe3", "wen", "wen_n", "vdd", PMOS, 0.6)
    mos("mnwe3", "wen", "wen_n", "vss", NMOS, 0.3)
    section("DUMMY WRITE WORDLINE", "Four extra stages hold WWLD high until every WWL has fallen.")
    mos("mndw1", "dw_n", "clkd", "dw_s1", NMOS, 0.6)
    mos("mndw2", "dw_s1", "wwle", "dw_s2", NMOS, 0.6)
    mos("mndw3", "dw_s2", "wen", "vss", NMOS, 0.6)
    mos("mpdw1", "dw_n", "clkd", "vdd", PMOS, 0.3)
    mos("mpdw2", "dw_n", "wwle", "vdd", PMOS, 0.3)
    mos("mpdw3", "dw_n", "wen", "vdd", PMOS, 0.3)
    stages = [("dw_n", "dw_1", 0.3, 0.3), ("dw_1", "dw_2", 0.3, 0.15), ("dw_2", "dw_3", 0.3, 0.15),
              ("dw_3", "dw_4", 0.6, 0.3), ("dw_4", "wwld", 1.0, 0.6)]
    for number, (source, sink, pwidth, nwidth) in enumerate(stages, start=4):
        mos(f"mpdw{number}", sink, source, "vdd", PMOS, pwidth)
        mos(f"mndw{number}", sink, source, "vss", NMOS, nwidth)

    # CLOCK GATES
    section("READ CLOCK GATE")
    mos("mpgc1", "gc_n", "clk", "vdd", PMOS, 0.6)
    mos("mpgc2", "gc_n", "ce_t", "vdd", PMOS, 0.3)
    mos("mngc1", "gc_n", "clk", "gc_s", NMOS, 1.0)
    mos("mngc2", "gc_s", "ce_t", "vss", NMOS, 1.0)
    mos("mpgc3", "gclk", "gc_n", "vdd", PMOS, 3.0, "16 column loads and the spine wire")
    mos("mngc3", "gclk", "gc_n", "vss", NMOS, 1.5)
    section("WRITE CLOCK GATE")
    mos("mpwc1", "wc_n", "clk", "vdd", PMOS, 0.6)
    mos("mpwc2", "wc_n", "wen", "vdd", PMOS, 0.3)
    mos("mnwc1", "wc_n", "clk", "wc_s", NMOS, 1.0)
    mos("mnwc2", "wc_s", "wen", "vss", NMOS, 1.0)
    mos("mpwc3", "wclk", "wc_n", "vdd", PMOS, 1.5)
    mos("mnwc3", "wclk", "wc_n", "vss", NMOS, 0.8)
    lines.append(".ends")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    OUTPUT.write_text(netlist())
