"""Stimulus waveforms (20-80 % slews, 50 % times) and waveform measurements on simulated vectors."""
from __future__ import annotations

import math

import numpy as np

SLEW_LO, SLEW_HI = 0.2, 0.8        # transition thresholds, like the kit Liberty
RAMP_STEP = 100e-12                # longest PWL segment inside the core of a ramp ...
RAMP_CORE = 0.5                    # ... its middle half, where the gates it drives switch


def ramp_time(slew: float) -> float:
    """Full 0-100 % duration of a linear ramp whose 20-80 % time is `slew`."""
    return slew / (SLEW_HI - SLEW_LO)


class Wave:
    """A digital stimulus: start level, then transitions given by their 50 % time and 20-80 % slew."""

    def __init__(self, vdd: float, start: int):
        self.vdd = vdd
        self.start = start
        self.edges: list[tuple[float, int, float]] = []       # (t50, new value, slew)

    def set(self, t50: float, value: int, slew: float) -> "Wave":
        if value == self.level_at(t50):
            return self
        half = ramp_time(slew) / 2
        if self.edges and t50 - half < self.edges[-1][0] + ramp_time(self.edges[-1][2]) / 2 - 1e-15:
            raise ValueError(f"overlapping transitions at {t50:.4g} s")
        self.edges.append((t50, value, slew))
        return self

    def level_at(self, t: float) -> int:
        level = self.start
        for t50, value, _ in self.edges:
            if t50 <= t:
                level = value
        return level

    def pwl(self) -> list[tuple[float, float]]:
        """PWL points. A ramp is cut into segments of at most RAMP_STEP: each corner is a time
        point ngspice must hit, which keeps slow ramps as accurate as a small max step would
        (without it, 1.3-2.5 ns slews came out up to 3 % off) at a fraction of the cost."""
        points = [(0.0, self.start * self.vdd)]
        level = self.start
        for t50, value, slew in self.edges:
            ramp = ramp_time(slew)
            t_start = t50 - ramp / 2
            n = math.ceil(RAMP_CORE * ramp / RAMP_STEP - 1e-9)
            a = (1 - RAMP_CORE) / 2
            fractions = [0.0] + ([a + RAMP_CORE * i / n for i in range(n + 1)] if n > 1 else []) + [1.0]
            for f in fractions:
                points.append((t_start + f * ramp, (level + (value - level) * f) * self.vdd))
            level = value
        return points

    def end_of_last_edge(self) -> float:
        if not self.edges:
            return 0.0
        t50, _, slew = self.edges[-1]
        return t50 + ramp_time(slew) / 2


def crossings(t: np.ndarray, y: np.ndarray, level: float, t0: float = -np.inf, t1: float = np.inf):
    """All (time, 'rise'|'fall') crossings of `level` in [t0, t1], linearly interpolated."""
    above = y >= level
    idx = np.nonzero(above[1:] != above[:-1])[0]
    out = []
    for i in idx:
        ta = t[i] + (level - y[i]) * (t[i + 1] - t[i]) / (y[i + 1] - y[i])
        if t0 <= ta <= t1:
            out.append((float(ta), "rise" if above[i + 1] else "fall"))
    return out


def first_crossing(t, y, level, direction, t0, t1=np.inf):
    for ta, d in crossings(t, y, level, t0, t1):
        if d == direction:
            return ta
    return None


def value_at(t, y, time: float) -> float:
    return float(np.interp(time, t, y))


def integral(t, y, t0: float, t1: float) -> float:
    """Trapezoidal integral of y over [t0, t1], interpolating the end points."""
    inside = (t > t0) & (t < t1)
    tt = np.concatenate(([t0], t[inside], [t1]))
    yy = np.concatenate(([value_at(t, y, t0)], y[inside], [value_at(t, y, t1)]))
    return float(np.sum((yy[1:] + yy[:-1]) * np.diff(tt)) / 2)


def decimate(t, y, tol: float) -> list[int]:
    """Indices of the points that keep the polyline within `tol` of y (Ramer-Douglas-Peucker,
    vertical distance): a few hundred points describe a digital waveform."""
    t, y = np.asarray(t, float), np.asarray(y, float)
    keep = {0, len(t) - 1}
    stack = [(0, len(t) - 1)]
    while stack:
        a, b = stack.pop()
        if b <= a + 1:
            continue
        inner = np.arange(a + 1, b)
        line = y[a] + (y[b] - y[a]) * (t[inner] - t[a]) / ((t[b] - t[a]) or 1.0)
        err = np.abs(y[inner] - line)
        i = int(np.argmax(err))
        if err[i] > tol:
            m = int(inner[i])
            keep.add(m)
            stack += [(a, m), (m, b)]
    return sorted(keep)


def polyline(t, y, tol: float, t_unit: float = 1e-12, v_unit: float = 1e-3) -> list[list[float]]:
    """[[t, v], ...] decimated to `tol` and rounded to t_unit (s) and v_unit (V), in ns and V."""
    idx = decimate(t, y, tol)
    out = []
    for i in idx:
        point = [round(round(float(t[i]) / t_unit) * t_unit * 1e9, 6), round(round(float(y[i]) / v_unit) * v_unit, 6)]
        if not out or point != out[-1]:
            out.append(point)
    return out
