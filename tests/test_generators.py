import re
from pathlib import Path

import pytest

import gen_benches
import gen_tusvel

ROOT = Path(__file__).resolve().parent.parent


# COMMITTED OUTPUTS
def test_top_netlist_is_current():
    assert (ROOT / "cells" / "tusvel.sp").read_text() == gen_tusvel.netlist()


@pytest.mark.parametrize("name", ["access_fast", "access_le", "energy", "energy_plain", "standby"])
def test_bench_is_current(name, tmp_path, monkeypatch):
    monkeypatch.setattr(gen_benches, "ROOT", tmp_path)
    (tmp_path / "benches").mkdir()
    gen_benches.main()
    assert (ROOT / "benches" / f"{name}.sp").read_text() == (tmp_path / "benches" / f"{name}.sp").read_text()


# WAVES
def test_wave_steps_with_edges():
    wave = gen_benches.Wave()
    wave.set(1e-9, "{vdd}")
    wave.set(3e-9, "0")
    assert wave.pwl() == "pwl(0.0000n 0 1.0000n 0 1.0500n {vdd} 3.0000n {vdd} 3.0500n 0)"


def test_wave_ignores_an_unchanged_level():
    wave = gen_benches.Wave()
    wave.set(1e-9, "0")
    assert wave.pwl() == "pwl(0.0000n 0)"


def test_wave_refuses_to_step_back():
    wave = gen_benches.Wave()
    wave.set(2e-9, "{vdd}")
    with pytest.raises(ValueError):
        wave.set(1e-9, "0")


# PATTERNS
def test_committed_tables_hold_the_checkerboard_and_the_walking_one():
    func_words = gen_benches.read_words(gen_benches.CASES / "func_words.csv")
    walk_words = gen_benches.read_words(gen_benches.CASES / "walk_words.csv")
    assert [func_words[word][0] for word in (0, 1, 14, 15)] == [0x5555, 0xAAAA, 0x5555, 0xAAAA]
    assert [walk_words[word][0] for word in (0, 3, 15)] == [0x0001, 0x0008, 0x8000]
    assert func_words[3][1] == 12 and walk_words[0][1] == 15


def test_passes_give_data_and_its_inverse_in_order(tmp_path):
    words = {word: (1 << word, 15 - word) for word in range(16)}
    order = [("fast", "write", "ascending", "true"), ("fast", "read", "descending", "inverse"),
             ("low", "read", "ascending", "true")]
    fast = list(gen_benches.accesses(words, order, "fast"))
    assert fast[0] == ("write", 0, 0x0001, 15) and fast[15] == ("write", 15, 0x8000, 0)
    assert fast[16] == ("read", 15, 0x7FFF, 0) and fast[31] == ("read", 0, 0xFFFE, 15)
    assert len(fast) == 32
    assert [access[1] for access in gen_benches.accesses(words, order, "low")] == list(range(16))


def write_table(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return path


WORD_ROWS = ["word,data,moved_to", *(f"{word},0x{word:04X},{15 - word}" for word in range(16))]


def test_word_table_reads_hex_data(tmp_path):
    words = gen_benches.read_words(write_table(tmp_path / "words.csv", WORD_ROWS))
    assert words[10] == (0x000A, 5)


@pytest.mark.parametrize("change, message", [
    (lambda rows: ["word,value,moved_to", *rows[1:]], "columns"),
    (lambda rows: rows[:-1], "15 words"),
    (lambda rows: [*rows[:3], "1,0x0001,14", *rows[4:]], "repeated"),
    (lambda rows: [*rows[:3], "2,0x1G02,13", *rows[4:]], "line 4"),
    (lambda rows: [*rows[:3], "2,0x10002,13", *rows[4:]], "out of range"),
    (lambda rows: [*rows[:3], "2,0x0002", *rows[4:]], "line 4"),
])
def test_garbled_word_table_fails(tmp_path, change, message):
    with pytest.raises(ValueError, match=message):
        gen_benches.read_words(write_table(tmp_path / "words.csv", change(WORD_ROWS)))


@pytest.mark.parametrize("lines, message", [
    (["mode,operation,order,data", "fast,write,ascending,true", "fast,wirte,ascending,true"], "line 3"),
    (["mode,operation,order"], "columns"),
    (["mode,operation,order,data"], "no pass"),
    (["mode,operation,order,data", "slow,read,ascending,true"], "line 2"),
])
def test_garbled_order_table_fails(tmp_path, lines, message):
    with pytest.raises(ValueError, match=message):
        gen_benches.read_order(write_table(tmp_path / "order.csv", lines))


def test_missing_table_fails(tmp_path):
    with pytest.raises(OSError):
        gen_benches.read_words(tmp_path / "absent.csv")


# FUNC STIMULUS
@pytest.mark.parametrize("bench", ["func", "walk"])
def test_func_reads_every_bit_of_both_patterns_in_both_modes(bench):
    for mode in ("fast", "low"):
        text = gen_benches.mode_deck(bench, mode)
        assert text.count("let bits_read = bits_read + 1") == 512
        assert len(re.findall(r"(?m)^meas tran q_\d+_\d+ ", text)) == 512


def test_low_energy_part_changes_mode_and_supply_first():
    text = gen_benches.mode_deck("func", "low")
    mode = re.search(r"(?m)^vsmode smode 0 pwl\((.*)\)", text).group(1).split()
    supply = re.search(r"(?m)^vctrl vdd_ctrl 0 pwl\((.*)\)", text).group(1).split()
    assert mode[5] == "{vdd}" and supply[-1] == "{vdd_le}"
    first_write = re.search(r"(?m)^vswe swe 0 pwl\((.*)\)", text).group(1).split()
    assert float(first_write[4].rstrip("n")) > float(supply[-2].rstrip("n"))


def test_reads_compare_at_the_next_launch():
    stimulus = gen_benches.Stimulus(10e-9)
    stimulus.reset()
    stimulus.read(3, 0x5555, 1e-9)
    stimulus.read(4, 0xAAAA, 1e-9, low_energy=True)
    fast, low = stimulus.reads
    assert fast[1] - fast[0] == 1
    assert low[1] - low[0] == 2


def test_low_energy_address_moves_after_the_launch():
    stimulus = gen_benches.Stimulus(10e-9)
    stimulus.reset()
    stimulus.read(0, 0, 2e-9, low_energy=True, moved_to=15)
    launch = stimulus.edges[stimulus.reads[0][0]][0]
    times = [t for t, level in stimulus.waves["a0"].points if t > launch]
    assert times and min(times) == pytest.approx(launch + 1e-9)


def test_inputs_change_at_the_set_up_time():
    stimulus = gen_benches.Stimulus(10e-9)
    stimulus.reset()
    edge = stimulus.cycle(1e-9, ce=1)
    rise = stimulus.edges[edge][0]
    ce_times = [t for t, level in stimulus.waves["ce"].points]
    assert rise - 1e-9 in ce_times


def test_running_max_picks_the_largest_in_either_order():
    lines = gen_benches.running_max("worst", ["a", "b"])
    for a, b in ((1.0, 2.0), (2.0, 1.0)):
        scope = {"a": a, "b": b}
        for line in lines:
            name, expression = line[4:].split(" = ")
            scope[name] = eval(expression.replace(" gt ", " > "), {}, scope)
        assert scope["worst"] == 2.0


def test_row_decoder_is_current():
    import gen_rowdec
    assert (ROOT / "cells" / "rowdec.sp").read_text() == gen_rowdec.netlist()


@pytest.mark.parametrize("name", ["tb_rowdec", "tb_wrdrv", "tb_outlat", "tb_coltime", "tb_replica", "tb_handover"])
def test_block_bench_is_current(name):
    import gen_block_benches
    assert (ROOT / "benches" / f"{name}.sp").read_text() == getattr(gen_block_benches, name[3:])()


# ENERGY
def energy_scope(text, energies):
    """Runs the deck's let lines that pick the worst transition, with the given totals and a split by pin
    that is ten times the case's number, and returns the names they leave."""
    scope = {}
    for number, (case, total) in enumerate(energies.items(), start=1):
        scope[f"e_{case}_pj"] = total
        for pin in gen_benches.MACRO_SUPPLIES:
            scope[f"e_{pin}_{case}"] = 10.0 * number
    picking = False
    for line in text.splitlines():
        picking = picking or line.startswith("let e_read_pj = ") or line.startswith("let e_plain_pj = ")
        if picking and line.startswith("let "):
            name, expression = line[4:].split(" = ")
            scope[name] = eval(expression.replace(" gt ", " > "), {}, scope)
    return scope


@pytest.mark.parametrize("order", [(1.0, 2.0, 3.0, 4.0), (4.0, 3.0, 2.0, 1.0), (2.0, 4.0, 1.0, 3.0)])
def test_energy_takes_the_worst_transition_with_its_split(order):
    text = (ROOT / "benches" / "energy.sp").read_text()
    cases = ["0_after_1", "0_after_0", "1_after_0", "1_after_1"]
    scope = energy_scope(text, dict(zip(cases, order)))
    worst = order.index(4.0) + 1
    assert scope["e_read_pj"] == 4.0
    assert scope["worst_case"] == worst
    assert scope["e_vdd_out_pj"] == 10.0 * worst
    assert f"if worst_case eq {worst}\n  echo worst transition: {cases[worst - 1].replace('_', ' ')}" in text


def test_energy_reads_cover_every_transition_from_new_addresses():
    reads = gen_benches.ENERGY_READS
    pairs = {(before[1] & 1, after[1] & 1) for before, after in zip(reads, reads[1:]) if after[2]}
    assert pairs == {(0, 0), (0, 1), (1, 0), (1, 1)}
    assert all(after[0] != before[0] for before, after in zip(reads, reads[1:]))
    assert all(data in (0x0000, 0xFFFF) for word, data, case in reads)


def energy_windows(text, pin):
    return re.findall(rf"(?m)^meas tran charge_{pin}_(\w+) integ i\(v{pin}\) from=([\d.]+)n to=([\d.]+)n", text)


def test_energy_windows_run_from_address_change_to_address_change():
    text = (ROOT / "benches" / "energy.sp").read_text()
    changes = set()
    for pin in range(4):
        address = re.search(rf"(?m)^vsa{pin} sa{pin} 0 pwl\((.*)\)", text).group(1).split()
        changes |= {float(time.rstrip("n")) for time in address[0::2][1:]}
    for pin in ("vdd_row", "vdd_write", "vdd_out", "vdd_line"):
        windows = energy_windows(text, pin)
        assert [case for case, start, stop in windows] == ["0_after_1", "0_after_0", "1_after_0", "1_after_1"]
        for (case, start, stop), (_, next_start, _) in zip(windows, windows[1:]):
            assert float(stop) == float(next_start)
        for case, start, stop in windows:
            assert float(start) in changes and float(stop) - float(start) == pytest.approx(20.0)
            # two nanoseconds of set-up before a launching edge
            assert (float(start) + 2.0) % 10.0 == pytest.approx(0.0)


def test_array_energy_windows_run_from_launch_to_launch():
    text = (ROOT / "benches" / "energy.sp").read_text()
    array = energy_windows(text, "vdd_array")
    row = dict((case, (start, stop)) for case, start, stop in energy_windows(text, "vdd_row"))
    assert [case for case, start, stop in array] == ["0_after_1", "0_after_0", "1_after_0", "1_after_1"]
    for case, start, stop in array:
        assert float(start) - float(row[case][0]) == pytest.approx(2.0)
        assert float(stop) - float(row[case][1]) == pytest.approx(2.0)


def test_plain_energy_bench_places_plain_columns():
    text = (ROOT / "benches" / "energy_plain.sp").read_text()
    assert len(re.findall(r"(?m)^\+ pg dal so\d+ vdd_array 0 plaincol$", text)) == 16
    assert " rdcol" not in text and "e_plain_pj" in text
