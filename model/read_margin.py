# ==============================================================================
# read_margin.py          Read-one margin, sense error and retention failure
# ==============================================================================
"""Read-one margin of a floating read bitline, and the probabilities of a
sense error and of a retention failure, from block parameters at one corner.
Every quantity is in SI units."""

import math
from dataclasses import dataclass

READ_TIME = 10e-9
ROWS = 128

# A pattern is (stored value of the unselected cells, value both neighbours read).
PATTERNS = ((0, 0), (1, 0), (0, 1), (1, 1))


class ModelError(ValueError):
    """The parameters can't give a margin."""


@dataclass
class Parameters:
    precharge: dict         # {cells: RBL level when the precharge device turns off}
    q_release: float        # charge the precharge device pushes into RBL as it turns off
    q_share: float          # charge the selected cell reading 1 draws from RBL by READ_TIME
    c_cell: float           # RBL capacitance a cell, wire, devices and both neighbours
    c_couple: float         # the part of c_cell that couples to the two neighbouring RBLs
    c_periphery: float      # precharge device and sense inverter
    leakage: dict           # {stored value: current a cell draws from RBL}
    leakage_sigma: dict     # {stored value: its cell-to-cell sigma}
    stack: list             # [(RBL voltage, read current of a cell storing 0)]
    trip: float             # static trip of the sense inverter
    trip_sigma: float
    hold_mean: dict         # {stored value: hold noise margin in sleep}
    hold_sigma: dict

    def check(self):
        for name in ("c_cell", "c_periphery", "trip", "trip_sigma"):
            if not getattr(self, name) > 0:
                raise ModelError(f"{name} = {getattr(self, name)} is not positive")
        if not 0 <= self.c_couple < self.c_cell:
            raise ModelError(f"c_couple = {self.c_couple} is not a part of c_cell = {self.c_cell}")
        for name in ("leakage", "leakage_sigma", "hold_mean", "hold_sigma"):
            if set(getattr(self, name)) != {0, 1}:
                raise ModelError(f"{name} does not hold both stored values")
        if not self.precharge or not all(level > 0 for level in self.precharge.values()):
            raise ModelError("the precharge levels are missing or not positive")
        if len(self.stack) < 2 or any(current < 0 for _, current in self.stack):
            raise ModelError("the read current table needs two or more points, none negative")


# ------------------------------------------------------------------------------
# Bitline
# ------------------------------------------------------------------------------
def capacitance(p, cells):
    return cells * p.c_cell + p.c_periphery


def precharge_level(p, cells):
    if cells not in p.precharge:
        raise ModelError(f"no precharge level for {cells} cells")
    return p.precharge[cells]


def leakage_sag(p, cells, stored, time):
    return (cells - 1) * p.leakage[stored] * time / capacitance(p, cells)


def read_current(p, level):
    """Read current of a cell storing 0, interpolated in the table, zero at 0 V."""
    points = sorted([(0.0, 0.0), *p.stack])
    if level >= points[-1][0]:
        return points[-1][1]
    for (v0, i0), (v1, i1) in zip(points, points[1:]):
        if v0 <= level <= v1:
            return i0 + (i1 - i0) * (level - v0) / (v1 - v0)
    return 0.0


def neighbour_swing(p, cells, stored, time, steps=4000):
    """Fall of a neighbouring RBL reading 0 by time, from C dV/dt = -I(V) - leakage."""
    c_rbl = capacitance(p, cells)
    leak = (cells - 1) * p.leakage[stored]
    start = precharge_level(p, cells)
    level, dt = start, time / steps
    for _ in range(steps):
        half = level - dt * (read_current(p, level) + leak) / (2 * c_rbl)
        level = max(level - dt * (read_current(p, half) + leak) / c_rbl, 0.0)
    return start - level


def coupling(p, cells, swing):
    return cells * p.c_couple / capacitance(p, cells) * swing


def rbl_level(p, cells, pattern, time=READ_TIME):
    """RBL of a cell reading 1, time after the wordline rises."""
    stored, neighbours = pattern
    c_rbl = capacitance(p, cells)
    swing = neighbour_swing(p, cells, stored, time) if neighbours == 0 else leakage_sag(p, cells, stored, time)
    return (precharge_level(p, cells) + p.q_release / c_rbl - p.q_share / c_rbl
            - leakage_sag(p, cells, stored, time) - coupling(p, cells, swing))


def read_one_margin(p, cells, pattern, time=READ_TIME):
    return rbl_level(p, cells, pattern, time) - p.trip


def worst(margins):
    """The key of the least margin; the first such key on a tie."""
    if not margins:
        raise ModelError("no pattern to choose from")
    return min(margins, key=lambda key: margins[key])


def worst_margin(p, cells, time=READ_TIME):
    """(pattern, margin) of the worst column pattern."""
    margins = {pattern: read_one_margin(p, cells, pattern, time) for pattern in PATTERNS}
    pattern = worst(margins)
    return pattern, margins[pattern]


# ------------------------------------------------------------------------------
# Probabilities
# ------------------------------------------------------------------------------
def log10_tail(z):
    """log10 of P(X > z) for a standard normal X, also far out where it underflows."""
    if z < 30:
        return math.log10(0.5 * math.erfc(z / math.sqrt(2)))
    series = 1 - 1 / z**2 + 3 / z**4 - 15 / z**6
    return (-z * z / 2 - math.log(z * math.sqrt(2 * math.pi)) + math.log(series)) / math.log(10)


def bitline_sigma(p, cells, stored, time=READ_TIME):
    return math.sqrt(cells - 1) * p.leakage_sigma[stored] * time / capacitance(p, cells)


def sense_error_log10(margin, trip_sigma, spread):
    """log10 of the probability that trip mismatch and bitline spread close the margin."""
    sigma = math.hypot(trip_sigma, spread)
    if not sigma > 0:
        raise ModelError("the combined sigma is not positive")
    return log10_tail(margin / sigma)


def retention_failure_log10(mean, sigma):
    """log10 of the probability that the hold noise margin falls below 0 V."""
    if not sigma > 0:
        raise ModelError("the hold margin sigma is not positive")
    return log10_tail(mean / sigma)


def worst_retention_log10(p):
    return max(retention_failure_log10(p.hold_mean[value], p.hold_sigma[value]) for value in (0, 1))
