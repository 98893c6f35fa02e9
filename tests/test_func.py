import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("func", ROOT / "benches" / "func.py")
func = importlib.util.module_from_spec(spec)
spec.loader.exec_module(func)

NAMES = ["time", "v(vdd_array)", *(f"v(q{b})" for b in range(16))]


def write_waves(path, rows, header=None):
    lines = [" ".join(header or NAMES)]
    lines += [" ".join(f"{value:.6e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def waves(times, supply, bit0, others=0.0):
    """Rows of a wrdata file: Q0 follows bit0(t), the other 15 outputs sit at others."""
    return [[t, supply, bit0(t), *([others] * 15)] for t in times]


def steps(*edges):
    """A level in volts that switches to each (time, level) in turn, from 0 V."""
    def level(t):
        value = 0.0
        for time, new in edges:
            if t >= time:
                value = new
        return value
    return level


TIMES = [k * 0.1e-9 for k in range(201)]          # 0 to 20 ns
WINDOWS = [(0.0, 10e-9), (10e-9, 20e-9)]


# COUNTING
def test_one_transition_a_read_is_no_glitch(tmp_path):
    write_waves(tmp_path / "q.txt", waves(TIMES, 1.2, steps((3e-9, 1.2), (13e-9, 0.0))))
    assert func.q_glitches(*func.load_waves(tmp_path / "q.txt"), WINDOWS) == 0


def test_a_rise_and_fall_in_one_read_is_one_glitch(tmp_path):
    write_waves(tmp_path / "q.txt", waves(TIMES, 1.2, steps((2e-9, 1.2), (4e-9, 0.0))))
    assert func.q_glitches(*func.load_waves(tmp_path / "q.txt"), WINDOWS) == 1


def test_known_count_over_outputs_and_reads(tmp_path):
    # Q0 goes up, down and up in the first read (two extra) and down in the second; every other Q
    # goes up and down in the second read (one extra each).
    def other(t):
        return 0.9 if 12e-9 <= t < 15e-9 else 0.0
    rows = [[t, 0.9, steps((1e-9, 0.9), (2e-9, 0.0), (3e-9, 0.9), (12e-9, 0.0))(t), *([other(t)] * 15)] for t in TIMES]
    write_waves(tmp_path / "q.txt", rows)
    assert func.q_glitches(*func.load_waves(tmp_path / "q.txt"), WINDOWS) == 2 + 15


def test_threshold_is_half_the_supply(tmp_path):
    # Q0 steps between 0.3 and 0.55 V twice: crossings at half of 0.9 V, none at half of 1.2 V.
    bit0 = steps((0, 0.3), (2e-9, 0.55), (4e-9, 0.3), (6e-9, 0.55), (8e-9, 0.3))
    write_waves(tmp_path / "low.txt", waves(TIMES, 0.9, bit0))
    write_waves(tmp_path / "high.txt", waves(TIMES, 1.2, bit0))
    assert func.q_glitches(*func.load_waves(tmp_path / "low.txt"), WINDOWS) == 3
    assert func.q_glitches(*func.load_waves(tmp_path / "high.txt"), WINDOWS) == 0


# INPUTS THAT MUST FAIL
def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        func.load_waves(tmp_path / "absent.txt")


def test_garbled_line_fails(tmp_path):
    path = tmp_path / "q.txt"
    write_waves(path, waves(TIMES, 1.2, steps()))
    lines = path.read_text().splitlines()
    lines[50] = lines[50].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="line 51"):
        func.load_waves(path)


def test_cut_line_fails(tmp_path):
    path = tmp_path / "q.txt"
    write_waves(path, waves(TIMES, 1.2, steps()))
    path.write_text(path.read_text()[:-40])
    with pytest.raises(ValueError, match="fields"):
        func.load_waves(path)


def test_wrong_columns_fail(tmp_path):
    write_waves(tmp_path / "q.txt", [row[:-1] for row in waves(TIMES, 1.2, steps())], NAMES[:-1])
    with pytest.raises(ValueError, match="columns"):
        func.load_waves(tmp_path / "q.txt")


def test_short_file_fails(tmp_path):
    write_waves(tmp_path / "q.txt", waves(TIMES[:150], 1.2, steps()))
    with pytest.raises(ValueError, match="read window 1"):
        func.q_glitches(*func.load_waves(tmp_path / "q.txt"), WINDOWS)


def test_missing_or_disordered_read_window_fails():
    deck = "\n".join(["* window 0 10.0000n 20.0000n", "meas tran vq_0 find v(vdd_array) at=20n",
                      "meas tran vq_1 find v(vdd_array) at=30n"])
    with pytest.raises(ValueError, match="1 read windows for 2 reads"):
        func.read_windows(deck)
    with pytest.raises(ValueError, match="out of order"):
        func.read_windows("* window 1 10.0000n 20.0000n\nmeas tran vq_0 find v(vdd_array) at=20n")
    windows = func.read_windows(deck + "\n* window 1 20.0000n 30.0000n")
    assert [time for window in windows for time in window] == pytest.approx([10e-9, 20e-9, 20e-9, 30e-9])


def test_generated_decks_carry_their_windows_and_waves():
    for bench in ("func", "walk"):
        for mode in ("fast", "low"):
            text = func.gen_benches.mode_deck(bench, mode)
            assert len(func.read_windows(text)) == 32
            assert func.waves_file(text) == f"{bench}_{mode}_q.txt"


# FIGURES OF BOTH MODES
FIGURES = {"errors": 0, "bits_read": 512, "order_errors": 0, "wl_overlap_ns": 0}
DECK = "\n".join(["* window 0 0.0000n 10.0000n", "* window 1 10.0000n 20.0000n",
                  "meas tran vq_0 find v(vdd_array) at=10n", "meas tran vq_1 find v(vdd_array) at=20n",
                  "wrdata {waves} v(vdd_array)"])


def write_mode(folder, mode, figures=FIGURES, extra=(), bit0=steps((3e-9, 1.2), (13e-9, 0.0))):
    """A log, deck and Q waves of one mode as ngspice and func's deck leave them."""
    lines = ["No. of Data Rows : 211", *extra, *(f"{name} = {value:.10e}" for name, value in figures.items())]
    (folder / f"func_{mode}.log").write_text("\n".join(lines) + "\n")
    (folder / f"func_{mode}.sp").write_text(DECK.format(waves=f"func_{mode}_q.txt") + "\n")
    write_waves(folder / f"func_{mode}_q.txt", waves(TIMES, 1.2, bit0))


def test_512_bits_in_each_mode_sum_to_1024(tmp_path):
    write_mode(tmp_path, "fast")
    write_mode(tmp_path, "low", {**FIGURES, "errors": 3, "order_errors": 1},
               bit0=steps((2e-9, 1.2), (4e-9, 0.0)))
    totals = func.summed(tmp_path, "func", {"fast": 0, "low": 0})
    assert totals["bits_read"] == 1024
    assert (totals["bits_read_fast"], totals["bits_read_low"]) == (512, 512)
    assert (totals["errors"], totals["errors_fast"], totals["errors_low"]) == (3, 0, 3)
    assert (totals["order_errors"], totals["q_glitches"], totals["q_glitches_low"]) == (1, 1, 1)


def test_a_log_without_bits_read_fails(tmp_path):
    write_mode(tmp_path, "fast")
    write_mode(tmp_path, "low", {name: value for name, value in FIGURES.items() if name != "bits_read"})
    with pytest.raises(ValueError, match="low mode failed: exit 0, missing bits_read"):
        func.summed(tmp_path, "func", {"fast": 0, "low": 0})


def test_a_log_with_a_measure_error_fails(tmp_path):
    write_mode(tmp_path, "fast", extra=["Error: measure  tq_0  when(WHEN) : out of interval",
                                        " meas tran tq_0 when v(opn_n)=0.6 rise=1 failed!"])
    write_mode(tmp_path, "low")
    with pytest.raises(ValueError, match="fast mode failed") as failure:
        func.summed(tmp_path, "func", {"fast": 0, "low": 0})
    assert "out of interval" in str(failure.value)
    assert "low mode" not in str(failure.value)


def test_a_garbled_figure_line_fails(tmp_path):
    write_mode(tmp_path, "fast")
    write_mode(tmp_path, "low")
    log = tmp_path / "func_low.log"
    log.write_text(log.read_text().replace("bits_read = 5.12", "bits_read = 5x12"))
    with pytest.raises(ValueError, match="missing bits_read"):
        func.summed(tmp_path, "func", {"fast": 0, "low": 0})


def test_a_failed_process_or_missing_log_fails(tmp_path):
    write_mode(tmp_path, "fast")
    write_mode(tmp_path, "low")
    with pytest.raises(ValueError, match="fast mode failed: exit 1"):
        func.summed(tmp_path, "func", {"fast": 1, "low": 0})
    (tmp_path / "func_low.log").unlink()
    with pytest.raises(ValueError, match="low mode failed: .*func_low.log"):
        func.summed(tmp_path, "func", {"fast": 0, "low": 0})


def test_missing_waves_fail(tmp_path):
    write_mode(tmp_path, "fast")
    write_mode(tmp_path, "low")
    (tmp_path / "func_fast_q.txt").unlink()
    with pytest.raises(ValueError, match="fast mode failed: Q transitions not counted"):
        func.summed(tmp_path, "func", {"fast": 0, "low": 0})
