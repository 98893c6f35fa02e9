"""Read column of the Tusvel macro as its charge equations: read delay, read energy and failure probability.

The column is four nodes, each a capacitance charged by currents from DC tables of the schematic blocks:

    C_rbl dV_rbl/dt = -s I_port(V_rbl, V_vft) - I_da(V_rbl, V_det, V_vft) + I_keep(V_rbl, V_so)
    C_vft dV_vft/dt =  s I_port(V_rbl, V_vft) + I_da(V_rbl, V_det, V_vft) - I_limit(V_rbl, V_vft)
    C_so  dV_so/dt  =  I_sense(V_rbl - d, V_so)
    C_det dV_det/dt =  I_detect(V_rbl, V_det)

I_port is the selected cell's read port, which discharges RBL into VFT, and I_limit the limiter, which
drains VFT and turns itself off as RBL falls. I_da is the accelerator, I_keep the keeper, I_sense and
I_detect the sense stage and its early copy. s scales the read port (mismatch of one cell) and d moves the
sense stage's trip point against the clamp (mismatch of one read path). A read starts at RWL's rise with RBL
precharged and VFT, SO and the detector low.

A column measured in bands of RBL level replaces the four capacitances by a capacitance matrix M of the
four nodes, taken at RBL's present level, and solves M dV/dt = I for the four slopes.
"""

import dataclasses
import json
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.integrate import solve_ivp
from scipy.interpolate import RegularGridInterpolator
from scipy.optimize import brentq
from scipy.stats import chi2, norm

SCALARS = ("vdd", "c_rbl", "c_vft", "c_so", "c_det")
GRIDS = ("v_rbl", "v_out", "v_accel")
TABLES = ("port", "limit", "keep", "sense", "detect", "accel", "leak")
OPTIONAL = ("bands", "matrix", "limiter_share", "limiter_width", "limiter_length", "parts", "supply",
            "supply_det")
NODES = ("rbl", "vft", "so", "det")
LEAKERS = 15                 # unselected cells of a column on a read-1
CELLS = 16                   # cells that a read-0 may select
SIGMAS = np.linspace(-8.0, 8.0, 33)
MARGINS = np.linspace(-20.0, 8.0, 29)   # read path's margin in sigmas of its fit, down to where RBL stalls
MARGINS_FINE = np.linspace(-20.0, 8.0, 561)   # interpolated, so the failing edge is not quantised
DEVICE = np.linspace(-2.0, 14.0, 9)     # read port devices' threshold shifts, in the kit's sigmas
DEVICE_FINE = np.linspace(-2.0, 14.0, 81)
CONFIDENCE = 0.95


class Table:
    """Linear interpolation on a uniform grid of one to three axes. Beyond the grid the edge value holds."""

    def __init__(self, values, *axes):
        self.values = np.asarray(values, dtype=float)
        self.start = [float(axis[0]) for axis in axes]
        self.step = [float(axis[1] - axis[0]) for axis in axes]
        self.last = [len(axis) - 1 for axis in axes]

    def _place(self, axis, value):
        position = min(max((value - self.start[axis]) / self.step[axis], 0.0), float(self.last[axis]))
        index = min(int(position), self.last[axis] - 1)
        return index, position - index

    def __call__(self, *point):
        places = [self._place(axis, value) for axis, value in enumerate(point)]
        total = 0.0
        for corner in range(1 << len(places)):
            weight, index = 1.0, []
            for axis, (base, fraction) in enumerate(places):
                upper = corner >> axis & 1
                weight *= fraction if upper else 1.0 - fraction
                index.append(base + upper)
            if weight:
                total += weight * self.values[tuple(index)]
        return total


@dataclass
class Column:
    vdd: float               # supply (V)
    c_rbl: float             # RBL from VDD to the trip point (F)
    c_vft: float             # VFT with the cells' read buffer sources (F)
    c_so: float              # SO with the latch input (F)
    c_det: float             # detector output with the accelerator gate (F)
    v_rbl: np.ndarray        # RBL levels of the tables (V)
    v_out: np.ndarray        # VFT, SO and detector levels of the tables (V)
    v_accel: np.ndarray      # VFT levels of the accelerator table (V)
    port: np.ndarray         # read port, RBL into VFT, row on [v_rbl, v_vft] (A)
    limit: np.ndarray        # limiter, VFT to VSS [v_rbl, v_vft] (A)
    keep: np.ndarray         # keeper, VDD into RBL [v_rbl, v_so] (A)
    sense: np.ndarray        # sense stage into SO [v_rbl, v_so] (A)
    detect: np.ndarray       # detector into its output [v_rbl, v_det] (A)
    accel: np.ndarray        # accelerator, RBL into VFT, enabled [v_rbl, v_det, v_accel] (A)
    leak: np.ndarray         # one unselected cell holding the discharging value, out of RBL, VFT low [v_rbl] (A)
    bands: np.ndarray = field(default_factory=lambda: np.zeros(0))  # RBL level of each matrix (V)
    matrix: np.ndarray = field(default_factory=lambda: np.zeros((0, 4, 4)))  # RBL, VFT, SO, det by band (F)
    limiter_share: np.ndarray = field(default_factory=lambda: np.zeros((0, 4, 4)))  # the limiter's part (F)
    limiter_width: float = 2.70e-6
    limiter_length: float = 0.50e-6
    parts: dict = field(default_factory=dict)  # RBL capacitance by source, VDD to the trip point (F)
    supply: np.ndarray = None                  # VDD into the sense stage and keeper [v_rbl, v_so] (A)
    supply_det: np.ndarray = None              # VDD into the detector [v_rbl, v_det] (A)

    def __post_init__(self):
        for name in SCALARS:
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                    or value <= 0:
                raise ValueError(f"parameter {name} must be a positive number, not {value!r}")
        for name in GRIDS:
            grid = np.asarray(getattr(self, name), dtype=float)
            if grid.ndim != 1 or grid.size < 4 or not np.all(np.isfinite(grid)) or np.any(np.diff(grid) <= 0):
                raise ValueError(f"grid {name} must rise through at least 4 levels")
            if not np.allclose(np.diff(grid), grid[1] - grid[0], rtol=1e-3):
                raise ValueError(f"grid {name} must be evenly spaced")
            setattr(self, name, grid)
        if self.v_rbl[0] > 0 or self.v_rbl[-1] < 0.999 * self.vdd or self.v_out[-1] < 0.999 * self.vdd:
            raise ValueError("grids v_rbl and v_out must span 0 to vdd")
        shapes = dict(port=("v_rbl", "v_out"), limit=("v_rbl", "v_out"), keep=("v_rbl", "v_out"),
                      sense=("v_rbl", "v_out"), detect=("v_rbl", "v_out"), accel=("v_rbl", "v_out", "v_accel"),
                      leak=("v_rbl",))
        self.tables = {}
        for name, axes in shapes.items():
            table = np.asarray(getattr(self, name), dtype=float)
            shape = tuple(getattr(self, axis).size for axis in axes)
            if table.shape != shape or not np.all(np.isfinite(table)):
                raise ValueError(f"table {name} must hold {shape} finite currents, not {table.shape}")
            setattr(self, name, table)
            self.tables[name] = Table(table, *(getattr(self, axis) for axis in axes))
        for name in ("supply", "supply_det"):
            if getattr(self, name) is None:
                continue
            table = np.asarray(getattr(self, name), dtype=float)
            shape = (self.v_rbl.size, self.v_out.size)
            if table.shape != shape or not np.all(np.isfinite(table)):
                raise ValueError(f"table {name} must hold {shape} finite currents, not {table.shape}")
            setattr(self, name, table)
            self.tables[name] = Table(table, self.v_rbl, self.v_out)
        self._check_matrix()

    def _check_matrix(self):
        bands = np.asarray(self.bands, dtype=float).reshape(-1)
        matrix = np.asarray(self.matrix, dtype=float).reshape(-1, 4, 4)
        share = np.asarray(self.limiter_share, dtype=float).reshape(-1, 4, 4)
        if matrix.shape[0] != bands.size or share.shape[0] not in (0, bands.size):
            raise ValueError(f"matrix and limiter_share need one 4 by 4 matrix for each of {bands.size} bands")
        if not (np.all(np.isfinite(matrix)) and np.all(np.isfinite(share)) and np.all(np.isfinite(bands))):
            raise ValueError("matrix, limiter_share and bands must be finite")
        if bands.size and np.any(np.diagonal(matrix, axis1=1, axis2=2) <= 0):
            raise ValueError("matrix must have a positive diagonal in every band")
        for name in ("limiter_width", "limiter_length"):
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or isinstance(value, bool) or not value > 0:
                raise ValueError(f"parameter {name} must be a positive number, not {value!r}")
        order = np.argsort(bands)
        self.bands = bands[order]
        self.matrix = matrix[order]
        self.limiter_share = share[order] if share.shape[0] else share
        self.parts = {name: float(value) for name, value in dict(self.parts).items()}

    @property
    def v_latch(self):
        """Latch threshold: half the supply, where the output latch and the delay measure switch."""
        return self.vdd / 2


def load(path):
    """A Column from the parameter file that the model bench writes. A missing or garbled entry fails."""
    data = json.loads(Path(path).read_text())
    names = SCALARS + GRIDS + TABLES
    missing = [name for name in names if name not in data]
    if missing:
        raise ValueError(f"{path}: missing parameters {' '.join(missing)}")
    optional = {name: data[name] for name in OPTIONAL if name in data and data[name] is not None}
    return Column(**{name: data[name] for name in names}, **optional)


def save(column, path):
    data = {name: getattr(column, name) for name in SCALARS}
    for name in GRIDS + TABLES:
        data[name] = np.asarray(getattr(column, name)).tolist()
    for name in OPTIONAL:
        value = getattr(column, name)
        data[name] = np.asarray(value).tolist() if isinstance(value, np.ndarray) else value
    Path(path).write_text(json.dumps(data))


# CAPACITANCE

def split_rbl(parts, total):
    """RBL's parts by source, with the rest of the measured total (coupling to held nets, overlaps counted
    twice) as one more part, so the parts add up to the total.
    """
    split = dict(parts)
    split["rest"] = total - sum(parts.values())
    return split


def gate_scale(capacitance, width, length, drawn_width, drawn_length):
    """A gate's capacitance at another size: in proportion to its area."""
    return capacitance * (width * length) / (drawn_width * drawn_length)


def matrix_at(column, rbl):
    """Capacitance matrix of RBL, VFT, SO and the detector output at an RBL level: linear between the bands'
    levels and held beyond them. A column measured without bands has its four capacitances and no coupling.
    """
    bands = column.bands
    if not bands.size:
        return np.diag([column.c_rbl, column.c_vft, column.c_so, column.c_det])
    if rbl <= bands[0]:
        return column.matrix[0]
    if rbl >= bands[-1]:
        return column.matrix[-1]
    upper = int(np.searchsorted(bands, rbl))
    fraction = (rbl - bands[upper - 1]) / (bands[upper] - bands[upper - 1])
    return (1 - fraction) * column.matrix[upper - 1] + fraction * column.matrix[upper]


def uncoupled(column):
    """The same column with only the diagonal of its matrix: each node's own capacitance, band by band."""
    diagonal = np.zeros_like(column.matrix)
    for band, matrix in enumerate(column.matrix):
        diagonal[band] = np.diag(np.diag(matrix))
    return dataclasses.replace(column, matrix=diagonal)


def resize_limiter(column, width):
    """The column with a limiter of another width at the drawn length. Its current scales with the width, its
    share of RBL's capacitance and of the RBL-VFT coupling with the gate area, and its share of VFT's own
    capacitance (drain junction) with the width.
    """
    if not column.limiter_share.shape[0]:
        raise ValueError("the column has no measured limiter share to resize")
    ratio = width / column.limiter_width
    gate = gate_scale(1.0, width, column.limiter_length, column.limiter_width, column.limiter_length)
    scale = np.full((4, 4), ratio)
    scale[0, :] = gate
    scale[:, 0] = gate
    share = column.limiter_share * scale
    parts = dict(column.parts)
    if "limiter" in parts:
        parts["limiter"] = gate_scale(parts["limiter"], width, column.limiter_length, column.limiter_width,
                                      column.limiter_length)
    c_rbl = column.c_rbl + (gate - 1) * float(np.mean(column.limiter_share[:, 0, 0]))
    matrix = column.matrix - column.limiter_share + share
    return dataclasses.replace(column, limit=column.limit * ratio, matrix=matrix, limiter_share=share,
                               limiter_width=width, parts=parts, c_rbl=c_rbl)


# TRIP POINTS

def trip_point(v_in, v_out, current):
    """The input level at which an inverter's output equals its input, from its output current [input, output].

    The current into the output falls through zero as the input rises along the diagonal.
    """
    table = Table(current, v_in, v_out)
    top = min(v_in[-1], v_out[-1])
    diagonal = lambda v: table(v, v)
    if not diagonal(0.0) > 0 > diagonal(top):
        raise ValueError("the inverter's output current does not change sign along its diagonal")
    return brentq(diagonal, 0.0, top, xtol=1e-6)


def upset_level(trip, early):
    """RBL level below which a read-1 is lost: the higher trip point, since the early detector alone turns the
    accelerator on.
    """
    return max(trip, early)


def sense_trip(column):
    return trip_point(column.v_rbl, column.v_out, column.sense)


def early_trip(column):
    return trip_point(column.v_rbl, column.v_out, column.detect)


# READ-0

@dataclass
class Read:
    rbl_s: float             # RWL to RBL at the trip point: stage 1
    so_s: float              # trip point to SO at the latch threshold: stage 2

    @property
    def delay_s(self):
        return self.rbl_s + self.so_s


def _below_ground(table, step):
    """A table on [v_rbl, v_out] carried on straight below an output level of 0. Coupling from a falling RBL
    can push VFT, SO or the detector output under ground, where the device holding the node conducts back,
    while the table itself would hold its edge value.
    """
    def current(rbl, out):
        if out >= 0:
            return table(rbl, out)
        edge = table(rbl, 0.0)
        return edge + (table(rbl, step) - edge) * out / step

    return current


def _slope(column, strength, shift):
    step = float(column.v_out[1] - column.v_out[0])
    port, limit, accel = (_below_ground(column.tables["port"], step), _below_ground(column.tables["limit"], step),
                          column.tables["accel"])
    keep, sense, detect = (_below_ground(column.tables[name], step) for name in ("keep", "sense", "detect"))

    def currents(rbl, vft, so, det):
        into_vft = strength * port(rbl, vft) + accel(rbl, det, vft)
        return [keep(rbl, so) - into_vft, into_vft - limit(rbl, vft), sense(rbl - shift, so), detect(rbl, det)]

    if not column.bands.size:
        def slope(_, state):
            rbl, vft, so, det = state[:4]
            into = currents(rbl, vft, so, det)
            return [into[0] / column.c_rbl, into[1] / column.c_vft, into[2] / column.c_so, into[3] / column.c_det]
        return slope

    def slope(_, state):
        rbl, vft, so, det = state[:4]
        return list(np.linalg.solve(matrix_at(column, rbl), currents(rbl, vft, so, det)))

    return slope


def read(column, strength=1.0, shift=0.0, until=200e-9):
    """Integrates a read-0 from RWL's rise until SO reaches the latch threshold, or until `until`.

    A stage that is not reached within `until` is infinite.
    """
    trip = sense_trip(column) + shift

    def at_trip(_, state):
        return state[0] - trip

    def at_latch(_, state):
        return state[2] - column.v_latch

    at_latch.terminal = True
    at_trip.direction = -1
    at_latch.direction = 1
    solution = solve_ivp(_slope(column, strength, shift), (0.0, until), [column.vdd, 0.0, 0.0, 0.0],
                         method="LSODA", events=(at_trip, at_latch), rtol=1e-5, atol=1e-6)
    if solution.status < 0:
        raise RuntimeError(f"integration failed: {solution.message}")
    crossed, latched = solution.t_events
    rbl_s = float(crossed[0]) if crossed.size else math.inf
    so_s = float(latched[0]) - rbl_s if latched.size and crossed.size else math.inf
    return Read(rbl_s, so_s)


def levels(column, pulse, strength=1.0, shift=0.0):
    """RBL, VFT, SO and detector levels at the end of a read-0 pulse."""
    solution = solve_ivp(_slope(column, strength, shift), (0.0, pulse), [column.vdd, 0.0, 0.0, 0.0],
                         method="LSODA", rtol=1e-5, atol=1e-6)
    if solution.status < 0:
        raise RuntimeError(f"integration failed: {solution.message}")
    return tuple(float(v) for v in solution.y[:, -1])


def trajectory(column, end, points=400):
    """Times and the four node levels of a nominal read-0 from RWL's rise to `end`."""
    times = np.linspace(0.0, end, points)
    solution = solve_ivp(_slope(column, 1.0, 0.0), (0.0, end), [column.vdd, 0.0, 0.0, 0.0], method="LSODA",
                         t_eval=times, rtol=1e-5, atol=1e-6)
    if solution.status < 0:
        raise RuntimeError(f"integration failed: {solution.message}")
    return solution.t, solution.y


def read_energy(column, pulse):
    """Energy drawn from VDD by one column's read-0 of length `pulse` and the precharge after it (J)."""
    return energy_parts(column, pulse)["total"]


def energy_parts(column, pulse):
    """The read energy by part (J): RBL's recharge, SO's and the detector's charge, the crowbar current of
    the sense stage, detector and keeper, and their total.

    During the read the sense stage, keeper and detector draw their supply current from the tables, which
    holds SO's and the detector's charge and their crowbar current while RBL passes the trip points. The
    precharge then restores RBL through the matrix's RBL row, while VFT, SO and the detector return to VSS.
    Crowbar current during the precharge's own rise is not counted.
    """
    if column.supply is None or column.supply_det is None:
        raise ValueError("the column has no supply current tables")
    slope = _slope(column, 1.0, 0.0)
    supply, supply_det = column.tables["supply"], column.tables["supply_det"]

    def with_charge(time, state):
        rbl, _, so, det = state[:4]
        return slope(time, state) + [supply(rbl, so), supply_det(rbl, det)]

    solution = solve_ivp(with_charge, (0.0, pulse), [column.vdd, 0.0, 0.0, 0.0, 0.0, 0.0], method="LSODA",
                         rtol=1e-5, atol=1e-6)
    if solution.status < 0:
        raise RuntimeError(f"integration failed: {solution.message}")
    end = solution.y[:4, -1]
    sense_charge, detect_charge = solution.y[4, -1], solution.y[5, -1]
    rest = np.array([column.vdd, 0.0, 0.0, 0.0])

    # the charge into RBL along a straight path from the read's end to rest, band by band
    recharge = 0.0
    steps = 32
    for fraction in (np.arange(steps) + 0.5) / steps:
        point = end + fraction * (rest - end)
        recharge += matrix_at(column, point[0])[0] @ ((rest - end) / steps)
    own = matrix_at(column, end[0])
    so_charge, det_charge = own[2, 2] * end[2], own[3, 3] * end[3]
    parts = {
        "recharge": column.vdd * recharge,
        "so": column.vdd * so_charge,
        "det": column.vdd * det_charge,
        "crowbar": column.vdd * (sense_charge + detect_charge - so_charge - det_charge),
    }
    parts["total"] = column.vdd * (recharge + sense_charge + detect_charge)
    return parts


# READ-1

def droop_time(column, current, threshold):
    """Time for a net current out of RBL (A, one value a level of column.v_rbl) to take RBL from VDD down to
    `threshold`: C_rbl times the integral of dV over the current. Infinite where the current turns inwards.
    """
    if threshold >= column.vdd:
        return 0.0
    rbl = np.linspace(threshold, column.vdd, 401)
    net = np.interp(rbl, column.v_rbl, current)
    if np.any(net <= 0):
        return math.inf
    return float(column.c_rbl * np.trapezoid(1.0 / net, rbl))


def sum_lognormal(count, mu, sigma):
    """Fenton-Wilkinson: the lognormal with the mean and variance of a sum of `count` independent lognormals."""
    mean = count * math.exp(mu + sigma**2 / 2)
    variance = count * math.expm1(sigma**2) * math.exp(2 * mu + sigma**2)
    spread = math.log1p(variance / mean**2)
    return math.log(mean) - spread / 2, math.sqrt(spread)


# FITS

@dataclass
class Spread:
    """Mismatch of one column's parts. Normal fits are (mean, sigma) with sigma at its upper confidence bound.
    The read port is not fitted: it is a grid of port tables over the kit's threshold shifts of its two devices.
    """
    margin: tuple            # a read path's trip point less its clamp (V)
    upset: tuple             # a read path's higher trip point, sense stage or early detector (V)
    leakage: tuple           # ln of an unselected cell's current at VDD
    selected: tuple          # ln of the selected cell's current at VDD on a read-1
    select: np.ndarray = None        # selected cell's mean current on a read-1 [v_rbl] (A)
    path: np.ndarray = None          # read path's mean current out of RBL on a read-1 [v_rbl] (A)
    path_sigma: np.ndarray = None    # its sigma at each level [v_rbl] (A)
    ports: np.ndarray = None         # read port tables over DEVICE x DEVICE [xra, xrb, v_rbl, v_out] (A)
    widening: float = 1.0            # the port's other kit variables, as a wider spread of the two shifts


def upper_sigma(sigma, dof):
    """Upper confidence bound of a sigma fitted on `dof` degrees of freedom (chi-square)."""
    return sigma * math.sqrt(dof / chi2.ppf(1 - CONFIDENCE, dof))


def fit(groups, name):
    """Mean and upper-bound sigma of one term. `groups` is one sequence of values, or several whose spreads are
    pooled, each about its own mean; the mean returned is the first group's.
    """
    if np.ndim(groups[0]) == 0:
        groups = [groups]
    groups = [np.asarray(group, dtype=float) for group in groups]
    if any(group.size < 8 or not np.all(np.isfinite(group)) for group in groups):
        raise ValueError(f"{name}: need at least 8 finite values a group to fit")
    squares = sum(float(np.sum((group - group.mean()) ** 2)) for group in groups)
    dof = sum(group.size - 1 for group in groups)
    return float(groups[0].mean()), upper_sigma(math.sqrt(squares / dof), dof)


def reference_level(column):
    """RBL level at which the read port is compared: halfway between VDD and the trip point, VFT low."""
    return (column.vdd + sense_trip(column)) / 2


def port_current(column, port, level):
    return Table(port, column.v_rbl, column.v_out)(level, 0.0)


def widening(gains, others):
    """Spread of the two threshold shifts that also carries the port's other kit variables: the log-current's
    variance from `others` (one gain a variable, per kit sigma) spread over the shifts' `gains` in proportion.
    """
    base = sum(gain**2 for gain in gains)
    return math.sqrt(1.0 + sum(gain**2 for gain in others) / base)


# FAILURE PROBABILITY

def _weights(sigmas):
    """Normal weights of a grid of sigmas, summing to one."""
    weights = norm.pdf(sigmas)
    return weights / weights.sum()


def _bins(grid, scale=1.0):
    """Normal mass of each point of an even grid, the lowest reaching to minus infinity. The mass above the
    top is left out, for the caller to count as failing.
    """
    edges = np.concatenate([[-np.inf], (grid[1:] + grid[:-1]) / 2, [grid[-1]]])
    return np.diff(norm.cdf(edges / scale))


@dataclass
class Delays:
    times: np.ndarray        # read-0 delay [margin on MARGINS, xra on DEVICE, xrb on DEVICE] (s)
    widening: float
    fine: np.ndarray = dataclasses.field(default=None, repr=False)   # log read rates on the fine grids, once

    def log_rates(self):
        """ln of the read rate (one over the delay), nearly linear in the shifts where the rate itself is
        convex. A read that never latches is given a rate of one a thousand seconds.
        """
        return np.log(np.maximum(1.0 / np.asarray(self.times), 1e-3))

    def rates(self):
        if self.fine is None:
            rates = RegularGridInterpolator((MARGINS, DEVICE, DEVICE), self.log_rates())
            self.fine = np.empty((MARGINS_FINE.size, DEVICE_FINE.size, DEVICE_FINE.size))
            a, b = np.meshgrid(DEVICE_FINE, DEVICE_FINE, indexing="ij")
            for i, z_m in enumerate(MARGINS_FINE):
                self.fine[i] = rates(np.stack([np.full(a.shape, z_m), a, b], axis=-1))
        return self.fine


def read0_delays(column, spread, until):
    """Read-0 delay over the margin (in sigmas of its fit) and the two read port devices' threshold shifts (in
    the kit's sigmas), each port table from the device grid.
    """
    sigma_m = spread.margin[1]
    times = np.empty((MARGINS.size, DEVICE.size, DEVICE.size))
    for a in range(DEVICE.size):
        for b in range(DEVICE.size):
            shifted = dataclasses.replace(column, port=spread.ports[a, b])
            for i, z_m in enumerate(MARGINS):
                times[i, a, b] = read(shifted, 1.0, z_m * sigma_m, until).delay_s
    return Delays(times, spread.widening)


def _slow_share(rates, need, scale):
    """Share of cells too slow along the last axis (xrb on DEVICE_FINE), for every row of the others, from ln
    of the read rate against ln of the rate needed. The rate falls as the shift grows, so the slow cells are
    the tail above the crossing, and beyond the grid all are slow.
    """
    slow = rates < need
    first = np.where(slow.any(axis=-1), slow.argmax(axis=-1), DEVICE_FINE.size)
    share = np.empty(first.shape)
    top = DEVICE_FINE[-1]
    share[first == DEVICE_FINE.size] = norm.sf(top / scale)
    share[first == 0] = 1.0
    inside = (first > 0) & (first < DEVICE_FINE.size)
    rows = np.nonzero(inside)
    after = first[inside]
    above, below = rates[rows + (after - 1,)], rates[rows + (after,)]
    z = DEVICE_FINE[after - 1] + (DEVICE_FINE[after] - DEVICE_FINE[after - 1]) * (above - need) / (above - below)
    share[inside] = norm.sf(z / scale)
    return share


def _cell_failure(delays, pulse, floor=False):
    scale = delays.widening
    if floor:
        share = np.full((MARGINS_FINE.size, DEVICE_FINE.size), norm.sf(DEVICE_FINE[-1] / scale))
    else:
        share = _slow_share(delays.rates(), -math.log(pulse), scale)
    return share @ _bins(DEVICE_FINE, scale) + norm.sf(DEVICE_FINE[-1] / scale)


def _column_failure(cell):
    """Over the read path's margin, the chance that at least one of 16 cells fails. A margin below the grid
    counts as failing.
    """
    weights = _bins(-MARGINS_FINE[::-1])[::-1]
    column = -np.expm1(CELLS * np.log1p(-np.minimum(cell, 1 - 1e-16)))
    column[cell >= 1] = 1.0
    return float(weights @ column + norm.cdf(MARGINS_FINE[0]))


def read0_failure(delays, pulse):
    """Probability that a column's read-0 has not latched by `pulse` after RWL's rise: over the read path's
    margin, the chance that at least one of 16 cells is too slow, the cells' two threshold shifts integrated
    over their normal spread. The read rate (one over the delay) is interpolated onto finer grids, and shifts
    beyond the grid's top count as failing.
    """
    return _column_failure(_cell_failure(delays, pulse))


def failure_floor(delays):
    """The part of read0_failure that the grid cannot resolve: every margin below it and every shift above it
    counted as failing.
    """
    return _column_failure(_cell_failure(delays, math.inf, floor=True))


def likeliest_failure(delays, pulse):
    """The most likely failing point: the grid's shifts (xra, xrb, kit sigmas) and the margin (sigmas of its
    fit) at which a read-0 just misses `pulse`, of the greatest normal density. None if nothing fails.
    """
    best = None
    scale = delays.widening
    need = -math.log(pulse)
    log_rates = delays.log_rates()
    for a, z_a in enumerate(DEVICE):
        for b, z_b in enumerate(DEVICE):
            rates = log_rates[:, a, b]
            slow = rates < need
            if not slow.any() or slow.all():
                continue
            last = int(np.nonzero(slow)[0].max())
            if last + 1 == MARGINS.size:
                continue
            below, above = rates[last], rates[last + 1]
            z_m = MARGINS[last] + (MARGINS[last + 1] - MARGINS[last]) * (need - below) / (above - below)
            density = -(z_m**2 + (z_a**2 + z_b**2) / scale**2) / 2
            if best is None or density > best[0]:
                best = (density, float(z_m), float(z_a), float(z_b), a, b)
    return None if best is None else best[1:]


def worst_failure(*failures):
    """A mode's failure probability: the worse of its pulse widths."""
    return max(failures)


def read1_failures(column, spread, pulses):
    """Probability that RBL is taken through the upset level within each of `pulses` on a read-1. The current
    out of RBL is the selected cell's, the 15 others' and the read path's own (keeper, accelerator, precharge,
    sense and detector gates), each with its spread: lognormal cells, the 15 as one Fenton-Wilkinson sum, a
    normal read path and a normal upset level. The droop time is tabled against the sum's log for every point
    of the other three, and the sum's critical level read off for each pulse. Beyond the grids counts as
    failing.
    """
    mu_sum, sigma_sum = sum_lognormal(LEAKERS, *spread.leakage)
    mu_sel, sigma_sel = spread.selected
    coarse = SIGMAS[::2]
    z_u, z_p, z_s = (axis.ravel() for axis in np.meshgrid(SIGMAS, coarse, coarse, indexing="ij"))
    weights = np.einsum("i,j,k->ijk", _weights(SIGMAS), _weights(coarse), _weights(coarse)).ravel()
    threshold = np.minimum(spread.upset[0] + z_u * spread.upset[1], column.vdd)
    rbl = threshold[:, None] + (column.vdd - threshold[:, None]) * np.linspace(0.0, 1.0, 201)
    selected = np.interp(rbl, column.v_rbl, spread.select / spread.select[-1])
    fixed = (np.interp(rbl, column.v_rbl, spread.path)
             + z_p[:, None] * np.interp(rbl, column.v_rbl, spread.path_sigma)
             + np.exp(mu_sel + z_s * sigma_sel)[:, None] * selected)
    shape = np.interp(rbl, column.v_rbl, column.leak / column.leak[-1])

    sums = np.linspace(-12.0, 12.0, 241)    # the sum's log, in its sigmas
    times = np.empty((threshold.size, sums.size))
    for k, z in enumerate(sums):
        net = math.exp(mu_sum + z * sigma_sum) * shape + fixed
        held = np.any(net <= 0, axis=1)
        times[:, k] = np.where(held, np.inf, column.c_rbl * np.trapezoid(1.0 / np.where(held[:, None], 1.0, net),
                                                                         rbl, axis=1))

    floor = read1_floor()
    result = []
    for pulse in pulses:
        fast = times <= pulse
        first = np.where(fast.any(axis=1), fast.argmax(axis=1), sums.size)
        tail = np.zeros(threshold.size)
        tail[first == 0] = 1.0
        inside = (first > 0) & (first < sums.size)
        rows, after = np.nonzero(inside)[0], first[inside]
        slow, quick = 1.0 / times[rows, after - 1], 1.0 / times[rows, after]
        z = sums[after - 1] + (sums[after] - sums[after - 1]) * (1.0 / pulse - slow) / (quick - slow)
        tail[inside] = norm.sf(z)
        result.append(float(weights @ tail + floor))
    return np.array(result)


def read1_floor():
    """The part of read1_failures that its grids cannot resolve, all of it counted as failing."""
    return 1.0 - (1.0 - 2 * norm.sf(SIGMAS[-1])) ** 3 + norm.sf(12.0)


def read1_failure(column, spread, pulse):
    return float(read1_failures(column, spread, [pulse])[0])


# LIMITER SWEEP

def sweep_limiter(columns, widths, spreads, deadlines, pulses):
    """Delay, read energy and read-0 failure at each limiter width, a mode at a time. `columns`, `spreads` and
    `deadlines` give each mode its measured column at the drawn size, its spread fitted there and the time
    after RWL's rise by which its read-0 must have latched, and `pulses` its RWL pulse for the energy. Rows
    hold the width (m), and the delay (s), energy (J) and failure probability of each mode.
    """
    rows = []
    for width in widths:
        row = {"width": float(width)}
        for mode, base in columns.items():
            column = resize_limiter(base, width)
            deadline = deadlines[mode]
            row[f"{mode}_delay"] = read(column, until=4 * deadline).delay_s
            row[f"{mode}_energy"] = read_energy(column, pulses[mode])
            delays = read0_delays(column, spreads[mode], 2 * deadline)
            row[f"{mode}_failure"] = read0_failure(delays, deadline)
        rows.append(row)
    return rows
