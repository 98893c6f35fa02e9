#!/usr/bin/env python3
"""Types out the whole-macro benches (access_fast, access_le, energy, standby) from one stimulus model, and
makes the decks of func and walk by mode, which benches/func.py writes into its run folder.

Each bench instantiates the analog top, the co-simulated controller behind kit buffers, kit buffers on every
input and a kit buffer with 10 fF on every Q. The macro's five supply pins, the controller's buffers and the
bench's drivers each have sources of their own.
"""

import csv
from pathlib import Path

import gen_tusvel

BITS = gen_tusvel.BITS
WORDS = gen_tusvel.WORDS
EDGE = 50e-12
CHECKERBOARD = 0x5555
MACRO_SUPPLIES = tuple(pin for pin in gen_tusvel.SUPPLIES if pin != "vss")
CONTROL = gen_tusvel.CONTROL
PLAIN = ("plainpath", "plaincol")
ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def ns(seconds):
    return f"{seconds * 1e9:.4f}n"


class Wave:
    """A piecewise-linear level that changes with 50 ps edges; levels are words like 0 or {vdd}."""

    def __init__(self, level="0"):
        self.points = [(0.0, level)]

    def set(self, time, level):
        if level != self.points[-1][1]:
            if time <= self.points[-1][0]:
                raise ValueError(f"wave steps back in time at {time}")
            self.points += [(time, self.points[-1][1]), (time + EDGE, level)]

    def ramp(self, start, stop, level):
        self.points += [(start, self.points[-1][1]), (stop, level)]

    def pwl(self):
        return "pwl(" + " ".join(f"{ns(t)} {v}" for t, v in self.points) + ")"


class Stimulus:
    """The bench's view of the macro pins, cycle by cycle. Inputs change at the latest set-up time."""

    def __init__(self, period, level="{vdd}"):
        self.period = period
        self.level = level
        self.time = period                      # the next rising edge
        self.waves = {name: Wave() for name in ("clk", "rst_n", "mode", "ce", "we", *self.address_pins(), *self.data_pins())}
        self.supply = Wave(level)
        self.edges = []                         # (time, level) of each rising edge
        self.reads = []                         # (launch edge index, compare edge index, word, expected data, level)
        self.writes = []                        # (edge index, word, data, level)

    @staticmethod
    def address_pins():
        return [f"a{n}" for n in range(4)]

    @staticmethod
    def data_pins():
        return [f"d{b}" for b in range(BITS)]

    def high(self, bit):
        return self.level if bit else "0"

    def set_inputs(self, time, ce=None, we=None, word=None, data=None):
        if ce is not None:
            self.waves["ce"].set(time, self.high(ce))
        if we is not None:
            self.waves["we"].set(time, self.high(we))
        if word is not None:
            for n, pin in enumerate(self.address_pins()):
                self.waves[pin].set(time, self.high(word >> n & 1))
        if data is not None:
            for b, pin in enumerate(self.data_pins()):
                self.waves[pin].set(time, self.high(data >> b & 1))

    def cycle(self, setup, **inputs):
        """One clock cycle whose rising edge samples the given inputs. Returns the edge's index."""
        self.set_inputs(self.time - setup, **inputs)
        clk = self.waves["clk"]
        clk.set(self.time, self.level)
        clk.set(self.time + self.period / 2, "0")
        self.edges.append((self.time, self.level))
        self.time += self.period
        return len(self.edges) - 1

    def reset(self, cycles=2):
        for _ in range(cycles):
            self.cycle(self.period / 2, ce=0, we=0)
        # Released with CE low, three nanoseconds ahead of a rising edge, one cycle before the first access.
        self.waves["rst_n"].set(self.time - 3e-9, self.level)
        self.cycle(self.period / 2, ce=0)

    def idle(self, cycles, setup):
        for _ in range(cycles):
            self.cycle(setup, ce=0, we=0)

    def write(self, word, data, setup):
        edge = self.cycle(setup, ce=1, we=1, word=word, data=data)
        self.writes.append((edge, word, data, self.level))

    def read(self, word, expected, setup, low_energy=False, moved_to=None):
        edge = self.cycle(setup, ce=1, we=0, word=word)
        if low_energy:
            # The address moves right after the launch, while RWLH holds the row.
            if moved_to is not None:
                self.set_inputs(self.edges[edge][0] + 1e-9, word=moved_to)
            self.cycle(setup)
        self.reads.append((edge, len(self.edges), word, expected, self.level))

    def change_supply(self, level, cycles, setup):
        """Moves every supply to a new level over some idle cycles with CE low."""
        self.idle(2, setup)
        start = self.time - self.period / 2 + 1e-9
        self.supply.ramp(start, start + 3e-9, level)
        for name, wave in self.waves.items():
            if wave.points[-1][1] != "0":
                wave.ramp(start, start + 3e-9, level)
        self.level = level
        self.idle(cycles, setup)

    def end(self, setup):
        self.idle(1, setup)
        return self.time


def read_words(path):
    """Each word's data and the address that a low-energy read moves to after its launch, from a table
    with one row a word."""
    words = {}
    with open(path, newline="") as table:
        rows = csv.DictReader(table)
        if rows.fieldnames != ["word", "data", "moved_to"]:
            raise ValueError(f"{path}: columns {rows.fieldnames}")
        for number, row in enumerate(rows, start=2):
            try:
                word, data, moved = int(row["word"]), int(row["data"], 16), int(row["moved_to"])
            except (TypeError, ValueError):
                raise ValueError(f"{path}, line {number}: not a word, hex data and word") from None
            if not (0 <= word < WORDS and 0 <= data < 1 << BITS and 0 <= moved < WORDS) or word in words:
                raise ValueError(f"{path}, line {number}: word {word} out of range or repeated")
            words[word] = (data, moved)
    if len(words) != WORDS:
        raise ValueError(f"{path}: {len(words)} words")
    return words


def read_order(path):
    """The passes of a pattern bench in order: mode, write or read, ascending or descending words, and
    the table's data (true) or its inverse."""
    with open(path, newline="") as table:
        rows = csv.DictReader(table)
        if rows.fieldnames != ["mode", "operation", "order", "data"]:
            raise ValueError(f"{path}: columns {rows.fieldnames}")
        passes = [(row["mode"], row["operation"], row["order"], row["data"]) for row in rows]
    allowed = (("fast", "low"), ("write", "read"), ("ascending", "descending"), ("true", "inverse"))
    for number, values in enumerate(passes, start=2):
        if any(value not in choices for value, choices in zip(values, allowed)):
            raise ValueError(f"{path}, line {number}: {','.join(str(value) for value in values)}")
    if not passes:
        raise ValueError(f"{path}: no pass")
    return passes


def accesses(words, order, mode):
    """(operation, word, data, moved_to) of every access of one mode, in order."""
    for pass_mode, operation, direction, data in order:
        if pass_mode != mode:
            continue
        for word in range(WORDS) if direction == "ascending" else reversed(range(WORDS)):
            value, moved = words[word]
            yield operation, word, value ^ 0xFFFF if data == "inverse" else value, moved


def power_up(content, suffix=""):
    """.ic lines for one macro's cells and output latches, so that no bistable node starts at its metastable point.

    A symmetric cell solved at the operating point sits with q and qb both near VDD/2, and 256 of them
    resolving together stall the transient. content(bit, word) is the stored value. The paths start at the
    columns placed in the deck itself, which signoff maps onto the extracted column's flat nets.
    """
    nodes = []
    for b in range(BITS):
        for k in range(WORDS):
            one = content(b, k)
            cell = f"xcol{b}{suffix}.xcell{k}"
            nodes += [f"v({cell}.q)={'{vdd}' if one else 0}", f"v({cell}.qb)={0 if one else '{vdd}'}"]
        nodes.append(f"v(xol{b}{suffix}.mem)={{vdd}}")
    return [".ic " + " ".join(nodes[n:n + 8]) for n in range(0, len(nodes), 8)]


def circuit(title, stimulus, macros=None, column="rdcol"):
    """Title, supplies, drivers, controller, macros and loads: the common part of every whole-macro bench.

    macros maps a name suffix to the content that the macro powers up with. The macro's contents are placed
    at the deck's top level, so that probes and .ic lines reach the extracted columns. column is the
    subcircuit placed in the 16 columns.
    """
    macros = macros or {"": lambda bit, word: 1}
    lines = [
        title,
        *(f".include ../cells/{name}.sp" for name in gen_tusvel.INCLUDES),
        *(f".include ../cells/{name}.sp" for name in PLAIN if column == "plaincol"),
        "",
        "* SUPPLIES",
        f"vctrl vdd_ctrl 0 {stimulus.supply.pwl()}",
        f"vbench vdd_bench 0 {stimulus.supply.pwl()}",
        "",
        "* INPUT DRIVERS",
    ]
    for name, wave in stimulus.waves.items():
        lines.append(f"vs{name} s{name} 0 {wave.pwl()}")
        lines.append(f"xd{name} {name} s{name} vdd_bench 0 sg13g2_buf_2")
    control = " ".join(f"d{n}" for n in CONTROL)
    lines += [
        "",
        "* CONTROLLER",
        "* The bridges switch at half the low-energy supply with 50 ps edges, and kit buffers restore the rail.",
        ".model ctrl_in adc_bridge(in_low={vdd_le/2} in_high={vdd_le/2} rise_delay=1p fall_delay=1p)",
        ".model ctrl_out dac_bridge(out_low=0 out_high={vdd_le} t_rise=50p t_fall=50p)",
        '.model ctrl_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/tusvel_ctrl.vvp"]',
        "actrl_in [clk rst_n mode ce we] [dclk drst_n dmode dce dwe] ctrl_in",
        f"actrl [dclk drst_n dmode dce dwe] [{control}] ctrl_rtl",
        f"actrl_out [{control}] [" + " ".join(f"c{n}" for n in CONTROL) + "] ctrl_out",
    ]
    for name in CONTROL:
        lines.append(f"xcb{name} {name} c{name} vdd_ctrl 0 sg13g2_buf_2")
    for macro in macros:
        lines += ["", f"* MACRO {macro.upper()}".rstrip()]
        for pin in MACRO_SUPPLIES:
            lines.append(f"v{pin}{macro} {pin}{macro} 0 {stimulus.supply.pwl()}")
        ports = {pin: pin + macro for pin in MACRO_SUPPLIES}
        ports.update({f"q{b}": f"q{macro}{b}" for b in range(BITS)})
        ports["vss"] = "0"
        lines += gen_tusvel.body(macro, ports, column)
        lines += ["", f"* Q LOADS {macro.upper()}".rstrip()]
        for b in range(BITS):
            lines.append(f"xql{macro}{b} ql{macro}{b} q{macro}{b} vdd_bench 0 sg13g2_buf_1")
            lines.append(f"xcq{macro}{b} q{macro}{b} 0 cparasitic c=10f")
        lines += ["", "* POWER-UP STATE", *power_up(macros[macro], macro)]
    return lines


def run(stop, save, measures, step="50p", limit="0.5n", shunt=False, note=()):
    """The control block. ngspice loads the co-simulated controller once, so the one analysis is made here.

    shunt puts 1 Tohm from every node to ground, for the long functional runs only: it keeps the step
    control from collapsing, and its 1 pA a node moves a 24 fF bitline by under 1 uV in a 15 ns evaluation.
    """
    options = ".options reltol=1e-3 chgtol=1e-13 vntol=1e-5 klu" + (" rshunt=1e12" if shunt else "")
    return [
        "",
        "* RUN",
        "* Looser charge and voltage tolerances than the configuration's halve the time steps of the macro,",
        "* whose 3,800 MOS make every step expensive.",
        *(["* A 1 Tohm shunt on every node and a 0.2 ns step limit keep the time step from collapsing on the",
           "* long run."] if shunt else []),
        *(f"* {line}" for line in note),
        options,
        ".control",
        "save " + " ".join(save),
        f"tran {step} {ns(stop)} 0 {limit}",
        *measures,
        ".endc",
        ".end",
    ]


def running_max(name, terms):
    """Control lines that leave the largest of the terms in name."""
    lines = [f"let {name} = {terms[0]}"]
    lines += [f"let {name} = {name} + ({term} - {name})*({term} gt {name})" for term in terms[1:]]
    return lines


def func(bench="func", title="Checkerboard and inverse through the whole macro, fast mode then low-energy mode",
         modes=("fast", "low"), waves="q_waves.txt"):
    """The words of tests/cases/BENCH_words.csv written and read back in each of modes, in the order of
    tests/cases/access_order.csv. The low-energy part always starts in fast mode at vdd and changes mode
    and supply with CE low. The reads run from the top word down, so the first read follows the write of
    the same word.

    The deck writes the supply and every Q into the file waves, and lists each read's window, from its
    launching edge to the edge that launches the next access, in comment lines that benches/func.py reads
    to count the Q transitions.
    """
    words = read_words(CASES / f"{bench}_words.csv")
    order = read_order(CASES / "access_order.csv")
    period, setup_fast, setup_low = 10e-9, 1e-9, 2e-9
    s = Stimulus(period)
    s.reset()

    # FAST MODE
    if "fast" in modes:
        for operation, word, data, moved in accesses(words, order, "fast"):
            if operation == "write":
                s.write(word, data, setup_fast)
            else:
                s.read(word, data, setup_fast)

    if "low" in modes:
        # MODE AND SUPPLY CHANGE
        s.idle(2, setup_fast)
        s.waves["mode"].set(s.time - period / 2 + 1e-9, s.level)
        s.change_supply("{vdd_le}", 3, setup_fast)

        # LOW-ENERGY MODE
        for operation, word, data, moved in accesses(words, order, "low"):
            if operation == "write":
                s.write(word, data, setup_low)
            else:
                s.read(word, data, setup_low, low_energy=True, moved_to=moved)
    stop = s.end(setup_low if "low" in modes else setup_fast)

    save = [f"v(q{b})" for b in range(BITS)] + ["v(vdd_array)"]
    save += [f"v(rwl{k})" for k in range(WORDS)] + [f"v(wwl{k})" for k in range(WORDS)]
    save += ["v(wwld)", "v(opn_n)", "v(stb)", "v(wbl0)", "v(wblb0)", "v(xcol0.rbl)", "v(pg)"]

    # BITS READ
    measures = ["let bit_errors = 0", "let bits_read = 0"]
    for r, (launch, compare, word, expected, level) in enumerate(s.reads):
        at = ns(s.edges[compare][0] if compare < len(s.edges) else stop)
        measures.append(f"meas tran vq_{r} find v(vdd_array) at={at}")
        for b in range(BITS):
            measures.append(f"meas tran q_{r}_{b} find v(q{b}) at={at}")
            measures.append(f"let bit_errors = bit_errors + (abs(q_{r}_{b} - {expected >> b & 1}*vq_{r}) gt 0.1*vq_{r})")
            measures.append("let bits_read = bits_read + 1")

    # END OF EVALUATION ON COLUMN 0
    # OPN closes, then RWL falls, then the precharge turns on. The strobe has risen before the precharge
    # turns on and is down again when it does, and RBL is precharged at each launch.
    measures.append("let order_errors = 0")
    for r, (launch, compare, word, expected, level) in enumerate(s.reads):
        start = ns(s.edges[launch][0])
        measures += [
            f"let half = vq_{r}/2",
            f"meas tran tq_{r} when v(opn_n)=$&half rise=1 td={start}",
            f"meas tran tr_{r} when v(rwl{word})=$&half fall=1 td={start}",
            f"meas tran tp_{r} when v(pg)=$&half fall=1 td={start}",
            f"meas tran ts_{r} when v(stb)=$&half rise=1 td={start}",
            f"meas tran sp_{r} find v(stb) when v(pg)=$&half fall=1 td={start}",
            f"meas tran rbl_{r} find v(xcol0.rbl) at={start}",
            f"let order_errors = order_errors + (tr_{r} lt tq_{r}) + (tp_{r} lt tr_{r}) + (tp_{r} lt ts_{r})",
            f"let order_errors = order_errors + (sp_{r} gt 0.1*vq_{r}) + (rbl_{r} lt 0.98*vq_{r})",
        ]

    # WRITE RELEASE ON COLUMN 0
    for w, (edge, word, data, level) in enumerate(s.writes):
        start = ns(s.edges[edge][0])
        released = "wbl0" if not data & 1 else "wblb0"
        measures += [
            f"meas tran vw_{w} find v(vdd_array) at={start}",
            f"let half = vw_{w}/2",
            f"meas tran tw_{w} when v(wwl{word})=$&half fall=1 td={start}",
            f"meas tran td_{w} when v(wwld)=$&half fall=1 td={start}",
            f"meas tran tb_{w} when v({released})=$&half rise=1 td={start}",
            f"let order_errors = order_errors + (td_{w} lt tw_{w}) + (tb_{w} lt td_{w})",
        ]

    # WORDLINE OVERLAP
    high = [f"(v(rwl{k}) gt 0.5*v(vdd_array))" for k in range(WORDS)]
    high += [f"(v(wwl{k}) gt 0.5*v(vdd_array))" for k in range(WORDS)]
    measures += [
        "let wordlines = " + " + ".join(high),
        "let both = wordlines gt 1.5",
        f"meas tran overlap integ both from=0 to={ns(stop)}",
        "let wl_overlap_ns = overlap*1e9",
        "let errors = bit_errors",
        "print errors bits_read order_errors wl_overlap_ns",
        "",
        "* Q WAVES",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=6",
        f"wrdata {waves} v(vdd_array) " + " ".join(f"v(q{b})" for b in range(BITS)),
    ]
    # Every cell flips on the first write.
    contents = {"": lambda bit, word: not words[word][0] >> bit & 1}
    windows = ["", "* READ WINDOWS"]
    for r, (launch, compare, word, expected, level) in enumerate(s.reads):
        windows.append(f"* window {r} {ns(s.edges[launch][0])} {ns(s.edges[compare][0] if compare < len(s.edges) else stop)}")
    return "\n".join(circuit(title, s, contents) + windows + run(stop, save, measures, limit="0.2n", shunt=True)) + "\n"


def access(low_energy):
    """Worst access over both data values after the opposite value, every bit."""
    period, setup = 10e-9, 2e-9 if low_energy else 1e-9
    s = Stimulus(period)
    if low_energy:
        s.waves["mode"].set(period / 4, s.level)
    s.reset()
    s.write(0, 0x0000, setup)
    s.write(1, 0xFFFF, setup)
    for word in (0, 1, 0, 1):
        s.read(word, 0xFFFF * word, setup, low_energy=low_energy)
    stop = s.end(setup)

    measures, names = [f"meas tran vsupply find v(vdd_array) at={ns(period)}", "let half = vsupply/2"], []
    for r, (launch, compare, word, expected, level) in enumerate(s.reads[1:], start=1):
        start = ns(s.edges[launch][0] - 0.3e-9)
        for b in range(BITS):
            measures.append(f"meas tran ta_{r}_{b} trig v(clk) val=$&half rise=1 td={start} "
                            f"targ v(q{b}) val=$&half cross=1 td={start}")
            names.append(f"ta_{r}_{b}")
    measures += [*running_max("worst", names), "let t_ns = worst*1e9", "print t_ns"]
    mode = "low-energy" if low_energy else "fast"
    title = f"Read access of the whole macro, {mode} mode, both data values after the opposite one"
    save = ["v(clk)", "v(vdd_array)"] + [f"v(q{b})" for b in range(BITS)]
    return "\n".join(circuit(title, s) + run(stop, save, measures)) + "\n"


# The four transitions of every bit, in the order read, each from a word of its own. Every address differs
# from the one before in two bits.
ENERGY_READS = ((0, 0xFFFF, None), (3, 0x0000, "0_after_1"), (5, 0x0000, "0_after_0"), (6, 0xFFFF, "1_after_0"),
                (10, 0xFFFF, "1_after_1"), (12, 0x0000, None))


def energy(column="rdcol", figure="e_read_pj",
           title="Energy of a low-energy 16-bit read, worst of the four transitions of every bit, macro supplies only"):
    """Back-to-back low-energy reads at 100 MHz, each integrated over the macro's supplies from its address
    change to the next. The first read sets Q and the last one ends the window before it.

    The array pin is integrated from the read's launch to the next launch instead. A read-0's bitlines
    are still precharging when the next address arrives, and the next launch finds them precharged, so
    this window holds the read's own precharge and none of the read before it.
    """
    period, setup = 10e-9, 2e-9
    s = Stimulus(period)
    s.waves["mode"].set(period / 4, s.level)
    s.reset()
    for word, data, case in ENERGY_READS:
        s.write(word, data, setup)
    for word, data, case in ENERGY_READS:
        s.read(word, data, setup, low_energy=True)
    stop = s.end(setup)

    launches = [s.edges[launch][0] for launch, *rest in s.reads]
    changes = [launch - setup for launch in launches]
    measures = [f"meas tran vsupply find v(vdd_array) at={ns(changes[0])}"]
    cases = []
    for r, (word, data, case) in enumerate(ENERGY_READS):
        if case is None:
            continue
        cases.append(case)
        for pin in MACRO_SUPPLIES:
            edges = launches if pin == "vdd_array" else changes
            window = f"from={ns(edges[r])} to={ns(edges[r + 1])}"
            measures.append(f"meas tran charge_{pin}_{case} integ i(v{pin}) {window}")
            measures.append(f"let e_{pin}_{case} = -charge_{pin}_{case}*vsupply*1e12")
        measures.append(f"let e_{case}_pj = " + " + ".join(f"e_{pin}_{case}" for pin in MACRO_SUPPLIES))

    # WORST TRANSITION
    # A later case replaces the worst only when it is larger, and brings its split by supply pin along.
    first = cases[0]
    measures += [f"let {figure} = e_{first}_pj", "let worst_case = 1"]
    measures += [f"let e_{pin}_pj = e_{pin}_{first}" for pin in MACRO_SUPPLIES]
    for k, case in enumerate(cases[1:], start=2):
        measures.append(f"let larger = e_{case}_pj gt {figure}")
        measures.append(f"let {figure} = {figure} + (e_{case}_pj - {figure})*larger")
        measures.append(f"let worst_case = worst_case + ({k} - worst_case)*larger")
        measures += [f"let e_{pin}_pj = e_{pin}_pj + (e_{pin}_{case} - e_{pin}_pj)*larger" for pin in MACRO_SUPPLIES]
    for k, case in enumerate(cases, start=1):
        measures += [f"if worst_case eq {k}", f"  echo worst transition: {case.replace('_', ' ')}", "end"]
    measures.append(f"print {figure} " + " ".join(f"e_{case}_pj" for case in cases))
    measures.append("print " + " ".join(f"e_{pin}_pj" for pin in MACRO_SUPPLIES))
    save = [f"i(v{pin})" for pin in MACRO_SUPPLIES] + ["v(vdd_array)"]
    contents = {"": lambda bit, word: 1}
    note = ("A 0.2 ns step limit keeps the time step from collapsing in the writes, as in func.",)
    return "\n".join(circuit(title, s, contents, column) + run(stop, save, measures, limit="0.2n", note=note)) + "\n"


def standby():
    """Two macros, one holding all zeros and one all ones, with CE low and CLK held low after reset."""
    period, settle, stop = 10e-9, 300e-9, 400e-9
    s = Stimulus(period)
    s.reset()
    s.idle(1, period / 2)
    contents = {"_zero": lambda bit, word: 0, "_one": lambda bit, word: 1}
    lines = circuit("Standby current of the macro, CE low, CLK held low, all-zero and all-one contents", s, contents)
    measures = []
    for macro in contents:
        window = f"from={ns(settle)} to={ns(stop)}"
        for pin in MACRO_SUPPLIES:
            measures.append(f"meas tran i_{pin}{macro} avg i(v{pin}{macro}) {window}")
        others = " + ".join(f"i_{pin}{macro}" for pin in MACRO_SUPPLIES if pin != "vdd_array")
        measures += [
            f"let array{macro}_ua = -i_vdd_array{macro}*1e6",
            f"let periphery{macro}_ua = -({others})*1e6",
            f"let total{macro} = array{macro}_ua + periphery{macro}_ua",
        ]
    measures += [*running_max("worst", [f"total{macro}" for macro in contents]), "let i_ua = worst",
                 "print i_ua " + " ".join(f"array{macro}_ua periphery{macro}_ua" for macro in contents)]
    save = [f"i(v{pin}{macro})" for pin in MACRO_SUPPLIES for macro in contents]
    return "\n".join(lines + run(stop, save, measures, step="100p", limit="2n")) + "\n"


def mode_deck(bench, mode):
    """The deck of one mode of func or walk, as benches/func.py runs it."""
    name = {"fast": "fast mode", "low": "low-energy mode after the change from fast mode"}[mode]
    title = {"func": "Checkerboard and inverse", "walk": "Walking one and walking zero"}[bench]
    return func(bench, f"{title} through the whole macro, {name}", modes=(mode,), waves=f"{bench}_{mode}_q.txt")


def main():
    benches = ROOT / "benches"
    (benches / "access_fast.sp").write_text(access(low_energy=False))
    (benches / "access_le.sp").write_text(access(low_energy=True))
    (benches / "energy.sp").write_text(energy())
    (benches / "energy_plain.sp").write_text(
        energy("plaincol", "e_plain_pj", "Energy of a low-energy 16-bit read of the macro with plain 8T columns, "
               "worst of the four transitions of every bit, macro supplies only"))
    (benches / "standby.sp").write_text(standby())


if __name__ == "__main__":
    main()
