#!/usr/bin/env python3
"""Lists the crossing runs of a configuration, or prints the figures that those runs left in their logs."""

import argparse
import re
import sys
import tomllib
from pathlib import Path

FIGURES = {
    "hnm": ["hnm_mv"],
    "wm": ["wm_mv"],
    "sense": ["margin_mv", "read1_margin_mv"],
    "technique": ["saving_pct", "overhead_pct", "saving_plain_pct", "overhead_plain_pct"],
    "tb_rowdec": ["decode_errors_vdd", "decode_errors_vdd_le", "lines_high_max_vdd", "lines_high_max_vdd_le",
                  "wwl_to_wwld_vdd_ns", "wwl_to_wwld_vdd_le_ns"],
    "tb_wrdrv": ["write_errors_vdd", "write_errors_vdd_le", "wwl_release_vdd_ns", "wwl_release_vdd_le_ns"],
    "tb_outlat": ["hold_errors_vdd", "hold_errors_vdd_le", "so_q_vdd_ns", "so_q_vdd_le_ns"],
    "tb_coltime": ["timing_errors_vdd", "timing_errors_vdd_le", "clk_pg_vdd_ns", "clk_pg_vdd_le_ns",
                   "stb_width_vdd_ns", "stb_width_vdd_le_ns", "stb_pg_gap_vdd_ns", "stb_pg_gap_vdd_le_ns"],
    "tb_replica": ["strobe_errors_vdd", "strobe_errors_vdd_le", "rwl_stb_vdd_ns", "strobe_over_read0",
                   "clk_q1_vdd_ns", "clk_q1_vdd_le_ns"],
}
FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\b")


def runs(config):
    data = tomllib.loads(Path(config).read_text())
    benches = [bench["name"] for bench in data["bench"]]
    corners = [corner["name"] for corner in data["corner"]]
    unknown = [bench for bench in benches if bench not in FIGURES]
    if unknown:
        sys.exit(f"no figures listed for {', '.join(unknown)}")
    return [(bench, corner) for bench in benches for corner in corners]


def figures(log):
    found = {}
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def report(config, folder):
    failed = 0
    for bench, corner in runs(config):
        logs = sorted((Path(folder) / bench / corner).glob(f"spec/{bench}/*/run.log"))
        if len(logs) != 1:
            print(f"{bench:11s} {corner:11s} FAILED: {len(logs)} run logs found")
            failed += 1
            continue
        found = figures(logs[0])
        missing = [name for name in FIGURES[bench] if name not in found]
        values = "  ".join(f"{name}={found[name]:.4g}" for name in FIGURES[bench] if name in found)
        if missing:
            values += "  FAILED: no " + ", ".join(missing)
            failed += 1
        print(f"{bench:11s} {corner:11s} {values}")
    return failed


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("config")
    parser.add_argument("folder", nargs="?")
    parser.add_argument("--runs", action="store_true", help="print BENCH/CORNER for each run and stop")
    args = parser.parse_args()
    if args.runs:
        print(" ".join(f"{bench}/{corner}" for bench, corner in runs(args.config)))
        return
    if not args.folder:
        parser.error("the runs' folder is needed")
    failed = report(args.config, args.folder)
    if failed:
        sys.exit(f"{failed} runs gave no figures")


if __name__ == "__main__":
    main()
