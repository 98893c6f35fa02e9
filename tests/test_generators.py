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
                                  "energy", "standby"])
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


@pytest.mark.parametrize("name", ["tb_rowdec", "tb_wrdrv", "tb_outlat", "tb_coltime"])
def test_block_bench_is_current(name):
    import gen_block_benches
    assert (ROOT / "benches" / f"{name}.sp").read_text() == getattr(gen_block_benches, name[3:])()
