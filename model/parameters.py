import math
import numbers
from dataclasses import dataclass, fields

import numpy as np


def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"{name} is {value!r}, not a number")
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{name} is {value}")
    return value


def _numbers(name, values, count=None):
    if isinstance(values, (str, bytes)) or not hasattr(values, "__len__"):
        raise ValueError(f"{name} is {values!r}, not a list of numbers")
    out = tuple(_number(f"{name}[{i}]", v) for i, v in enumerate(values))
    if count is not None and len(out) != count:
        raise ValueError(f"{name} holds {len(out)} values, not {count}")
    return out


def through_three(points):
    """Coefficients (a0, a1, a2) of the parabola a0 + a1 v + a2 v^2 through three (v, y) points."""
    points = list(points)
    if len(points) != 3:
        raise ValueError(f"{len(points)} points, not 3")
    v = np.array(_numbers("v", [p[0] for p in points]))
    y = np.array(_numbers("y", [p[1] for p in points]))
    if min(abs(v[0] - v[1]), abs(v[1] - v[2]), abs(v[0] - v[2])) < 1e-6:
        raise ValueError(f"the points' abscissae {v.tolist()} are not distinct")
    return tuple(float(a) for a in np.linalg.solve(np.vander(v, 3, increasing=True), y))


def polynomial(coefficients, v):
    return sum(a * np.asarray(v, dtype=float) ** i for i, a in enumerate(coefficients))


@dataclass(frozen=True)
class Parameters:
    """One die at one corner, in volts, ohms, amperes and seconds. Polynomials are coefficients
    (a0, a1, a2) of a0 + a1 v + a2 v^2."""

    # ladder and trim DAC
    segment_ohm: float
    gradient: float             # step of segment resistance from one segment to the next, / R_seg
    unit_current: float         # the DAC sends unit x (87 + code) into TOP
    trim_code: int

    # track-and-hold: VH = hold(VIN) while holding, tau(VH) while tracking
    hold: tuple
    ktc_noise: float
    track_levels: tuple
    track_tau: tuple

    # comparator: trips at VH = tap + offset(tap); memory(tap) is the trip after a high decision
    # less that after a low one
    offset: tuple
    memory: tuple
    comparator_noise: float     # an estimate from .noise
    regeneration_tau: float
    decision_time: float        # LAT's rise to a decision of an input decision_overdrive away
    decision_overdrive: float

    def __post_init__(self):
        for f in fields(self):
            value = getattr(self, f.name)
            if f.name == "trim_code":
                if isinstance(value, bool) or not isinstance(value, numbers.Integral) \
                        or not 0 <= value <= 31:
                    raise ValueError(f"trim_code is {value!r}, not a code 0..31")
            elif f.name in ("hold", "offset", "memory"):
                object.__setattr__(self, f.name, _numbers(f.name, value, 3))
            elif f.name in ("track_levels", "track_tau"):
                object.__setattr__(self, f.name, _numbers(f.name, value))
            else:
                object.__setattr__(self, f.name, _number(f.name, value))
        positive = ("segment_ohm", "unit_current", "regeneration_tau", "decision_time",
                    "decision_overdrive")
        for name in positive:
            if getattr(self, name) <= 0:
                raise ValueError(f"{name} = {getattr(self, name)} is not positive")
        for name in ("ktc_noise", "comparator_noise"):
            if getattr(self, name) < 0:
                raise ValueError(f"{name} = {getattr(self, name)} is negative")
        # every segment keeps a positive resistance: R_j = R_seg (1 + g (j - 8.5)), j = 1..16
        if abs(self.gradient) * 7.5 >= 1:
            raise ValueError(f"gradient {self.gradient} leaves a segment without resistance")
        if not 0.5 < self.hold[1] < 2:
            raise ValueError(f"T/H gain {self.hold[1]} is not near 1")
        levels, tau = self.track_levels, self.track_tau
        if len(levels) < 2 or len(tau) != len(levels):
            raise ValueError(f"{len(levels)} tracking levels against {len(tau)} time constants")
        if any(b <= a for a, b in zip(levels, levels[1:])):
            raise ValueError(f"tracking levels {levels} do not rise")
        if any(t < 0 for t in tau):
            raise ValueError(f"a negative tracking time constant in {tau}")

    @classmethod
    def from_mapping(cls, values):
        """From a mapping that names every parameter once and nothing else."""
        names = {f.name for f in fields(cls)}
        missing = sorted(names - set(values))
        extra = sorted(set(values) - names)
        if missing or extra:
            raise ValueError(f"parameters missing: {missing}; unknown: {extra}")
        return cls(**{name: values[name] for name in names})
