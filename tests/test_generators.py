import re
from pathlib import Path

import pytest

import gen_benches
import gen_tusvel

ROOT = Path(__file__).resolve().parent.parent


# COMMITTED OUTPUTS
def test_top_netlist_is_current():
    assert (ROOT / "cells" / "tusvel.sp").read_text() == gen_tusvel.netlist()


@pytest.mark.parametrize("name", ["func_fast", "func_low", "walk_fast", "walk_low", "access_fast", "access_le",
                                  "energy", "energy_plain", "standby"])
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
def test_checkerboard_alternates_by_bit_and_word():
    assert gen_benches.pattern(0) == 0x5555
    assert gen_benches.pattern(1) == 0xAAAA
    assert gen_benches.pattern(0, inverse=True) == 0xAAAA


def test_walking_one_and_zero():
    assert gen_benches.walking(3) == 0x0008
    assert gen_benches.walking(3, inverse=True) == 0xFFF7


# FUNC STIMULUS
@pytest.mark.parametrize("bench", ["func", "walk"])
def test_func_reads_every_bit_of_both_patterns_in_both_modes(bench):
    for mode in ("fast", "low"):
        text = (ROOT / "benches" / f"{bench}_{mode}.sp").read_text()
        assert text.count("let bits_read = bits_read + 1") == 512
        assert len(re.findall(r"(?m)^meas tran q_\d+_\d+ ", text)) == 512


def test_low_energy_part_changes_mode_and_supply_first():
    text = (ROOT / "benches" / "func_low.sp").read_text()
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
