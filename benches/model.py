#!/usr/bin/env python3
"""The read column's model against the transistors, as two signoff command benches.

    model.py delay   block tables and capacitances at nominal devices, the model's read delay and energy, and
                     the extracted column's own delay and energy; prints delay_error_pct and energy_error_pct
    model.py fail    block tables of many copies under the run's mismatch draw, fitted spreads, and the
                     model's failure probability against the read wordline pulse width in each mode

Both simulate through $SIGNOFF_HEADER and $SIGNOFF_NETLIST in $SIGNOFF_DIR, and exit non-zero when a run fails.
`model.py sweep` is a plain script on the results of both, which sweeps the limiter's width in the model.
"""

import argparse
import dataclasses
import math
import os
import re
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.append(str(ROOT / "benches"))

from func import extracted, figures as read_log  # noqa: E402
from model import column as model  # noqa: E402

RBL_STEPS = 90
OUT_STEPS = 36
ACCEL_LEVELS = 10
ACCEL_COPIES = 4             # the accelerator's mismatch is not part of the failure model
COPIES = 48                  # read ports, limiters and sense stages in one mismatch run
PERIOD_FAST = 10e-9          # 100 MHz: the shortest pulses
PERIOD_SLOW = 200e-9         # 5 MHz: the longest pulses
PULSES = np.geomspace(1e-9, 1e-6, 61)
TARGET = 1e-9                # failure probability a column, about six sigma
RUNNING = []
JOBS = 0                     # ngspice runs at once; 0 starts every run of a phase together
GATE = "det"                 # the accelerator's gate: the early detector, or SO in a read path without one


# DECKS

def sweep(source, vdd, steps):
    step = vdd / steps
    return f"{source} 0 {vdd + step / 10:.6g} {step:.6g}"


def tables_deck(header, netlist, vdd, copies, part):
    """Every copy is one bitcell and one read path, joined at RBL, VFT, SO and the detector output to forced
    nodes through 0 V sources that measure each copy's currents. The stored value is forced too. The part
    "accel" sweeps the accelerator alone, "tables" everything else.
    """
    lines = [
        "Read port, limiter, accelerator, keeper and sense stage of the read column",
        f".include {header}",
        f".include {netlist}",
        "",
        "* SUPPLIES AND FORCED NODES",
        f"vsup vdd 0 {vdd}",
        f"vrbl rbl 0 {vdd}",
        "vvft vft 0 0",
        f"vso so 0 {vdd}",
        "vdet det 0 0",
        "vdal dal 0 0",
        f"vrwl rwl 0 {vdd}",
        "",
        "* COPIES",
    ]
    for k in range(copies):
        lines += [
            f"xcell{k} vdd vdd cell{k} 0 rwl vft vdd 0 bitcell",
            f"vq{k} xcell{k}.q 0 0",
            f"vqb{k} xcell{k}.qb 0 {vdd}",
            f"vport{k} rbl cell{k} 0",
            f"xread{k} path{k} limit{k} vdd dal so{k} vdd 0 rdpath",
            f"vpath{k} rbl path{k} 0",
            f"vlimit{k} vft limit{k} 0",
            f"vsense{k} so so{k} 0",
        ]
        if GATE == "det":
            lines.append(f"vdetect{k} det xread{k}.det 0")
    vectors = lambda name: " ".join(f"i(v{name}{k})" for k in range(copies))
    lines += ["", ".control"]
    if part == "accel" and GATE == "so":
        # SO also turns the keeper on, so each sweep is repeated with the accelerator disabled and the
        # difference taken
        lines += ["* accelerator at each VFT level, SO forced"]
        for level, volts in enumerate(vft_levels(vdd)):
            lines += [
                f"alter vvft dc={volts:.6g}",
                f"alter vdal dc={vdd}",
                f"dc {sweep('vrbl', vdd, RBL_STEPS)} {sweep('vso', vdd, OUT_STEPS)}",
                f"wrdata accel{level}.txt {vectors('path')}",
                "alter vdal dc=0",
                f"dc {sweep('vrbl', vdd, RBL_STEPS)} {sweep('vso', vdd, OUT_STEPS)}",
                f"wrdata idle{level}.txt {vectors('path')}",
            ]
    elif part == "accel":
        lines += ["* accelerator at each VFT level, detector forced: keeper off", f"alter vdal dc={vdd}"]
        for level, volts in enumerate(vft_levels(vdd)):
            lines += [
                f"alter vvft dc={volts:.6g}",
                f"dc {sweep('vrbl', vdd, RBL_STEPS)} {sweep('vdet', vdd, OUT_STEPS)}",
                f"wrdata accel{level}.txt {vectors('path')}",
            ]
    else:
        lines += [
            "* read port and limiter: accelerator off, keeper off",
            f"dc {sweep('vrbl', vdd, RBL_STEPS)} {sweep('vvft', vdd, OUT_STEPS)}",
            f"wrdata port.txt {vectors('port')}",
            f"wrdata limit.txt {vectors('limit')}",
            "* sense stage and keeper: VFT low",
            "alter vvft dc=0",
            f"dc {sweep('vrbl', vdd, RBL_STEPS)} {sweep('vso', vdd, OUT_STEPS)}",
            f"wrdata sense.txt {vectors('sense')}",
            f"wrdata keep.txt {vectors('path')}",
        ]
        if GATE == "det":
            lines += [
                "* detector: keeper off",
                f"alter vso dc={vdd}",
                f"dc {sweep('vrbl', vdd, RBL_STEPS)} {sweep('vdet', vdd, OUT_STEPS)}",
                f"wrdata detect.txt {vectors('detect')}",
            ]
        lines += [
            "* row off, SO low: an unselected cell holding the discharging value",
            "alter vso dc=0",
            "alter vrwl dc=0",
            f"dc {sweep('vrbl', vdd, RBL_STEPS)}",
            f"wrdata leak.txt {vectors('port')}",
        ]
    lines += [f"echo {part} = 1", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read1_deck(header, netlist, vdd, copies):
    """A read-1's currents out of RBL, each copy's own: a selected cell holding the value that leaves RBL high,
    an unselected cell holding the other, and a read path with the precharge off, DAL high, and SO and the
    detector free, whose levels give the copy's trip points. VFT is held low.
    """
    lines = [
        "Currents out of RBL on a read-1",
        f".include {header}",
        f".include {netlist}",
        "",
        "* SUPPLIES AND FORCED NODES",
        f"vsup vdd 0 {vdd}",
        f"vrbl rbl 0 {vdd}",
        "vvft vft 0 0",
        f"vdal dal 0 {vdd}",
        f"vrwl rwl 0 {vdd}",
        "",
        "* COPIES",
    ]
    for k in range(copies):
        lines += [
            f"xcell{k} vdd vdd cell{k} 0 rwl vft vdd 0 bitcell",
            f"vq{k} xcell{k}.q 0 {vdd}",
            f"vqb{k} xcell{k}.qb 0 0",
            f"vselect{k} rbl cell{k} 0",
            f"xother{k} vdd vdd other{k} 0 0 vft vdd 0 bitcell",
            f"vp{k} xother{k}.q 0 0",
            f"vpb{k} xother{k}.qb 0 {vdd}",
            f"vother{k} rbl other{k} 0",
            f"xread{k} path{k} vft vdd dal so{k} vdd 0 rdpath",
            f"vpath{k} rbl path{k} 0",
        ]
    vectors = lambda name: " ".join(f"i(v{name}{k})" for k in range(copies))
    lines += [
        "",
        ".control",
        f"dc {sweep('vrbl', vdd, RBL_STEPS)}",
        f"wrdata select.txt {vectors('select')}",
        f"wrdata other.txt {vectors('other')}",
        f"wrdata path.txt {vectors('path')}",
        f"wrdata so.txt {' '.join(f'v(so{k})' for k in range(copies))}",
        f"wrdata det.txt {' '.join(f'v(xread{k}.det)' for k in range(copies))}",
        "echo read1 = 1",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# KIT MISMATCH

KIT_VARIABLES = ("delvto", "factuo", "dw", "dl")


def kit_mismatch(header):
    """The kit's per-device mismatch constants of sg13_lv_nmos, from the mismatch library beside the corner
    library that the header loads.
    """
    match = re.search(r"(?m)^\.lib\s+(\S+)cornerMOSlv\.lib", Path(header).read_text())
    if not match:
        raise ValueError(f"{header}: no sg13g2 MOS corner library")
    text = (Path(match.group(1)) / "sg13g2_moslv_mismatch.lib").read_text()
    values = {}
    for name in KIT_VARIABLES:
        found = re.search(rf"\bsg13g2_lv_nmos_{name}_mm\s*=\s*(\S+)", text)
        if not found:
            raise ValueError(f"the kit's mismatch library has no sg13g2_lv_nmos_{name}_mm")
        values[name] = float(found.group(1))
    return values


def port_devices(netlist):
    """Width and length (m) of the bitcell's two read port devices, xra and xrb."""
    text = Path(netlist).read_text()
    block = re.search(r"(?ms)^\.subckt bitcell\b.*?^\.ends", text)
    sizes = {}
    for name in ("xra", "xrb"):
        found = block and re.search(rf"(?mi)^{name}\s.*\bw=([\d.]+)u\s+l=([\d.]+)u", block.group(0))
        if not found:
            raise ValueError(f"{netlist}: no {name} with w and l in the bitcell")
        sizes[name] = float(found.group(1)) * 1e-6, float(found.group(2)) * 1e-6
    return sizes


def kit_sigmas(header, netlist):
    """Each read port device's sigma of delvto (V), factuo, w and l (m), as the kit draws them."""
    kit = kit_mismatch(header)
    result = {}
    for name, (w, l) in port_devices(netlist).items():
        area = math.sqrt(w * l * 1e12)
        result[name] = dict(delvto=kit["delvto"] / area, factuo=kit["factuo"] / area, w=kit["dw"], l=kit["dl"])
    return result


NOMINAL = "\n".join(f".param sg13g2_lv_{kind}_{name}_mm=0" for kind in ("nmos", "pmos") for name in KIT_VARIABLES)


def port_shifts(sigmas, sizes):
    """The read port's copies for the device grid: (label, alterations) with the kit variables' values. The
    grid's copies come first, xra's shift slowest, then one copy for each other kit variable at +1 sigma.
    """
    copies = []
    for z_a in model.DEVICE:
        for z_b in model.DEVICE:
            copies.append(dict(xra=dict(delvto=z_a * sigmas["xra"]["delvto"]),
                               xrb=dict(delvto=z_b * sigmas["xrb"]["delvto"])))
    for device in ("xra", "xrb"):
        w, l = sizes[device]
        copies.append({device: dict(factuo=1 + sigmas[device]["factuo"])})
        copies.append({device: dict(w=w + sigmas[device]["w"])})
        copies.append({device: dict(l=l + sigmas[device]["l"])})
    return copies


def ports_deck(header, netlist, vdd, copies):
    """Read ports of nominal devices, each copy's two devices set to known values of the kit's own mismatch
    variables, their current from RBL into VFT swept over both.
    """
    lines = [
        "Read port of the bitcell at known mismatch shifts of its devices",
        f".include {header}",
        f".include {netlist}",
        "* every other device nominal",
        NOMINAL,
        "",
        f"vsup vdd 0 {vdd}",
        f"vrbl rbl 0 {vdd}",
        "vvft vft 0 0",
        f"vrwl rwl 0 {vdd}",
        "",
        "* COPIES",
    ]
    for k in range(len(copies)):
        lines += [
            f"xcell{k} vdd vdd cell{k} 0 rwl vft vdd 0 bitcell",
            f"vq{k} xcell{k}.q 0 0",
            f"vqb{k} xcell{k}.qb 0 {vdd}",
            f"vport{k} rbl cell{k} 0",
        ]
    lines += ["", ".control"]
    for k, copy in enumerate(copies):
        for device, values in copy.items():
            for name, value in values.items():
                lines.append(f"alter @n.xcell{k}.{device}.nsg13_lv_nmos[{name}]={value:.6g}")
    vectors = " ".join(f"i(vport{k})" for k in range(len(copies)))
    lines += [
        f"dc {sweep('vrbl', vdd, RBL_STEPS)} {sweep('vvft', vdd, OUT_STEPS)}",
        f"wrdata ports.txt {vectors}",
        "echo ports = 1",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def check_devices(netlist, flat):
    """Instance paths inside xcol of cell 3's read port devices and the sense stage's NMOS and PMOS. The
    extracted column names its devices by number, so they are found by their nets.
    """
    if not flat:
        return dict(xra="xcell3.xra", xrb="xcell3.xrb", xsn="xread.xsn", xsp="xread.xsp")
    text = Path(netlist).read_text()
    block = re.search(r"(?ms)^\.subckt rdcol\b.*?^\.ends", text).group(0)
    wanted = dict(xra=("rwl3", {"rbl", "xcell3_rn"}, "nmos"), xrb=("xcell3_qb", {"xcell3_rn", "vft"}, "nmos"),
                  xsn=("rbl", {"so", "vss"}, "nmos"), xsp=("rbl", {"so", "vdd"}, "pmos"))
    found = {}
    for line in block.splitlines():
        words = line.split()
        if len(words) < 6 or not words[0].lower().startswith("x"):
            continue
        for role, (gate, ends, kind) in wanted.items():
            if words[2] == gate and {words[1], words[3]} == ends and words[5] == f"sg13_lv_{kind}":
                found.setdefault(role, []).append(words[0].lower())
    if sorted(found) != sorted(wanted) or any(len(names) != 1 for names in found.values()):
        raise ValueError(f"{netlist}: read port or sense stage devices not found once each: {found}")
    return {role: names[0] for role, names in found.items()}


def check_deck(header, netlist, vdd, flat, alterations, deadline):
    """The column's own read-0 of cell 3 with every device nominal but the read port and the sense stage,
    which are set to the model's most likely failing point; SO's level at the deadline after RWL's rise.
    """
    half = vdd / 2
    lines = [
        "Read-0 of the read column at the model's most likely failing point",
        f".include {header}",
        f".include {netlist}",
        NOMINAL,
        ".param t0=2n tr=50p tev=15n",
        "",
        *read0_drive(vdd, flat),
        "",
        ".control",
    ]
    lines += [f"alter @n.xcol.{path}.nsg13_lv_{kind}[delvto]={value:.6g}" for path, kind, value in alterations]
    lines += [
        "save v(rwl) v(so)",
        "tran 5p 20n",
        f"meas tran rwl_up when v(rwl)={half:.6g} rise=1",
        f"let strobe = rwl_up + {deadline:.6g}",
        "meas tran so_end find v(so) at=$&strobe",
        f"let so_pct = 100*so_end/{vdd}",
        "print rwl_up so_pct",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def column_ports(rwl, pg, dal, so):
    rows = ["0"] * 16
    rows[3] = rwl
    return f"vdd vdd {' '.join(['0'] * 16)}\n+ {' '.join(rows)}\n+ {pg} {dal} {so} col 0 rdcol"


def stored(flat, vdd):
    """Cell 3 holds 0 and the others 1. flat names the extracted column's nets (xcell3_q)."""
    join = "_" if flat else "."
    values = []
    for k in range(16):
        q = 0.0 if k == 3 else vdd
        values.append(f"v(xcol.xcell{k}{join}q)={q} v(xcol.xcell{k}{join}qb)={vdd - q}")
    return "\n".join(f".ic {' '.join(values[k:k + 4])}" for k in range(0, 16, 4))


def capacitance_deck(header, netlist, vdd, trip, flat):
    """RBL, VFT, SO and the detector output of the column, each ramped twice by a source while the others are
    held. The ramp over 2 ns draws the same DC current for twice as long as the ramp over 1 ns, so twice the
    first charge less the second is the capacitance's alone. RBL is held low while VFT moves, so the limiter
    is off.
    """
    det = "xcol.xread_det" if flat else "xcol.xread.det"
    latch = vdd / 2
    tail = vdd / 3

    def ramps(start, end, at):
        return (f"{at}n {start} {at + 1}n {end} {at + 2}n {end} {at + 3}n {start} "
                f"{at + 4}n {start} {at + 6}n {end} {at + 7}n {end} {at + 8}n {start}")

    lines = [
        "Capacitance of RBL, VFT, SO and the detector output of the read column",
        f".include {header}",
        f".include {netlist}",
        "",
        f"vcol col 0 {vdd}",
        f"vdrv vdd 0 {vdd}",
        f"vrbl xcol.rbl 0 pwl(0 {vdd} {ramps(vdd, trip, 1)} 10n {vdd} 10.5n 0 20n 0 20.5n {vdd})",
        f"vvft xcol.vft 0 pwl(0 0 {ramps(0, tail, 11)})",
        f"vso so 0 pwl(0 0 {ramps(0, latch, 21)})",
        f"vdet {det} 0 pwl(0 0 {ramps(0, latch, 31)})",
        f"xcol {column_ports('0', 'vdd', '0', 'so')}",
        "xlatch qb so vdd 0 sg13g2_inv_1",
        stored(flat, vdd),
        "",
        ".control",
        "save i(vrbl) i(vvft) i(vso) i(vdet)",
        "tran 5p 40n",
    ]
    for name, source, at in (("rbl", "vrbl", 1), ("vft", "vvft", 11), ("so", "vso", 21), ("det", "vdet", 31)):
        lines += [
            f"meas tran {name}_one integ i({source}) from={at}n to={at + 1}n",
            f"meas tran {name}_two integ i({source}) from={at + 4}n to={at + 6}n",
        ]
    lines += [
        f"let c_rbl = (2*rbl_one - rbl_two)/{vdd - trip:.6g}",
        f"let c_vft = -(2*vft_one - vft_two)/{tail:.6g}",
        f"let c_so = -(2*so_one - so_two)/{latch:.6g}",
        # without a detector the model's detector node follows SO, through SO's own table and capacitance
        f"let c_det = -(2*det_one - det_two)/{latch:.6g}" if GATE == "det" else "let c_det = c_so",
        "print c_rbl c_vft c_so c_det",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read0_drive(vdd, flat):
    """Supplies, kit buffers on PG, DAL and RWL, and the column reading cell 3, with a latch input on SO."""
    return [
        f"vdrv vdd 0 {vdd}",
        f"vcol col 0 {vdd}",
        f"vpg pg_in 0 pwl(0 0 {{t0}} 0 {{t0+tr}} {vdd} {{t0+tev+0.6n}} {vdd} {{t0+tev+0.6n+tr}} 0)",
        f"vdal dal_in 0 pwl(0 0 {{t0+0.3n}} 0 {{t0+0.3n+tr}} {vdd} {{t0+tev+0.1n}} {vdd} {{t0+tev+0.1n+tr}} 0)",
        f"vrwl rwl_in 0 pwl(0 0 {{t0+0.4n}} 0 {{t0+0.4n+tr}} {vdd} {{t0+tev+0.3n}} {vdd} {{t0+tev+0.3n+tr}} 0)",
        "xbpg pg pg_in vdd 0 sg13g2_buf_1",
        "xbdal dal dal_in vdd 0 sg13g2_buf_1",
        "xbrwl rwl rwl_in vdd 0 sg13g2_buf_4",
        f"xcol {column_ports('rwl', 'pg', 'dal', 'so')}",
        "xlatch qb so vdd 0 sg13g2_inv_1",
        stored(flat, vdd),
    ]


def column_deck(header, netlist, vdd, trip, flat):
    """The column's own low-energy read-0 of cell 3, driven as in the technique bench."""
    half = vdd / 2
    lines = [
        "Read-0 of the read column, RWL to SO",
        f".include {header}",
        f".include {netlist}",
        ".param t0=2n tr=50p tev=15n",
        "",
        *read0_drive(vdd, flat),
        "",
        ".control",
        "save v(rwl) v(so) v(xcol.rbl) i(vcol)",
        "tran 5p 20n",
        f"meas tran delay trig v(rwl) val={half:.6g} rise=1 targ v(so) val={half:.6g} rise=1",
        f"meas tran rbl_delay trig v(rwl) val={half:.6g} rise=1 targ v(xcol.rbl) val={trip:.6g} fall=1",
        "meas tran charge integ i(vcol) from=2n to=20n",
        "meas tran rbl_end find v(xcol.rbl) at=17.4n",
        "meas tran rbl_final find v(xcol.rbl) at=20n",
        "meas tran so_final find v(so) at=20n",
        f"let energy = -charge*{vdd}",
        "print delay rbl_delay energy rbl_end rbl_final so_final",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def supply_deck(header, netlist, vdd):
    """One read path on a supply of its own, with RBL, SO and the detector output forced. The first sweep
    holds the detector output low, the second holds SO at VDD, where the sense stage and keeper draw
    nothing, so it gives the detector's own supply current.
    """
    lines = [
        "Supply current of the read path over RBL, SO and the detector output",
        f".include {header}",
        f".include {netlist}",
        "",
        f"vsup vdd 0 {vdd}",
        f"vpath pvdd 0 {vdd}",
        f"vrbl rbl 0 {vdd}",
        "vvft vft 0 0",
        "vso so 0 0",
        "vdet det 0 0",
        "xread rbl vft vdd vdd so pvdd 0 rdpath",
    ]
    if GATE == "det":
        lines.append("vdetect det xread.det 0")
    lines += [
        "",
        ".control",
        f"dc {sweep('vrbl', vdd, RBL_STEPS)} {sweep('vso', vdd, OUT_STEPS)}",
        "wrdata supply.txt i(vpath)",
    ]
    if GATE == "det":
        lines += [
            f"alter vso dc={vdd}",
            f"dc {sweep('vrbl', vdd, RBL_STEPS)} {sweep('vdet', vdd, OUT_STEPS)}",
            "wrdata supply_det.txt i(vpath)",
        ]
    lines += ["echo supply = 1", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def supply_tables(folder, vdd):
    """VDD current of the sense stage and keeper [v_rbl, v_so], and of the detector [v_rbl, v_det]."""
    rbl_points, out_points = RBL_STEPS + 1, OUT_STEPS + 1

    def shaped(name):
        values = read_columns(folder / name, 1, rbl_points * out_points)
        return -values.reshape(out_points, rbl_points).T

    both = shaped("supply.txt")
    if GATE != "det":
        return both, np.zeros_like(both)
    detector = shaped("supply_det.txt")
    return both - detector[:, :1], detector


def ramps(start, end, at):
    """A ramp over 1 ns and the same ramp over 2 ns, each back to `start`, from `at` ns for 8 ns. The second
    draws the same DC current for twice as long, so twice the first charge less the second is the
    capacitance's alone.
    """
    return (f"{at:g}n {start:.6g} {at + 1:g}n {end:.6g} {at + 2:g}n {end:.6g} {at + 3:g}n {start:.6g} "
            f"{at + 4:g}n {start:.6g} {at + 6:g}n {end:.6g} {at + 7:g}n {end:.6g} {at + 8:g}n {start:.6g}")


def held(levels, node, nodes, slot, ramp=True):
    """PWL points of one source over the bands: held at each band's level, and ramped in the slot of `node`
    among `nodes` where `ramp` is set. Each band lasts one slot a node.
    """
    points = []
    for band, level in enumerate(levels):
        start = band * len(nodes) * slot
        value = level["held"][node]
        points.append(f"{start + 0.2:g}n {value:.6g}")
        if ramp:
            low, high = level["span"][node]
            at = start + nodes.index(node) * slot + 1
            points += [f"{at - 0.6:g}n {value:.6g}", f"{at - 0.4:g}n {low:.6g}", ramps(low, high, at),
                       f"{at + 8.5:g}n {value:.6g}"]
        points.append(f"{start + len(nodes) * slot - 0.1:g}n {value:.6g}")
    return f"pwl(0 {levels[0]['held'][node]:.6g} {' '.join(points)})"


def matrix_measures(levels, sources, nodes, slot):
    """Measures of the charge that each source gives its node while each node in turn is ramped, and the
    matrix entries from them, named m<band><row><column>.
    """
    lines, names = [], []
    for band, level in enumerate(levels):
        for column, node in enumerate(nodes):
            at = band * len(nodes) * slot + column * slot + 1
            low, high = level["span"][node]
            for row, source in enumerate(sources):
                tag = f"{band}{row}{column}"
                lines += [
                    f"meas tran q{tag}a integ i({source}) from={at:g}n to={at + 1:g}n",
                    f"meas tran q{tag}b integ i({source}) from={at + 4:g}n to={at + 6:g}n",
                    f"let m{tag} = -(2*q{tag}a - q{tag}b)/{high - low:.6g}",
                ]
                names.append(f"m{tag}")
    return lines, names


MATRIX_SLOT = 10             # ns for each node's two ramps
PART_NAMES = {"xrbal": "limiter", "xdp": "detector_p", "xdn": "detector_n", "xsp": "sense_p",
              "xsn": "sense_n", "xpre": "precharge", "xkeep": "keeper", "xda1": "accelerator"}


def matrix_deck(header, netlist, vdd, levels, flat):
    """The column's RBL, VFT, SO and detector output, each held at its level in each band of RBL and ramped
    in turn, with RWL low, the precharge off and the accelerator enabled. With RBL held high the limiter
    is on while VFT moves.
    """
    det = "xcol.xread_det" if flat else "xcol.xread.det"
    nodes = ["rbl", "vft", "so", "det"] if GATE == "det" else ["rbl", "vft", "so"]
    names = {"rbl": "xcol.rbl", "vft": "xcol.vft", "so": "so", "det": det}
    sources = [f"v{node}" for node in nodes]
    end = len(levels) * len(nodes) * MATRIX_SLOT
    lines = [
        "Capacitance matrix of RBL, VFT, SO and the detector output of the read column, by band of RBL",
        f".include {header}",
        f".include {netlist}",
        "",
        f"vcol col 0 {vdd}",
        f"vdrv vdd 0 {vdd}",
    ]
    lines += [f"v{node} {names[node]} 0 {held(levels, node, nodes, MATRIX_SLOT)}" for node in nodes]
    lines += [
        f"xcol {column_ports('0', 'vdd', 'vdd', 'so')}",
        "xlatch qb so vdd 0 sg13g2_inv_1",
        stored(flat, vdd),
        "",
        ".control",
        f"save {' '.join(f'i({source})' for source in sources)}",
        f"tran 5p {end}n",
    ]
    measures, printed = matrix_measures(levels, sources, nodes, MATRIX_SLOT)
    lines += measures + [f"print {' '.join(printed)}", ".endc", ".end"]
    return "\n".join(lines) + "\n", printed


def rdpath_devices(netlist):
    """The read path's devices from the netlist, as (name, drain, gate, source, bulk, rest of the line)."""
    text = netlist.read_text()
    match = re.search(r"(?ms)^\.subckt\s+rdpath\b.*?^\.ends", text)
    if not match:
        raise ValueError(f"{netlist}: no .subckt rdpath")
    devices = []
    for line in match.group(0).splitlines()[1:-1]:
        words = line.split()
        if words and words[0].lower().startswith("x"):
            devices.append((words[0].lower(), *[word.lower() for word in words[1:5]], " ".join(words[5:])))
    return devices


def parts_deck(header, netlist, vdd, levels):
    """RBL's parts from the schematic blocks: the 16 cells on one RBL source, with cell 3 holding 0 and RWL
    low, and a copy of each read-path device that touches RBL with its RBL terminal on a source of its own.
    The other nets are held at the band's levels, the precharge off and the accelerator enabled. The
    limiter's drain has a source of its own too, ramped after RBL, for its share of VFT.
    """
    nodes = ["rbl", "vft"]
    still = lambda node: held(levels, node, nodes, MATRIX_SLOT, ramp=False)
    ramped = lambda node: held(levels, node, nodes, MATRIX_SLOT)
    lines = [
        "Capacitance of each part of RBL: cells, gates and drains of the read path",
        f".include {header}",
        f".include {netlist}",
        "",
        f"vsup vdd 0 {vdd}",
        f"vvft vft 0 {still('vft')}",
        f"vso so 0 {still('so')}",
        f"vdet det 0 {still('det')}",
        "",
        "* CELLS",
        f"vcells rcells 0 {ramped('rbl')}",
    ]
    for k in range(16):
        q = 0.0 if k == 3 else vdd
        lines += [f"xcell{k} vdd vdd rcells 0 0 vft vdd 0 bitcell",
                  f"vq{k} xcell{k}.q 0 {q}", f"vqb{k} xcell{k}.qb 0 {vdd - q}"]
    nets = {"vdd": "vdd", "vss": "0", "pg": "vdd", "dal": "vdd", "so": "so", "det": "det", "vft": "vft",
            "nk": "vdd", "nda": "vft"}
    sources = {"cells": "vcells"}
    lines += ["", "* READ PATH DEVICES"]
    for name, *terminals, rest in rdpath_devices(netlist):
        if "rbl" not in terminals[:3]:
            continue
        part = PART_NAMES.get(name, name)
        wired = []
        for terminal in terminals:
            if terminal == "rbl":
                wired.append(f"r_{part}")
            elif terminal == "vft" and part == "limiter":
                wired.append("f_limiter")
            elif terminal in nets:
                wired.append(nets[terminal])
            else:
                raise ValueError(f"rdpath device {name} has a net {terminal} with no level")
        lines += [f"x{part} {' '.join(wired)} {rest}", f"v{part} r_{part} 0 {ramped('rbl')}"]
        sources[part] = f"v{part}"
        if part == "limiter":
            lines.append(f"vlimiter_vft f_limiter 0 {ramped('vft')}")
    if "limiter" not in sources:
        raise ValueError("rdpath has no limiter xrbal on RBL")

    # RBL's ramp: every part's own charge and the limiter drain's; the limiter drain's ramp: both of its
    watched = {"rbl": [(part, source) for part, source in sources.items()] + [("limiter_vr", "vlimiter_vft")],
               "vft": [("limiter_vv", "vlimiter_vft"), ("limiter_rv", "vlimiter")]}
    end = len(levels) * len(nodes) * MATRIX_SLOT
    saved = " ".join(f"i({source})" for source in list(sources.values()) + ["vlimiter_vft"])
    lines += ["", ".control", f"save {saved}", f"tran 5p {end}n"]
    printed = []
    for band, level in enumerate(levels):
        for column, node in enumerate(nodes):
            at = band * len(nodes) * MATRIX_SLOT + column * MATRIX_SLOT + 1
            low, high = level["span"][node]
            for part, source in watched[node]:
                tag = f"{part}_{band}"
                lines += [
                    f"meas tran {tag}_a integ i({source}) from={at:g}n to={at + 1:g}n",
                    f"meas tran {tag}_b integ i({source}) from={at + 4:g}n to={at + 6:g}n",
                    f"let c_{tag} = -(2*{tag}_a - {tag}_b)/{high - low:.6g}",
                ]
                printed.append(f"c_{tag}")
    lines += [f"print {' '.join(printed)}", ".endc", ".end"]
    return "\n".join(lines) + "\n", list(sources)


def spice_number(word):
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[afpnumk])?", word.lower())
    if not match:
        raise ValueError(f"not a number: {word}")
    scale = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def wiring(netlist):
    """RBL's wiring capacitance in the extracted column: every capacitor of the rdcol subcircuit on RBL."""
    match = re.search(r"(?ms)^\.subckt\s+rdcol\b.*?^\.ends", netlist.read_text())
    if not match:
        raise ValueError(f"{netlist}: no .subckt rdcol")
    total, count = 0.0, 0
    for line in match.group(0).splitlines():
        words = line.split()
        if len(words) >= 4 and words[0].lower().startswith("c") and "rbl" in (words[1].lower(), words[2].lower()):
            total += spice_number(words[3])
            count += 1
    if not count:
        raise ValueError(f"{netlist}: no wiring capacitance on rbl")
    return total


# RUNS

def run(folder, name, text):
    while JOBS and sum(process.poll() is None for process in RUNNING) >= JOBS:
        next(process for process in RUNNING if process.poll() is None).wait()
    (folder / f"{name}.sp").write_text(text)
    log = (folder / f"{name}.log").open("w")
    process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    RUNNING.append(process)
    return process


WANTED = {"tables": ["tables"], "accel": ["accel"], "capacitance": ["c_rbl", "c_vft", "c_so", "c_det"],
          "column": ["delay", "rbl_delay", "energy", "rbl_end", "rbl_final", "so_final"], "supply": ["supply"],
          "read1": ["read1"], "ports": ["ports"], "check": ["rwl_up", "so_pct"]}
READ_PULSE = 14.9e-9         # RWL's high time in the column deck


def collect(folder, runs):
    """Waits for runs keyed by (label, deck) and returns each one's printed figures. Any failure raises with
    the first lines that show it.
    """
    found, failed = {}, []
    for (label, name), process in runs.items():
        status = process.wait()
        figures, failures = read_log(folder / label / f"{name}.log")
        missing = [figure for figure in WANTED[name] if figure not in figures]
        if status or failures or missing:
            failed.append(f"{label}/{name}: exit {status}, missing {' '.join(missing) or 'nothing'}; "
                          + " | ".join(failures[:4]))
        found[label, name] = figures
    if failed:
        raise RuntimeError("; ".join(failed))
    return found


def read_columns(path, copies, points):
    """Values of an ngspice wrdata file: each vector is printed with its sweep value before it."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape != (points, 2 * copies):
        raise ValueError(f"{path}: {data.shape} values, expected {points} points of {copies} vectors")
    return data[:, 1::2]


def vft_levels(vdd):
    """VFT levels of the accelerator's table: every second level of the others' grid, up to half the supply."""
    return np.arange(ACCEL_LEVELS) * 2 * vdd / OUT_STEPS


def grids(vdd):
    return np.arange(RBL_STEPS + 1) * vdd / RBL_STEPS, np.arange(OUT_STEPS + 1) * vdd / OUT_STEPS, vft_levels(vdd)


def tables(folder, copies, accel_copies):
    """Each copy's tables, with the currents' signs as the model's, and the accelerator's table averaged over
    its own copies. A source from a forced node into a copy carries the copy's current out of that node.
    """
    rbl_points, out_points = RBL_STEPS + 1, OUT_STEPS + 1

    def shaped(name, count=copies):
        values = read_columns(folder / name, count, rbl_points * out_points)
        return values.reshape(out_points, rbl_points, count).transpose(2, 1, 0)

    port = shaped("port.txt")
    limit = shaped("limit.txt")
    sense = -shaped("sense.txt")
    path = shaped("keep.txt")
    keep = -(path - path[:, :, -1:])
    detect = -shaped("detect.txt") if GATE == "det" else sense
    leak = read_columns(folder / "leak.txt", copies, rbl_points).T
    accel = [shaped(f"accel{level}.txt", accel_copies) for level in range(ACCEL_LEVELS)]
    if GATE == "so":
        accel = [on - shaped(f"idle{level}.txt", accel_copies) for level, on in enumerate(accel)]
    accel = np.stack(accel, axis=-1)
    own = [dict(port=port[k], limit=limit[k], keep=keep[k], sense=sense[k], detect=detect[k], leak=leak[k])
           for k in range(copies)]
    return own, accel.mean(axis=0)


def environment():
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    folder = Path(os.environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    return header, netlist, folder, extracted(netlist)


def characterise(folder, header, netlist, flat, supplies, copies):
    """Tables of `copies` read paths and the column's capacitances at each supply, all runs of a phase side by
    side. Returns, by label, the base Column (the copies' mean tables) and the copies' own tables, which take
    the base's accelerator.
    """
    accel_copies = min(copies, ACCEL_COPIES)
    runs = {}
    for label, vdd in supplies.items():
        sub = folder / label
        sub.mkdir(exist_ok=True)
        runs[label, "tables"] = run(sub, "tables", tables_deck(header, netlist, vdd, copies, "tables"))
        runs[label, "accel"] = run(sub, "accel", tables_deck(header, netlist, vdd, accel_copies, "accel"))
    collect(folder, runs)

    measured = {}
    for label, vdd in supplies.items():
        own, accel = tables(folder / label, copies, accel_copies)
        mean = {name: np.mean([copy[name] for copy in own], axis=0) for name in own[0]}
        v_rbl, v_out, _ = grids(vdd)
        trip = model.trip_point(v_rbl, v_out, mean["sense"])
        runs[label, "capacitance"] = run(folder / label, "capacitance",
                                         capacitance_deck(header, netlist, vdd, trip, flat))
        measured[label] = own, accel, mean
    figures = collect(folder, {key: runs[key] for key in runs if key[1] == "capacitance"})

    result = {}
    for label, vdd in supplies.items():
        own, accel, mean = measured[label]
        v_rbl, v_out, v_accel = grids(vdd)
        capacitance = figures[label, "capacitance"]
        base = model.Column(vdd=vdd, v_rbl=v_rbl, v_out=v_out, v_accel=v_accel, accel=accel, **mean,
                            **{name: capacitance[name] for name in ("c_rbl", "c_vft", "c_so", "c_det")})
        model.save(base, folder / label / "column.json")
        result[label] = base, [dict(copy, accel=accel) for copy in own]
    return result


# BENCHES

def band_levels(base):
    """Two bands of RBL level, VDD to the trip point and the trip point to where SO latches (at least a tenth
    of the supply below the trip point). In each, the nodes are held where the nominal read without
    coupling has them as RBL passes the band's middle, and ramped over the spans given.
    """
    vdd = base.vdd
    trip = model.sense_trip(base)
    read = model.read(base)
    if not math.isfinite(read.delay_s):
        raise ValueError("the nominal read does not latch, so the bands cannot be placed")
    _, states = model.trajectory(base, read.delay_s)
    low = min(states[0, -1], trip - vdd / 10)
    levels = []
    for top, bottom in ((vdd, trip), (trip, low)):
        middle = (top + bottom) / 2
        below = np.nonzero(states[0] <= middle)[0]
        state = states[:, below[0] if below.size else -1]
        spans = dict(rbl=(top, bottom), vft=(0.0, vdd / 4), so=(0.0, vdd / 2), det=(0.0, vdd / 2))
        levels.append(dict(held=dict(rbl=middle, vft=state[1], so=state[2], det=state[3]), span=spans))
    return levels


def band_matrices(printed, bands, c_det):
    """The matrix deck's printed terms as one 4 by 4 matrix a band. Without a detector its node keeps c_det."""
    nodes = 4 if GATE == "det" else 3
    matrices = np.zeros((bands, 4, 4))
    for band in range(bands):
        for row in range(nodes):
            for column in range(nodes):
                matrices[band, row, column] = printed[f"m{band}{row}{column}"]
        if nodes == 3:
            matrices[band, 3, 3] = c_det
    return matrices


def measured_column(base, levels, parts, matrix, supply, netlist):
    """The base column with its capacitance matrix by band, the limiter's share of it, RBL's parts (band
    one) and the supply tables.
    """
    bands = len(levels)
    matrices = band_matrices(matrix, bands, base.c_det)
    share = np.zeros((bands, 4, 4))
    for band in range(bands):
        share[band, 0, 0] = parts[f"c_limiter_{band}"]
        share[band, 0, 1] = parts[f"c_limiter_rv_{band}"]
        share[band, 1, 0] = parts[f"c_limiter_vr_{band}"]
        share[band, 1, 1] = parts[f"c_limiter_vv_{band}"]
    names = ["cells"] + [name for name in PART_NAMES.values() if f"c_{name}_0" in parts]
    split = {"wiring": wiring(netlist), **{name: parts[f"c_{name}_0"] for name in names}}
    own, own_det = supply
    return dataclasses.replace(base, bands=[level["held"]["rbl"] for level in levels], matrix=matrices,
                               limiter_share=share, parts=split, supply=own, supply_det=own_det)


def coupled(characterised, header, netlist, flat):
    """Each mode's base column with the extracted column's capacitance matrix, as the model bench takes it, so
    that the failure figures rest on the same coupled read as model_agreement.
    """
    runs, levels = {}, {}
    for label, (base, _) in characterised.items():
        levels[label] = band_levels(base)
        text, WANTED["matrix"] = matrix_deck(header, netlist, base.vdd, levels[label], flat)
        runs[label, "matrix"] = run(Path(os.environ["SIGNOFF_DIR"]) / label, "matrix", text)
    found = collect(Path(os.environ["SIGNOFF_DIR"]), runs)

    result = {}
    for label, (base, own) in characterised.items():
        matrices = band_matrices(found[label, "matrix"], len(levels[label]), base.c_det)
        base = dataclasses.replace(base, bands=[level["held"]["rbl"] for level in levels[label]], matrix=matrices)
        model.save(base, Path(os.environ["SIGNOFF_DIR"]) / label / "column.json")
        result[label] = base, own
    return result


def delay_bench():
    header, netlist, folder, flat = environment()
    vdd = float(os.environ["SIGNOFF_VDD"])
    base, _ = characterise(folder, header, netlist, flat, {"nominal": vdd}, 1)["nominal"]
    trip = model.sense_trip(base)
    levels = band_levels(base)
    here = folder / "nominal"
    matrix_text, WANTED["matrix"] = matrix_deck(header, netlist, vdd, levels, flat)
    parts_text, names = parts_deck(header, netlist, vdd, levels)
    WANTED["parts"] = [f"c_{name}_{band}" for band in range(len(levels))
                       for name in names + ["limiter_vr", "limiter_vv", "limiter_rv"]]
    runs = {("nominal", "column"): run(here, "column", column_deck(header, netlist, vdd, trip, flat)),
            ("nominal", "matrix"): run(here, "matrix", matrix_text),
            ("nominal", "parts"): run(here, "parts", parts_text),
            ("nominal", "supply"): run(here, "supply", supply_deck(header, netlist, vdd))}
    found = collect(folder, runs)
    measured = found["nominal", "column"]
    column = measured_column(base, levels, found["nominal", "parts"], found["nominal", "matrix"],
                             supply_tables(here, vdd), netlist)
    model.save(column, here / "column.json")

    predicted = model.read(column)
    alone = model.read(model.uncoupled(column))
    plain = model.read(base)
    energy = model.energy_parts(column, READ_PULSE)
    error = 100 * abs(predicted.delay_s - measured["delay"]) / measured["delay"]
    energy_error = 100 * abs(energy["total"] - measured["energy"]) / measured["energy"]
    level = model.reference_level(base)
    split = model.split_rbl(column.parts, column.matrix[-1, 0, 0])

    # RBL's parts from VDD to the trip point
    for name, value in split.items():
        print(f"c_{name}_ff = {value * 1e15:.3f}")
    for band, matrix in enumerate(column.matrix):
        print(f"band{band}_rbl_mv = {column.bands[band] * 1e3:.1f}")
        for row, node in enumerate(model.NODES):
            print(f"c_{node}_{band}_ff = {matrix[row, row] * 1e15:.3f}")
        for row, column_index in ((1, 0), (2, 0), (3, 0), (2, 1), (0, 1), (0, 2)):
            print(f"c_{model.NODES[row]}_{model.NODES[column_index]}_{band}_ff = "
                  f"{-matrix[row, column_index] * 1e15:.3f}")
    print(f"c_rbl_ff = {base.c_rbl * 1e15:.3f}")
    print(f"c_vft_ff = {base.c_vft * 1e15:.3f}")
    print(f"c_so_ff = {base.c_so * 1e15:.3f}")
    print(f"c_det_ff = {base.c_det * 1e15:.3f}")
    print(f"trip_mv = {trip * 1e3:.1f}")
    print(f"early_mv = {model.early_trip(base) * 1e3:.1f}")
    print(f"i_read_ua = {model.port_current(base, base.port, level) * 1e6:.3f}")
    print(f"i_off_pa = {base.leak[-1] * 1e12:.3f}")
    print(f"model_rbl_ns = {predicted.rbl_s * 1e9:.3f}")
    print(f"model_so_ns = {predicted.so_s * 1e9:.3f}")
    print(f"model_delay_ns = {predicted.delay_s * 1e9:.3f}")
    print(f"model_delay_uncoupled_ns = {alone.delay_s * 1e9:.3f}")
    print(f"model_delay_scalar_ns = {plain.delay_s * 1e9:.3f}")
    print(f"column_rbl_ns = {measured['rbl_delay'] * 1e9:.3f}")
    print(f"column_delay_ns = {measured['delay'] * 1e9:.3f}")
    print(f"column_rbl_final_mv = {measured['rbl_final'] * 1e3:.1f}")
    print(f"column_so_final_mv = {measured['so_final'] * 1e3:.1f}")
    for name in ("recharge", "so", "det", "crowbar"):
        print(f"model_energy_{name}_fj = {energy[name] * 1e15:.2f}")
    print(f"model_energy_fj = {energy['total'] * 1e15:.2f}")
    print(f"column_energy_fj = {measured['energy'] * 1e15:.2f}")
    print(f"energy_error_pct = {energy_error:.2f}")
    print(f"delay_error_pct = {error:.2f}")
    return 0


def read1_tables(folder, copies):
    """Each copy's read-1 currents out of RBL, [copy, v_rbl]: selected cell, unselected cell and read path,
    and the copy's higher trip point from its free sense stage and detector.
    """
    return {name: read_columns(folder / f"{name}.txt", copies, RBL_STEPS + 1).T
            for name in ("select", "other", "path", "so", "det")}


def crossing(rbl, out):
    """Input level at which a falling transfer curve meets the diagonal."""
    above = out - rbl
    falls = np.nonzero((above[:-1] > 0) & (above[1:] <= 0))[0]
    if falls.size != 1:
        raise ValueError("a transfer curve does not cross the diagonal exactly once")
    i = int(falls[0])
    return float(rbl[i] + (rbl[i + 1] - rbl[i]) * above[i] / (above[i] - above[i + 1]))


def port_grid(folder, count=None):
    """The device grid's port tables [xra, xrb, v_rbl, v_vft] and the other kit variables' copies. Without a
    count, the file's own width gives it.
    """
    if count is None:
        count = np.loadtxt(folder / "ports.txt", ndmin=2).shape[1] // 2
    values = read_columns(folder / "ports.txt", count, (RBL_STEPS + 1) * (OUT_STEPS + 1))
    tables = values.reshape(OUT_STEPS + 1, RBL_STEPS + 1, count).transpose(2, 1, 0)
    size = model.DEVICE.size
    return tables[:size * size].reshape(size, size, RBL_STEPS + 1, OUT_STEPS + 1), tables[size * size:]


def port_spread(base, grid, others):
    """Widening of the device grid for the port's other kit variables, and the log-current's gains (per kit
    sigma) of each variable at the reference level. The current must fall as either device's threshold rises.
    """
    level = model.reference_level(base)
    current = np.array([[model.port_current(base, table, level) for table in row] for row in grid])
    if not (np.all(np.diff(current, axis=0) < 0) and np.all(np.diff(current, axis=1) < 0)):
        raise ValueError("the read port's current does not fall with its devices' threshold shifts")
    centre = int(np.argmin(np.abs(model.DEVICE)))
    step = model.DEVICE[1] - model.DEVICE[0]
    log = np.log(current)
    gains = [(log[centre + 1, centre] - log[centre - 1, centre]) / (2 * step),
             (log[centre, centre + 1] - log[centre, centre - 1]) / (2 * step)]
    rest = [math.log(model.port_current(base, table, level)) - log[centre, centre] for table in others]
    if any(gain == 0 for gain in rest):
        raise ValueError("a kit variable of the read port left its current unchanged")
    return model.widening(gains, rest), gains, rest


def read1_terms(vdd, currents):
    """Fits of a read-1's terms from the copies' own currents and free transfer curves."""
    rbl = grids(vdd)[0]
    upset = [model.upset_level(crossing(rbl, so), crossing(rbl, det))
             for so, det in zip(currents["so"], currents["det"])]
    path = currents["path"]
    dof = path.shape[0] - 1
    return dict(upset=model.fit(upset, "upset level"),
                leakage=model.fit(np.log(currents["other"][:, -1]), "cell leakage"),
                selected=model.fit(np.log(currents["select"][:, -1]), "selected cell's read-1 current"),
                select=currents["select"].mean(axis=0), path=path.mean(axis=0),
                path_sigma=np.array([model.upper_sigma(float(np.std(level, ddof=1)), dof) for level in path.T]))


def spread_of(base, own, currents, pulse):
    """Fits the copies' mismatch. Each copy's clamp is where its own read-0 leaves RBL at the end of `pulse`,
    with the base's read port, so that the margin holds the read path's mismatch alone.
    """
    margin = []
    for tables in own:
        copy = dataclasses.replace(base, **{name: value for name, value in tables.items() if name != "port"})
        margin.append(model.sense_trip(copy) - model.levels(copy, pulse)[0])
    return model.Spread(margin=model.fit(margin, "trip point less clamp"), **read1_terms(base.vdd, currents))


def mode_spread(folder, base, own, currents, pulse, count=None):
    """A mode's whole spread from its run folder: the copies' fits and the read port's device grid."""
    grid, others = port_grid(folder, count)
    widening, gains, rest = port_spread(base, grid, others)
    return dataclasses.replace(spread_of(base, own, currents, pulse), ports=grid, widening=widening), gains, rest


def read1_runs(folder, header, netlist, supplies, copies):
    runs = {}
    for label, vdd in supplies.items():
        (folder / label).mkdir(exist_ok=True)
        runs[label, "read1"] = run(folder / label, "read1", read1_deck(header, netlist, vdd, copies))
    collect(folder, runs)
    return {label: read1_tables(folder / label, copies) for label in supplies}


def modes_of():
    return {
        "fast": (float(os.environ["SIGNOFF_VDD"]), PERIOD_FAST / 2, PERIOD_SLOW / 2),
        "le": (float(os.environ["SIGNOFF_VDD_LE"]), 3 * PERIOD_FAST / 2, 3 * PERIOD_SLOW / 2),
    }


def print_read1(mode, base, spread, long):
    print(f"{mode}_leakage_sigma = {spread.leakage[1]:.4f}")
    print(f"{mode}_i_leak_pa = {base.leak[-1] * 1e12:.3f}")
    print(f"{mode}_i_select_pa = {spread.select[-1] * 1e12:.3f}")
    print(f"{mode}_i_path_pa = {abs(spread.path[-1]) * 1e12:.3f}")
    print(f"{mode}_path_sigma_pa = {spread.path_sigma[-1] * 1e12:.3f}")
    print(f"{mode}_upset_mv = {spread.upset[0] * 1e3:.1f}")
    print(f"{mode}_upset_sigma_mv = {spread.upset[1] * 1e3:.2f}")
    print(f"{mode}_long_ns = {long * 1e9:g}")
    # the read path's current at VDD flows into RBL when the keeper outweighs the accelerator's leakage
    print(f"{mode}_path_into_rbl = {int(spread.path[-1] < 0)}")


def read1_bench():
    """A read-1 at its longest pulse in each mode. Only RBL's capacitance is taken from the column, and the
    rest from each copy's own read-1 currents.
    """
    header, netlist, folder, flat = environment()
    modes = modes_of()
    supplies = {mode: modes[mode][0] for mode in modes}
    currents = read1_runs(folder, header, netlist, supplies, COPIES)
    runs, terms = {}, {}
    for mode, vdd in supplies.items():
        terms[mode] = read1_terms(vdd, currents[mode])
        trip = float(np.mean([crossing(grids(vdd)[0], so) for so in currents[mode]["so"]]))
        deck = capacitance_deck(header, netlist, vdd, trip, flat)
        runs[mode, "capacitance"] = run(folder / mode, "capacitance", deck)
    capacitance = collect(folder, runs)

    worst = 0.0
    for mode, (vdd, _, long) in modes.items():
        column = SimpleNamespace(vdd=vdd, v_rbl=grids(vdd)[0], c_rbl=capacitance[mode, "capacitance"]["c_rbl"],
                                 leak=currents[mode]["other"].mean(axis=0))
        spread = model.Spread(margin=None, **terms[mode])
        failure = model.read1_failure(column, spread, long)
        worst = max(worst, failure)
        print_read1(mode, column, spread, long)
        print(f"{mode}_read1_failure = {failure:.3g}")
    floor = model.read1_floor()
    print(f"read1_failure_floor = {floor:.3g}")
    print(f"read1_at_floor = {int(worst < 2 * floor)}")
    print(f"read1_failure = {worst:.3g}")
    return 0


def fail_bench(deadlines):
    """`deadlines` gives each mode the time after RWL's rise by which a read-0 must have raised SO: its read-1
    strobe less the time the output latch needs to pass SO. The clamp's spread is taken at the end of the
    shortest evaluation.
    """
    header, netlist, folder, flat = environment()
    modes = modes_of()
    supplies = {mode: modes[mode][0] for mode in modes}
    characterised = coupled(characterise(folder, header, netlist, flat, supplies, COPIES), header, netlist, flat)
    currents = read1_runs(folder, header, netlist, supplies, COPIES)
    sigmas = kit_sigmas(header, netlist)
    copies = port_shifts(sigmas, port_devices(netlist))
    runs = {(mode, "ports"): run(folder / mode, "ports", ports_deck(header, netlist, vdd, copies))
            for mode, vdd in supplies.items()}
    collect(folder, runs)

    worst, results = 0.0, {}
    for mode, (vdd, short, long) in modes.items():
        base, own = characterised[mode]
        spread, gains, rest = mode_spread(folder / mode, base, own, currents[mode], short, len(copies))
        deadline = deadlines[mode]
        delays = model.read0_delays(base, spread, PULSES[-1])
        read1 = model.read1_failures(base, spread, PULSES)
        rows, shortest = ["pulse_s,read0,read1"], math.inf
        for pulse, late in zip(PULSES, read1):
            read0 = model.read0_failure(delays, pulse)
            rows.append(f"{pulse:.6g},{read0:.6g},{late:.6g}")
            if read0 + late <= TARGET:
                shortest = min(shortest, pulse)
        (folder / f"failure_{mode}.csv").write_text("\n".join(rows) + "\n")

        read0 = model.read0_failure(delays, deadline)
        floor = model.failure_floor(delays)
        at_long = model.read1_failure(base, spread, long)
        failure = read0 + at_long
        worst = max(worst, failure)
        results[mode] = base, spread, delays, read0
        level = model.reference_level(base)
        strength = [math.log(model.port_current(base, tables["port"], level)) for tables in own]
        print(f"{mode}_delay_ns = {model.read(base).delay_s * 1e9:.3f}")
        print(f"{mode}_port_sigma = {np.std(strength, ddof=1):.4f}")
        print(f"{mode}_port_kit_sigma = {math.sqrt(sum(g**2 for g in gains + rest)):.4f}")
        print(f"{mode}_port_gain_xra = {abs(gains[0]):.4f}")
        print(f"{mode}_port_gain_xrb = {abs(gains[1]):.4f}")
        print(f"{mode}_port_widening = {spread.widening:.4f}")
        print(f"{mode}_margin_mv = {spread.margin[0] * 1e3:.1f}")
        print(f"{mode}_margin_sigma_mv = {spread.margin[1] * 1e3:.2f}")
        print(f"{mode}_trip_mv = {model.sense_trip(base) * 1e3:.1f}")
        print(f"{mode}_deadline_ns = {deadline * 1e9:g}")
        # the shortest pulse of the curve's grid that keeps the column under the target
        if math.isfinite(shortest):
            print(f"{mode}_pulse_at_target_ns = {shortest * 1e9:.3g}")
        print_read1(mode, base, spread, long)
        print(f"{mode}_read0_failure = {read0:.3g}")
        print(f"{mode}_read1_failure = {at_long:.3g}")
        print(f"{mode}_read1_at_floor = {int(at_long < 2 * model.read1_floor())}")
        print(f"{mode}_failure_floor = {floor:.3g}")
        print(f"{mode}_at_floor = {int(read0 < 2 * floor)}")
        print(f"{mode}_failure = {failure:.3g}")
    print(f"failure = {worst:.3g}")
    return check(folder, header, netlist, flat, supplies, sigmas, deadlines, results)


def check(folder, header, netlist, flat, supplies, sigmas, deadlines, results):
    """One transistor run of the read-0 of the mode that fails most, at the model's most likely failing point."""
    mode = max(results, key=lambda name: results[name][3])
    base, spread, delays, _ = results[mode]
    point = model.likeliest_failure(delays, deadlines[mode])
    if point is None:
        raise RuntimeError(f"{mode}: no read-0 fails on the grid, so there is no failing point to check")
    z_m, z_a, z_b, a, b = point
    shift = z_m * spread.margin[1]
    names = check_devices(netlist, flat)
    alterations = [(names["xra"], "nmos", z_a * sigmas["xra"]["delvto"]),
                   (names["xrb"], "nmos", z_b * sigmas["xrb"]["delvto"]),
                   # a trip point shift is the sense stage's input moved, both thresholds the other way
                   (names["xsn"], "nmos", shift), (names["xsp"], "pmos", -shift)]
    vdd = supplies[mode]
    runs = {(mode, "check"): run(folder / mode, "check",
                                 check_deck(header, netlist, vdd, flat, alterations, deadlines[mode]))}
    measured = collect(folder, runs)[mode, "check"]
    shifted = dataclasses.replace(base, port=spread.ports[a, b])
    predicted = 100 * model.levels(shifted, deadlines[mode], 1.0, shift)[2] / vdd
    print(f"check_mode_le = {int(mode == 'le')}")
    print(f"check_margin_sigma = {z_m:.3f}")
    print(f"check_xra_sigma = {z_a:g}")
    print(f"check_xrb_sigma = {z_b:g}")
    print(f"check_shift_mv = {abs(shift) * 1e3:.2f}")
    print(f"model_so_at_deadline_pct = {predicted:.1f}")
    print(f"so_at_deadline_pct = {measured['so_pct']:.1f}")
    return 0


WIDTHS = np.array([0.9, 1.35, 1.8, 2.7, 3.6, 4.5, 5.4]) * 1e-6


def sweep_bench(columns, copies, strobes, output):
    """The limiter's width against delay, energy and read-0 failure in each mode, from the model bench's
    measured column of that mode's supply and the mismatch copies of a model_fail run at the drawn size.
    Both come from earlier runs, so nothing is simulated here.
    """
    bases, spreads = {}, {}
    for mode, path in columns.items():
        bases[mode] = model.load(path)
        if not bases[mode].bands.size:
            raise ValueError(f"{path}: the column has no capacitance matrix")
        folder = Path(copies) / mode
        fail_base = model.load(folder / "column.json")
        if abs(fail_base.vdd - bases[mode].vdd) > 1e-6:
            raise ValueError(f"{mode}: copies at {fail_base.vdd} V, column at {bases[mode].vdd} V")
        own, accel = tables(folder, COPIES, min(COPIES, ACCEL_COPIES))
        own = [dict(copy, accel=accel) for copy in own]
        short = PERIOD_FAST / 2 if mode == "fast" else 3 * PERIOD_FAST / 2
        spreads[mode] = mode_spread(folder, fail_base, own, read1_tables(folder, COPIES), short)[0]
    pulses = {"fast": PERIOD_FAST / 2, "le": 3 * PERIOD_FAST / 2}
    rows = model.sweep_limiter(bases, WIDTHS, spreads, strobes, {mode: pulses[mode] for mode in bases})

    drawn = next(iter(bases.values())).limiter_width
    names = ["width"] + [f"{mode}_{figure}" for mode in bases for figure in ("delay", "energy", "failure")]
    lines = [",".join(names)] + [",".join(f"{row[name]:.6g}" for name in names) for row in rows]
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    Path(output).write_text("\n".join(lines) + "\n")
    for row in rows:
        tag = f"w{row['width'] * 1e8:.0f}"
        for mode in bases:
            print(f"{tag}_{mode}_delay_ns = {row[f'{mode}_delay'] * 1e9:.3f}")
            print(f"{tag}_{mode}_energy_fj = {row[f'{mode}_energy'] * 1e15:.2f}")
            print(f"{tag}_{mode}_failure = {row[f'{mode}_failure']:.3g}")
    print(f"drawn_width_um = {drawn * 1e6:.2f}")
    for mode, deadline in strobes.items():
        print(f"{mode}_strobe_ns = {deadline * 1e9:g}")
    return 0


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=("delay", "fail", "read1", "sweep"))
    parser.add_argument("--fast-strobe-ns", type=float, default=2.6,
                        help="fail, sweep: a fast-mode read-0 must raise SO this long after RWL rises (replica strobe)")
    parser.add_argument("--le-strobe-ns", type=float,
                        help="fail, sweep: the same for a low-energy read-0 (default: the end of the evaluation)")
    parser.add_argument("--jobs", type=int, default=0, help="ngspice runs at once (default: a whole phase)")
    parser.add_argument("--accel-gate", choices=("det", "so"), default="det",
                        help="so: the read path has no early detector and SO gates the accelerator")
    parser.add_argument("--column", action="append", default=[], metavar="MODE=PATH",
                        help="sweep: a mode's column.json from the model bench at that mode's supply")
    parser.add_argument("--copies", help="sweep: a model_fail run's folder, with a folder of copies for each mode")
    parser.add_argument("--out", default="build/model/sweep.csv", help="sweep: the table written")
    args = parser.parse_args()
    global JOBS, GATE
    JOBS, GATE = args.jobs, args.accel_gate
    deadlines = {"fast": args.fast_strobe_ns * 1e-9,
                 "le": 3 * PERIOD_FAST / 2 if args.le_strobe_ns is None else args.le_strobe_ns * 1e-9}
    benches = {"delay": delay_bench, "fail": lambda: fail_bench(deadlines), "read1": read1_bench}
    try:
        if args.bench == "sweep":
            columns = dict(entry.split("=", 1) for entry in args.column)
            if not columns or not args.copies or not set(columns) <= set(deadlines):
                raise ValueError("sweep needs --copies and a --column for each mode")
            return sweep_bench(columns, args.copies, {mode: deadlines[mode] for mode in columns}, args.out)
        return benches[args.bench]()
    except (RuntimeError, ValueError, OSError) as error:
        print(f"model bench failed: {error}")
        return 1


if __name__ == "__main__":
    sys.exit(main())
