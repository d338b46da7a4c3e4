from dataclasses import dataclass, field

import numpy as np


@dataclass
class Codes:
    taps: list = field(default_factory=lambda: [0, 0, 31, 0, 0, 0, 0])
    parked: list = field(default_factory=lambda: [False] * 7)
    full: bool = True
    trim_even: int = 0
    trim_odd: int = 0
    trim_error: int = 0
    clock_trim: int = 0


def prbs7_levels(count, seed=0x7F):
    state, levels = seed, np.empty(count)
    for n in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        levels[n] = 1.0 if state >> 6 & 1 else -1.0
        state = ((state << 1) | new) & 0x7F
    return levels


class Plant:
    """A linear stand-in link with a known half-UI pulse response, for the logic's own tests.

    figures: pulse (latch-input pulse per unit tap weight at half-UI steps from -1 UI), tap_step_v,
    noise_v, data_step_v and error_step_v. A positive trim code raises a slicer's threshold.
    """

    def __init__(self, figures, seed=1, pattern="prbs7", slicer_offsets_v=(0.0, 0.0, 0.0), path_offset_v=0.0):
        self.pulse = np.asarray(figures["pulse"], dtype=float)
        self.tap_step = figures["tap_step_v"]
        self.noise = figures.get("noise_v", 0.0)
        self.data_step = figures.get("data_step_v", 1.5e-3)
        self.error_step = figures.get("error_step_v", 5e-3)
        self.offsets = slicer_offsets_v
        self.path_offset = path_offset_v
        self.rng = np.random.default_rng(seed)
        self.levels = prbs7_levels(127)
        self.index = 0

    def latch_input(self, codes):
        weights = np.array(codes.taps, dtype=float) * self.tap_step
        weights[np.array(codes.parked, dtype=bool)] = 0.0
        if not codes.full:
            weights[3:] = 0.0
        n = self.index + np.arange(64)
        level = np.zeros(64)
        span = self.pulse.size
        for k in range(7):
            for lag in range(-2, span):
                half = 2 * lag - k + 4
                if 0 <= half < span:
                    level += weights[k] * self.pulse[half] * self.levels[(n - lag) % 127]
        return level + self.path_offset + self.noise * self.rng.standard_normal(64)

    def word(self, codes):
        level = self.latch_input(codes)
        offsets = np.where(np.arange(64) % 2 == 0, self.offsets[0] - codes.trim_even * self.data_step,
                           self.offsets[1] - codes.trim_odd * self.data_step)
        data = (level + offsets > 0).astype(np.uint8)
        errors = (level[0::8] + self.offsets[2] - codes.trim_error * self.error_step > 0).astype(np.uint8)
        self.index += 64
        return data, errors
