"""Waveform measurements shared by the benches: threshold crossings and levels."""
from __future__ import annotations

import numpy as np


def crossings(t: np.ndarray, v: np.ndarray, level: float, rising: bool | None = True) -> np.ndarray:
    """Times where v crosses level, linearly interpolated between samples: rising (True), falling
    (False) or both (None)."""
    a, b = v[:-1], v[1:]
    up = (a < level) & (b >= level)
    down = (a > level) & (b <= level)
    idx = np.nonzero(up if rising else down if rising is False else up | down)[0]
    return t[idx] + (level - a[idx]) * (t[idx + 1] - t[idx]) / (b[idx] - a[idx])


def level_at(t: np.ndarray, v: np.ndarray, when: float) -> float:
    """v at time when, linearly interpolated."""
    return float(np.interp(when, t, v))
